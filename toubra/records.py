"""Long records on the behavioural model at one corner, beside the transistor points.

Run by `make model` as `python3 -m toubra.records CORNER FOLDER` after the model bench, the ripple
bench and the duty bench have run into FOLDER (signoff/, ripple/ and duty/). Writes records.json and
the plots into FOLDER and prints the figures.
"""

import json
import sys
from pathlib import Path

import numpy as np

from . import behaviour
from .data import BenchDataError, read_logged as logged
from .model import coupling, model_parameters

RIPPLE_POINTS_HZ = (60e3, 420e3, 1e6)
DUTIES = np.linspace(0.45, 0.55, 11)
OFFSET_PERIODS = 2000
MAX_RIPPLE_HZ = 1e6


def run_parameter(folder, name):
    """Value of a .param that signoff set in the run's deck (the --at value)."""
    for line in (Path(folder) / "run.sp").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".param" and words[1].startswith(f"{name}="):
            text = words[1].split("=", 1)[1].lower()
            for suffix, scale in (("meg", 1e6), ("k", 1e3)):
                if text.endswith(suffix):
                    return float(text[: -len(suffix)]) * scale
            return float(text)
    raise BenchDataError(f"{folder}: no .param {name} in run.sp")


def transistor_runs(folder, bench, parameter):
    """(parameter value, figures, run folder) of every run of one bench under folder, sorted."""
    runs = []
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/post.log")):
        figures = logged(log)
        if figures:
            runs.append((run_parameter(log.parent, parameter), figures, log.parent))
    if not runs:
        raise BenchDataError(f"{folder}: no {bench} run with figures")
    return sorted(runs, key=lambda run: (run[0], str(run[2])))


def model_duty(figures, parameters):
    """The model's duty runs from ph1 rising to ph2 rising, so it takes the gap on top of ph1's high time."""
    return figures["phase1_fraction"] + parameters["gap_s"] * parameters["fchop_hz"]


def duty_slopes(points):
    """Offset change per percent of phase 1, transistors and model, for each OTA offset with two or more duties."""
    groups = {}
    for point in points:
        groups.setdefault(round(point["ota_offset_uv"], 3), []).append(point)
    slopes = []
    for ota_offset, group in sorted(groups.items()):
        if len(group) < 2:
            continue
        low = min(group, key=lambda point: point["phase1_fraction"])
        high = max(group, key=lambda point: point["phase1_fraction"])
        span = (high["phase1_fraction"] - low["phase1_fraction"]) * 100
        if span <= 0:
            raise BenchDataError(f"the duty points for OTA offset {ota_offset} uV share one phase-1 fraction")
        slopes.append({"ota_offset_uv": ota_offset,
                       "transistor_uv_per_percent": (high["transistor_uv"] - low["transistor_uv"]) / span,
                       "model_uv_per_percent": (high["model_uv"] - low["model_uv"]) / span})
    return slopes


def ripple_frequencies(fchop):
    """Odd harmonics of the chop clock up to 1 MHz, and every transistor point."""
    harmonics = fchop * np.arange(1, int(MAX_RIPPLE_HZ / fchop) + 1, 2)
    return sorted(set(harmonics.tolist()) | set(RIPPLE_POINTS_HZ))


