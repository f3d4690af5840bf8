import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from toubra import measure, model
from toubra.data import BenchDataError

from test_post import chopped_run, write_table

PERIOD = 50e-6
START = 5e-6
CASES = Path(__file__).parent / "cases"


# OTA

def write_ota(folder, a0, pole, vx=0.0, vout=0.0):
    frequency = np.logspace(0, 9, 181)
    response = a0 / (1 + 1j * frequency / pole)
    vx_ac = np.full_like(frequency, 1e-6, dtype=complex)
    write_table(folder / "static_ota.dat", {"frequency": frequency, "vout_re": (response * vx_ac).real,
                                            "vout_im": (response * vx_ac).imag, "vx_re": vx_ac.real, "vx_im": vx_ac.imag})
    (folder / "static_op.txt").write_text(f"vx {vx}\nvout {vout}\n")


def test_ota_gain_pole_and_offset(tmp_path):
    write_ota(tmp_path, 3e5, 70.0, vx=-2e-3, vout=-2e-3)
    figures = model.ota_figures(tmp_path)
    assert figures["a0"] == pytest.approx(3e5, rel=1e-3)
    assert figures["pole_hz"] == pytest.approx(70.0, rel=0.02)
    # the OTA sees x + vos = vout / a0
    assert figures["vos_v"] == pytest.approx(2e-3, rel=1e-3)


def test_ota_without_plateau_fails(tmp_path):
    write_ota(tmp_path, 3e5, 1e-3)
    with pytest.raises(BenchDataError):
        model.ota_figures(tmp_path)


def test_ota_missing_offset_fails(tmp_path):
    write_ota(tmp_path, 3e5, 70.0)
    (tmp_path / "static_op.txt").write_text("vx 0\n")
    with pytest.raises(BenchDataError):
        model.ota_figures(tmp_path)


# SUPPLY COUPLING

def write_supply(folder, folded, unfolded, beta):
    frequency = np.array([20e3, 60e3, 420e3])
    for phase, sign in ((1, 1), (2, -1)):
        response = np.full(3, (folded * sign + unfolded) / beta)
        write_table(folder / f"static_supply{phase}.dat",
                    {"frequency": frequency, "vout_re": response.real, "vout_im": response.imag})


def test_supply_coupling_splits_folded_and_unfolded(tmp_path):
    write_supply(tmp_path, 2e-5 + 1e-5j, -3e-6, 0.03)
    frequency, folded, unfolded = model.supply_coupling(tmp_path, 0.03)
    assert frequency[1] == 60e3
    assert folded[0] == pytest.approx(2e-5 + 1e-5j)
    assert unfolded[0] == pytest.approx(-3e-6)


def test_supply_coupling_with_other_frequencies_fails(tmp_path):
    write_supply(tmp_path, 1e-5, 0, 0.03)
    write_table(tmp_path / "static_supply2.dat", {"frequency": np.array([1.0, 2.0]), "vout_re": np.zeros(2), "vout_im": np.zeros(2)})
    with pytest.raises(BenchDataError):
        model.supply_coupling(tmp_path, 0.03)


# CAPACITANCES

def write_caps(folder, cin, cfb, node, pair, frequency=20e3, flip=False):
    omega = 2 * math.pi * frequency
    sign = -1 if flip else 1
    currents = {"cin": 1j * omega * cin * sign, "cfb": 1j * omega * cfb, "node": -1j * omega * node,
                "pair": -0.5j * omega * pair}
    columns = {"frequency": np.array([frequency])}
    for name, current in currents.items():
        columns[f"{name}_re"] = np.array([1e-3 * abs(current)])
        columns[f"{name}_im"] = np.array([current.imag])
    write_table(folder / "caps.dat", columns)


def test_capacitances(tmp_path):
    write_caps(tmp_path, 8e-12, 0.25e-12, 8.3e-12, 0.5e-12)
    figures = model.capacitances(tmp_path)
    assert figures["cin_f"] == pytest.approx(8e-12, rel=1e-6)
    assert figures["cfb_f"] == pytest.approx(0.25e-12, rel=1e-6)
    # the network's own 50 fF and the pair's 500 fF
    assert figures["cp_f"] == pytest.approx(0.55e-12, rel=1e-6)


