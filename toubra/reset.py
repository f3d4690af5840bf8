"""Release from the input reset. Run through `python3 -m toubra.post reset [FOLDER]`."""

from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_table, read_values

FULL_SCALE = 64e-3  # output at full scale per volt of bridge supply, 2 mV/V at gain 32
BAND = 1e-3  # settled once every later period mean is this share of full scale from the settled value
VCM_BAND = 1e-3  # V
CM_LIMIT = 0.05  # output common mode against vcm, V
STEP = 0.5e-6  # spacing of the sliding period windows
OFFSET_PERIODS = 2
COLUMNS = ["time", "vout", "common", "vcm", "emf", "bridge", "ph1", "ph2", "rst"]
SCHEDULE = ["period", "start", "stop", "rise", "off", "on", "fall", "imbalance", "gain", "supply", "bridge_supply"]


def read_run(folder):
    schedule = read_values(Path(folder) / "reset.schedule", SCHEDULE)
    table = read_table(Path(folder) / "reset.dat", COLUMNS, min_rows=100)
    if table["time"][-1] < schedule["stop"] * (1 - 1e-9):
        raise BenchDataError(f"reset run ended at {table['time'][-1]:.4g} s, before {schedule['stop']:.4g} s")
    if not schedule["rise"] < schedule["fall"] < schedule["stop"]:
        raise BenchDataError("rst must rise and fall within the run")
    return table, schedule


def edges(table, name, rising, level):
    return measure.crossings(table["time"], table[name], level, rising)


def check_rst(table, schedule, level):
    rises, falls = edges(table, "rst", True, level), edges(table, "rst", False, level)
    if len(rises) != 1 or len(falls) != 1:
        raise BenchDataError(f"rst has {len(rises)} rising and {len(falls)} falling edges, not one each")
    if abs(rises[0] - schedule["rise"]) > 0.1e-6 or abs(falls[0] - schedule["fall"]) > 0.1e-6:
        raise BenchDataError("rst does not switch at the scheduled times")


def first_phase(table, schedule, level):
    """Start of the first phase after rst falls, after checking that the clock was held until then.

    Either phase may come first, because the clock is released by the first clk edge of either direction.
    Returns the start and whether it is phase 1.
    """
    half = schedule["period"] / 2
    rise, fall = schedule["rise"], schedule["fall"]
    starts = {}
    for name in ("ph1", "ph2"):
        rises = edges(table, name, True, level)
        later = rises[rises > fall]
        if later.size:
            starts[name] = later[0]
    if not starts:
        raise BenchDataError("no phase after rst falls")
    name = min(starts, key=starts.get)
    start = starts[name]

    held = (table["time"] > rise + 0.1e-6) & (table["time"] < start - 0.1e-6)
    for other in ("ph1", "ph2"):
        if np.any(table[other][held] > level):
            raise BenchDataError(f"{other} is high while the clock should be held")
    falls = edges(table, name, False, level)
    ends = falls[falls > start]
    if ends.size == 0 or ends[0] - start < 0.99 * half:
        raise BenchDataError("the first phase after the reset is not a whole phase")
    if start - fall > half * 1.01:
        raise BenchDataError(f"the clock restarts {(start - fall) * 1e6:.4g} us after rst falls, later than half a period")
    return start, name == "ph1"


def vcm_figures(table, schedule):
    """vcm against its level before rst rises, at rst falling and in the quiet stretch after the rise."""
    time, vcm = table["time"], table["vcm"]
    rise, fall = schedule["rise"], schedule["fall"]
    if rise < 2e-6:
        raise BenchDataError("rst rises too early for a vcm reference")
    reference = measure.window_mean(time, vcm, rise - 2e-6, rise)
    at_fall = measure.window_mean(time, vcm, fall - 0.5e-6, fall) - reference
    if abs(at_fall) > VCM_BAND:
        raise BenchDataError(f"rst falls with vcm {at_fall * 1e3:+.3g} mV from its level, before it has recovered")
    figures = {"vcm_at_fall_mv": at_fall * 1e3}

    # The recovery from the rise alone is measured only where the bridge stays on long enough.
    quiet = min(schedule["off"], fall)
    inside = (time >= rise) & (time < quiet)
    outside = np.nonzero(inside & (np.abs(vcm - reference) > VCM_BAND))[0]
    if outside.size and time[outside[-1]] < rise + 0.8 * (quiet - rise):
        figures["vcm_recovery_us"] = (time[outside[-1]] - rise) * 1e6
        figures["vcm_peak_mv"] = float(np.max(np.abs(vcm[inside] - reference))) * 1e3
    return figures


