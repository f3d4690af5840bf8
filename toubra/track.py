"""ADC track time at the sampling instant. Run through `python3 -m toubra.post track [FOLDER]`."""

import math
from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_table, read_values

BANDS = {"track_1000ppm_us": 1e-3, "track_100ppm_us": 1e-4}  # of full scale
SAMPLE_DELAY = 12.5e-6  # datasheet's sampling instant after each clk edge
DELAY_SLACK = 0.1e-6
WINDOW_SLACK = 1e-9
OPEN_GUARD = 10e-9  # the error is read before the opening gate edge injects its charge
CLOSE_GUARD = 20e-9
RESET_BAND = 1e-3  # of full scale, for the capacitor voltage just before the switch closes
MIN_WINDOWS = 4
COLUMNS = ["time", "vout", "sample", "emf", "clock", "gate"]


def read_run(folder, name, stop):
    table = read_table(Path(folder) / f"{name}.dat", COLUMNS, min_rows=100)
    if table["time"][-1] < stop * (1 - 1e-9):
        raise BenchDataError(f"{name} run ended at {table['time'][-1]:.4g} s, before {stop:.4g} s")
    return table


def track_windows(time, gate, start, stop):
    """(close, open) of every track window that lies wholly between start and stop."""
    if np.ptp(gate) <= 0:
        raise BenchDataError("the track gate does not move")
    level = 0.5 * (np.min(gate) + np.max(gate))
    closes = measure.crossings(time, gate, level, True)
    opens = measure.crossings(time, gate, level, False)
    windows = []
    for close in closes:
        later = opens[opens > close]
        if later.size and close >= start and later[0] <= stop:
            windows.append((float(close), float(later[0])))
    if not windows:
        raise BenchDataError("no whole track window in the measured span")
    return windows


def settling_time(time, error, close, end, band):
    """Time from close after which |error| stays within band up to end, or infinity if it ends outside."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    inside = (time > close) & (time < end)
    local_time = np.concatenate(([close], time[inside], [end]))
    local = np.abs(np.interp(local_time, time, error))
    if local[-1] > band:
        return math.inf
    outside = np.nonzero(local > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (local[last] - band) / (local[last] - local[last + 1])
    return float(local_time[last] + fraction * (local_time[last + 1] - local_time[last]) - close)


def check_sampling_instants(time, clock, windows):
    """Every window must close at the sampling instant after a clk edge, as the datasheet gives it."""
    if np.ptp(clock) <= 0:
        raise BenchDataError("the clock does not move")
    level = 0.5 * (np.min(clock) + np.max(clock))
    edges = np.sort(np.concatenate([measure.crossings(time, clock, level, rising) for rising in (True, False)]))
    for close, opening in windows:
        before = edges[edges < close]
        if before.size == 0 or abs(close - before[-1] - SAMPLE_DELAY) > DELAY_SLACK:
            raise BenchDataError(f"the track window from {close:.4g} s does not start {SAMPLE_DELAY * 1e6:g} us "
                                 "after a clk edge")
        if np.any((edges > close) & (edges < opening)):
            raise BenchDataError(f"a clk edge falls inside the track window from {close:.4g} s")


def track(folder):
    """Worst track time over the measured windows for each band, against the reference run.

    A band that some window ends outside is reported as infinite. The end errors show how far off the
    sample is when the switch opens, alone and averaged over two neighbouring half periods.
    """
    schedule = read_values(Path(folder) / "track.schedule", ["period", "start", "measure", "stop", "gain"])
    stop = schedule["stop"]
    sampled = read_run(folder, "track", stop)
    reference = read_run(folder, "track_reference", stop)

    windows = track_windows(sampled["time"], sampled["gate"], schedule["measure"], stop)
    if len(windows) < MIN_WINDOWS:
        raise BenchDataError(f"{len(windows)} track windows measured, at least {MIN_WINDOWS} needed")
    others = track_windows(reference["time"], reference["gate"], schedule["measure"], stop)
    if len(others) != len(windows) or np.max(np.abs(np.array(others) - np.array(windows))) > WINDOW_SLACK:
        raise BenchDataError("the two runs track in different windows")
    check_sampling_instants(sampled["time"], sampled["clock"], windows)

    closes = np.array([close for close, _ in windows])
    emf = np.interp(closes, sampled["time"], sampled["emf"])
    if np.ptp(emf) > 1e-6 * np.max(np.abs(emf)) or np.any(np.abs(np.interp(closes, reference["time"], reference["emf"]) - emf) > 1e-9):
        raise BenchDataError("the bridge moves during the measured windows or differs between the runs")
    full_scale = schedule["gain"] * abs(float(emf[0]))
    if full_scale <= 0:
        raise BenchDataError("the bridge is balanced, so there is no full scale")
    held = np.interp(closes, reference["time"], reference["sample"])
    if np.any(held * np.sign(emf[0]) < 0.5 * full_scale):
        raise BenchDataError("the reference output is not near full scale at the sampling instants")

    before = closes - CLOSE_GUARD
    if np.any(np.abs(np.interp(before, sampled["time"], sampled["sample"])) > RESET_BAND * full_scale):
        raise BenchDataError("the sampled run's capacitors are not reset to mid-scale before they track")
    copied = np.interp(before, reference["time"], reference["sample"]) - np.interp(before, reference["time"], reference["vout"])
    if np.any(np.abs(copied) > RESET_BAND * full_scale):
        raise BenchDataError("the reference run's capacitors do not hold the output before they track")

    error = sampled["sample"] - np.interp(sampled["time"], reference["time"], reference["sample"])
    figures = {name: 0.0 for name in BANDS}
    kick, ends = 0.0, []
    for close, opening in windows:
        end = opening - OPEN_GUARD
        for name, fraction in BANDS.items():
            figures[name] = max(figures[name], settling_time(sampled["time"], error, close, end, fraction * full_scale) * 1e6)
        inside = (sampled["time"] > close) & (sampled["time"] < end)
        kick = max(kick, float(np.max(np.abs(error[inside]))))
        ends.append(float(np.interp(end, sampled["time"], error)))
    ends = np.array(ends)
    figures.update({
        "full_scale_mv": full_scale * 1e3,
        "reference_mv": float(np.mean(np.abs(held))) * 1e3,
        "kick_mv": kick * 1e3,
        "end_error_ppm": float(np.max(np.abs(ends))) / full_scale * 1e6,
        "pair_end_error_ppm": float(np.max(np.abs(ends[1:] + ends[:-1]) / 2)) / full_scale * 1e6,
        "window_us": (windows[0][1] - OPEN_GUARD - windows[0][0]) * 1e6,
        "windows": len(windows),
    })
    return figures
