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


def duty_point(fraction, ota, transistor, model):
    return {"phase1_fraction": fraction, "ota_offset_uv": ota, "transistor_uv": transistor, "model_uv": model}


@pytest.mark.parametrize("reverse", [False, True])
def test_duty_slopes_per_offset_in_either_order(reverse):
    points = [duty_point(0.45, 178.0, 1.6, -0.5), duty_point(0.55, 178.0, 2.6, 0.5),
              duty_point(0.45, -206.0, 0.1, 0.6), duty_point(0.55, -206.0, -1.3, -0.6), duty_point(0.5, 0.0, 0.0, 0.0)]
    slopes = records.duty_slopes(points[::-1] if reverse else points)
    assert [slope["ota_offset_uv"] for slope in slopes] == [-206.0, 178.0]
    assert slopes[1]["transistor_uv_per_percent"] == pytest.approx(0.1)
    assert slopes[1]["model_uv_per_percent"] == pytest.approx(0.1)
    assert slopes[0]["transistor_uv_per_percent"] == pytest.approx(-0.14)


def test_duty_slopes_on_one_fraction_fail():
    with pytest.raises(BenchDataError):
        records.duty_slopes([duty_point(0.5, 1.0, 0.0, 0.0), duty_point(0.5, 1.0, 1.0, 0.0)])


def test_model_duty_adds_the_gap_to_the_high_time():
    assert records.model_duty({"phase1_fraction": 0.49982}, {"gap_s": 9e-9, "fchop_hz": 20e3}) == pytest.approx(0.5)
