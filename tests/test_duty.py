import shutil
from pathlib import Path

import numpy as np
import pytest

from toubra import duty, post
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-6
START = 5e-6
STOP = START + 7 * PERIOD
GAP = 10e-9  # non-overlap between the phases
SWING = 3.3


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def clock(time, high_from, high_to):
    """0 to SWING with 1 ns ramps, high from high_from to high_to of each period after START."""
    phase = np.where(time < START, -1.0, (time - START) % PERIOD)
    ramp = 1e-9
    rising = np.clip((phase - high_from) / ramp, 0.0, 1.0)
    falling = np.clip((phase - high_to) / ramp, 0.0, 1.0)
    return SWING * (rising - falling)


def duty_run(folder, set_duty=0.45, clock_duty=None, gain=32.0, offset=0.0, ota_offset=0.0, drift=0.0,
             ripple=1e-3, points=140001):
    """A run whose output is gain * (emf + offset) plus a zero-mean chop ripple, stepped 1.65 mV in period 5.

    Phase 2 is high for clock_duty of each period from its start, and phase 1 for the rest, less the gaps.
    drift adds that much input-referred offset per period.
    """
    clock_duty = set_duty if clock_duty is None else clock_duty
    time = np.linspace(0.0, STOP, points)
    emf = np.where(time >= START + 5 * PERIOD + 5e-6, 1.65e-3, 0.0)
    ph2 = clock(time, GAP, clock_duty * PERIOD)
    ph1 = clock(time, clock_duty * PERIOD + GAP, PERIOD)
    ph1 = np.where(time < START, SWING, ph1)

    phase = (time - START) % PERIOD
    square = np.where(time < START, 0.0, np.where(phase < clock_duty * PERIOD, 1.0 - clock_duty, -clock_duty))
    level = offset + drift * (time - START) / PERIOD
    vout = gain * (emf + level) + ripple * square
    vx = np.where(time == 0.0, -ota_offset, 1e-3 * np.sin(2 * np.pi * time / PERIOD))
    write_table(folder / "duty.dat", {"time": time, "vout": vout, "emf": emf, "vx": vx, "ph1": ph1, "ph2": ph2})
    (folder / "duty.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop {STOP}\nduty {set_duty}\n")


# KNOWN ANSWERS

@pytest.mark.parametrize("offset, ota_offset", [(2.5e-6, 180e-6), (-1.3e-6, -210e-6)])
def test_figures_of_known_run(tmp_path, offset, ota_offset):
    duty_run(tmp_path, offset=offset, ota_offset=ota_offset)
    figures = duty.duty(tmp_path)
    assert figures["offset_uv"] == pytest.approx(offset * 1e6, rel=1e-3)
    assert figures["ota_offset_uv"] == pytest.approx(ota_offset * 1e6, rel=1e-9)
    assert figures["loaded_gain_db"] == pytest.approx(30.103, abs=1e-3)
    assert figures["duty"] == 0.45


def test_offset_is_referred_through_the_measured_gain(tmp_path):
    duty_run(tmp_path, gain=16.0, offset=2e-6)
    figures = duty.duty(tmp_path)
    assert figures["offset_uv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["loaded_gain_db"] == pytest.approx(24.082, abs=1e-3)


@pytest.mark.parametrize("set_duty", [0.45, 0.55])
def test_phase_fractions(tmp_path, set_duty):
    duty_run(tmp_path, set_duty=set_duty)
    figures = duty.duty(tmp_path)
    assert figures["phase2_fraction"] == pytest.approx(set_duty - GAP / PERIOD, abs=1e-4)
    assert figures["phase1_fraction"] == pytest.approx(1.0 - set_duty - GAP / PERIOD, abs=1e-4)


def test_high_fraction_interpolates_edges():
    time = np.linspace(0.0, 100e-6, 101)
    level = np.where(np.arange(101) % 50 <= 15, SWING, 0.0)
    fraction, rising = duty.high_fraction(time, level, 0.0, 100e-6)
    # every crossing lies half a sample after the last level, so the pulses read 15.5, 16 and 0.5 us
    assert fraction == pytest.approx(0.32, abs=1e-9)
    assert rising == 2


# WRONG RUNS

def test_duty_not_taken_fails(tmp_path):
    duty_run(tmp_path, set_duty=0.45, clock_duty=0.5)
    with pytest.raises(BenchDataError, match="phase 2"):
        duty.duty(tmp_path)


def test_swapped_phases_fail(tmp_path):
    duty_run(tmp_path)
    table = np.loadtxt(tmp_path / "duty.dat", skiprows=1)
    table[:, [4, 5]] = table[:, [5, 4]]
    np.savetxt(tmp_path / "duty.dat", table, header="time vout emf vx ph1 ph2", comments="")
    with pytest.raises(BenchDataError, match="phase 1"):
        duty.duty(tmp_path)


def test_stopped_clock_fails(tmp_path):
    duty_run(tmp_path)
    table = np.loadtxt(tmp_path / "duty.dat", skiprows=1)
    table[:, 5] = 0.0
    np.savetxt(tmp_path / "duty.dat", table, header="time vout emf vx ph1 ph2", comments="")
    with pytest.raises(BenchDataError, match="swings"):
        duty.duty(tmp_path)


def test_unsettled_output_fails(tmp_path):
    duty_run(tmp_path, offset=2e-6, drift=0.2e-6)
    with pytest.raises(BenchDataError, match="moves"):
        duty.duty(tmp_path)


def test_small_drift_passes(tmp_path):
    duty_run(tmp_path, offset=2e-6, drift=-0.01e-6)
    figures = duty.duty(tmp_path)
    assert figures["offset_uv"] == pytest.approx(1.96, abs=1e-3)
    assert figures["drift_uv"] == pytest.approx(-0.01, abs=2e-3)


def test_run_that_stopped_early_fails(tmp_path):
    duty_run(tmp_path)
    (tmp_path / "duty.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop 1e-3\nduty 0.45\n")
    with pytest.raises(BenchDataError, match="ended"):
        duty.duty(tmp_path)


def test_schedule_without_duty_fails(tmp_path):
    duty_run(tmp_path)
    (tmp_path / "duty.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop {STOP}\n")
    assert post.main(["duty", str(tmp_path)]) == 1


def test_missing_table_fails(tmp_path):
    duty_run(tmp_path)
    (tmp_path / "duty.dat").unlink()
    assert post.main(["duty", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    duty_run(tmp_path)
    shutil.copy(CASES / "garbled_duty.dat", tmp_path / "duty.dat")
    assert post.main(["duty", str(tmp_path)]) == 1
