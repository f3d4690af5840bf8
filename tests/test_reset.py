import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from toubra import post, reset
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-6
START = 5e-6
RISE = 15e-6
FALL = 25e-6
PHASE = 30e-6  # first rising clk edge after FALL
SUPPLY = 3.3
TOLERANCE = 1e-3 * 64e-3 * SUPPLY


def clock(time, held_from, released_at, phase_one_first=True, short_by=0.0):
    """ph1 high in the second half of each period from START, both low while held."""
    in_period = (time - START) % PERIOD
    ph1 = np.where(in_period >= PERIOD / 2, SUPPLY, 0.0)
    ph2 = np.where(in_period < PERIOD / 2, SUPPLY, 0.0)
    held = (time > held_from) & (time < released_at)
    ph1[held] = 0.0
    ph2[held] = 0.0
    if not phase_one_first:
        early = (time >= released_at - PERIOD / 2) & (time < released_at)
        ph2[early] = SUPPLY
    if short_by:
        late = (time >= released_at) & (time < released_at + short_by)
        ph1[late] = 0.0
    return ph1, ph2


def write_run(folder, settled=0.2112, tau=5e-6, imbalance=2.0, gain=32.0, stop=START + 5 * PERIOD,
              vcm_dip=4e-3, vcm_tau=1.25e-6, vcm_left=0.0, offset=0.0, late_drift=0.0, off=16e-6,
              phase_one_first=True, short_by=0.0, held=True, points=100001, fall=FALL, phase=PHASE,
              bridge=SUPPLY, ripple=1e-3):
    time = np.linspace(0.0, stop, points)
    since = np.clip(time - phase, 0.0, None)
    running = time >= phase
    square = np.where(((time - START) % PERIOD) < PERIOD / 2, ripple, -ripple)
    vout = np.where(running, settled * (1 - np.exp(-since / tau)) + square, 0.0)
    vout = vout + np.where(time < RISE, settled + square, 0.0) + gain * offset * running
    vout = vout + late_drift * np.clip(time - 3 * PERIOD, 0.0, None) / PERIOD
    vcm = 1.65 - vcm_dip * np.exp(-np.clip(time - RISE, 0.0, None) / vcm_tau) * (time >= RISE)
    vcm = vcm + vcm_left * (time >= RISE)
    emf = np.full_like(time, 1e-3 * imbalance * bridge)
    ph1, ph2 = clock(time, RISE if held else stop, phase, phase_one_first, short_by)
    columns = {
        "time": time,
        "vout": vout,
        "common": vcm - 0.01,
        "vcm": vcm,
        "emf": emf,
        "bridge": np.full_like(time, bridge),
        "ph1": ph1,
        "ph2": ph2,
        "rst": np.where((time >= RISE) & (time < fall), SUPPLY, 0.0),
    }
    names = list(columns)
    np.savetxt(folder / "reset.dat", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="")
    (folder / "reset.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nstop {stop}\nrise {RISE}\noff {off}\non 18e-6\nfall {fall}\n"
        f"imbalance {imbalance}\ngain {gain}\nsupply {SUPPLY}\nbridge_supply {bridge}\n")


def expected_settle(tau, settled):
    """End of the first sliding window whose mean lies within the tolerance, from rst falling."""
    lag = tau * math.log(settled * tau / (PERIOD * TOLERANCE))
    start = FALL + math.ceil((PHASE + lag - FALL) / reset.STEP) * reset.STEP
    return (start + PERIOD - FALL) * 1e6


@pytest.mark.parametrize("tau", [5e-6, 7e-6])
def test_settling_after_release(tmp_path, tau):
    write_run(tmp_path, tau=tau)
    figures = reset.reset(tmp_path)
    assert figures["first_phase_us"] == pytest.approx(5.0, abs=0.01)
    # 78.5 us at 5 us, 90.0 us at 7 us
    assert figures["settle_us"] == pytest.approx(expected_settle(tau, 0.2112), abs=0.01)
    assert figures["phase_settle_us"] == pytest.approx(figures["settle_us"] - 5.0, abs=0.01)
    assert figures["settled_mv"] == pytest.approx(211.2, abs=0.01)
    assert figures["settled_ratio"] == pytest.approx(0.2112 / (32 * 6.6e-3), rel=1e-3)


