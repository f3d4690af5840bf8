import pytest

from toubra import records
from toubra.data import BenchDataError


def write_run(folder, bench, name, parameter, value, figures):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run\n.param vdd=3.3\n.param {parameter}={value}\n"
                                f".param tchop=50u {parameter}=420k\n")
    (run / "post.log").write_text("".join(f"{key} = {item}\n" for key, item in figures.items()))


def test_run_parameter_reads_the_set_value_with_its_suffix(tmp_path):
    write_run(tmp_path, "ripple", "tt_fripple_1Meg", "fripple", "1Meg", {"shift_uv": 0.1})
    assert records.run_parameter(tmp_path / "spec" / "ripple" / "tt_fripple_1Meg", "fripple") == 1e6
    write_run(tmp_path, "ripple", "tt_fripple_60k", "fripple", "60k", {"shift_uv": 0.1})
    assert records.run_parameter(tmp_path / "spec" / "ripple" / "tt_fripple_60k", "fripple") == 60e3


def test_run_parameter_missing_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.param vdd=3.3\n")
    with pytest.raises(BenchDataError):
        records.run_parameter(tmp_path, "fripple")


@pytest.mark.parametrize("names", [("tt_fripple_1Meg", "tt_fripple_60k"), ("tt_fripple_60k", "tt_fripple_1Meg")])
def test_transistor_runs_sorted_by_value(tmp_path, names):
    for name in names:
        write_run(tmp_path, "ripple", name, "fripple", name.split("_")[-1], {"shift_uv": len(name)})
    runs = records.transistor_runs(tmp_path, "ripple", "fripple")
    assert [run[0] for run in runs] == [60e3, 1e6]
    assert runs[0][1]["shift_uv"] == len("tt_fripple_60k")


def test_transistor_runs_none_or_garbled_fail(tmp_path):
    with pytest.raises(BenchDataError):
        records.transistor_runs(tmp_path, "ripple", "fripple")
    write_run(tmp_path, "ripple", "tt_fripple_60k", "fripple", "60k", {"shift_uv": "lots"})
    with pytest.raises(BenchDataError):
        records.transistor_runs(tmp_path, "ripple", "fripple")


def test_ripple_frequencies_are_odd_harmonics_and_the_points():
    frequencies = records.ripple_frequencies(20e3)
    assert frequencies[:3] == [20e3, 60e3, 100e3]
    assert 420e3 in frequencies and 980e3 in frequencies
    assert 1e6 in frequencies and 40e3 not in frequencies
    assert max(frequencies) == 1e6
