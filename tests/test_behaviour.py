import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from toubra import behaviour
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"
VDD = 3.3
IDEAL = {"a0": 1e9, "pole_hz": 100.0, "vos_v": 0.0, "cin_f": 8e-12, "cfb_f": 250e-15, "cp_f": 0.0, "fchop_hz": 20e3,
         "duty": 0.5, "gap_s": 0.0, "charge_offset_v": 0.0, "ripple_x_gain": 0.0, "ripple_x_phase_deg": 0.0,
         "ripple_out_gain": 0.0, "ripple_out_phase_deg": 0.0, "pseudo_ohm": 0.0}
TYPICAL = dict(IDEAL, a0=1.4e5, cp_f=0.25e-12, gap_s=3e-9)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return behaviour.compile_model(tmp_path_factory.mktemp("model"))


def input_share(parameters):
    """(cin + cfb + cp) / cin, which refers a voltage at the OTA input to the amplifier input."""
    return (parameters["cin_f"] + parameters["cfb_f"] + parameters["cp_f"]) / parameters["cin_f"]


# GAIN

@pytest.mark.parametrize("cfb, ratio", [(250e-15, 32), (1e-12, 8), (125e-15, 64)])
def test_ideal_gain_is_the_capacitor_ratio(binary, tmp_path, cfb, ratio):
    parameters = dict(IDEAL, cfb_f=cfb)
    assert behaviour.gain_db(binary, parameters, tmp_path, VDD) == pytest.approx(20 * math.log10(ratio), abs=1e-3)


@pytest.mark.parametrize("a0", [300.0, 3000.0])
def test_finite_gain_loses_the_loop_gain_error(binary, tmp_path, a0):
    """Without a gap, because the output droops toward 0 at the open-loop pole while the output chopper is open."""
    parameters = dict(TYPICAL, a0=a0, pole_hz=1e4, gap_s=0.0)
    loop = a0 / input_share(parameters) / 32
    expected = 20 * math.log10(32 / (1 + 1 / loop))
    assert behaviour.gain_db(binary, parameters, tmp_path, VDD) == pytest.approx(expected, abs=1e-4)


def test_linearity_of_the_linear_model(binary, tmp_path):
    figures = behaviour.linearity(binary, IDEAL, tmp_path, VDD)
    assert figures["imbalance_mv_per_v"] == pytest.approx(np.linspace(-2, 2, 9))
    assert figures["vout_v"][-1] == pytest.approx(32 * 2e-3 * VDD, rel=1e-6)
    assert figures["vout_v"][0] == pytest.approx(-32 * 2e-3 * VDD, rel=1e-6)
    assert figures["line_gain_db"] == pytest.approx(20 * math.log10(32), abs=1e-3)
    assert figures["worst_deviation_ppm"] < 1.0


def test_slow_loop_is_refused(binary, tmp_path):
    with pytest.raises(BenchDataError):
        behaviour.gain_db(binary, dict(TYPICAL, pole_hz=0.01), tmp_path, VDD)


# OFFSET

@pytest.mark.parametrize("duty", [0.55, 0.45])
def test_ota_offset_leaves_the_duty_residue(binary, tmp_path, duty):
    parameters = dict(TYPICAL, vos_v=1e-3)
    expected = 1e-3 * (2 * duty - 1) * input_share(parameters) * 1e6
    figures = behaviour.duty_offset(binary, parameters, tmp_path, [duty, 0.5])
    assert figures["duty"] == [duty, 0.5]
    assert figures["offset_uv"][0] == pytest.approx(expected, rel=1e-3)
    assert abs(figures["offset_uv"][1]) < 1e-3


def test_charge_offset_is_not_chopped_away(binary, tmp_path):
    figures = behaviour.duty_offset(binary, dict(TYPICAL, charge_offset_v=-10e-6), tmp_path, [0.5])
    assert figures["offset_uv"][0] == pytest.approx(-10.0, rel=1e-3)


def test_offset_record_of_a_steady_residue(binary, tmp_path):
    parameters = dict(TYPICAL, vos_v=1e-3, duty=0.55)
    figures = behaviour.offset_record(binary, parameters, tmp_path, 20)
    assert len(figures["offset_uv"]) == 20
    assert figures["mean_uv"] == pytest.approx(0.1 * input_share(parameters) * 1e3, rel=1e-3)
    assert figures["spread_uv"] < 1e-6


