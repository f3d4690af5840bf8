import pytest

from toubra import montecarlo
from toubra.data import BenchDataError

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(scope="module")
def limits():
    return montecarlo.load_limits()


def write_run(folder, values, corner="ff_cold"):
    """values.csv as signoff writes it when every sample ran."""
    lines = [f"offset,{corner} sample {sample},{value},uV,schematic\n" for sample, value in values.items()]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(lines))


def write_post(folder, sample, text, corner="ff_cold"):
    run = folder / "spec" / "offset" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "post.log").write_text(text)


# ARGUMENTS

def test_mismatch_rows_of_the_benches(limits):
    rows = montecarlo.mismatch_rows(limits)
    assert {bench: row["row"] for bench, row in rows.items()} == {"offset": "offset", "supply": "offset_supply",
                                                                   "ripple": "ripple"}
    assert rows["offset"]["max"] == 50


@pytest.mark.parametrize("arguments", [("gain", "tt", "10", "schematic"), ("offset", "hot", "10", "schematic"),
                                       ("offset", "tt", "0", "schematic"), ("offset", "tt", "-4", "schematic"),
                                       ("offset", "tt", "2.5", "schematic"), ("offset", "tt", "", "schematic"),
                                       ("offset", "tt", "10", "layout")])
def test_bad_arguments_are_refused(limits, arguments):
    with pytest.raises(ValueError):
        montecarlo.check(*arguments, limits)


def test_good_arguments_pass(limits):
    assert montecarlo.check("ripple", "ss_hot", "100", "extracted", limits)["figure"] == "shift_uv"


# READING

@pytest.mark.parametrize("values", [{1: 0.5, 2: 3.25, 3: 1.0}, {1: 3.25, 2: 1.0, 3: 0.5}])
def test_worst_sample_in_either_order(tmp_path, limits, capsys, values):
    write_run(tmp_path, values)
    assert montecarlo.report(tmp_path, "offset", "ff_cold", "3", "schematic", limits) == 0
    out = capsys.readouterr().out
    sample = next(sample for sample, value in values.items() if value == 3.25)
    assert f"worst: 3.25 uV at sample {sample}" in out
    assert "lost runs: 0 of 3" in out


def test_worst_of_a_lower_bound_is_the_least():
    row = {"min": 120.0, "max": None}
    assert montecarlo.worst({1: 600.0, 2: 300.0, 3: 450.0}, row) == (2, 300.0)
    assert montecarlo.worst({1: 300.0, 2: 600.0}, row) == (1, 300.0)


def test_lost_run_is_counted_and_fails(tmp_path, limits, capsys):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER)
    write_post(tmp_path, 1, "offset_uv = 1.5\nloaded_gain_db = 30.08\n")
    write_post(tmp_path, 3, "offset_uv = 2.5\nloaded_gain_db = 30.08\n")
    write_post(tmp_path, 2, "Traceback (most recent call last):\nBenchDataError: offset.dat: no such file\n")
    assert montecarlo.report(tmp_path, "offset", "ff_cold", "4", "schematic", limits) == 1
    out = capsys.readouterr().out
    assert "worst: 2.5 uV at sample 3" in out
    assert "lost runs: 2 of 4 (samples 2, 4)" in out


def test_every_run_lost(tmp_path, limits, capsys):
    write_run(tmp_path, {})
    assert montecarlo.report(tmp_path, "offset", "ff_cold", "2", "schematic", limits) == 1
    assert "lost runs: 2 of 2" in capsys.readouterr().out


def test_samples_of_another_corner_do_not_count(tmp_path, limits):
    write_run(tmp_path, {1: 1.0, 2: 2.0}, corner="tt")
    values = montecarlo.sample_values(tmp_path, "offset", "ff_cold", 2, montecarlo.mismatch_rows(limits)["offset"])
    assert values == {1: None, 2: None}


def test_missing_values_file_fails(tmp_path, limits):
    with pytest.raises(BenchDataError):
        montecarlo.report(tmp_path, "offset", "ff_cold", "3", "schematic", limits)


@pytest.mark.parametrize("text", ["row;where;value\n", HEADER + "offset,ff_cold sample 1,abc,uV,schematic\n",
                                  HEADER + "offset,ff_cold sample 1\n", ""])
def test_garbled_values_file_fails(tmp_path, limits, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(BenchDataError):
        montecarlo.report(tmp_path, "offset", "ff_cold", "1", "schematic", limits)


def test_garbled_post_log_fails(tmp_path, limits):
    write_run(tmp_path, {})
    write_post(tmp_path, 1, "offset_uv = 1.5e\n")
    with pytest.raises(BenchDataError):
        montecarlo.report(tmp_path, "offset", "ff_cold", "1", "schematic", limits)


def test_command_line_refuses_before_reading(tmp_path, capsys):
    assert montecarlo.main(["report", "offset", "ff_cold", "zero", "schematic", str(tmp_path)]) == 2
    assert "positive integer" in capsys.readouterr().err