def sliding_means(table, start, period, stop):
    starts = np.arange(start, stop - period + 1e-12, STEP)
    if starts.size < 3:
        raise BenchDataError("fewer than three period windows after rst falls")
    means = np.array([measure.window_mean(table["time"], table["vout"], a, a + period) for a in starts])
    common = np.array([measure.window_mean(table["time"], table["common"] - table["vcm"], a, a + period)
                       for a in starts])
    return starts, means, common


def settling(table, schedule, phase_start):
    period, fall, stop = schedule["period"], schedule["fall"], schedule["stop"]
    tolerance = BAND * FULL_SCALE * schedule["supply"]

    count = int(np.floor((stop - phase_start) / period + 1e-9))
    if count < 4:
        raise BenchDataError("fewer than four whole periods after the first phase")
    whole = measure.period_means(table["time"], table["vout"], phase_start, period, count)
    if np.ptp(whole[-3:]) > tolerance / 2:
        raise BenchDataError(f"not settled, the last three period means spread over {np.ptp(whole[-3:]) * 1e3:.3g} mV")
    final = whole[-1]

    starts, means, common = sliding_means(table, fall, period, phase_start + count * period)
    if abs(common[-1]) > CM_LIMIT:
        raise BenchDataError(f"the output common mode ends {common[-1] * 1e3:+.1f} mV from vcm, "
                             f"beyond {CM_LIMIT * 1e3:g} mV")
    settled = measure.settle_time(starts, period, means, final, tolerance, common, CM_LIMIT)
    emf = measure.window_mean(table["time"], table["emf"], phase_start + (count - 1) * period,
                              phase_start + count * period)
    expected = 1e-3 * schedule["imbalance"] * schedule["bridge_supply"]
    if abs(emf) < 0.5 * abs(expected):
        raise BenchDataError(f"the imbalance EMF at the end is {emf * 1e3:.4g} mV")
    return {
        "settle_us": (settled - fall) * 1e6,
        "phase_settle_us": (settled - phase_start) * 1e6,
        "settled_mv": final * 1e3,
        "settled_ratio": final / (schedule["gain"] * emf),
    }


def offset(table, schedule, phase_start):
    """Input-referred mean of the first whole periods after the first phase, and the 20 kHz ripple of the first."""
    period = schedule["period"]
    if phase_start + OFFSET_PERIODS * period > schedule["stop"] * (1 + 1e-9):
        raise BenchDataError("the run ends before the offset periods")
    emf = measure.window_mean(table["time"], table["emf"], phase_start, phase_start + OFFSET_PERIODS * period)
    if abs(emf) > 1e-6:
        raise BenchDataError(f"the bridge is not balanced ({emf * 1e6:.3g} uV)")
    mean = measure.window_mean(table["time"], table["vout"], phase_start, phase_start + OFFSET_PERIODS * period)
    ripple = measure.fundamental_pp(table["time"], table["vout"], phase_start, period)
    return {"offset_uv": abs(mean / schedule["gain"]) * 1e6, "ripple_mv": ripple * 1e3}


def reset(folder):
    table, schedule = read_run(folder)
    level = schedule["supply"] / 2
    check_rst(table, schedule, level)
    start, phase_one = first_phase(table, schedule, level)
    figures = {"first_phase_us": (start - schedule["fall"]) * 1e6, "first_phase_is_ph1": int(phase_one)}
    figures.update(vcm_figures(table, schedule))
    if schedule["imbalance"] == 0:
        figures.update(offset(table, schedule, start))
    else:
        figures.update(settling(table, schedule, start))
    return figures
