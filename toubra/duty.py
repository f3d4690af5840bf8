"""Residual input offset against the chop clock's duty cycle, beside the OTA's own offset at .op.

Run through `python3 -m toubra.post duty [FOLDER]`.
"""

from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_table, read_values

COLUMNS = ["time", "vout", "emf", "vx", "ph1", "ph2"]
FRACTION_TOLERANCE = 0.01  # measured phase fractions against the deck's duty
SETTLE_FLOOR = 0.05e-6  # input-referred, V
SETTLE_SHARE = 0.02  # of the offset itself


def high_fraction(time, level, start, stop):
    """Share of [start, stop] in which level lies above the middle of its swing, and the rising edges."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise BenchDataError(f"window {start} to {stop} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, level)], level[inside], [np.interp(stop, time, level)]))
    bottom, top = np.min(v), np.max(v)
    if top - bottom < 1.0:
        raise BenchDataError(f"the clock swings {top - bottom:.3g} V only")
    threshold = 0.5 * (bottom + top)

    rising = measure.crossings(t, v, threshold, True)
    falling = measure.crossings(t, v, threshold, False)
    high, state, last = 0.0, bool(v[0] > threshold), start
    for time_at, rises in sorted([(edge, True) for edge in rising] + [(edge, False) for edge in falling]):
        if state:
            high += time_at - last
        state, last = rises, time_at
    if state:
        high += stop - last
    return high / (stop - start), len(rising)


def duty(folder):
    folder = Path(folder)
    table = read_table(folder / "duty.dat", COLUMNS, min_rows=100)
    values = read_values(folder / "duty.schedule", ["period", "start", "stop", "duty"])
    period, start, set_duty = values["period"], values["start"], values["duty"]
    time = table["time"]
    if time[-1] < values["stop"] * (1 - 1e-9):
        raise BenchDataError(f"duty run ended at {time[-1]:.4g} s, before {values['stop']:.4g} s")
    if not 0.0 < set_duty < 1.0:
        raise BenchDataError(f"duty {set_duty} is not a fraction")

    # OTA OFFSET AT .OP
    # The first row is the transient's .op, where the pseudo-resistors close a unity loop around the OTA.
    if time[0] != 0.0:
        raise BenchDataError("the table does not start at the operating point")
    middle = 0.5 * (np.max(table["ph1"]) + np.min(table["ph1"]))
    if not (table["ph1"][0] > middle and table["ph2"][0] < middle):
        raise BenchDataError("the operating point is not in phase 1")
    ota_offset = -table["vx"][0]

    # PHASE FRACTIONS
    first, last = start + 3 * period, start + 5 * period
    fractions = {}
    for phase in ("ph1", "ph2"):
        fraction, pulses = high_fraction(time, table[phase], first, last)
        if pulses != 2:
            raise BenchDataError(f"{phase} rises {pulses} times in two periods")
        fractions[phase] = fraction
    if abs(fractions["ph2"] - set_duty) > FRACTION_TOLERANCE:
        raise BenchDataError(f"phase 2 lasts {fractions['ph2']:.4f} of the period, not the duty {set_duty}")
    if abs(fractions["ph1"] - (1.0 - set_duty)) > FRACTION_TOLERANCE:
        raise BenchDataError(f"phase 1 lasts {fractions['ph1']:.4f} of the period, not {1.0 - set_duty:.4f}")

    # RESIDUAL OFFSET
    def mean(name, index, count=1):
        return measure.window_mean(time, table[name], start + index * period, start + (index + count) * period)

    balanced = mean("vout", 3, 2)
    gain_ratio = measure.gain_between(balanced, mean("vout", 6), mean("emf", 3, 2), mean("emf", 6))
    gain_db = measure.to_db(gain_ratio)
    offset = balanced / gain_ratio

    # The pseudo-resistors settle over milliseconds, so the offset can still creep here. The creep from
    # period 3 to 4 is printed, and only a gross one fails.
    drift = (mean("vout", 4) - mean("vout", 3)) / gain_ratio
    if abs(drift) > SETTLE_FLOOR + SETTLE_SHARE * abs(offset):
        raise BenchDataError(f"the balanced output moves by {drift * 1e6:.3g} uV (input) from period 3 to 4")

    return {
        "duty": set_duty,
        "phase1_fraction": fractions["ph1"],
        "phase2_fraction": fractions["ph2"],
        "offset_uv": offset * 1e6,
        "ota_offset_uv": ota_offset * 1e6,
        "drift_uv": drift * 1e6,
        "loaded_gain_db": gain_db,
    }