def test_capacitance_of_wrong_sign_fails(tmp_path):
    write_caps(tmp_path, 8e-12, 0.25e-12, 8.3e-12, 0.5e-12, flip=True)
    with pytest.raises(BenchDataError):
        model.capacitances(tmp_path)


def test_node_below_cin_and_cfb_fails(tmp_path):
    write_caps(tmp_path, 8e-12, 0.25e-12, 8.0e-12, 0.5e-12)
    with pytest.raises(BenchDataError):
        model.capacitances(tmp_path)


def test_capacitances_at_another_frequency_fail(tmp_path):
    write_caps(tmp_path, 8e-12, 0.25e-12, 8.3e-12, 0.5e-12, frequency=1e3)
    with pytest.raises(BenchDataError):
        model.capacitances(tmp_path)


# CLOCK PHASES

def write_clock(folder, phase2, gap, supply=3.3, stop=110e-6):
    """clk_src rises at START + k PERIOD; phase 2 lasts phase2 of the period minus the gap."""
    time = np.arange(0, stop, 0.5e-9)
    position = (time - START) % PERIOD
    ph2 = (position > 5e-9) & (position < phase2 * PERIOD - gap + 5e-9)
    ph1 = (position > phase2 * PERIOD + 5e-9) & (position < PERIOD - gap + 5e-9)
    ph1 |= time < START + 5e-9 - gap
    write_table(folder / "clock.dat", {"time": time, "ph1": supply * ph1, "ph2": supply * ph2,
                                       "supply": np.full_like(time, supply)})
    (folder / "clock.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop {time[-1]}\n")


@pytest.mark.parametrize("phase2", [0.45, 0.55])
def test_clock_duty_is_the_phase1_fraction(tmp_path, phase2):
    write_clock(tmp_path, phase2, 9e-9)
    figures = model.clock_phases(tmp_path)
    assert figures["duty"] == pytest.approx(1 - phase2, abs=1e-4)
    assert figures["gap_s"] == pytest.approx(9e-9, abs=1e-9)
    assert figures["fchop_hz"] == pytest.approx(20e3)


def test_clock_with_overlap_fails(tmp_path):
    write_clock(tmp_path, 0.5, -20e-9)
    with pytest.raises(BenchDataError):
        model.clock_phases(tmp_path)


def test_clock_run_ending_early_fails(tmp_path):
    write_clock(tmp_path, 0.5, 9e-9)
    (tmp_path / "clock.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop 200e-6\n")
    with pytest.raises(BenchDataError):
        model.clock_phases(tmp_path)


def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.crossings(time, value, 1.0, True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, False) == pytest.approx([2.5])


# TRANSISTOR GAIN AND RESIDUAL OFFSET

@pytest.mark.parametrize("offset", [30e-6, -30e-6])
def test_transistor_gain_and_offset(tmp_path, offset):
    levels = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3, 6.6e-3, 6.6e-3]
    chopped_run(tmp_path, "gain", levels, 32.0, offset=offset, ripple=1e-3)
    gain_db, residual = model.transistor_gain(tmp_path)
    assert gain_db == pytest.approx(20 * math.log10(32), abs=2e-3)
    assert residual == pytest.approx(offset, rel=1e-2)


# DECK ASSEMBLY

def test_assemble_replaces_the_project_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.include spice/toubra.spice\n.include benches/harness.spice\nR1 a 0 1k\n.end\n")
    text = model.assemble(deck, "/h.spice", "/n.spice", {"xp_dc": 1.5})
    lines = text.splitlines()
    assert lines[:4] == ["TITLE", ".include /h.spice", ".include /n.spice", ".param xp_dc=1.5"]
    assert ".subckt toubra vdd vss inp inn outp outn clk iref g1 g0 rst" in lines
    assert not any(line.endswith("bias.spice") for line in lines)
    assert f".include {model.ROOT / 'benches' / 'harness.spice'}" in lines


def test_assemble_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.include benches/nothing.inc\n.end\n")
    with pytest.raises(BenchDataError):
        model.assemble(deck, "/h.spice", "/n.spice")


