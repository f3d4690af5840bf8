import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from toubra import post
from toubra.data import BenchDataError

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-6
START = 5e-6


def write_schedule(folder, bench, stop):
    (folder / f"{bench}.schedule").write_text(f"period {PERIOD}\nstart {START}\nstop {stop}\n")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def chopped_run(folder, bench, levels, gain, offset=0.0, ripple=0.0, periods=None, clock=True):
    """Output = gain * (emf + offset) with a chop-rate square wave; levels maps period to EMF.

    As on the benches, clk is low in the first half of each period from START, where the square
    wave is at +ripple.
    """
    periods = periods or len(levels)
    time = np.linspace(0.0, START + periods * PERIOD, 40 * 2000 + 1)
    index = np.clip(((time - START) // PERIOD).astype(int), 0, periods - 1)
    emf = np.array([levels[k] for k in index])
    first_half = ((time - START) % PERIOD) < PERIOD / 2
    square = np.where(first_half, 1.0, -1.0)
    columns = {"time": time, "vout": gain * (emf + offset) + ripple * square, "emf": emf,
               "common": np.full_like(time, 1.65)}
    if clock:
        columns["clock"] = np.where(first_half | (time < START), 0.0, 3.3)
    write_table(folder / f"{bench}.dat", columns)
    write_schedule(folder, bench, time[-1])


# CHOPPED BENCHES

def test_gain_figures(tmp_path):
    levels = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3, 6.6e-3, 6.6e-3]
    chopped_run(tmp_path, "gain", levels, 32.0, ripple=1e-3)
    figures = post.gain(tmp_path)
    assert figures["gain_db"] == pytest.approx(30.103, abs=2e-3)
    assert figures["full_scale_gain_db"] == pytest.approx(30.103, abs=2e-3)
    assert figures["ripple_mv"] == pytest.approx(2 * 4 / np.pi, rel=0.01)


def test_gain_of_a_run_stopped_after_period_7(tmp_path):
    levels = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3]
    chopped_run(tmp_path, "gain", levels, 8.0)
    figures = post.gain(tmp_path)
    assert figures["gain_db"] == pytest.approx(18.062, abs=2e-3)
    assert "full_scale_gain_db" not in figures


def test_gain_run_short_of_its_schedule_fails(tmp_path):
    levels = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3]
    chopped_run(tmp_path, "gain", levels, 8.0)
    write_schedule(tmp_path, "gain", START + 10 * PERIOD)
    with pytest.raises(BenchDataError):
        post.gain(tmp_path)


def test_gain_with_swapped_output_fails(tmp_path):
    levels = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3, 6.6e-3, 6.6e-3]
    chopped_run(tmp_path, "gain", levels, -32.0)
    with pytest.raises(BenchDataError):
        post.gain(tmp_path)


# OUTPUT AT FULL SCALE
# The gain bench's -2 mV/V level is held in periods 2 and 3, and period 1 is the balanced reference.

GAIN_LEVELS = [0, 0, -6.6e-3, -6.6e-3, -1.65e-3, -1.65e-3, 1.65e-3, 1.65e-3, 6.6e-3, 6.6e-3]
LAG = 50e-9  # the output moves this long after the clk edge, which the clock driver delays
HALF = PERIOD / 2
VCM = 1.65


