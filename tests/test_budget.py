import json
import math

import pytest

from toubra import budget
from toubra.data import BenchDataError


def write_rows(root, config, rows):
    folder = root / "build" / "signoff" / config / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},u,schematic" for row, values in rows.items() for where, value in values.items()]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def write_log(root, config, bench, where, figures, name="post.log", extracted=True):
    folder = root / "build" / "signoff" / config / "spec" / bench / where.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (folder / "cells.spice").write_text("* The cells\n* core, extracted by the project\n" if extracted else "* The cells\n")
    return folder


def model_log(charge, a0_db=110.0, cin=8000.0, cfb=250.0, cp=600.0, duty=50.0):
    return {"gain_error_db": 0.01, "charge_offset_uv": charge, "a0_db": a0_db, "cin_ff": cin, "cfb_ff": cfb,
            "cp_ff": cp, "duty_percent": duty}


def by_term(terms):
    return {term: (measured, referred, run) for term, _, measured, referred, run in terms}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_offset_terms_pick_the_largest_magnitude(tmp_path, order):
    charges = dict(zip(order, (-0.5, 0.2)))
    for where, charge in charges.items():
        write_log(tmp_path, "toubra", "model", where, model_log(charge), name="command.log")
    write_log(tmp_path, "core", "coupling", "tt", {"clock_coupling_af": -10.0}, name="command.log")
    write_rows(tmp_path, "toubra", {"offset": {"tt sample 1": 2.0, "ff_cold sample 2": 3.0}})
    terms = by_term(budget.offset_terms(budget.Figures(tmp_path)))
    charge = terms["input-chopper charge injection"]
    assert charge[0] == f"-0.500 uV at {order[0]}"
    assert charge[1] == f"{0.5 / 6600 * 1e6:.1f} ppm"
    # 10 aF at 0.21 mV per fF
    assert "= -2.100 uV" in terms["clock coupling, signed"][0]
    residual = terms["residual offset, every sample (row, <= 50 uV)"]
    assert residual[0] == "3.000 uV at ff_cold sample 2"
    assert residual[2].startswith("build/signoff/toubra/spec/offset/ff_cold_sample_2")


def test_gain_terms(tmp_path):
    write_log(tmp_path, "toubra", "model", "tt", model_log(0.0, a0_db=100.0, cin=8016.0), name="command.log")
    write_log(tmp_path, "toubra", "bandwidth", "tt", {"midband_gain_db": 30.10})
    write_rows(tmp_path, "toubra", {"gain": {"tt": 30.08, "ss_hot": 30.20}})
    terms = by_term(budget.gain_terms(budget.Figures(tmp_path)))
    loop = -100 * (8016 + 250 + 600) / (250 * 1e5)
    assert terms["finite loop gain, -(Cin+Cfb+Cp)/(Cfb A0), gain 32"][0] == f"{loop:+.4f} % at tt"
    assert terms["capacitor ratio Cin/Cfb against 32"][0] == "+0.2000 % at tt"
    spike = 100 * (10 ** (-0.02 / 20) - 1)
    assert terms["chopper-edge spike, chopped against static gain, gain 32"][0] == f"{spike:+.3f} % at tt"
    # ss_hot is farther from 30.10 dB than tt
    assert terms["gain against 30.10 dB (row, +-0.3 dB), gain 32"][0].endswith("at ss_hot")


def test_each_setting_against_its_own_ratio(tmp_path):
    """The gain-64 run's 8000/124 is 0.806 % over 64, and the gain-8 run's is 0.1 % under 8."""
    write_log(tmp_path, "toubra", "model", "tt", model_log(0.0, cin=8016.0), name="command.log")
    write_log(tmp_path, "toubra", "model", "tt_gain_64", model_log(0.0, a0_db=100.0, cfb=124.0), name="command.log")
    write_log(tmp_path, "toubra", "model", "tt_gain_8", model_log(0.0, cin=7992.0, cfb=1000.0), name="command.log")
    terms = by_term(budget.gain_terms(budget.Figures(tmp_path)))
    assert terms["capacitor ratio Cin/Cfb against 32"][0] == "+0.2000 % at tt"
    assert terms["capacitor ratio Cin/Cfb against 64"][0] == f"{100 * (8000 / 124 / 64 - 1):+.4f} % at tt_gain_64"
    assert terms["capacitor ratio Cin/Cfb against 8"][0] == "-0.1000 % at tt_gain_8"
    loop = -100 * (8000 + 124 + 600) / (124 * 1e5)
    assert terms["finite loop gain, -(Cin+Cfb+Cp)/(Cfb A0), gain 64"][0] == f"{loop:+.4f} % at tt_gain_64"
    assert "capacitor ratio Cin/Cfb against 16" not in terms


@pytest.mark.parametrize("order", [("ss_hot_gain_64", "tt_gain_64"), ("tt_gain_64", "ss_hot_gain_64")])
def test_worst_ratio_within_one_setting_in_either_order(tmp_path, order):
    for where, cfb in zip(order, (125.5, 124.0)):
        write_log(tmp_path, "toubra", "model", where, model_log(0.0, cfb=cfb), name="command.log")
    terms = by_term(budget.gain_terms(budget.Figures(tmp_path)))
    assert terms["capacitor ratio Cin/Cfb against 64"][0].endswith(f"at {order[1]}")