def test_negative_output_settles_alike(tmp_path):
    write_run(tmp_path, settled=-0.2112, imbalance=-2.0)
    figures = reset.reset(tmp_path)
    assert figures["settle_us"] == pytest.approx(expected_settle(5e-6, 0.2112), abs=0.01)
    assert figures["settled_ratio"] == pytest.approx(1.0, abs=0.01)


def test_gain_sets_ratio_but_not_tolerance(tmp_path):
    write_run(tmp_path, gain=64.0, imbalance=1.0)
    figures = reset.reset(tmp_path)
    assert figures["settle_us"] == pytest.approx(expected_settle(5e-6, 0.2112), abs=0.01)
    assert figures["settled_ratio"] == pytest.approx(0.2112 / (64 * 3.3e-3), rel=1e-3)


def test_vcm_recovery(tmp_path):
    write_run(tmp_path, off=RISE + 9e-6)
    figures = reset.reset(tmp_path)
    assert figures["vcm_recovery_us"] == pytest.approx(1.25 * math.log(4), abs=0.01)
    assert figures["vcm_peak_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["vcm_at_fall_mv"] == pytest.approx(0.0, abs=0.01)


def test_vcm_recovery_left_out_when_bridge_switches_early(tmp_path):
    write_run(tmp_path)
    assert "vcm_recovery_us" not in reset.reset(tmp_path)


@pytest.mark.parametrize("left", [1.5e-3, -1.5e-3])
def test_release_before_vcm_recovers_fails(tmp_path, left):
    write_run(tmp_path, vcm_left=left)
    with pytest.raises(BenchDataError, match="before it has recovered"):
        reset.reset(tmp_path)


@pytest.mark.parametrize("offset", [10e-6, -10e-6])
def test_offset_after_release(tmp_path, offset):
    write_run(tmp_path, settled=0.0, imbalance=0.0, offset=offset, stop=PHASE + 2 * PERIOD + 5e-6)
    figures = reset.reset(tmp_path)
    assert figures["offset_uv"] == pytest.approx(10.0, rel=1e-3)
    assert "settle_us" not in figures


@pytest.mark.parametrize("ripple", [2e-3, -0.5e-3])
def test_ripple_after_release(tmp_path, ripple):
    """A square wave of +-2 mV has a fundamental of 16/pi mV peak to peak, of either sign."""
    write_run(tmp_path, settled=0.0, imbalance=0.0, ripple=ripple, stop=PHASE + 2 * PERIOD + 5e-6)
    figures = reset.reset(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(8 / math.pi * abs(ripple) * 1e3, rel=1e-3)


def test_ripple_is_read_from_the_first_phase(tmp_path):
    """The output is held at zero until the clock restarts, so a window from rst falling would read less."""
    write_run(tmp_path, settled=0.0, imbalance=0.0, fall=30.1e-6, phase=START + PERIOD, stop=START + 4 * PERIOD)
    assert reset.reset(tmp_path)["ripple_mv"] == pytest.approx(8 / math.pi, rel=1e-3)


def test_bridge_on_its_own_supply(tmp_path):
    """2 mV/V of a 2.5 V bridge gives 5 mV of EMF, which the release must settle to."""
    write_run(tmp_path, settled=32 * 5e-3, bridge=2.5)
    figures = reset.reset(tmp_path)
    assert figures["settled_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(expected_settle(5e-6, 32 * 5e-3), abs=0.01)


@pytest.mark.parametrize("shift", [0.066, -0.066])
def test_common_mode_left_off_vcm_fails(tmp_path, shift):
    write_run(tmp_path)
    table = np.loadtxt(tmp_path / "reset.dat", skiprows=1)
    header = (tmp_path / "reset.dat").read_text().splitlines()[0]
    table[:, header.split().index("common")] += shift
    np.savetxt(tmp_path / "reset.dat", table, header=header, comments="")
    with pytest.raises(BenchDataError, match="common mode ends"):
        reset.reset(tmp_path)


def test_bridge_supply_missing_from_the_schedule_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "reset.schedule").read_text()
    (tmp_path / "reset.schedule").write_text(text.replace("bridge_supply 3.3\n", ""))
    with pytest.raises(BenchDataError, match="bridge_supply"):
        reset.reset(tmp_path)


def test_bridge_far_below_its_stated_supply_fails(tmp_path):
    """An EMF under half of 2 mV/V of the stated bridge supply is a bench that did not apply it."""
    write_run(tmp_path, settled=32 * 2e-3, bridge=1.0)
    text = (tmp_path / "reset.schedule").read_text()
    (tmp_path / "reset.schedule").write_text(text.replace("bridge_supply 1.0", "bridge_supply 3.3"))
    with pytest.raises(BenchDataError, match="imbalance EMF"):
        reset.reset(tmp_path)


def test_offset_with_imbalance_left_fails(tmp_path):
    write_run(tmp_path, settled=0.0, imbalance=0.0, stop=PHASE + 2 * PERIOD + 5e-6)
    table = (tmp_path / "reset.dat").read_text().splitlines()
    header = table[0].split()
    rows = [line.split() for line in table[1:]]
    for row in rows:
        row[header.index("emf")] = "1e-4"
    (tmp_path / "reset.dat").write_text("\n".join([table[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(BenchDataError, match="not balanced"):
        reset.reset(tmp_path)


def test_clock_not_held_fails(tmp_path):
    write_run(tmp_path, held=False)
    with pytest.raises(BenchDataError, match="held"):
        reset.reset(tmp_path)


def test_phase_two_while_held_fails(tmp_path):
    write_run(tmp_path, phase_one_first=False)
    with pytest.raises(BenchDataError, match="ph2 is high"):
        reset.reset(tmp_path)


def test_release_on_a_falling_edge_starts_with_phase_two(tmp_path):
    """rst falls just after a rising clk edge, and the next falling edge starts a whole phase 2."""
    write_run(tmp_path, fall=30.1e-6, phase=START + PERIOD, stop=START + 6 * PERIOD)
    figures = reset.reset(tmp_path)
    assert figures["first_phase_us"] == pytest.approx(24.9, abs=0.01)
    assert figures["first_phase_is_ph1"] == 0


def test_release_later_than_half_a_period_fails(tmp_path):
    write_run(tmp_path, phase=START + PERIOD, stop=START + 6 * PERIOD)
    with pytest.raises(BenchDataError, match="later than half a period"):
        reset.reset(tmp_path)


def test_short_first_phase_fails(tmp_path):
    write_run(tmp_path, short_by=5e-6)
    with pytest.raises(BenchDataError, match="whole phase"):
        reset.reset(tmp_path)


def test_unsettled_end_fails(tmp_path):
    write_run(tmp_path, late_drift=0.2e-3)
    with pytest.raises(BenchDataError, match="not settled"):
        reset.reset(tmp_path)


def test_run_that_stopped_early_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "reset.schedule").read_text().replace(f"stop {START + 5 * PERIOD}", "stop 4e-4")
    (tmp_path / "reset.schedule").write_text(text)
    with pytest.raises(BenchDataError, match="ended"):
        reset.reset(tmp_path)


@pytest.mark.parametrize("name", ["reset.dat", "reset.schedule"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert post.main(["reset", str(tmp_path)]) == 1


def test_garbled_schedule_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "garbled_reset.schedule", tmp_path / "reset.schedule")
    assert post.main(["reset", str(tmp_path)]) == 1


def test_figures_printed(tmp_path, capsys):
    write_run(tmp_path)
    assert post.main(["reset", str(tmp_path)]) == 0
    assert "settle_us = 78.5" in capsys.readouterr().out