def test_waveform_starts_in_phase_2(binary, tmp_path):
    """With vos the output sits (cin + cfb + cp) / cfb vos below its mean in phase 2, which opens the period."""
    parameters = dict(IDEAL, vos_v=1e-3)
    time, vout = behaviour.chop_waveform(binary, parameters, tmp_path, emf=1e-3, points=2000)
    assert 2000 <= len(time) <= 2100
    local = time - time[0]
    step = input_share(parameters) * 32 * 1e-3
    assert np.mean(vout[(local > 1e-6) & (local < 24e-6)]) == pytest.approx(32e-3 - step, rel=1e-4)
    assert np.mean(vout[local > 26e-6]) == pytest.approx(32e-3 + step, rel=1e-4)


# SUPPLY RIPPLE

def folded(parameters, ripple_v, harmonic, phase_deg):
    """Input-referred DC shift of ripple through kx at an odd harmonic, for a sine and a cosine phase.

    m(t) is -1 in the first half period, so its sine term at harmonic n is -4/(n pi). The DC term of
    m(t) ripple sin(n w t + phi) is then -2/(n pi) cos(phi) and of ripple cos(n w t + phi) +2/(n pi) sin(phi).
    """
    share = input_share(parameters) * parameters["ripple_x_gain"] * ripple_v * 2 / (harmonic * math.pi)
    phi = math.radians(phase_deg)
    return -share * math.cos(phi) * 1e6, share * math.sin(phi) * 1e6


@pytest.mark.parametrize("phase_deg, worst", [(30.0, "shift_0deg_uv"), (60.0, "shift_90deg_uv")])
def test_ripple_at_the_third_harmonic_folds(binary, tmp_path, phase_deg, worst):
    parameters = dict(IDEAL, ripple_x_gain=1e-3, ripple_x_phase_deg=phase_deg)
    kx = 1e-3 * np.exp(1j * math.radians(phase_deg))
    coupling = behaviour.Coupling(IDEAL, [20e3, 200e3], [kx, kx], [0.0, 0.0])
    figures = behaviour.ripple_fold(binary, coupling, tmp_path, [60e3])
    sine, cosine = folded(parameters, 20e-3, 3, phase_deg)
    assert figures["shift_0deg_uv"][0] == pytest.approx(sine, rel=1e-3)
    assert figures["shift_90deg_uv"][0] == pytest.approx(cosine, rel=1e-3)
    assert figures["shift_uv"][0] == pytest.approx(abs(figures[worst][0]), rel=1e-9)
    assert figures["worst_shift_uv"] == figures["shift_uv"][0]


def test_output_side_ripple_does_not_fold(binary, tmp_path):
    coupling = behaviour.Coupling(IDEAL, [20e3, 200e3], [0.0, 0.0], [1e-3, 1e-3])
    figures = behaviour.ripple_fold(binary, coupling, tmp_path, [60e3])
    assert figures["shift_uv"][0] < 1e-3


def test_coupling_interpolates_in_log_frequency():
    """kout's phase runs from -170 to -190 deg, which an interpolation without unwrapping would take through 0."""
    coupling = behaviour.Coupling(IDEAL, [1e6, 10e3], [4e-3 * np.exp(1j * math.radians(170)), 2e-3],
                                  [1e-3 * np.exp(1j * math.radians(170)), 3e-3 * np.exp(-1j * math.radians(170))])
    parameters = coupling.at(100e3)
    assert parameters["ripple_x_gain"] == pytest.approx(3e-3)
    assert parameters["ripple_x_phase_deg"] == pytest.approx(85.0)
    assert parameters["ripple_out_gain"] == pytest.approx(2e-3)
    assert abs(parameters["ripple_out_phase_deg"]) == pytest.approx(180.0)
    assert parameters["a0"] == IDEAL["a0"]


@pytest.mark.parametrize("frequency", [5e3, 2e6])
def test_coupling_outside_the_table_is_refused(frequency):
    coupling = behaviour.Coupling(IDEAL, [10e3, 1e6], [1e-3, 1e-3], [0.0, 0.0])
    with pytest.raises(BenchDataError):
        coupling.at(frequency)