def gain_shape_run(folder, droops=(0.0, 0.0), other_droop=0.0, shift=0.0, settling_shift=0.0, swing=0.0,
                   spike=0.0, gain=32.0, periods=10, columns=("time", "vout", "emf", "common", "clock")):
    """Gain run whose output droops linearly through each half period, around the level's own value.

    droops gives the change from 2 us after the edge to the next edge, as a share of the output, in the
    first and second half of period 3, and other_droop the same in every other period. The common mode
    moves by shift at -2 mV/V, by settling_shift in period 0, swings by swing peak to peak as a sine
    of the half period, and carries a spike that has died out 2 us after each edge.
    """
    time = np.arange(0.0, START + periods * PERIOD + 1e-9, 10e-9)
    # as on the bench, each level steps in 5 us after its first period starts
    level = np.clip(((time - START - 5e-6) // PERIOD).astype(int), 0, periods - 1)
    emf = np.array([GAIN_LEVELS[k] for k in level])
    output = gain * emf
    since_edge = (time - START) % HALF
    since_switch = (time - START - LAG) % HALF
    half = ((time - START - LAG) // HALF).astype(int)
    share = np.where(half == 6, droops[0], np.where(half == 7, droops[1], other_droop))
    ramp = -share * np.abs(output) * np.sign(output) * (since_switch - HALF / 2) / (HALF - 2e-6)
    vout = output + ramp + spike * np.exp(-since_switch / 100e-9) * (time > START)
    common = VCM + shift * (emf < -5e-3) + settling_shift * (time < START + PERIOD)
    common = common + swing / 2 * np.sin(2 * np.pi * since_edge / HALF) + 5 * swing * np.exp(-since_switch / 100e-9)
    clock = np.where(((time - START) % PERIOD < HALF) | (time < START), 0.0, 3.3)
    table = {"time": time, "vout": vout, "emf": emf, "common": common, "clock": clock}
    write_table(folder / "gain.dat", {name: table[name] for name in columns})
    write_schedule(folder, "gain", time[-1])


@pytest.mark.parametrize("droops, worst", [((2e-3, 5e-4), 0.2), ((5e-4, 2e-3), 0.2), ((-2e-3, 5e-4), 0.2),
                                           ((5e-4, -2e-3), 0.2), ((1e-3, 1e-3), 0.1)])
def test_droop_is_the_worst_half_period(tmp_path, droops, worst):
    gain_shape_run(tmp_path, droops=droops)
    assert post.gain(tmp_path)["droop_percent"] == pytest.approx(worst, rel=1e-3)


def test_droop_is_read_at_minus_2_mv_per_volt(tmp_path):
    """Every other period droops by 1 %, and only period 3's 0.05 % may count."""
    gain_shape_run(tmp_path, droops=(5e-4, 5e-4), other_droop=1e-2)
    assert post.gain(tmp_path)["droop_percent"] == pytest.approx(0.05, rel=1e-3)


def test_droop_at_gain_64_is_a_share_of_its_own_output(tmp_path):
    gain_shape_run(tmp_path, droops=(4e-2, 3e-2), gain=64.0)
    assert post.gain(tmp_path)["droop_percent"] == pytest.approx(4.0, rel=1e-3)


def test_droop_leaves_out_the_spike_after_each_edge(tmp_path):
    gain_shape_run(tmp_path, droops=(1e-3, 1e-3), spike=50e-3)
    assert post.gain(tmp_path)["droop_percent"] == pytest.approx(0.1, rel=1e-3)


def test_droop_of_a_stopped_run(tmp_path):
    """The gain_g64 rows stop the deck after period 7, which still holds the -2 mV/V period."""
    gain_shape_run(tmp_path, droops=(3e-2, 1e-2), gain=64.0, periods=8)
    figures = post.gain(tmp_path)
    assert figures["droop_percent"] == pytest.approx(3.0, rel=1e-3)
    assert "full_scale_gain_db" not in figures


@pytest.mark.parametrize("shift", [6e-3, -6e-3])
def test_common_mode_shift_magnitude(tmp_path, shift):
    gain_shape_run(tmp_path, shift=shift, settling_shift=30e-3)
    assert post.gain(tmp_path)["cm_shift_mv"] == pytest.approx(6.0, abs=1e-3)


def test_common_mode_ripple_leaves_out_2_us_after_each_edge(tmp_path):
    """The sine swings 4 mV, and the 20 mV spike after each edge is gone 2 us later."""
    gain_shape_run(tmp_path, swing=4e-3, shift=-50e-3)
    assert post.gain(tmp_path)["cm_ripple_mv"] == pytest.approx(4.0, rel=1e-3)


def test_common_mode_ripple_of_a_still_output_is_zero(tmp_path):
    gain_shape_run(tmp_path)
    figures = post.gain(tmp_path)
    assert figures["cm_ripple_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cm_shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_gain_figures_unchanged_by_the_shape(tmp_path):
    gain_shape_run(tmp_path, droops=(2e-3, 2e-3), other_droop=2e-3, swing=4e-3, shift=6e-3)
    figures = post.gain(tmp_path)
    assert figures["gain_db"] == pytest.approx(30.103, abs=2e-3)
    assert figures["full_scale_gain_db"] == pytest.approx(30.103, abs=2e-3)


@pytest.mark.parametrize("missing", ["common", "clock"])
def test_gain_without_common_mode_or_clock_fails(tmp_path, missing):
    gain_shape_run(tmp_path, columns=[name for name in ("time", "vout", "emf", "common", "clock") if name != missing])
    assert post.main(["gain", str(tmp_path)]) == 1


def test_gain_with_a_clock_edge_missing_fails(tmp_path):
    gain_shape_run(tmp_path)
    table = np.loadtxt(tmp_path / "gain.dat", skiprows=1)
    held = (table[:, 0] > START + 3 * PERIOD + 10e-6) & (table[:, 0] < START + 4 * PERIOD - 10e-6)
    table[held, 4] = 0.0
    np.savetxt(tmp_path / "gain.dat", table, header="time vout emf common clock", comments="")
    with pytest.raises(BenchDataError, match="clock edges"):
        post.gain(tmp_path)


def test_gain_with_garbled_common_mode_fails(tmp_path):
    gain_shape_run(tmp_path)
    lines = (tmp_path / "gain.dat").read_text().splitlines()
    words = lines[5000].split()
    words[3] = "1.6x"
    lines[5000] = " ".join(words)
    (tmp_path / "gain.dat").write_text("\n".join(lines) + "\n")
    assert post.main(["gain", str(tmp_path)]) == 1


def test_gain_with_a_balanced_period_3_fails(tmp_path):
    """A schedule that puts period 3 anywhere but -2 mV/V must not give a droop."""
    gain_shape_run(tmp_path)
    (tmp_path / "gain.schedule").write_text(f"period {PERIOD}\nstart {START - 2 * PERIOD}\nstop {START + 10 * PERIOD}\n")
    with pytest.raises(BenchDataError):
        post.gain(tmp_path)


@pytest.mark.parametrize("offset", [20e-6, -20e-6])
def test_offset_keeps_magnitude_of_either_sign(tmp_path, offset):
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0, offset=offset, ripple=5e-3)
    assert post.offset(tmp_path)["offset_uv"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("ripple", [1e-3, -1e-3])
def test_offset_ripple_and_half_difference(tmp_path, ripple):
    """A square wave of +-1 mV gives 8/pi mV of fundamental and 2 mV between the halves."""
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0, offset=20e-6, ripple=ripple)
    figures = post.offset(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(8 / np.pi, rel=1e-3)
    assert figures["half_difference_mv"] == pytest.approx(2.0, rel=1e-3)


def test_offset_ripple_comes_from_the_balanced_periods(tmp_path):
    """The imbalance step in period 2 must not reach the ripple figures."""
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0, ripple=0.5e-3)
    figures = post.offset(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(4 / np.pi, rel=1e-3)
    assert figures["half_difference_mv"] == pytest.approx(1.0, rel=1e-3)


def test_offset_without_clock_fails(tmp_path):
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0, ripple=1e-3, clock=False)
    assert post.main(["offset", str(tmp_path)]) == 1


def test_offset_with_garbled_clock_fails(tmp_path):
    shutil.copy(CASES / "garbled_clock_offset.dat", tmp_path / "offset.dat")
    write_schedule(tmp_path, "offset", 205e-6)
    assert post.main(["offset", str(tmp_path)]) == 1


def supply_runs(folder, low_offset, high_offset, gain=32.0):
    """Two runs at 3.2 V and 3.3 V with fixed input offsets; the 3.3 V run steps 1.65 mV in 1 us into period 2."""
    for name, level, offset, periods in (("low", 3.2, low_offset, 2), ("high", 3.3, high_offset, 3)):
        time = np.linspace(0.0, START + periods * PERIOD, periods * 2000 + 1)
        emf = np.where(time >= START + 2 * PERIOD + 1e-6, 1.65e-3, 0.0) if name == "high" else np.zeros_like(time)
        square = np.where(((time - START) % PERIOD) < PERIOD / 2, 1.0, -1.0)
        write_table(folder / f"supply_{name}.dat", {"time": time, "vout": gain * (emf + offset) + 2e-4 * square,
                                                    "emf": emf, "supply": np.full_like(time, level)})
    (folder / "supply.schedule").write_text(
        f"period {PERIOD}\nstart {START}\nlow {START + 2 * PERIOD}\nstop {START + 3 * PERIOD}\n")


@pytest.mark.parametrize("low, high, change", [(4e-6, 13e-6, 9.0), (13e-6, 4e-6, 9.0), (15e-6, -15e-6, 30.0),
                                                (-15e-6, 15e-6, 30.0)])
def test_supply_change_is_magnitude_of_signed_difference(tmp_path, low, high, change):
    """A rising or falling offset, and one that changes sign, give the magnitude of the change."""
    supply_runs(tmp_path, low, high)
    figures = post.supply(tmp_path)
    assert figures["offset_change_uv"] == pytest.approx(change, rel=1e-3)
    assert figures["offset_low_uv"] == pytest.approx(low * 1e6, rel=1e-3)
    assert figures["offset_high_uv"] == pytest.approx(high * 1e6, rel=1e-3)


def test_supply_run_at_wrong_level_fails(tmp_path):
    supply_runs(tmp_path, 4e-6, 13e-6)
    table = np.loadtxt(tmp_path / "supply_low.dat", skiprows=1)
    table[:, 3] = 3.3
    np.savetxt(tmp_path / "supply_low.dat", table, header="time vout emf supply", comments="")
    with pytest.raises(BenchDataError, match="not at 3.2"):
        post.supply(tmp_path)


def test_supply_missing_run_fails(tmp_path):
    supply_runs(tmp_path, 4e-6, 13e-6)
    (tmp_path / "supply_high.dat").unlink()
    assert post.main(["supply", str(tmp_path)]) == 1


@pytest.mark.parametrize("shifts", [(3e-6, -5e-6), (-5e-6, 3e-6)])
def test_ripple_worst_phase_in_either_order(tmp_path, shifts):
    time = np.linspace(0.0, START + 5 * PERIOD, 5 * 2000 + 1)
    period_index = (time - START) // PERIOD
    shift = np.select([period_index == 2, period_index == 3], shifts, 0.0)
    emf = np.where(time >= START + 4 * PERIOD + 1e-6, 1.65e-3, 0.0)
    write_table(tmp_path / "ripple.dat", {"time": time, "vout": 32.0 * (emf + shift + 1e-6), "emf": emf})
    write_schedule(tmp_path, "ripple", time[-1])
    figures = post.ripple(tmp_path)
    assert figures["shift_uv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shift_rss_uv"] == pytest.approx(np.sqrt(34), rel=1e-3)


def test_run_that_stopped_early_fails(tmp_path):
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0)
    write_schedule(tmp_path, "offset", 1e-3)
    with pytest.raises(BenchDataError):
        post.offset(tmp_path)


def test_missing_schedule_fails(tmp_path):
    chopped_run(tmp_path, "offset", [0, 0, 1.65e-3], 32.0)
    (tmp_path / "offset.schedule").unlink()
    assert post.main(["offset", str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "garbled_offset.dat", tmp_path / "offset.dat")
    write_schedule(tmp_path, "offset", 205e-6)
    assert post.main(["offset", str(tmp_path)]) == 1


def test_startup_settling(tmp_path):
    time = np.linspace(0.0, START + 12 * PERIOD, 12 * 2000 + 1)
    vout = 0.211 * (1 - np.exp(-time / 40e-6))
    common = 1.65 - 0.5 * np.exp(-time / 20e-6)
    write_table(tmp_path / "startup.dat", {"time": time, "vout": vout, "common": common, "vcm": np.full_like(time, 1.65)})
    write_schedule(tmp_path, "startup", time[-1])
    # the period ending at 255 us is the first whose mean lies within 1 %
    assert post.startup(tmp_path)["settle_us"] == pytest.approx(255.0, abs=0.5)


# POWER

def test_power_of_known_waveform(tmp_path):
    time = np.linspace(0.0, START + 4 * PERIOD, 8001)
    current = 100e-6 + 50e-6 * np.sin(2 * np.pi * time / PERIOD)
    write_table(tmp_path / "power.dat", {"time": time, "supply": np.full_like(time, 3.3), "current": current})
    write_schedule(tmp_path, "power", time[-1])
    assert post.power(tmp_path)["power_uw"] == pytest.approx(330.0, rel=1e-4)


def test_power_deck_on_resistive_load(tmp_path):
    """The power deck's own measurement lines, with a 10 kOhm resistor for the amplifier."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "power_load.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "power_load.sp"], cwd=tmp_path, check=True, capture_output=True)
    assert post.power(tmp_path)["power_uw"] == pytest.approx(3.3**2 / 10e3 * 1e6, rel=1e-3)


# OPERATING POINT

SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "core.spice"


def write_op(folder, vds_sink=0.5, vdsat_sink=0.34, common=1.66, extracted=False):
    """op.txt, op_devices.txt and cells.spice as a run leaves them, on the schematic or renumbered."""
    (folder / "op.txt").write_text(f"outp {common}\noutn {common}\nvcm 1.65\n")
    devices = post.subcircuit_devices(SCHEMATIC, "core")
    lines, blocks = [".subckt core " + " ".join(["vdd", "vss", "xp", "xn", "outp", "outn"])], []
    for number, (name, (drain, gate, source, body, model)) in enumerate(sorted(devices.items())):
        instance = f"x{number}" if extracted else name
        if extracted and name == "xmsa":
            drain, source = source, drain
        lines.append(f"{instance.upper()} {drain} {gate} {source} {body} {model} w=1u l=1u")
        vds, vdsat = (vds_sink, vdsat_sink) if name == "xmsa" else (0.9, 0.2)
        if model.endswith("pmos"):
            vds, vdsat = -vds, -vdsat
        blocks.append(f"n.xdut.xcore.{instance}.n{model}:\n    model              = xdut.xcore.{instance}:psp\n"
                      f"        vds {vds}\n       vdss {vdsat}\n")
    blocks.append("n.xdut.xcore.xrk.nr1:\n    model              = xdut.xcore.xrk:rmod_rhigh\n"
                  "        vds             ?????????\n       vdss             ?????????\n")
    (folder / "cells.spice").write_text("\n".join(lines + [".ends core"]) + "\n")
    (folder / "op_devices.txt").write_text("".join(blocks))


@pytest.mark.parametrize("extracted", [False, True])
def test_op_check_passes_saturated_devices(tmp_path, extracted):
    write_op(tmp_path, extracted=extracted)
    figures = post.check_operating_point(tmp_path)
    assert figures["op_common_mv"] == pytest.approx(10.0)
    assert figures["op_devices"] == len(post.OTA_DEVICES)


@pytest.mark.parametrize("extracted", [False, True])
def test_op_check_fails_in_triode(tmp_path, extracted):
    write_op(tmp_path, vds_sink=0.2, extracted=extracted)
    with pytest.raises(BenchDataError, match="xmsa"):
        post.check_operating_point(tmp_path)


@pytest.mark.parametrize("common", [1.71, 1.59])
def test_op_check_fails_off_common_mode(tmp_path, common):
    write_op(tmp_path, common=common)
    with pytest.raises(BenchDataError, match="common mode"):
        post.check_operating_point(tmp_path)


def test_op_check_fails_on_blank_value(tmp_path):
    write_op(tmp_path)
    shutil.copy(CASES / "blank_op.txt", tmp_path / "op.txt")
    with pytest.raises(BenchDataError):
        post.check_operating_point(tmp_path)


def test_op_check_fails_when_a_device_is_not_found(tmp_path):
    """A core whose tail sits on other nets finds no tail, and that fails."""
    write_op(tmp_path, extracted=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().replace(" tail vbp vdd ", " tail2 vbp vdd "))
    with pytest.raises(BenchDataError, match="xmt"):
        post.check_operating_point(tmp_path)


def test_op_check_fails_without_operating_points(tmp_path):
    write_op(tmp_path, extracted=True)
    (tmp_path / "op_devices.txt").write_text("")
    with pytest.raises(BenchDataError):
        post.check_operating_point(tmp_path)


def test_op_check_fails_on_unknown_value(tmp_path):
    write_op(tmp_path)
    points = tmp_path / "op_devices.txt"
    text = points.read_text()
    first = text.index("n.xdut.xcore.xmt.")
    points.write_text(text[:first] + text[first:].replace("vds -0.9", "vds ?????????", 1))
    with pytest.raises(BenchDataError, match="xmt"):
        post.check_operating_point(tmp_path)


# RESPONSES

def write_ac(path, frequency, columns):
    table = {"frequency": frequency}
    for name, value in columns.items():
        table[f"{name}_re"] = value.real
        table[f"{name}_im"] = value.imag
    write_table(path, table)


def test_bandwidth_bench(tmp_path):
    write_op(tmp_path)
    frequency = np.logspace(1, 8, 141)
    response = 32.0 / (1 + 1j * frequency / 600e3)
    write_ac(tmp_path / "bandwidth.dat", frequency, {"vout": response, "emf": np.ones_like(response)})
    assert post.bandwidth(tmp_path)["bandwidth_khz"] == pytest.approx(600.0, rel=0.01)


def test_ota_gain_at_100_hz(tmp_path):
    write_op(tmp_path)
    frequency = np.logspace(1, 4, 61)
    vx = 1e-4 * (1 + 1j * frequency / 1e3)
    write_ac(tmp_path / "ota.dat", frequency, {"vout": np.ones_like(vx), "vx": vx})
    assert post.ota(tmp_path)["gain_db"] == pytest.approx(20 * np.log10(1e4 / abs(1 + 0.1j)), abs=0.01)


def test_noise_at_20_khz(tmp_path):
    write_op(tmp_path)
    frequency = np.logspace(3, 5, 41)
    write_table(tmp_path / "noise.dat", {"frequency": frequency, "inoise": 1e-8 * np.sqrt(1 + 20e3 / frequency)})
    write_noise_terms(tmp_path, NOISE_CASE)
    figures = post.noise(tmp_path)
    assert figures["noise_nv"] == pytest.approx(10 * np.sqrt(2), rel=1e-3)
    assert figures["noise_bridge_nv"] == pytest.approx(2 * 3e-8 / 32 * 1e9, rel=1e-6)


def test_noise_missing_fails(tmp_path):
    write_op(tmp_path)
    assert post.main(["noise", str(tmp_path)]) == 1


def test_unknown_bench_is_refused():
    assert post.main(["nokit"]) == 2


# NOISE TERMS

def write_noise_terms(folder, densities, gain=16.0, frequency=20e3):
    """Output densities by generator path; the EMF-referred total follows from gain (output over VIMB)."""
    shutil.copy(post.SCHEMATIC, folder / "cells.spice")
    total = np.sqrt(sum(value ** 2 for value in densities.values()))
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {total / gain:.10e}",
             f"onoise_spectrum = {total:.10e}"]
    for name, value in densities.items():
        lines += [f"onoise_{name} = {value:.10e}", f"onoise_{name}_thermal = {value:.10e}",
                  f"onoise_{name}_flicker = 0.0000000000e+00"]
    (folder / "noise_terms.txt").write_text("\n".join(lines) + "\n")


NOISE_CASE = {"rarm1": 3e-8, "rarm2": 3e-8, "rarm3": 3e-8, "rarm4": 3e-8,
              "n.xdut.xcore.xm1a1.nsg13_hv_pmos": 2e-7, "n.xdut.xcore.xm1b3.nsg13_hv_pmos": 2e-7,
              "n.xdut.xcore.xmsa.nsg13_hv_nmos": 1e-7, "n.xdut.xcore.xmin2.nsg13_hv_nmos": 4e-8,
              "n.xdut.xnetwork.xpseudo_xp_outer.nsg13_hv_pmos": 2e-8, "r.xcadcp.r1": 1e-9}


def test_noise_terms_group_and_refer_to_the_emf(tmp_path):
    write_noise_terms(tmp_path, NOISE_CASE)
    figures = post.noise_terms(tmp_path)
    # output over VIMB is 16 and VIMB carries twice the EMF, so an output density d reads d / 32
    assert figures["noise_bridge_nv"] == pytest.approx(2 * 3e-8 / 32 * 1e9, rel=1e-6)
    assert figures["noise_pair_nv"] == pytest.approx(np.sqrt(2) * 2e-7 / 32 * 1e9, rel=1e-6)
    assert figures["noise_sinks_sources_nv"] == pytest.approx(1e-7 / 32 * 1e9, rel=1e-6)
    assert figures["noise_switches_nv"] == pytest.approx(4e-8 / 32 * 1e9, rel=1e-6)
    assert figures["noise_network_nv"] == pytest.approx(2e-8 / 32 * 1e9, rel=1e-6)
    assert figures["noise_other_nv"] == pytest.approx(1e-9 / 32 * 1e9, rel=1e-6)
    assert figures["noise_cascodes_nv"] == 0.0


def test_noise_terms_that_miss_the_total_fail(tmp_path):
    write_noise_terms(tmp_path, NOISE_CASE)
    text = (tmp_path / "noise_terms.txt").read_text()
    (tmp_path / "noise_terms.txt").write_text(text.replace("onoise_n.xdut.xcore.xm1a1", "skipped_n.xdut.xcore.xm1a1"))
    with pytest.raises(BenchDataError):
        post.noise_terms(tmp_path)


def test_noise_terms_at_another_frequency_fail(tmp_path):
    write_noise_terms(tmp_path, NOISE_CASE, frequency=1e3)
    with pytest.raises(BenchDataError):
        post.noise_terms(tmp_path)


def test_noise_terms_garbled_or_missing_fail(tmp_path):
    with pytest.raises(BenchDataError):
        post.noise_terms(tmp_path)
    write_noise_terms(tmp_path, NOISE_CASE)
    with (tmp_path / "noise_terms.txt").open("a") as handle:
        handle.write("onoise_rarm9 = lots\n")
    with pytest.raises(BenchDataError):
        post.noise_terms(tmp_path)
