import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_table

MODEL = Path(__file__).resolve().parents[1] / "model"
SOURCES = (MODEL / "toubra.sv", MODEL / "bench.sv")
BINARY = "toubra_model"

PARAMETERS = ("a0", "pole_hz", "vos_v", "cin_f", "cfb_f", "cp_f", "fchop_hz", "duty", "gap_s", "charge_offset_v",
              "ripple_x_gain", "ripple_x_phase_deg", "ripple_out_gain", "ripple_out_phase_deg", "pseudo_ohm")
STIMULUS = {"dt_s": 5e-9, "from_op": 0, "ripple_v": 0.0, "ripple_hz": 0.0, "ripple_phase_deg": 0.0, "ripple_start": 0,
            "ripple_stop": 0, "wave_first": 0, "wave_count": 0, "wave_points": 4000}
WHOLE = ("from_op", "ripple_start", "ripple_stop", "wave_first", "wave_count", "wave_points")
STEPS_PER_RIPPLE_CYCLE = 50

GAIN_LEVELS = (0.0, -2.0, -0.5, 0.5, 2.0)  # mV/V, two periods each as in benches/gain.sp
LINEARITY_LEVELS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)  # mV/V
STEP_IMBALANCE = 0.5e-3  # 1/V, the gain step of the offset and ripple records
SETTLING = 20.0  # closed-loop time constants in a chop period, at least


# BUILD

def compile_model(folder, sources=SOURCES):
    """Verilate and build the model into folder; the path of the binary."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise BenchDataError("verilator is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [verilator, "--binary", "-j", "1", "--build-jobs", "1", "--top-module", "bench", "-Mdir", str(folder),
               "-o", BINARY] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    binary = folder / BINARY
    if result.returncode != 0 or not binary.is_file():
        log = (result.stderr or result.stdout).strip().splitlines()
        raise BenchDataError("model build failed:\n" + "\n".join(log[-20:]))
    return binary


# RUN FILE

def check_names(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise BenchDataError(f"model parameters: missing {missing}, unknown {unknown}")


def run_lines(parameters, stimulus):
    """Lines of a run file, one "name value" for every parameter and stimulus setting and "emf level periods"
    for each EMF level in order. The stimulus gives "emf" as (level, periods) pairs and any setting of STIMULUS.
    """
    check_names(parameters)
    settings = dict(STIMULUS)
    for name, value in stimulus.items():
        if name != "emf" and name not in STIMULUS:
            raise BenchDataError(f"unknown stimulus {name}")
        settings[name] = value
    levels = stimulus.get("emf")
    if not levels:
        raise BenchDataError("the stimulus has no EMF level")

    lines = []
    for name, value in list(parameters.items()) + [(name, settings[name]) for name in STIMULUS]:
        value = float(value)
        if not math.isfinite(value):
            raise BenchDataError(f"{name} is not finite")
        if name in WHOLE:
            if value != int(value):
                raise BenchDataError(f"{name} must be a whole number, not {value}")
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {value!r}")
    for level, periods in levels:
        if not math.isfinite(level) or int(periods) != periods or periods < 1:
            raise BenchDataError(f"bad EMF level {level} for {periods} periods")
        lines.append(f"emf {float(level)!r} {int(periods)}")

    if settings["ripple_v"] != 0.0 and settings["ripple_hz"] * settings["dt_s"] * STEPS_PER_RIPPLE_CYCLE > 1.0:
        raise BenchDataError(f"dt_s {settings['dt_s']} is too coarse for ripple at {settings['ripple_hz']} Hz")
    return lines


def read_periods(path, periods):
    table = read_table(path, ["period", "start", "vout", "emf"], min_rows=periods)
    if not np.array_equal(table["period"], np.arange(periods)):
        raise BenchDataError(f"{path}: expected periods 0 to {periods - 1}")
    return table


def simulate(binary, run_file, table_file, periods, wave_file=None):
    """Run the model on a run file; the period table, checked for every one of the periods."""
    command = [str(binary), f"+run={run_file}", f"+table={table_file}"]
    if wave_file is not None:
        command.append(f"+wave={wave_file}")
    for path in (table_file, wave_file):
        if path is not None:
            Path(path).unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        log = (result.stderr + result.stdout).strip().splitlines()
        raise BenchDataError(f"model run {run_file} failed:\n" + "\n".join(log[-10:]))
    return read_periods(table_file, periods)


def run(binary, parameters, stimulus, folder, name="run"):
    """Write name.run in folder, run the model and return its period table (period, start, vout, emf)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = run_lines(parameters, stimulus)
    run_file = folder / f"{name}.run"
    run_file.write_text("\n".join(lines) + "\n")
    periods = sum(int(count) for _, count in stimulus["emf"])
    wave_file = folder / f"{name}.wave" if stimulus.get("wave_count", 0) > 0 else None
    return simulate(binary, run_file, folder / f"{name}.dat", periods, wave_file)