def test_setting_that_disagrees_with_the_run_fails(tmp_path):
    folder = write_log(tmp_path, "toubra", "model", "tt_gain_64", model_log(0.0, cfb=125.0), name="command.log")
    (folder / "parameters.json").write_text(json.dumps({"gain": 32}))
    with pytest.raises(BenchDataError):
        budget.gain_terms(budget.Figures(tmp_path))


@pytest.mark.parametrize("where", ["tt_gain_high", "tt_gain_12"])
def test_garbled_setting_fails(tmp_path, where):
    write_log(tmp_path, "toubra", "model", where, model_log(0.0), name="command.log")
    with pytest.raises(BenchDataError):
        budget.gain_terms(budget.Figures(tmp_path))


def test_columns_stay_apart_with_long_entries(tmp_path, capsys):
    write_log(tmp_path, "toubra", "model", "ss_cold_gain_64", model_log(0.0, cfb=62.5, duty=49.0), name="command.log")
    for sample, offset in (("tt_duty_0.5_sample_1", 1780.0),):
        folder = tmp_path / "build" / "model" / "tt" / "duty_samples" / "spec" / "duty" / sample
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ota_offset_uv = {offset}\n")
    assert budget.main(str(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    ratio = next(line for line in lines if "against 64" in line)
    assert "ppm of reading  build/signoff/toubra/spec/model/ss_cold_gain_64" in ratio
    beat = next(line for line in lines if "duty-cycle beat" in line)
    assert "uV at ss_cold_gain_64  " in beat


def test_columns():
    lines = budget.columns([("a", "bb", "run"), ("ccc", "d", "x")])
    assert lines == ["a    bb  run", "ccc  d   x"]


def test_noise_terms_at_the_worst_corner(tmp_path):
    write_rows(tmp_path, "toubra", {"noise": {"tt": 18.0, "ss_hot": 21.0}})
    write_log(tmp_path, "toubra", "noise", "tt", {"noise_bridge_nv": 4.0})
    write_log(tmp_path, "toubra", "noise", "ss_hot", {"noise_bridge_nv": 4.4, "noise_pair_nv": 14.0})
    terms = by_term(budget.noise_terms(budget.Figures(tmp_path)))
    assert terms["bridge"][0] == "4.40 nV/rtHz"
    assert terms["pair"][0] == "14.00 nV/rtHz"
    assert terms["switches"][0] is None
    assert terms["total at ss_hot (row, <= 35 nV/rtHz)"][0] == "21.00 nV/rtHz"


def test_supply_fold_estimate(tmp_path):
    folder = write_log(tmp_path, "toubra", "model", "tt", model_log(0.0), name="command.log")
    parameters = {"cin_f": 8e-12, "cfb_f": 0.25e-12, "cp_f": 0.0, "fchop_hz": 20e3,
                  "supply": [[60e3, 1.0, 0.0, 0.0, 0.0], [420e3, 3e-4, 4e-4, 0.0, 0.0]]}
    (folder / "parameters.json").write_text(json.dumps(parameters))
    terms = by_term(budget.supply_terms(budget.Figures(tmp_path)))
    fold = 5e-4 * 20e-3 * 2 / (21 * math.pi) * 8.25 / 8 * 1e6
    assert terms["fold |kx| 20 mV 2/(21 pi), static ac, nominal"][0] == f"{fold:.4f} uV at tt"


def test_worst_in_either_order():
    assert budget.worst({"tt": -4.0, "ss_hot": 3.0}) == ("tt", -4.0)
    assert budget.worst({"ss_hot": 3.0, "tt": -4.0}) == ("tt", -4.0)
    assert budget.worst({}) is None


def test_garbled_log_fails(tmp_path):
    write_log(tmp_path, "toubra", "model", "tt", {"charge_offset_uv": "lots"}, name="command.log")
    with pytest.raises(BenchDataError):
        budget.offset_terms(budget.Figures(tmp_path))


def test_budget_runs_with_nothing_measured(tmp_path, capsys):
    assert budget.main(str(tmp_path)) == 0
    output = capsys.readouterr().out
    assert "not measured" in output
    assert "terms not measured" in output


def test_duty_beat_takes_the_largest_ota_offset(tmp_path):
    write_log(tmp_path, "toubra", "model", "tt", model_log(0.0, duty=49.98), name="command.log")
    for sample, offset in (("tt_duty_0.5_sample_1", 178.0), ("tt_duty_0.5_sample_2", -206.0)):
        folder = tmp_path / "build" / "model" / "tt" / "duty_samples" / "spec" / "duty" / sample
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ota_offset_uv = {offset}\n")
    terms = by_term(budget.offset_terms(budget.Figures(tmp_path)))
    measured = terms["duty-cycle beat of the OTA offset, |2D-1| vos Cfb/Cin"]
    # |2D - 1| = 4e-4, vos 206 uV, Cfb/Cin = 1/32
    assert measured[0].endswith(f"= {4e-4 * 206 / 32:.1e} uV at tt")
    assert "sample_2" in measured[2]
