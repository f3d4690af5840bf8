import numpy as np
import pytest

from toubra import measure
from toubra.data import BenchDataError

PERIOD = 50e-6


def chopped_wave(level, ripple, periods=4, points=2000):
    time = np.linspace(0.0, periods * PERIOD, periods * points + 1)
    square = np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    return time, level + ripple * square


# WINDOW MEANS

def test_window_mean_removes_whole_period_square_wave():
    time, value = chopped_wave(0.25, 0.1)
    assert measure.window_mean(time, value, PERIOD, 3 * PERIOD) == pytest.approx(0.25, abs=1e-4)


def test_window_mean_of_ramp_is_its_midpoint():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.window_mean(time, 2.0 * time, 0.2, 0.6) == pytest.approx(0.8, rel=1e-9)


def test_window_mean_keeps_the_sign_of_a_half_period():
    time, value = chopped_wave(0.0, 1.0)
    assert measure.window_mean(time, value, 0.0, PERIOD / 2) == pytest.approx(1.0, abs=3e-3)
    assert measure.window_mean(time, value, PERIOD / 2, PERIOD) == pytest.approx(-1.0, abs=3e-3)


def test_window_outside_run_fails():
    time, value = chopped_wave(0.0, 1.0, periods=2)
    with pytest.raises(BenchDataError):
        measure.window_mean(time, value, PERIOD, 3 * PERIOD)