# FAILURES

@pytest.mark.parametrize("change", [{"drop": "a0"}, {"add": "duty_cycle"}])
def test_bad_parameter_names_are_refused(binary, tmp_path, change):
    parameters = dict(IDEAL)
    parameters.pop(change.get("drop"), None)
    if "add" in change:
        parameters[change["add"]] = 0.5
    with pytest.raises(BenchDataError):
        behaviour.run(binary, parameters, {"emf": [(0.0, 2)]}, tmp_path)


@pytest.mark.parametrize("case", ["behaviour_missing_a0.run", "behaviour_unknown_name.run", "behaviour_garbled.run"])
def test_bench_refuses_a_bad_run_file(binary, tmp_path, case):
    with pytest.raises(BenchDataError, match="failed"):
        behaviour.simulate(binary, CASES / case, tmp_path / "table.dat", 2)


def test_bench_reads_a_good_run_file(binary, tmp_path):
    """The bad run files differ from this one by one line each."""
    good = (CASES / "behaviour_unknown_name.run").read_text().replace("duty_cycle 0.5\n", "")
    (tmp_path / "good.run").write_text(good)
    table = behaviour.simulate(binary, tmp_path / "good.run", tmp_path / "table.dat", 2)
    assert list(table["period"]) == [0, 1]


@pytest.mark.parametrize("case", ["behaviour_garbled.dat", "behaviour_nan.dat", "behaviour_short.dat",
                                  "no_such_table.dat"])
def test_bad_period_table_is_refused(case):
    with pytest.raises(BenchDataError):
        behaviour.read_periods(CASES / case, 4)


def test_run_without_output_fails(tmp_path):
    with pytest.raises(BenchDataError):
        behaviour.run(shutil.which("true"), IDEAL, {"emf": [(0.0, 2)]}, tmp_path)


def test_failed_build_raises(tmp_path):
    with pytest.raises(BenchDataError, match="build failed"):
        behaviour.compile_model(tmp_path, [CASES / "behaviour_broken.sv", behaviour.MODEL / "bench.sv"])


def test_missing_verilator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchDataError, match="verilator"):
        behaviour.compile_model(tmp_path)


# HELD CHARGE AND PSEUDO-RESISTORS

@pytest.mark.parametrize("duty, sign", [(0.55, 1.0), (0.45, -1.0)])
def test_operating_point_holds_the_ota_offset(binary, tmp_path, duty, sign):
    """From the phase-1 operating point the capacitors hold -vos, so only the Cfb share of it beats."""
    parameters = dict(TYPICAL, vos_v=1e-3)
    figures = behaviour.duty_offset(binary, parameters, tmp_path, [duty], from_op=True)
    expected = 1e-3 * (2 * duty - 1) * parameters["cfb_f"] / parameters["cin_f"]
    assert figures["offset_uv"][0] == pytest.approx(sign * abs(expected) * 1e6, rel=0.02)


@pytest.mark.parametrize("duty", [0.55, 0.45])
def test_pseudo_resistors_null_the_ota_offset(binary, tmp_path, duty):
    """Through the feedback chopper the pseudo-resistors servo x to -vos, so the output squares at +-vos.

    With no DC current left in them, the mean of -m vout + vos is zero, and the period mean of vout is
    (2 duty - 1) vos, which is vos (2 duty - 1) Cfb / Cin at the input. The output's 0.4 us slew after each
    edge adds about 3 % to it.
    """
    parameters = dict(TYPICAL, vos_v=1e-3, duty=duty)
    total = parameters["cin_f"] + parameters["cfb_f"] + parameters["cp_f"]
    parameters["pseudo_ohm"] = 1e-3 / total
    table = behaviour.run(binary, parameters, {"emf": [(0.0, 200)]}, tmp_path, "servo")
    assert table["vout"][-1] == pytest.approx((2 * duty - 1) * 1e-3, rel=0.05)
    unheld = behaviour.run(binary, dict(parameters, pseudo_ohm=0.0), {"emf": [(0.0, 200)]}, tmp_path, "unheld")
    assert unheld["vout"][-1] == pytest.approx((2 * duty - 1) * 1e-3 * total / parameters["cfb_f"], rel=0.01)
