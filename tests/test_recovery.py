import numpy as np
import pytest

from toubra import post, recovery
from toubra.data import BenchDataError

PERIOD = 50e-6
START = 5e-6
BRIDGE = 200e-6
STOP = START + 24 * PERIOD
REFERENCE = START + 12 * PERIOD


def write_table(path, ramp_at, stop, settled, tau, emf, points=12001):
    """Output rising exponentially to settled from the bridge ramp, with a chop-rate square wave on it."""
    time = np.linspace(0.0, stop, points)
    since = np.clip(time - ramp_at, 0.0, None)
    on = time >= ramp_at
    square = np.where(((time - START) % PERIOD) < PERIOD / 2, 1.0, -1.0)
    lift = 0.83 + 1.6 * np.exp(-since / tau) * on
    columns = {
        "time": time,
        "vout": settled * (1 - np.exp(-since / tau)) + 2e-3 * square,
        "emf": np.where(on, emf, 0.0),
        "bridge": np.where(on, 3.3, 0.0),
        "xp": lift,
        "xn": lift,
    }
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def write_run(folder, settled=0.211, tau=100e-6, emf=6.6e-3, bridge_at=BRIDGE, stop=STOP, late_share=1.0,
              reference_tau=10e-6):
    """A late run settling to late_share of the reference run's output, and the reference run."""
    write_table(folder / "recovery.dat", bridge_at, stop, late_share * settled, tau, emf)
    write_table(folder / "reference.dat", 0.0, REFERENCE, settled, reference_tau, emf, points=6001)
    (folder / "recovery.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nbridge {BRIDGE}\nstop {stop}\nreference {REFERENCE}\n")


def test_exponential_recovery(tmp_path):
    write_run(tmp_path)
    figures = recovery.recovery(tmp_path)
    # the period from 655 us is the first whose mean lies within 1 % (0.83 %, the one before 1.37 %)
    assert figures["recovery_us"] == pytest.approx(505.0, abs=0.5)
    assert figures["settled_mv"] == pytest.approx(211.0, rel=1e-4)
    assert figures["settled_ratio"] == pytest.approx(0.211 / (32 * 6.6e-3), rel=1e-4)
    assert figures["end_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["xp_peak_v"] == pytest.approx(2.43, abs=1e-3)
    assert figures["xp_end_v"] == pytest.approx(0.83, abs=1e-3)


def test_slower_recovery_is_longer(tmp_path):
    write_run(tmp_path, tau=200e-6, stop=START + 48 * PERIOD)
    # the period from 1105 us is the first within 1 % (0.96 %, the one before 1.23 %)
    assert recovery.recovery(tmp_path)["recovery_us"] == pytest.approx(955.0, abs=0.5)


def test_settled_value_comes_from_reference(tmp_path):
    """A late run that flattens 0.6 % low is judged against the reference, not against its own end."""
    write_run(tmp_path, late_share=0.994)
    figures = recovery.recovery(tmp_path)
    # the period from 755 us is the first within 1 % of 211 mV (0.90 %, the one before 1.10 %)
    assert figures["recovery_us"] == pytest.approx(605.0, abs=0.5)
    assert figures["end_error_pct"] == pytest.approx(-0.6, abs=0.01)


@pytest.mark.parametrize("output_sign, emf_sign, ratio", [(-1, 1, -1.0), (-1, -1, 1.0), (1, -1, -1.0)])
def test_sign_of_settled_output(tmp_path, output_sign, emf_sign, ratio):
    write_run(tmp_path, settled=output_sign * 0.2112, emf=emf_sign * 6.6e-3)
    figures = recovery.recovery(tmp_path)
    assert figures["recovery_us"] == pytest.approx(505.0, abs=0.5)
    assert figures["settled_mv"] == pytest.approx(output_sign * 211.2, rel=1e-4)
    assert figures["settled_ratio"] == pytest.approx(ratio, rel=1e-4)


@pytest.mark.parametrize("tau", [2e-3, 150e-6])
def test_unsettled_run_fails(tmp_path, tau):
    """Far off at the end, and within 1 % but still moving by more than 0.1 %."""
    write_run(tmp_path, tau=tau)
    with pytest.raises(BenchDataError, match="recovery: not settled"):
        recovery.recovery(tmp_path)


def test_unsettled_reference_fails(tmp_path):
    write_run(tmp_path, reference_tau=150e-6)
    with pytest.raises(BenchDataError, match="reference: not settled"):
        recovery.recovery(tmp_path)


@pytest.mark.parametrize("late_share", [0.98, 1.02])
def test_flat_run_away_from_reference_fails(tmp_path, late_share):
    write_run(tmp_path, late_share=late_share)
    with pytest.raises(BenchDataError, match="not recovered"):
        recovery.recovery(tmp_path)


def test_ramp_away_from_schedule_fails(tmp_path):
    write_run(tmp_path, bridge_at=BRIDGE + 2 * PERIOD)
    with pytest.raises(BenchDataError, match="does not ramp"):
        recovery.recovery(tmp_path)


def test_missing_imbalance_fails(tmp_path):
    write_run(tmp_path, emf=0.0)
    with pytest.raises(BenchDataError, match="EMF"):
        recovery.recovery(tmp_path)


def test_run_that_stopped_early_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "recovery.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nbridge {BRIDGE}\nstop 2e-3\nreference {REFERENCE}\n")
    with pytest.raises(BenchDataError, match="ended"):
        recovery.recovery(tmp_path)


@pytest.mark.parametrize("name", ["recovery.dat", "reference.dat", "recovery.schedule"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert post.main(["recovery", str(tmp_path)]) == 1


@pytest.mark.parametrize("row", ["1.0e-4 0.2 6.6e-3 3.3 0.83", "1.0e-4 0.2 6.6e-3 3.3 0.83 O.83"])
def test_garbled_table_fails(tmp_path, row):
    write_run(tmp_path)
    lines = (tmp_path / "recovery.dat").read_text().splitlines()
    lines[1000] = row
    (tmp_path / "recovery.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["recovery", str(tmp_path)]) == 1


def test_garbled_schedule_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "recovery.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nbridge 200 us\nstop {STOP}\nreference {REFERENCE}\n")
    assert post.main(["recovery", str(tmp_path)]) == 1