def records(corner, folder):
    folder = Path(folder)
    parameters = json.loads((folder / "signoff" / "spec" / "model" / corner / "parameters.json").read_text())
    vdd = parameters["vdd"]
    binary = behaviour.compile_model(folder / "verilator")
    base = model_parameters(parameters)
    result = {"corner": corner, "parameters": {name: base[name] for name in behaviour.PARAMETERS}}

    result["linearity"] = behaviour.linearity(binary, base, folder / "runs", vdd)

    fold = behaviour.ripple_fold(binary, coupling(parameters), folder / "runs", ripple_frequencies(base["fchop_hz"]), vdd=vdd)
    points = []
    for frequency, figures, run in transistor_runs(folder / "ripple", "ripple", "fripple"):
        index = int(np.argmin(np.abs(np.array(fold["frequency_hz"]) - frequency)))
        if abs(fold["frequency_hz"][index] - frequency) > 1.0:
            raise BenchDataError(f"no model point at {frequency:g} Hz")
        points.append({"frequency_hz": frequency, "transistor_uv": figures["shift_uv"],
                       "model_uv": fold["shift_uv"][index], "difference_uv": fold["shift_uv"][index] - figures["shift_uv"],
                       "run": str(run)})
    fold["transistor_points"] = points
    result["ripple_fold"] = fold

    # The transistor benches start from the phase-1 operating point, so the model does too.
    sweep = behaviour.duty_offset(binary, base, folder / "runs", DUTIES, vdd=vdd, from_op=True)
    points = []
    duty_runs = transistor_runs(folder / "duty", "duty", "duty") + transistor_runs(folder / "duty_samples", "duty", "duty")
    for _, figures, run in duty_runs:
        duty = model_duty(figures, base)
        sample = dict(base, duty=duty, vos_v=figures["ota_offset_uv"] * 1e-6)
        predicted = behaviour.duty_offset(binary, sample, folder / "runs", [duty], vdd=vdd, from_op=True)
        model_uv = predicted["offset_uv"][0]
        points.append({"phase1_fraction": figures["phase1_fraction"], "ota_offset_uv": figures["ota_offset_uv"],
                       "transistor_uv": figures["offset_uv"], "model_uv": model_uv,
                       "difference_uv": model_uv - figures["offset_uv"], "run": str(run)})
    sweep["transistor_points"] = points
    sweep["slopes"] = duty_slopes(points)
    result["duty"] = sweep

    # The long record takes the largest OTA offset among the samples at the nominal clock, so the
    # pseudo-resistors' slow servo of that offset shows.
    nominal = [figures for _, figures, _ in duty_runs if abs(figures["duty"] - 0.5) < 1e-9]
    largest = max(nominal, key=lambda figures: abs(figures["ota_offset_uv"]))
    long_parameters = dict(base, duty=model_duty(largest, base), vos_v=largest["ota_offset_uv"] * 1e-6)
    result["offset_record"] = behaviour.offset_record(binary, long_parameters, folder / "runs", OFFSET_PERIODS, vdd=vdd,
                                                      from_op=True)
    result["offset_record"].update(ota_offset_uv=largest["ota_offset_uv"], phase1_fraction=largest["phase1_fraction"])
    time, vout = behaviour.chop_waveform(binary, base, folder / "runs", emf=2e-3 * vdd)
    result["waveform"] = {"time_s": np.asarray(time).tolist(), "vout_v": np.asarray(vout).tolist()}
    (folder / "records.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def summary(result):
    linearity, fold, duty, record = result["linearity"], result["ripple_fold"], result["duty"], result["offset_record"]
    lines = [
        f"model records at {result['corner']}",
        f"linearity, -2 to +2 mV/V: gain {linearity['line_gain_db']:.4f} dB, worst deviation {linearity['worst_deviation_ppm']:.2f} ppm of span",
        f"ripple fold, 20 mV: worst {fold['worst_shift_uv']:.4g} uV at {fold['worst_frequency_hz'] / 1e3:.0f} kHz",
    ]
    lines += [f"  {point['frequency_hz'] / 1e3:.0f} kHz: model {point['model_uv']:.4g} uV, transistors {point['transistor_uv']:.4g} uV,"
              f" difference {point['difference_uv']:+.4g} uV" for point in fold["transistor_points"]]
    lines.append(f"duty sweep, phase 1 from {DUTIES[0]:.2f} to {DUTIES[-1]:.2f}: offset from {duty['offset_uv'][0]:+.4g} to {duty['offset_uv'][-1]:+.4g} uV")
    lines += [f"  phase 1 {point['phase1_fraction']:.4f}, vos {point['ota_offset_uv']:+.1f} uV: model {point['model_uv']:+.4g} uV,"
              f" transistors {point['transistor_uv']:+.4g} uV, difference {point['difference_uv']:+.4g} uV"
              for point in duty["transistor_points"]]
    lines += [f"  slope at vos {slope['ota_offset_uv']:+.1f} uV: model {slope['model_uv_per_percent']:+.4g} uV/%,"
              f" transistors {slope['transistor_uv_per_percent']:+.4g} uV/%" for slope in duty["slopes"]]
    lines.append(f"offset record, {len(record['offset_uv'])} periods from the operating point with vos {record['ota_offset_uv']:+.1f} uV"
                 f" and phase 1 {record['phase1_fraction']:.5f}: first {record['offset_uv'][0]:+.4g} uV, last {record['offset_uv'][-1]:+.4g} uV,"
                 f" mean {record['mean_uv']:+.4g} uV,"
                 f" spread {record['spread_uv']:.3g} uV, peak to peak {record['peak_to_peak_uv']:.3g} uV")
    return "\n".join(lines)


def plot(result, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    fold = result["ripple_fold"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    frequency, shift = np.array(fold["frequency_hz"]), np.maximum(fold["shift_uv"], 1e-6)
    odd = np.isclose((frequency / result["parameters"]["fchop_hz"]) % 2, 1.0)
    axes.semilogy(frequency[odd] / 1e3, shift[odd], "o-", ms=3, label="model, odd harmonics of 20 kHz")
    axes.semilogy(frequency[~odd] / 1e3, shift[~odd], "o", ms=4, color="C0", mfc="none", label="model, other points")
    points = fold["transistor_points"]
    axes.semilogy([point["frequency_hz"] / 1e3 for point in points], [max(point["transistor_uv"], 1e-6) for point in points],
                  "s", color="C3", label="transistors, extracted core")
    axes.set_xlabel("ripple frequency (kHz)")
    axes.set_ylabel("input-referred shift (uV)")
    axes.set_title(f"Ripple fold, 20 mV on vdd and bridge, {result['corner']}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "ripple_fold.png", dpi=90)
    plt.close(figure)

    duty = result["duty"]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    groups = {}
    for point in duty["transistor_points"]:
        groups.setdefault(round(point["ota_offset_uv"], 3), []).append(point)
    for index, (ota_offset, group) in enumerate(sorted(groups.items())):
        group = sorted(group, key=lambda point: point["phase1_fraction"])
        middle = min(group, key=lambda point: abs(point["phase1_fraction"] - 0.5))
        share = [point["phase1_fraction"] * 100 for point in group]
        color = f"C{index}"
        axes.plot(share, [point["transistor_uv"] - middle["transistor_uv"] for point in group], "s-", color=color,
                  label=f"transistors, OTA offset {ota_offset:+.0f} uV")
        axes.plot(share, [point["model_uv"] - middle["model_uv"] for point in group], "x--", color=color, label="model, same offset")
    axes.set_xlabel("phase 1 share of the period (%)")
    axes.set_ylabel("offset change from 50 % (uV)")
    axes.set_title(f"Offset against the clock's duty cycle, {result['corner']}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "duty.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m toubra.records CORNER FOLDER", file=sys.stderr)
        return 2
    try:
        result = records(*argv)
    except (BenchDataError, OSError, KeyError) as error:
        print(f"make model: {error}", file=sys.stderr)
        return 1
    plot(result, argv[1])
    print(summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
