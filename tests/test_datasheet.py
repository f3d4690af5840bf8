import math

import numpy as np
import pytest

from toubra import datasheet
from toubra.data import BenchDataError

PERIOD = 50e-6


def chopped_output(spike, tau, droop, level=0.2, points=20000):
    """Each half period starts with a spike that decays with tau, then droops linearly."""
    time = np.linspace(0.0, PERIOD, points, endpoint=False)
    position = time % (PERIOD / 2)
    return time, level - spike * np.exp(-position / tau) - droop * position / (PERIOD / 2)


def test_edge_recovery_and_droop():
    time, vout = chopped_output(spike=0.06, tau=0.2e-6, droop=2e-3)
    recovery, droop = datasheet.edge_settling(time, vout, 0.0, PERIOD, 1)
    # the band is 1 % of the 0.199 V middle value, which the droop itself uses up to 1 mV of
    assert 0.5e-6 < recovery < 0.8e-6
    assert droop == pytest.approx(0.8 * 2e-3, rel=1e-3)


def test_edge_recovery_scales_with_the_spike_time_constant():
    time, vout = chopped_output(spike=0.06, tau=0.2e-6, droop=0.0)
    fast, _ = datasheet.edge_settling(time, vout, 0.0, PERIOD, 1)
    time, vout = chopped_output(spike=0.06, tau=0.4e-6, droop=0.0)
    slow, _ = datasheet.edge_settling(time, vout, 0.0, PERIOD, 1)
    # 0.06 exp(-t/tau) = 2 mV at t = tau ln 30
    assert fast == pytest.approx(0.2e-6 * math.log(30), rel=0.02)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_negative_output_keeps_magnitudes():
    time, vout = chopped_output(spike=0.06, tau=0.2e-6, droop=2e-3)
    recovery, droop = datasheet.edge_settling(time, -vout, 0.0, PERIOD, 1)
    assert 0.5e-6 < recovery < 0.8e-6
    assert droop == pytest.approx(1.6e-3, rel=1e-3)


def test_output_that_leaves_the_band_late_fails():
    time, vout = chopped_output(spike=0.0, tau=0.2e-6, droop=0.0)
    vout = vout + 0.05 * ((time % (PERIOD / 2)) > 0.8 * PERIOD / 2)
    with pytest.raises(BenchDataError):
        datasheet.edge_settling(time, vout, 0.0, PERIOD, 1)


def test_too_few_points_fail():
    time = np.linspace(0.0, PERIOD, 10)
    with pytest.raises(BenchDataError):
        datasheet.edge_settling(time, np.ones_like(time), 0.0, PERIOD, 1)


@pytest.mark.parametrize("order", [(30.0, 30.3), (30.3, 30.0)])
def test_worst_of_a_two_sided_row_is_farthest_from_the_middle(order):
    spec = {"min": 29.8, "max": 30.4}
    entries = [(value, "tt") for value in order]
    assert datasheet.worst_entry(spec, entries) == 30.3


@pytest.mark.parametrize("order", [(500.0, 650.0), (650.0, 500.0)])
def test_worst_of_a_lower_bound_is_the_least(order):
    assert datasheet.worst_entry({"min": 120}, [(value, "tt") for value in order]) == 500.0


def test_limit_text():
    assert datasheet.limit_text({"min": 29.8, "max": 30.4}) == ">= 29.8 and <= 30.4"
    assert datasheet.limit_text({}) == "reported"


def test_datasheet_without_runs_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    assert datasheet.main([str(tmp_path)]) == 1


def write_vcm_record(root, corner, peak, recovery):
    folder = root / "build" / "runs" / "reset_records" / "vcm" / "spec" / "reset_record" / f"{corner}_tfall_56u"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"vcm_peak_mv = {peak}\nvcm_recovery_us = {recovery}\nsettle_us = 74.5\n")


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_vcm_worst_takes_the_largest_step_and_recovery(tmp_path, order):
    figures = {"tt": (1.28, 0.68), "ss_cold": (2.13, 2.99)}
    for corner in order:
        write_vcm_record(tmp_path, corner, *figures[corner])
    assert datasheet.vcm_worst(datasheet.reset_records(tmp_path)) == (2.13, 2.99)
    assert list(datasheet.reset_records(tmp_path)["vcm"]) == ["tt", "ss_cold"]


def test_vcm_worst_takes_each_figure_from_its_own_worst_corner(tmp_path):
    write_vcm_record(tmp_path, "tt", 3.0, 0.5)
    write_vcm_record(tmp_path, "ff_cold", 1.0, 4.0)
    assert datasheet.vcm_worst(datasheet.reset_records(tmp_path)) == (3.0, 4.0)


def test_vcm_records_missing_give_none_and_say_so(tmp_path):
    assert datasheet.vcm_worst(datasheet.reset_records(tmp_path)) is None
    assert "have not been run" in datasheet.reset_record_lines(datasheet.reset_records(tmp_path))[0]


def test_vcm_record_garbled_fails(tmp_path):
    write_vcm_record(tmp_path, "tt", "1.2x", 0.68)
    with pytest.raises(BenchDataError):
        datasheet.vcm_worst(datasheet.reset_records(tmp_path))