def read_wave(path, points):
    return read_table(path, ["time", "vout"], min_rows=points)


# HELPERS

def check_settling(parameters):
    """Refuse a loop too slow for the records, which average the second period after a step."""
    check_names(parameters)
    loop = parameters["a0"] * parameters["cfb_f"] / (parameters["cin_f"] + parameters["cfb_f"] + parameters["cp_f"])
    time_constant = 1.0 / (2.0 * math.pi * parameters["pole_hz"] * (1.0 + loop))
    if time_constant * SETTLING * parameters["fchop_hz"] > 1.0:
        raise BenchDataError(f"the closed loop settles in {time_constant:.3g} s, too slow for a chop period")


def check_steady(table, first, last, scale, tolerance=1e-6):
    """vout of periods first to last must agree within tolerance of scale."""
    values = table["vout"][first:last + 1]
    if np.ptp(values) > tolerance * abs(scale):
        raise BenchDataError(f"vout still moves over periods {first} to {last} ({np.ptp(values):.3g} V)")


def referred_to_input(binary, parameters, folder, name, vdd, balanced, baseline, stimulus=None):
    """Input-referred vout of each balanced period, with a 0.5 mV/V step after the last one for the gain.

    The step is held two periods, and its second period against the baseline period gives the gain.
    """
    check_settling(parameters)
    stimulus = dict(stimulus or {})
    stimulus["emf"] = [(0.0, balanced), (STEP_IMBALANCE * vdd, 2)]
    table = run(binary, parameters, stimulus, folder, name)
    stepped = balanced + 1
    gain = measure.gain_between(table["vout"][baseline], table["vout"][stepped], table["emf"][baseline],
                                table["emf"][stepped])
    if gain <= 0.0:
        raise BenchDataError(f"{name}: the gain {gain:.4g} is not positive")
    return table["vout"][:balanced] / gain, table


# RECORDS

def gain_db(binary, parameters, folder, vdd, from_op=False):
    """Small-signal gain between -0.5 and +0.5 mV/V, periods 5 and 7 of the schedule of benches/gain.sp."""
    check_settling(parameters)
    levels = [(level * 1e-3 * vdd, 2) for level in GAIN_LEVELS]
    table = run(binary, parameters, {"emf": levels, "from_op": int(from_op)}, folder, "gain")
    gain = measure.gain_between(table["vout"][5], table["vout"][7], table["emf"][5], table["emf"][7])
    return float(measure.to_db(gain))


def linearity(binary, parameters, folder, vdd, imbalances=LINEARITY_LEVELS):
    """Output at each imbalance (mV/V) and its deviation from the least-squares straight line.

    Each level is held two periods and the second is averaged. The worst deviation is given in ppm of
    the output span between the lowest and highest level.
    """
    check_settling(parameters)
    imbalances = [float(level) for level in imbalances]
    if len(imbalances) < 3:
        raise BenchDataError("linearity needs at least three levels")
    table = run(binary, parameters, {"emf": [(0.0, 2)] + [(level * 1e-3 * vdd, 2) for level in imbalances]},
                folder, "linearity")
    second = 3 + 2 * np.arange(len(imbalances))
    vout, emf = table["vout"][second], table["emf"][second]
    slope, intercept = np.polyfit(emf, vout, 1)
    deviation = vout - (slope * emf + intercept)
    span = np.ptp(vout)
    if span == 0.0:
        raise BenchDataError("the output does not move with the input")
    return {"imbalance_mv_per_v": imbalances, "vout_v": vout.tolist(), "deviation_uv": (deviation * 1e6).tolist(),
            "line_gain_db": float(measure.to_db(slope)), "intercept_mv": float(intercept) * 1e3,
            "worst_deviation_ppm": float(np.max(np.abs(deviation)) / span * 1e6)}