def test_time_going_back_fails():
    with pytest.raises(BenchDataError):
        measure.window_mean([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.5, 2.5)


def test_period_means_of_ramp():
    time = np.linspace(0.0, 4 * PERIOD, 4001)
    means = measure.period_means(time, time / PERIOD, 0.0, PERIOD, 4)
    assert means == pytest.approx([0.5, 1.5, 2.5, 3.5], rel=1e-6)


# RIPPLE

def test_fundamental_of_sine_is_its_peak_to_peak():
    time = np.linspace(0.0, 2 * PERIOD, 20001)
    value = 0.003 * np.sin(2 * np.pi * time / PERIOD + 0.4) + 0.5
    assert measure.fundamental_pp(time, value, 0.0, PERIOD) == pytest.approx(0.006, rel=1e-4)


def test_fundamental_of_square_wave():
    time, value = chopped_wave(0.2, 0.001)
    assert measure.fundamental_pp(time, value, PERIOD, PERIOD) == pytest.approx(2 * 4 * 0.001 / np.pi, rel=1e-3)


def test_fundamental_over_two_periods_is_not_doubled():
    time, value = chopped_wave(0.2, 0.001)
    assert measure.fundamental_pp(time, value, PERIOD, PERIOD, 2) == pytest.approx(2 * 4 * 0.001 / np.pi, rel=1e-3)


# HALF-PERIOD DIFFERENCE

def clocked_wave(step, tilt, periods=4, start=5e-6, points=2000):
    """Clock low in the first half of each period from start, high in the second.

    The output steps by step between the halves (high half above) and carries a 20 kHz cosine of
    tilt volts that is zero at the middle of each half.
    """
    time = np.linspace(0.0, start + periods * PERIOD, periods * points + 1)
    phase = ((time - start) % PERIOD) / PERIOD
    high = (phase >= 0.5) & (time >= start)
    clock = np.where(high, 3.3, 0.0)
    value = 1.65 + np.where(high, step / 2, -step / 2) + tilt * np.cos(2 * np.pi * (time - start) / PERIOD)
    return time, value, clock, start


@pytest.mark.parametrize("step", [1.9e-3, -1.9e-3])
def test_half_period_difference_keeps_sign_and_size(step):
    time, value, clock, start = clocked_wave(step, 0.5e-3)
    difference = measure.half_period_difference(time, value, clock, start + PERIOD, PERIOD, 2, PERIOD / 4)
    assert difference == pytest.approx(step, rel=1e-3)


def test_square_and_cosine_give_known_fundamental():
    time, value, clock, start = clocked_wave(1.0e-3, 0.5e-3)
    amplitude = np.hypot(4 / np.pi * 0.5e-3, 0.5e-3)
    assert measure.fundamental_pp(time, value, start + PERIOD, PERIOD, 2) == pytest.approx(2 * amplitude, rel=1e-3)


def test_half_period_difference_samples_after_the_edge():
    """A step that starts 10 us after each edge is missed at 5 us and seen at 15 us."""
    time, value, clock, start = clocked_wave(0.0, 0.0)
    late = ((time - start) % (PERIOD / 2)) >= 10e-6
    value = value + np.where(late & (clock > 1), 1e-3, 0.0)
    assert measure.half_period_difference(time, value, clock, start + PERIOD, PERIOD, 2, 5e-6) == pytest.approx(0.0, abs=1e-9)
    assert measure.half_period_difference(time, value, clock, start + PERIOD, PERIOD, 2, 15e-6) == pytest.approx(1e-3, rel=1e-6)


def test_half_period_difference_without_clock_edges_fails():
    time, value, _, start = clocked_wave(1e-3, 0.0)
    with pytest.raises(BenchDataError):
        measure.half_period_difference(time, value, np.zeros_like(time), start + PERIOD, PERIOD, 2, PERIOD / 4)


def test_half_period_difference_with_missing_edge_fails():
    time, value, clock, start = clocked_wave(1e-3, 0.0)
    clock[(time > start + 1.4 * PERIOD) & (time < start + 2.1 * PERIOD)] = 0.0
    with pytest.raises(BenchDataError):
        measure.half_period_difference(time, value, clock, start + PERIOD, PERIOD, 2, PERIOD / 4)


def test_half_period_difference_beyond_run_fails():
    time, value, clock, start = clocked_wave(1e-3, 0.0, periods=3)
    with pytest.raises(BenchDataError):
        measure.half_period_difference(time, value, clock, start + 2 * PERIOD, PERIOD, 2, PERIOD / 4)


# HALF PERIODS

def test_half_periods_follow_the_clock_edges():
    time, _, clock, start = clocked_wave(0.0, 0.0)
    halves = measure.half_periods(time, clock, start + PERIOD, PERIOD, 2)
    assert len(halves) == 4
    assert halves[0][0] == pytest.approx(start + PERIOD, abs=PERIOD / 2000)
    assert halves[-1][1] == pytest.approx(start + 3 * PERIOD, abs=PERIOD / 2000)
    assert all(end == pytest.approx(edge + PERIOD / 2, abs=PERIOD / 1000) for edge, end in halves)


def test_half_periods_with_a_short_phase_fail():
    time, _, _, start = clocked_wave(0.0, 0.0)
    clock = np.where(((time - start) % PERIOD) >= 0.4 * PERIOD, 3.3, 0.0)
    with pytest.raises(BenchDataError, match="half a period"):
        measure.half_periods(time, clock, start + PERIOD, PERIOD)


def test_half_periods_without_a_closing_edge_fail():
    time, _, clock, start = clocked_wave(0.0, 0.0, periods=2)
    with pytest.raises(BenchDataError):
        measure.half_periods(time, clock, start + PERIOD, PERIOD)


LAG = 50e-9  # the output restarts this long after each clk edge


def ramps(slopes, start=5e-6, periods=3, points=4000):
    """Clock as in clocked_wave, and an output that ramps at slopes[k] V/s through half k of each period."""
    time = np.linspace(0.0, start + periods * PERIOD, periods * points + 1)
    clock = np.where((((time - start) % PERIOD) >= PERIOD / 2) & (time >= start), 3.3, 0.0)
    since = (time - start - LAG) % (PERIOD / 2)
    half = (((time - start - LAG) % PERIOD) >= PERIOD / 2).astype(int)
    value = np.array(slopes)[half] * since
    return time, value, clock, start


@pytest.mark.parametrize("slopes", [(40.0, -10.0), (-10.0, 40.0)])
def test_half_period_changes_from_the_delay_to_the_next_edge(slopes):
    time, value, clock, start = ramps(slopes)
    halves = measure.half_periods(time, clock, start + PERIOD, PERIOD)
    changes = measure.half_period_changes(time, value, halves, 2e-6)
    assert changes == pytest.approx([slope * 23e-6 for slope in slopes], rel=1e-3)


def test_half_period_changes_with_a_delay_past_the_edge_fail():
    time, value, clock, start = ramps((1.0, 1.0))
    halves = measure.half_periods(time, clock, start + PERIOD, PERIOD)
    with pytest.raises(BenchDataError):
        measure.half_period_changes(time, value, halves, PERIOD / 2)


def test_peak_to_peak_after_edges_leaves_out_the_delay():
    """Ramps of 40 and -10 V/s reach 1 mV and -0.25 mV by the edge, and their first 2 us are left out."""
    time, value, clock, start = ramps((40.0, -10.0))
    halves = measure.half_periods(time, clock, start + PERIOD, PERIOD)
    end = PERIOD / 2 - LAG
    assert measure.peak_to_peak_after_edges(time, value, halves, 2e-6) == pytest.approx(50 * end, rel=1e-4)
    assert measure.peak_to_peak_after_edges(time, value, halves, 10e-6) == pytest.approx(50 * end, rel=1e-4)
    low = measure.peak_to_peak_after_edges(time, np.abs(value), halves, 2e-6)
    assert low == pytest.approx(40 * end - 10 * (2e-6 - LAG), rel=1e-4)


# GAIN AND WORST OF TWO

def test_gain_in_either_order():
    assert measure.gain_between(-0.0528, 0.0528, -1.65e-3, 1.65e-3) == pytest.approx(32.0)
    assert measure.gain_between(0.0528, -0.0528, 1.65e-3, -1.65e-3) == pytest.approx(32.0)
    assert measure.to_db(32.0) == pytest.approx(30.103, abs=1e-3)


def test_inverted_gain_fails_in_db():
    with pytest.raises(BenchDataError):
        measure.to_db(measure.gain_between(0.0528, -0.0528, -1.65e-3, 1.65e-3))


def test_equal_levels_fail():
    with pytest.raises(BenchDataError):
        measure.gain_between(0.1, 0.2, 1e-3, 1e-3)


@pytest.mark.parametrize("shifts", [[3e-6, -5e-6], [-5e-6, 3e-6]])
def test_worst_and_rss_in_both_orders(shifts):
    worst, rss = measure.worst_and_rss(shifts)
    assert worst == pytest.approx(5e-6)
    assert rss == pytest.approx(np.sqrt(34) * 1e-6)


def test_no_shift_fails():
    with pytest.raises(BenchDataError):
        measure.worst_and_rss([])


# SETTLING

def test_settle_time_of_exponential():
    starts = PERIOD * np.arange(20)
    means = 1.0 - np.exp(-(starts + PERIOD) / 100e-6)
    settle = measure.settle_time(starts, PERIOD, means, 1.0, 0.01, np.zeros(20), 0.05)
    assert settle == pytest.approx(500e-6)


def test_settle_time_waits_for_common_mode():
    starts = PERIOD * np.arange(10)
    common = np.where(starts < 300e-6, 0.1, 0.0)
    assert measure.settle_time(starts, PERIOD, np.ones(10), 1.0, 0.01, common, 0.05) == pytest.approx(350e-6)


def test_unsettled_end_fails():
    starts = PERIOD * np.arange(5)
    with pytest.raises(BenchDataError):
        measure.settle_time(starts, PERIOD, [1, 1, 1, 1, 0.5], 1.0, 0.01, np.zeros(5), 0.05)


# RESPONSES

def test_bandwidth_of_single_pole():
    frequency = np.logspace(1, 8, 141)
    response = 32.0 / np.abs(1 + 1j * frequency / 150e3)
    assert measure.bandwidth(frequency, response, 1e3) == pytest.approx(150e3, rel=0.01)


def test_bandwidth_beyond_sweep_fails():
    frequency = np.logspace(1, 5, 81)
    with pytest.raises(BenchDataError):
        measure.bandwidth(frequency, 32.0 / np.abs(1 + 1j * frequency / 1e6), 1e3)


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_double_injection_recovers_loop_gain():
    frequency = np.logspace(1, 9, 161)
    forward = two_pole_loop(frequency, 1e3, 1e3, 1e8)
    source_impedance = 5e3 / (1 + 1j * frequency / 1e7)
    load_admittance = 1j * 2 * np.pi * frequency * 1e-12 + 1e-6
    expected = forward / (1 + source_impedance * load_admittance)

    voltage_forward = np.ones_like(frequency, dtype=complex)
    voltage_return = -(forward + source_impedance * load_admittance) * voltage_forward
    # current run with v = 1 at the joined node
    current_forward = load_admittance
    injected = current_forward + (1 + forward) / source_impedance
    loop = measure.loop_gain(voltage_return, voltage_forward, injected, current_forward)
    assert loop == pytest.approx(expected, rel=1e-9)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    loop = two_pole_loop(frequency, 1e4, 100.0, 2e6)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 100.0) + np.arctan(crossing / 2e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 60 < expected < 70


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.logspace(1, 9, 801)
    ordered = np.where(frequency < 1e4, 2.0 * np.exp(-0.5j), np.where(frequency < 1e6, 0.5 * np.exp(-0.5j), 2.0 * np.exp(-2.5j)))
    ordered[-1] = 0.1 * np.exp(-2.6j)
    assert measure.phase_margin(frequency, ordered) == pytest.approx(180 - np.degrees(2.55), abs=3)
    reversed_loop = np.where(frequency < 1e4, 2.0 * np.exp(-2.5j), 0.5 * np.exp(-2.6j))
    reversed_loop[(frequency > 1e6)] = 2.0 * np.exp(-0.5j)
    reversed_loop[-1] = 0.1 * np.exp(-0.6j)
    assert measure.phase_margin(frequency, reversed_loop) == pytest.approx(180 - np.degrees(2.55), abs=3)


def test_loop_below_one_fails():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(BenchDataError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6))
