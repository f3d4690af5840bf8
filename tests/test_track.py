import math

import numpy as np
import pytest

from toubra import post, track
from toubra.data import BenchDataError

PERIOD = 50e-6
START = 5e-6
STOP = 205e-6
MEASURE = 105e-6
GAIN = 8
EMF = 6.6e-3
FULL_SCALE = GAIN * EMF
STEP = 10e-9


def write_run(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def bench_runs(folder, kicks, taus, delay=12.5e-6, reset_level=0.0, stop=STOP):
    """Sampled and reference runs of the track bench with an exponential kick in each window.

    The output droops slowly and the clock is low in the first half of each period. The capacitors
    track from delay after every clk edge to 0.5 us before the next one. Window k of the measured span
    starts with kicks[k] volts of error and decays with taus[k].
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phase = (time - START) % (PERIOD / 2)
    clock = np.where((time >= START) & (((time - START) % PERIOD) >= PERIOD / 2), 3.3, 0.0)
    gate = np.where((time >= START) & (phase >= delay) & (phase < 24.5e-6), 3.3, 0.0)
    emf = np.where(time >= START + 5e-6, EMF, 0.0)
    vout = GAIN * emf * (1 - 20.0 * (time - START))
    reference = np.where(gate > 0, vout, vout)
    sampled = np.where(gate > 0, vout, reset_level)

    half = np.floor((time - START) / (PERIOD / 2)).astype(int)
    first = int(round((MEASURE - START) / (PERIOD / 2)))
    for index, (kick, tau) in enumerate(zip(kicks, taus)):
        inside = (half == first + index) & (gate > 0)
        close = START + (first + index) * PERIOD / 2 + delay
        sampled[inside] += kick * np.exp(-(time[inside] - close) / tau)
    common = {"time": time, "vout": vout, "emf": emf, "clock": clock, "gate": gate}
    write_run(folder / "track.dat", {**common, "sample": sampled})
    write_run(folder / "track_reference.dat", {**common, "sample": reference})
    (folder / "track.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nmeasure {MEASURE}\nstop {STOP}\ngain {GAIN}\n")


def expected_us(kick, tau, fraction):
    return tau * np.log(abs(kick) / (fraction * FULL_SCALE)) * 1e6


def test_exponential_kick_gives_known_track_times(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4)
    figures = track.track(tmp_path)
    assert figures["track_1000ppm_us"] == pytest.approx(expected_us(FULL_SCALE, 0.3e-6, 1e-3), abs=0.01)
    assert figures["track_100ppm_us"] == pytest.approx(expected_us(FULL_SCALE, 0.3e-6, 1e-4), abs=0.01)
    assert figures["full_scale_mv"] == pytest.approx(52.8, rel=1e-6)
    assert figures["kick_mv"] == pytest.approx(52.8, rel=0.05)
    assert figures["windows"] == 4


@pytest.mark.parametrize("kick", [FULL_SCALE, -FULL_SCALE])
def test_kick_of_either_sign(tmp_path, kick):
    bench_runs(tmp_path, [kick] * 4, [0.5e-6] * 4)
    assert track.track(tmp_path)["track_100ppm_us"] == pytest.approx(expected_us(kick, 0.5e-6, 1e-4), abs=0.01)


@pytest.mark.parametrize("taus", [[0.3e-6, 0.6e-6, 0.3e-6, 0.3e-6], [0.3e-6, 0.3e-6, 0.3e-6, 0.6e-6]])
def test_worst_window_in_either_order(tmp_path, taus):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, taus)
    assert track.track(tmp_path)["track_1000ppm_us"] == pytest.approx(expected_us(FULL_SCALE, 0.6e-6, 1e-3), abs=0.01)


def test_window_that_ends_outside_the_band_is_infinite(tmp_path):
    """A 3 us window leaves 52.8 mV exp(-4), 0.97 mV or 1.8 % of full scale, at the end."""
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6, 0.3e-6, 3e-6, 0.3e-6])
    figures = track.track(tmp_path)
    assert figures["track_1000ppm_us"] == math.inf
    assert figures["track_100ppm_us"] == math.inf
    assert figures["end_error_ppm"] == pytest.approx(1e6 * np.exp(-(12e-6 - 10e-9) / 3e-6), rel=3e-3)


def test_end_error_of_a_pair_of_windows(tmp_path):
    """Ends of +x and -x cancel over a pair, and the worst pair is +x with its neighbour at zero."""
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4)
    header = (tmp_path / "track.dat").read_text().splitlines()[0]
    names = header.split()
    table = np.loadtxt(tmp_path / "track.dat", skiprows=1)
    time, gate = table[:, names.index("time")], table[:, names.index("gate")]
    half = np.floor((time - START) / (PERIOD / 2)).astype(int)
    first = int(round((MEASURE - START) / (PERIOD / 2)))
    for index, offset in enumerate([1e-3, -1e-3, 0.0, 0.0]):
        table[(half == first + index) & (gate > 0), names.index("sample")] += offset
    np.savetxt(tmp_path / "track.dat", table, header=header, comments="")
    figures = track.track(tmp_path)
    assert figures["end_error_ppm"] == pytest.approx(1e-3 / FULL_SCALE * 1e6, rel=1e-3)
    assert figures["pair_end_error_ppm"] == pytest.approx(0.5e-3 / FULL_SCALE * 1e6, rel=1e-3)


def test_window_off_the_sampling_instant_fails(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4, delay=10e-6)
    with pytest.raises(BenchDataError):
        track.track(tmp_path)


def test_capacitor_not_reset_fails(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4, reset_level=0.01)
    with pytest.raises(BenchDataError):
        track.track(tmp_path)


def test_run_that_stopped_early_fails(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4, stop=180e-6)
    with pytest.raises(BenchDataError):
        track.track(tmp_path)


def test_missing_reference_fails(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4)
    (tmp_path / "track_reference.dat").unlink()
    assert post.main(["track", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    bench_runs(tmp_path, [-FULL_SCALE] * 4, [0.3e-6] * 4)
    lines = (tmp_path / "track.dat").read_text().splitlines()
    lines[12000] = lines[12000].split()[0] + " 0.0 x"
    (tmp_path / "track.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["track", str(tmp_path)]) == 1


def test_settling_time_reads_the_last_exit():
    time = np.linspace(0.0, 10e-6, 10001)
    error = np.where(time < 4e-6, 1.0, 0.0) + np.where((time > 6e-6) & (time < 7e-6), 0.5, 0.0)
    assert track.settling_time(time, error, 0.0, 9e-6, 0.1) == pytest.approx(7e-6, abs=2e-9)
    assert track.settling_time(time, error, 0.0, 9e-6, 0.6) == pytest.approx(4e-6, abs=2e-9)