class Coupling:
    """Supply ripple coefficients kx and kout (complex, per volt of ripple) against frequency.

    at(frequency) gives the model's parameters there, with each coefficient's magnitude and unwrapped
    phase interpolated linearly in log frequency. A frequency outside the table is refused.
    """

    def __init__(self, parameters, frequency, kx, kout):
        order = np.argsort(np.asarray(frequency, dtype=float))
        self.frequency = np.asarray(frequency, dtype=float)[order]
        self.kx = np.asarray(kx, dtype=complex)[order]
        self.kout = np.asarray(kout, dtype=complex)[order]
        if self.frequency.size == 0 or self.kx.shape != self.frequency.shape or self.kout.shape != self.frequency.shape:
            raise BenchDataError("the coupling table needs one kx and one kout at each frequency")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise BenchDataError("the coupling table's frequencies must be positive and distinct")
        self.parameters = dict(parameters)

    def coefficient(self, values, frequency):
        magnitude = measure.interpolate_log(self.frequency, np.abs(values), frequency)
        phase = measure.interpolate_log(self.frequency, np.degrees(np.unwrap(np.angle(values))), frequency)
        return magnitude, phase

    def at(self, frequency):
        parameters = dict(self.parameters)
        parameters["ripple_x_gain"], parameters["ripple_x_phase_deg"] = self.coefficient(self.kx, frequency)
        parameters["ripple_out_gain"], parameters["ripple_out_phase_deg"] = self.coefficient(self.kout, frequency)
        return parameters


def ripple_fold(binary, coupling, folder, frequencies, ripple_v=20e-3, vdd=3.3):
    """Input-referred DC shift from supply ripple at 0 and 90 deg from the period start, as benches/ripple.sp.

    Each phase is its own run: period 3 is the baseline, the ripple runs in periods 4 and 5 and the
    second is averaged, and a 0.5 mV/V step in periods 6 and 7 gives the gain.
    """
    figures = {"frequency_hz": [], "shift_0deg_uv": [], "shift_90deg_uv": [], "shift_uv": []}
    for frequency in frequencies:
        parameters = coupling.at(frequency)
        shifts = []
        for phase in (0.0, 90.0):
            stimulus = {"ripple_v": ripple_v, "ripple_hz": frequency, "ripple_phase_deg": phase, "ripple_start": 4,
                        "ripple_stop": 6}
            referred, table = referred_to_input(binary, parameters, folder, f"ripple_{frequency:.6g}hz_{phase:.0f}deg",
                                                vdd, 6, 3, stimulus)
            check_steady(table, 2, 3, table["vout"][7] - table["vout"][3])
            shifts.append(float(referred[5] - referred[3]))
        worst, _ = measure.worst_and_rss(shifts)
        figures["frequency_hz"].append(float(frequency))
        figures["shift_0deg_uv"].append(shifts[0] * 1e6)
        figures["shift_90deg_uv"].append(shifts[1] * 1e6)
        figures["shift_uv"].append(worst * 1e6)
    if not figures["frequency_hz"]:
        raise BenchDataError("no ripple frequency given")
    figures["worst_shift_uv"] = max(figures["shift_uv"])
    figures["worst_frequency_hz"] = figures["frequency_hz"][int(np.argmax(figures["shift_uv"]))]
    return figures


def duty_offset(binary, parameters, folder, duties, vdd=3.3, from_op=False):
    """Signed input-referred offset at each duty, from balanced periods 3 and 4 and a step at period 5.

    From the operating point, as the transistor benches start, the capacitors hold the OTA offset and
    the pseudo-resistors release it over about R Ct, so periods 3 and 4 may differ by 1e-3 of the step.
    """
    figures = {"duty": [], "offset_uv": []}
    stimulus = {"from_op": 1} if from_op else None
    for duty in duties:
        referred, table = referred_to_input(binary, dict(parameters, duty=duty), folder, f"duty_{duty:.4f}_{int(from_op)}",
                                            vdd, 5, 4, stimulus)
        check_steady(table, 3, 4, table["vout"][6] - table["vout"][4], 1e-3 if from_op else 1e-6)
        figures["duty"].append(float(duty))
        figures["offset_uv"].append(float(np.mean(referred[3:5])) * 1e6)
    if not figures["duty"]:
        raise BenchDataError("no duty given")
    return figures


def offset_record(binary, parameters, folder, periods, vdd=3.3, from_op=False):
    """Input-referred offset of each of periods balanced periods after two settling periods."""
    if periods < 2:
        raise BenchDataError("an offset record needs at least two periods")
    referred, _ = referred_to_input(binary, parameters, folder, "offset_record", vdd, 2 + periods, 1 + periods,
                                    {"from_op": 1} if from_op else None)
    offsets = referred[2:] * 1e6
    return {"offset_uv": offsets.tolist(), "mean_uv": float(np.mean(offsets)),
            "spread_uv": float(np.std(offsets, ddof=1)), "peak_to_peak_uv": float(np.ptp(offsets))}


def chop_waveform(binary, parameters, folder, emf=0.0, period=3, points=4000):
    """vout over one chop period, decimated to about points samples, for a plot."""
    stimulus = {"emf": [(emf, period + 1)], "wave_first": period, "wave_count": 1, "wave_points": points}
    run(binary, parameters, stimulus, folder, "waveform")
    wave = read_wave(Path(folder) / "waveform.wave", points)
    return wave["time"], wave["vout"]
