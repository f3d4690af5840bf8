"""Recovery after a late bridge supply. Run through `python3 -m toubra.post recovery [FOLDER]`."""

from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_table, read_values

GAIN = 32.0
BAND = 0.01  # recovered once every later period mean is this close to the settled value
FLAT = 1e-3  # spread allowed over the last three period means
MIN_EMF = 1e-4  # V
COLUMNS = ["time", "vout", "emf", "bridge", "xp", "xn"]


def read_run(folder, name, stop):
    table = read_table(Path(folder) / f"{name}.dat", COLUMNS, min_rows=100)
    if table["time"][-1] < stop * (1 - 1e-9):
        raise BenchDataError(f"{name} run ended at {table['time'][-1]:.4g} s, before {stop:.4g} s")
    return table


def check_bridge_ramp(name, table, ramp_start, period):
    """The bridge supply must be off before its scheduled ramp and fully up one period later."""
    time, bridge = table["time"], table["bridge"]
    level = bridge[-1]
    if level <= 0:
        raise BenchDataError(f"{name}: the bridge supply ends at {level:.4g} V")
    before = bridge[time < ramp_start]
    after = bridge[time >= ramp_start + period]
    if after.size == 0 or np.any(np.abs(before) > 0.01 * level) or np.min(after) < 0.99 * level:
        raise BenchDataError(f"{name}: the bridge supply does not ramp at {ramp_start:.4g} s")


def settled_means(name, table, start, period):
    """Period means from start, after checking that the last three agree within FLAT."""
    time = table["time"]
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 3:
        raise BenchDataError(f"{name}: fewer than three periods")
    means = measure.period_means(time, table["vout"], start, period, count)
    spread = np.ptp(means[-3:])
    if spread > FLAT * abs(means[-1]):
        raise BenchDataError(f"{name}: not settled, the last three period means spread over {spread * 1e3:.4g} mV")
    return start + period * np.arange(count), means


def recovery_time(period_starts, period, means, settled, ramp_start):
    """Time from ramp_start to the end of the first period after which every mean stays within BAND."""
    ends = np.asarray(period_starts, dtype=float) + period
    after = np.nonzero(ends > ramp_start)[0]
    if after.size == 0:
        raise BenchDataError("no period after the bridge ramp")
    inside = np.abs(np.asarray(means, dtype=float) - settled) <= BAND * abs(settled)
    if not inside[-1]:
        raise BenchDataError(f"not recovered, the last period mean is {means[-1] * 1e3:.4g} mV "
                             f"against {settled * 1e3:.4g} mV settled")
    first = after[-1]
    while first > after[0] and inside[first - 1]:
        first -= 1
    return float(ends[first] - ramp_start)


def end_mean(table, column, last_start, period):
    return measure.window_mean(table["time"], table[column], last_start, last_start + period)


def recovery(folder):
    schedule = read_values(Path(folder) / "recovery.schedule", ["period", "start", "bridge", "stop", "reference"])
    period, start, ramp_start = schedule["period"], schedule["start"], schedule["bridge"]
    late = read_run(folder, "recovery", schedule["stop"])
    reference = read_run(folder, "reference", schedule["reference"])

    # REFERENCE
    check_bridge_ramp("reference", reference, 0.0, period)
    starts, means = settled_means("reference", reference, start, period)
    settled = means[-1]
    emf = end_mean(reference, "emf", starts[-1], period)
    if abs(emf) < MIN_EMF:
        raise BenchDataError(f"reference: the imbalance EMF at the end is {emf * 1e3:.4g} mV")
    xp_reference = end_mean(reference, "xp", starts[-1], period)

    # LATE BRIDGE SUPPLY
    check_bridge_ramp("recovery", late, ramp_start, period)
    starts, means = settled_means("recovery", late, start, period)
    recovered = recovery_time(starts, period, means, settled, ramp_start)

    return {
        "recovery_us": recovered * 1e6,
        "settled_mv": settled * 1e3,
        "settled_ratio": settled / (GAIN * emf),
        "end_error_pct": (means[-1] - settled) / abs(settled) * 100,
        "xp_peak_v": float(np.max(late["xp"][late["time"] >= ramp_start])),
        "xp_end_v": end_mean(late, "xp", starts[-1], period),
        "xn_end_v": end_mean(late, "xn", starts[-1], period),
        "xp_reference_v": xp_reference,
    }