def test_assemble_puts_settings_after_the_deck_defaults(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.include benches/pins.inc\n.param gain=32\nR1 a 0 1k\n.end\n")
    lines = model.assemble(deck, "/h.spice", "/n.spice", {"xp_dc": 1.5}, {"gain": 8}).splitlines()
    assert lines.index(".param xp_dc=1.5") < lines.index(".param gain=32") < lines.index(".param gain=8")
    assert lines[-2:] == [".param gain=8", ".end"]


def test_assemble_without_end_still_takes_the_settings(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\n.param gain=32\nR1 a 0 1k\n")
    assert model.assemble(deck, "/h.spice", "/n.spice", settings={"gain": 64}).splitlines()[-1] == ".param gain=64"


@pytest.mark.parametrize("gain, levels", [(8, (0.0, 0.0)), (16, (0.0, 3.3)), (64, (3.3, 3.3)), (None, (3.3, 0.0))])
def test_setting_reaches_the_mode_pins(tmp_path, gain, levels):
    """The header sets 8 and pins.inc 32, so only a setting placed after both moves the pins."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.in"
    header.write_text(".param vdd=3.3\n.param gain=8\n")
    netlist.write_text("* no cells\n")
    settings = None if gain is None else {"gain": gain}
    folder = model.simulate(CASES / "gain_pins.sp", tmp_path / "run", header, netlist, settings=settings)
    values = model.read_values(folder / "pins.txt", ["g1", "g0"])
    assert (values["g1"], values["g0"]) == pytest.approx(levels, abs=1e-6)


# GAIN SETTING

@pytest.mark.parametrize("text, gain", [(None, 32), ("8", 8), ("16.0", 16), ("64", 64)])
def test_gain_setting(text, gain):
    assert model.gain_setting(text) == gain


@pytest.mark.parametrize("text", ["12", "0", "-8", "eight", ""])
def test_gain_setting_not_in_the_table_fails(text):
    with pytest.raises(BenchDataError):
        model.gain_setting(text)


@pytest.mark.parametrize("cfb, gain", [(125.1e-15, 64), (1000.6e-15, 8), (500.3e-15, 16)])
def test_ratio_of_the_setting_passes(cfb, gain):
    model.check_ratio({"cin_f": 8005e-15, "cfb_f": cfb}, gain)


@pytest.mark.parametrize("cfb, gain", [(125.1e-15, 32), (250.2e-15, 64), (1000.6e-15, 16), (500.3e-15, 8)])
def test_ratio_of_another_setting_fails(cfb, gain):
    with pytest.raises(BenchDataError):
        model.check_ratio({"cin_f": 8005e-15, "cfb_f": cfb}, gain)


@pytest.mark.parametrize("text, gain", [(None, 32), ("8", 8), ("64.0", 64)])
def test_command_passes_the_gain_setting(monkeypatch, capsys, text, gain):
    seen = {}

    def fake_bench(folder, header, netlist, vdd, setting):
        seen["gain"] = setting
        return {"gain_error_db": 0.01}

    monkeypatch.setattr(model, "bench", fake_bench)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/nowhere")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    if text is None:
        monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN", text)
    assert model.main(["bench"]) == 0
    assert seen["gain"] == gain
    assert "gain_error_db = 0.01" in capsys.readouterr().out


def test_command_with_a_bad_gain_setting_fails(monkeypatch):
    monkeypatch.setattr(model, "bench", lambda *arguments: {"gain_error_db": 0.0})
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/nowhere")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_GAIN", "12")
    assert model.main(["bench"]) == 1


def test_command_outside_signoff_refuses(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 2
    assert model.main([]) == 2


# PSEUDO-RESISTOR

def test_pseudo_resistance(tmp_path):
    (tmp_path / "pseudo.txt").write_text("current -4e-13\nvoltage 4e-3\n")
    assert model.pseudo_resistance(tmp_path) == pytest.approx(1e10)


@pytest.mark.parametrize("text", ["current 4e-13\nvoltage 4e-3\n", "current -4e-13\n", "current lots\nvoltage 4e-3\n"])
def test_pseudo_resistance_wrong_sign_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "pseudo.txt").write_text(text)
    with pytest.raises(BenchDataError):
        model.pseudo_resistance(tmp_path)
