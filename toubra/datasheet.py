"""Build doc/datasheet.md and its plots from the latest sign-off, model and record runs.

Run by `make datasheet` as `python3 -m toubra.datasheet [ROOT]`.
"""

import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, read_logged as logged, read_table, read_values

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CONDITIONS = {"tt": "tt, 3.3 V, 27 C", "ss_hot": "ss, 3.0 V, 85 C", "ss_cold": "ss, 3.0 V, -40 C", "ff_cold": "ff, 3.6 V, -40 C"}
PLOTS = "doc/datasheet"
SPIKE_TOLERANCE = 0.01  # of the output at the middle of the half period


# MEASUREMENTS

def edge_settling(time, vout, start, period, count, tolerance=SPIKE_TOLERANCE):
    """Spike recovery and droop of the output in each half period after a chop edge.

    The recovery is the longest time after an edge until the output stays within tolerance of its
    value at the middle of the half period; the droop is the largest change from 10 % to 90 % of a
    half period. Returns (recovery in s, droop in V).
    """
    half = period / 2
    recovery, droop = 0.0, 0.0
    for index in range(2 * count):
        first = start + index * half
        inside = (time >= first) & (time < first + half)
        if np.count_nonzero(inside) < 20:
            raise BenchDataError(f"half period at {first:.4g} s holds too few points")
        local_time, local = time[inside], vout[inside]
        middle = float(np.interp(first + half / 2, local_time, local))
        if middle == 0.0:
            raise BenchDataError(f"half period at {first:.4g} s has zero output")
        outside = np.nonzero(np.abs(local - middle) > tolerance * abs(middle))[0]
        settle = local_time[outside[outside < len(local) // 2][-1] + 1] - first if np.any(outside < len(local) // 2) else 0.0
        if np.any(outside >= len(local) // 2):
            raise BenchDataError(f"the output after the edge at {first:.4g} s leaves the band in the second quarter")
        recovery = max(recovery, settle)
        change = np.interp(first + 0.9 * half, local_time, local) - np.interp(first + 0.1 * half, local_time, local)
        droop = max(droop, abs(float(change)))
    return recovery, droop


# SOURCES

def rows_of(root, config):
    path = Path(root) / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise BenchDataError(f"{path}: no sign-off run of {config}; run make signoff")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            value = float(record["value"])
            entry = table.setdefault(record["row"], {}).setdefault(corner, [])
            entry.append((value, record["where"]))
    return table


def limits_of(root):
    rows = []
    for path in ("signoff/toubra.limits.toml", "signoff/core.toml"):
        data = tomllib.loads((Path(root) / path).read_text())
        rows += [(("core" if "core" in path else "toubra"), spec) for spec in data.get("spec", [])]
    return rows


def mode_rows_of(root):
    """The project's own rows of the amplifier's configuration: gain settings, reset and reported figures."""
    data = tomllib.loads((Path(root) / "signoff" / "toubra.toml").read_text())
    return [("toubra", spec) for spec in data.get("spec", [])]


def setting_text(spec):
    gain = spec.get("at", {}).get("gain")
    return f"gain {gain:g}" if gain is not None else "gain 32"


def run_date(root, config):
    path = Path(root) / "build" / "signoff" / config / "report.json"
    if not path.is_file():
        raise BenchDataError(f"{path}: no sign-off report")
    report = json.loads(path.read_text())
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC, {report['verdict']}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) or "reported"


def worst_entry(spec, entries):
    """The sample nearest its bound (or farthest from the middle of a two-sided row)."""
    values = [value for value, _ in entries]
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "min" in spec:
        return min(values)
    return max(values, key=abs)


# PLOTS

def chop_period(spec):
    """The gain bench's output at tt and the start of its last period, at +2 mV/V."""
    table = read_table(spec / "gain" / "tt" / "gain.dat", ["time", "vout", "emf"], min_rows=100)
    schedule = read_values(spec / "gain" / "tt" / "gain.schedule", ["period", "start", "stop"])
    return table["time"], table["vout"], schedule["start"] + 9 * schedule["period"], schedule["period"]


def plot_all(root, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    root, folder = Path(root), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spec = root / "build" / "signoff" / "toubra" / "spec"
    made = {}

    def save(figure, axes, key, name, legend=True):
        axes.grid(True, which="both", alpha=0.3)
        if legend:
            axes.legend(fontsize=8)
        figure.tight_layout()
        made[key] = folder / name
        figure.savefig(made[key], dpi=80)
        plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(spec / "bandwidth" / corner / "bandwidth.dat", ["frequency", "vout_re", "vout_im", "emf_re", "emf_im"])
        response = np.abs((table["vout_re"] + 1j * table["vout_im"]) / (table["emf_re"] + 1j * table["emf_im"]))
        axes.semilogx(table["frequency"], 20 * np.log10(response), label=CONDITIONS[corner])
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(0, 40), title="Gain, choppers static, extracted core")
    save(figure, axes, "gain", "gain_bandwidth.png")

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = read_table(spec / "noise" / corner / "noise.dat", ["frequency", "inoise"])
        axes.loglog(table["frequency"], table["inoise"] * 1e9, label=CONDITIONS[corner])
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)", title="Input noise, choppers static: an estimate from .noise")
    save(figure, axes, "noise", "noise.png")

    offsets = root / "build" / "mc" / "offset_ff_cold_extracted" / "spec" / "values.csv"
    if offsets.is_file():
        with offsets.open() as handle:
            values = [float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "offset"]
        figure, axes = plt.subplots(figsize=(6, 3.6))
        axes.hist(values, bins=20)
        axes.set(xlabel="residual offset magnitude (uV)", ylabel="samples",
                 title=f"Offset, {len(values)} mismatch samples, ff_cold, extracted core")
        save(figure, axes, "offset", "offset_histogram.png", legend=False)

    time, vout, first, period = chop_period(spec)
    inside = (time >= first) & (time <= first + period)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot((time[inside] - first) * 1e6, vout[inside] * 1e3)
    axes.set(xlabel="time from the clk_src rising edge (us)", ylabel="output (mV)",
             title="One chop period at +2 mV/V, tt, extracted core")
    save(figure, axes, "period", "chop_period.png", legend=False)
    return made


# DOCUMENT

def performance_table(root, limits, setting=False):
    tables = {"toubra": rows_of(root, "toubra"), "core": rows_of(root, "core")}
    lines = ["| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit |", "|---|---|---|---|---|---|---|"]
    if setting:
        lines = ["| Row | Setting | Limit | tt | ss_hot | ss_cold | ff_cold | Unit |", "|---|---|---|---|---|---|---|---|"]
    for config, spec in limits:
        entries = tables[config].get(spec["name"], {})
        cells = []
        for corner in CORNERS:
            if corner in entries:
                value = worst_entry(spec, entries[corner])
                count = len(entries[corner])
                cells.append(f"{value:.4g}" + (f" ({count} samples)" if count > 1 else ""))
            else:
                cells.append("")
        stretch = " (stretch)" if spec.get("stretch") else ""
        label = f"{spec['name']}: {spec.get('about', '')}" if setting else spec.get("about", spec["name"])
        middle = f" {setting_text(spec)} |" if setting else ""
        lines.append(f"| {label}{stretch} |{middle} {limit_text(spec)} | " + " | ".join(cells) + f" | {spec.get('unit', '')} |")
    return lines


def model_table(root):
    lines = ["| Figure | tt | ss_hot | ss_cold | ff_cold |", "|---|---|---|---|---|"]
    names = [("gain_error_db", "Model gain minus transistor gain (dB)"), ("model_gain_db", "Model gain (dB)"),
             ("transistor_gain_db", "Transistor gain (dB)"), ("a0_db", "OTA DC gain (dB)"), ("pole_hz", "OTA pole (Hz)"),
             ("cin_ff", "Cin (fF)"), ("cfb_ff", "Cfb (fF)"), ("cp_ff", "Cp at xp (fF)"), ("duty_percent", "Phase 1 share (%)"),
             ("gap_ns", "Non-overlap gap (ns)"), ("charge_offset_uv", "Charge-injection offset (uV)"),
             ("pseudo_gohm", "Pseudo-resistor, each side (GOhm)")]
    logs = {}
    for corner in CORNERS:
        path = Path(root) / "build" / "signoff" / "toubra" / "spec" / "model" / corner / "command.log"
        logs[corner] = logged(path) if path.is_file() else {}
    for name, label in names:
        lines.append(f"| {label} | " + " | ".join(f"{logs[corner][name]:.5g}" if name in logs[corner] else ""
                                                   for corner in CORNERS) + " |")
    return lines


def recovery_lines(root):
    lines = ["| Corner | Recovery to 1 % | Settled output | xp at the bridge ramp | Run |", "|---|---|---|---|---|"]
    found = False
    for corner in ("tt", "ss_cold"):
        path = Path(root) / "build" / "runs" / "recovery" / corner / "spec" / "recovery" / corner / "post.log"
        if path.is_file():
            values = logged(path)
            lines.append(f"| {corner} | {values['recovery_us']:.0f} us | {values['settled_mv']:.1f} mV | "
                         f"{values['xp_peak_v']:.2f} V | {path.parent.relative_to(root)} |")
            found = True
    return lines if found else ["The recovery bench has not been run (make recovery CORNER=tt and CORNER=ss_cold)."]


def mismatch_ripple(root):
    """Worst output fundamental and half-period difference per corner over the offset runs' samples."""
    table = rows_of(root, "toubra")
    worst = {}
    for name in ("output_ripple_mismatch", "half_period_difference"):
        for corner, entries in table.get(name, {}).items():
            value, where = max(entries)
            worst.setdefault(corner, {})[name] = (value, where, len(entries))
    return worst


def track_lines(root):
    lines = ["| Gain | Full scale | Within 0.1 % | Within 0.01 % | Error as the switch opens | Mean of two half periods | Run |",
             "|---|---|---|---|---|---|---|"]
    found = False
    for gain in (8, 64):
        path = Path(root) / "build" / "runs" / "track" / "tt" / "spec" / "track" / f"tt_gain_{gain:.1f}" / "post.log"
        if path.is_file():
            values = logged(path)
            times = [f"{values[key]:.2f} us" if np.isfinite(values[key]) else "not reached"
                     for key in ("track_1000ppm_us", "track_100ppm_us")]
            lines.append(f"| {gain} | {values['full_scale_mv']:.1f} mV | {times[0]} | {times[1]} | "
                         f"{values['end_error_ppm']:.0f} ppm | {values['pair_end_error_ppm']:.0f} ppm | {path.parent.relative_to(root)} |")
            found = True
    return lines if found else ["The track bench has not been run (make track)."]


def reset_lines(root):
    spec = Path(root) / "build" / "signoff" / "toubra" / "spec" / "reset"
    lines = ["| Corner | rst falls to first phase | rst falls to settled within 0.1 % | vcm at rst falling | Run |",
             "|---|---|---|---|---|"]
    found = False
    for corner in ("tt", "ss_cold"):
        path = spec / corner / "post.log"
        if path.is_file():
            values = logged(path)
            phase = "phase 1" if values["first_phase_is_ph1"] else "phase 2"
            lines.append(f"| {corner} | {values['first_phase_us']:.1f} us ({phase}) | {values['settle_us']:.1f} us | "
                         f"{values['vcm_at_fall_mv']:+.3f} mV | {path.parent.relative_to(root)} |")
            found = True
    return lines if found else ["The reset bench has not been run (make signoff)."]


def reset_records(root):
    """The reset records of make reset-records: vcm after rst rises, rst falling 5 us after the bridge, late bridge."""
    base = Path(root) / "build" / "runs" / "reset_records"
    found = {"vcm": {}, "bridge_5us": {}, "recovery": {}}
    for kind, bench in (("vcm", "reset_record"), ("bridge_5us", "reset_record"), ("recovery", "recovery")):
        for path in sorted((base / kind / "spec" / bench).glob("*/post.log")):
            corner = next((name for name in CORNERS if path.parent.name.startswith(name + "_") or path.parent.name == name), None)
            if corner is not None:
                found[kind][corner] = (logged(path), path.parent.relative_to(root))
    return {kind: {corner: runs[corner] for corner in CORNERS if corner in runs} for kind, runs in found.items()}


def reset_record_lines(records):
    """Datasheet lines from reset_records' result."""
    lines = []
    if records["vcm"]:
        lines += ["| Corner | vcm step when rst rises | vcm back within 1 mV after | Run |", "|---|---|---|---|"]
        lines += [f"| {corner} | {values['vcm_peak_mv']:.2f} mV | {values['vcm_recovery_us']:.2f} us | {run} |"
                  for corner, (values, run) in records["vcm"].items()]
        lines += [""]
    else:
        lines += ["The vcm records have not been run (make reset-records).", ""]
    if records["bridge_5us"]:
        lines += ["With rst falling 5 us after the bridge comes on, the output settles within 0.1 % of full scale "
                  + ", ".join(f"{values['settle_us']:.1f} us after rst falls at {corner} ({run})"
                              for corner, (values, run) in records["bridge_5us"].items()) + ".", ""]
    if records["recovery"]:
        lines += ["With the bridge supply ramped 200 us after vdd and rst held high from power-up until 220 us, the output "
                  "is within 1 % of its settled value "
                  + ", ".join(f"{values['recovery_us']:.0f} us after the bridge ramp at {corner} ({run})"
                              for corner, (values, run) in records["recovery"].items())
                  + ", against the recovery without the reset in the table above.", ""]
    return lines


def vcm_worst(records):
    """Largest vcm step and slowest recovery over the corners of reset_records' result, or None."""
    records = records["vcm"]
    if not records:
        return None
    return (max(values["vcm_peak_mv"] for values, _ in records.values()),
            max(values["vcm_recovery_us"] for values, _ in records.values()))


def build(root="."):
    root = Path(root)
    limits = limits_of(root)
    made = plot_all(root, root / PLOTS)
    spec = root / "build" / "signoff" / "toubra" / "spec"

    settle, droop = edge_settling(*chop_period(spec), 1)
    resets = reset_records(root)
    vcm = vcm_worst(resets)
    ripple = {corner: logged(spec / "gain" / corner / "post.log").get("ripple_mv") for corner in CORNERS}

    model_records = root / "build" / "model" / "tt" / "records.json"
    records = json.loads(model_records.read_text()) if model_records.is_file() else None
    if records:
        for name in ("ripple_fold.png", "duty.png"):
            source = model_records.parent / name
            if source.is_file():
                (root / PLOTS / name).write_bytes(source.read_bytes())
                made[name] = root / PLOTS / name

    def image(key, caption):
        return [f"![{caption}]({made[key].relative_to(root / 'doc')})", ""] if key in made else [f"({caption}: not built yet)", ""]

    text = [
        "# TOUBRA chopper-stabilized instrumentation amplifier",
        "",
        "<!-- Generated by toubra/datasheet.py (make datasheet) from the runs named below. Edit the generator, not this file. -->",
        "",
        "TOUBRA amplifies the output of a resistive pressure-sensor bridge by 32 (30.1 dB) with an untrimmed residual "
        "offset below 50 uV. The bridge is coupled through 8 pF input capacitors, and the gain is set by the ratio to the "
        "250 fF feedback capacitors. Two logic pins select a gain of 8, 16, 32 or 64 instead, and a reset pin empties "
        "the capacitors so that the bridge can be switched on only to measure. Input, feedback and output choppers run at 20 kHz, so the OTA's offset and 1/f noise "
        "are moved to the chop frequency and the signal is returned to DC at the cascode sources. The output is "
        "differential around vdd/2 and is meant for a sampling ADC with 2 pF per input.",
        "",
        "The figures below come from simulations of the whole circuit with the drawn core extracted from its layout "
        f"(capacitances, fingers merged) and the bias, clock and capacitor blocks as schematics. Sign-off run of the amplifier: "
        f"build/signoff/toubra, {run_date(root, 'toubra')}. Sign-off run of the drawn core: build/signoff/core, {run_date(root, 'core')}.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        "| vdd | supply | 3.0 to 3.6 V, shared with logic |",
        "| vss | supply | ground |",
        "| inp, inn | input | bridge outputs, common mode at half the bridge excitation |",
        "| outp, outn | output | differential output, common mode near vdd/2, 2 pF sampling load each |",
        "| clk | input | 20 kHz chop clock, full vdd swing, high selects phase 1 |",
        "| iref | input | 5 uA reference current into the pin |",
        "| g1, g0 | input | gain setting, static 3.3 V logic (table below) |",
        "| rst | input | reset, static 3.3 V logic, active high: clocks held in the gap state, every capacitor plate at vcm and the outputs held together |",
        "",
        "| g1 g0 | Gain | Cfb per side | Full scale at 2 mV/V and 3.3 V |",
        "|---|---|---|---|",
        "| 0 0 | 8 (18.06 dB) | 1000 fF | 53 mV |",
        "| 0 1 | 16 (24.08 dB) | 500 fF | 106 mV |",
        "| 1 0 | 32 (30.10 dB) | 250 fF | 211 mV |",
        "| 1 1 | 64 (36.12 dB) | 125 fF | 422 mV |",
        "",
        "Each Cfb is a 125 fF unit that is always connected and banks of one, two and four units whose bottom plates "
        "are switched to fp (fn) or to vss. Pulse rst after every change of g1 g0.",
        "",
        "## Operating conditions",
        "",
        "| Parameter | Min | Typical | Max | Unit |",
        "|---|---|---|---|---|",
        "| Supply vdd | 3.0 | 3.3 | 3.6 | V |",
        "| Temperature | -40 | 27 | 85 | C |",
        "| Chop clock | | 20 | | kHz |",
        "| Clock duty cycle | | 50 | | % |",
        "| Clock edges | | 1 | | ns |",
        "| Reference current | | 5 | | uA |",
        "| Bridge arm resistance | | 1 | | kOhm |",
        "| Load per output | | 2 | | pF |",
        "",
        "## Performance",
        "",
        "Each cell is the worst figure at that corner, over the fixed-seed mismatch samples where a count is given. "
        "Corners: " + "; ".join(f"{name} is {text}" for name, text in CONDITIONS.items()) + ". The model row compares the "
        "behavioural model with the transistors; every other row is the transistors, extracted core. Noise is an estimate "
        "from .noise with the choppers static.",
        "",
        *performance_table(root, limits),
        "",
        "The project's own rows judge the other gain settings, the reset and the reported ripple with mismatch, each at "
        "the corners and samples that its sign-off row names. Gain 32 is the setting of every row above.",
        "",
        *performance_table(root, mode_rows_of(root), setting=True),
        "",
        *image("gain", "Gain against frequency"),
        *image("noise", "Input noise density"),
        *image("offset", "Offset histogram"),
        "## Conditions of use",
        "",
        "The input common mode must follow the bridge excitation as vdd ramps. When the bridge supply comes up late, "
        "the common-mode step reaches xp and xn through the input capacitors and lifts them above the input pair's range, "
        "and the output stays low until the pseudo-resistors bring them back. Measured with the bridge supply and a 2 mV/V "
        "imbalance ramped 200 us after vdd (make recovery):",
        "",
        *recovery_lines(root),
        "",
        "The output carries a ripple at the chop frequency and a spike at each chop edge, which is reported and not bound. "
        "Peak-to-peak fundamental at 20 kHz: " + ", ".join(f"{ripple[corner]:.3g} mV at {corner}" for corner in CORNERS if ripple[corner] is not None)
        + ". At tt with +2 mV/V (gain bench) the spike at each chop edge is over, within 1 % of the output at the middle "
        f"of the half period, {settle * 1e6:.2f} us after the edge, and the output then droops by {droop * 1e3:.2f} mV to "
        "the end of the half period. The ADC should sample at a fixed instant of each half period, at least 5 us after each "
        "clk edge, for example at 12.5 us, so that every sample sees the same droop and averaging two half periods removes "
        "the chop ripple.",
        "",
        "The nominal figure hides the OTA's offset, which leaves the output chopper as a square wave. Over the fixed-seed "
        "mismatch samples of the offset bench (bridge balanced) the worst fundamental and the worst difference between "
        "the two half periods at 12.5 us after each clk edge are:",
        "",
        "| Corner | Fundamental, peak to peak | Half-period difference | Samples |",
        "|---|---|---|---|",
        *[f"| {corner} | {values['output_ripple_mismatch'][0]:.3g} mV ({values['output_ripple_mismatch'][1]}) | "
          f"{values['half_period_difference'][0]:.3g} mV ({values['half_period_difference'][1]}) | "
          f"{values['output_ripple_mismatch'][2]} |" for corner, values in mismatch_ripple(root).items()
          if len(values) == 2],
        "",
        "An ADC that resets its 2 pF sampling capacitors to vdd/2 and connects them to the outputs 12.5 us after each "
        "clk edge takes a full-scale step from the amplifier. With a 340 Ohm sampling switch at tt (make track), the "
        "sampled voltage settles as follows:",
        "",
        *track_lines(root),
        "",
        "A band that is not reached is one that the error leaves again before the end of some window. At gain 64 the "
        "closed loop settles with a time constant of about 0.55 us at tt, so the kick of a capacitor reset to mid-scale "
        "needs about 4.7 us to fall to 0.01 % of full scale, longer than the 2 us that the track_g64 row asks, and the "
        "pseudo-resistors across Cfb add a residual that grows through the half period (doc/notes/adc-track-time.md). "
        "Sampling without the mid-scale reset has not been simulated.",
        "",
        *image("period", "One chop period"),
        "### Reset for a switched bridge",
        "",
        "While rst is high the clock driver holds ph1 and ph2 low, the state of the non-overlap gap, so the input and "
        "feedback choppers are open. Every plate of Cin and Cfb is tied to vcm and the outputs are joined. The bridge "
        "can then be switched on or off. The switches follow the clock driver's hold, so when rst falls they stay closed "
        "until the next clk edge of either direction, at most 25 us later, where they open and the clock restarts with a "
        "whole phase. The sequence of the reset bench (benches/reset.sp):",
        "",
        "| Event | Time |",
        "|---|---|",
        "| g1 g0 set, where the gain changes | 2 us before rst rises |",
        "| rst rises, amplifier at full scale | 15 us |",
        "| bridge supply and imbalance off, then on again | ramps from 16 us and from 18 us, 1 us each |",
        "| rst falls, at least 10 us after it rose and 5 us after the bridge is on | 30.1 us, just after a rising clk edge |",
        "| switches open, first phase (phase 2, at the falling clk edge) | 55 us |",
        "| output settled within 0.1 % of full scale, averaged over a sliding period | see below |",
        "",
        *reset_lines(root),
        "",
        "The minimum high time of rst is 10 us. It is set by vcm, the tap of a 320 kOhm divider with 3.9 pF, which "
        + (f"rst rising moves by up to {vcm[0]:.2f} mV and which is back within 1 mV after at most {vcm[1]:.2f} us over "
           f"the {len(resets['vcm'])} corners below " if vcm else "rst rising moves (the records below have not been run) ")
        + "(make reset-records, doc/notes/input-reset.md). Raise rst before the bridge is switched off, change g1 g0 "
        "before rst rises, and let rst fall at least 5 us after the bridge is on. The reset was simulated with the "
        "bridge common mode at half of vdd only. A bridge on another supply, whose common mode steps xp and xn when "
        "rst falls, has not been simulated, so no wider range is stated.",
        "",
        "After a reset the output carries a square wave at the chop frequency, the difference that chopping holds on "
        "the islands (the OTA's offset and the pseudo-resistors' share) over the feedback factor, because the reset "
        "leaves the islands with none and the pseudo-resistors restore it only over milliseconds. Period means cancel "
        "it, so an ADC that averages exact pairs of half periods does not see it, while one that samples a single "
        "instant of each half period does. Its fundamental over the first period after rst falls is the "
        "ripple_after_reset row above, up to about 120 mV peak to peak at gain 32.",
        "",
        *reset_record_lines(resets),
        "## Behavioural model",
        "",
        "A real-number SystemVerilog model (model/toubra.sv, run in Verilator) carries the OTA's gain and pole, the "
        "capacitor network, the charge-injection offset, the clock's duty cycle and gap, and the supply coupling at the "
        "chopped nodes. Its parameters come from block simulations at each corner in the model bench:",
        "",
        *model_table(root),
        "",
    ]
    if records:
        fold, duty, linearity, record = records["ripple_fold"], records["duty"], records["linearity"], records["offset_record"]
        text += [
            f"Long records on the model at {records['corner']} (make model, build/model/{records['corner']}):",
            "",
            f"- Linearity from -2 to +2 mV/V: worst deviation from a straight line {linearity['worst_deviation_ppm']:.2f} ppm of the span.",
            f"- Ripple fold, 20 mV on vdd and the bridge: worst {fold['worst_shift_uv']:.3g} uV at {fold['worst_frequency_hz'] / 1e3:.0f} kHz.",
            f"- Duty cycle from {duty['duty'][0] * 100:.0f} to {duty['duty'][-1] * 100:.0f} % in phase 1: offset from "
            f"{duty['offset_uv'][0]:+.3g} to {duty['offset_uv'][-1]:+.3g} uV with the nominal OTA offset.",
            f"- Offset over {len(record['offset_uv'])} periods: mean {record['mean_uv']:+.3g} uV, spread {record['spread_uv']:.3g} uV.",
            "",
            "| Point | Model | Transistors | Difference |",
            "|---|---|---|---|",
        ]
        text += [f"| ripple at {point['frequency_hz'] / 1e3:.0f} kHz | {point['model_uv']:.3g} uV | {point['transistor_uv']:.3g} uV | "
                 f"{point['difference_uv']:+.3g} uV |" for point in fold["transistor_points"]]
        text += [f"| phase 1 {point['phase1_fraction'] * 100:.1f} %, OTA offset {point['ota_offset_uv']:+.0f} uV | {point['model_uv']:+.3g} uV | "
                 f"{point['transistor_uv']:+.3g} uV | {point['difference_uv']:+.3g} uV |" for point in duty["transistor_points"]]
        text += ["", "Offset change against the phase-1 share, each mismatch sample with its own OTA offset:", "",
                 "| OTA offset | Model | Transistors |", "|---|---|---|"]
        text += [f"| {slope['ota_offset_uv']:+.0f} uV | {slope['model_uv_per_percent']:+.3f} uV per % | "
                 f"{slope['transistor_uv_per_percent']:+.3f} uV per % |" for slope in duty["slopes"]]
        text += [""]
        text += image("ripple_fold.png", "Ripple fold against frequency") + image("duty.png", "Offset against duty cycle")
    else:
        text += ["The long records have not been run (make model CORNER=tt).", ""]
    text += ["## Layout", "", "The drawn core (OTA, choppers and common-mode feedback), 63013 um2:", "",
             "![Core layout](core_layout.png)", ""]
    (root / "doc" / "datasheet.md").write_text("\n".join(text))
    return root / "doc" / "datasheet.md"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = build(*argv)
    except (BenchDataError, OSError, KeyError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
