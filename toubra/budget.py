"""Error budget from the latest sign-off runs, referred to a 2 mV/V bridge at 3.3 V.

Run as `python3 -m toubra.budget [ROOT]`. Every term prints its planned estimate, the figure measured
for it, that figure referred to full scale, and the run folder that made it.
"""

import csv
import json
import math
import sys
from pathlib import Path

from .data import BenchDataError, read_logged

FULL_SCALE_UV = 2e-3 * 3.3 * 1e6  # 6.6 mV at the input
NOMINAL_GAIN = 32
NOMINAL_GAIN_DB = 20 * math.log10(NOMINAL_GAIN)
GAINS = (8, 16, 32, 64)
CLOCK_COUPLING_UV_PER_AF = 0.21  # 0.21 mV per fF of net clock coupling onto xp
RIPPLE_V = 20e-3
RIPPLE_HARMONIC = 21  # 420 kHz over 20 kHz


class Figures:
    """Rows from values.csv and named figures from each run's log under build/signoff."""

    def __init__(self, root):
        self.root = Path(root)

    def folder(self, config, bench, where):
        return self.root / "build" / "signoff" / config / "spec" / bench / where.replace(" ", "_")

    def row(self, config, name):
        """Value of the row at every corner and sample, or an empty dict when it was not run."""
        path = self.root / "build" / "signoff" / config / "spec" / "values.csv"
        if not path.is_file():
            return {}
        with path.open() as handle:
            return {record["where"]: float(record["value"]) for record in csv.DictReader(handle) if record["row"] == name}

    def log(self, config, bench, where):
        """Figures that one run printed, from its command.log or post.log."""
        folder = self.folder(config, bench, where)
        for name in ("command.log", "post.log"):
            path = folder / name
            if path.is_file():
                return read_logged(path)
        return {}

    def corners(self, config, bench):
        folder = self.root / "build" / "signoff" / config / "spec" / bench
        return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []

    def view(self, config, bench, where):
        cells = self.folder(config, bench, where) / "cells.spice"
        if not cells.is_file():
            return "unknown view"
        head = cells.read_text()[:2000]
        if "core, extracted by the project" in head:
            return "extracted core, fingers merged"
        return "extracted core" if "core, extracted by" in head else "schematic"

    def parameters(self, where):
        path = self.folder("toubra", "model", where) / "parameters.json"
        return json.loads(path.read_text()) if path.is_file() else None

    def setting(self, bench, where):
        """Gain setting of one run, from its folder name (tt_gain_64_...), or 32 where none is given.

        A model run's parameters.json also names its setting, and the two must agree.
        """
        words = where.split("_")
        named = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "gain"]
        gain = NOMINAL_GAIN
        if named:
            try:
                gain = float(named[-1])
            except ValueError:
                raise BenchDataError(f"run {bench}/{where}: gain setting {named[-1]!r} is not a number") from None
        if gain not in GAINS:
            raise BenchDataError(f"run {bench}/{where}: gain setting {gain:g} is not one of {GAINS}")
        if bench == "model":
            parameters = self.parameters(where)
            if parameters is not None and "gain" in parameters and parameters["gain"] != gain:
                raise BenchDataError(f"run model/{where} was simulated at gain {parameters['gain']}, not {gain:g}")
        return int(gain)


def worst(values, key=abs):
    """(where, value) of the largest key, or None."""
    if not values:
        return None
    return max(values.items(), key=lambda item: key(item[1]))


def ppm(microvolts):
    return f"{microvolts / FULL_SCALE_UV * 1e6:.1f} ppm"


def run_name(figures, config, bench, where):
    return f"{figures.folder(config, bench, where).relative_to(figures.root)} ({figures.view(config, bench, where)})"


# TERMS

def offset_terms(figures):
    terms = []

    charge = {where: figures.log("toubra", "model", where).get("charge_offset_uv") for where in figures.corners("toubra", "model")}
    found = worst({where: value for where, value in charge.items() if value is not None})
    if found:
        terms.append(("input-chopper charge injection", "10 uV", f"{found[1]:+.3f} uV at {found[0]}", ppm(abs(found[1])),
                      run_name(figures, "toubra", "model", found[0])))
    else:
        terms.append(("input-chopper charge injection", "10 uV", None, None, None))

    coupling = {where: figures.log("core", "coupling", where).get("clock_coupling_af") for where in figures.corners("core", "coupling")}
    found = worst({where: value for where, value in coupling.items() if value is not None})
    if found:
        microvolts = found[1] * CLOCK_COUPLING_UV_PER_AF
        terms.append(("clock coupling, signed", "9 uV (40 aF)", f"{found[1]:+.1f} aF x 0.21 mV/fF = {microvolts:+.3f} uV",
                      ppm(abs(microvolts)), run_name(figures, "core", "coupling", found[0])))
    else:
        terms.append(("clock coupling, signed", "9 uV (40 aF)", None, None, None))

    # The pseudo-resistors servo x against the OTA offset through the feedback chopper, so only its Cfb
    # share beats with the duty cycle (doc/notes/behavioural-model.md).
    vos = duty_ota_offsets(figures.root)
    duties = {where: figures.log("toubra", "model", where).get("duty_percent") for where in figures.corners("toubra", "model")}
    duties = {where: value for where, value in duties.items() if value is not None}
    found = worst({where: value - 50 for where, value in duties.items()})
    if found and vos:
        where, excess = found
        log = figures.log("toubra", "model", where)
        beat = abs(2 * excess / 100)
        microvolts = beat * vos[1] * 1e6 * log["cfb_ff"] / log["cin_ff"]
        terms.append(("duty-cycle beat of the OTA offset, |2D-1| vos Cfb/Cin", "not planned",
                      f"{beat:.1e} x {vos[1] * 1e6:.0f} uV x Cfb/Cin = {microvolts:.1e} uV at {where}",
                      ppm(microvolts), f"{run_name(figures, 'toubra', 'model', where)}, vos from {vos[0]}"))
    else:
        terms.append(("duty-cycle beat of the OTA offset, |2D-1| vos Cfb/Cin", "not planned", None, None, None))

    found = worst(figures.row("toubra", "ripple"))
    if found:
        terms.append(("supply ripple fold, 20 mV at 420 kHz", "1 uV", f"{found[1]:.3f} uV at {found[0]}", ppm(abs(found[1])),
                      run_name(figures, "toubra", "ripple", found[0])))
    else:
        terms.append(("supply ripple fold, 20 mV at 420 kHz", "1 uV", None, None, None))

    found = worst(figures.row("toubra", "offset"))
    terms.append(("residual offset, every sample (row, <= 50 uV)", "15 uV",
                  *((f"{found[1]:.3f} uV at {found[0]}", ppm(abs(found[1])), run_name(figures, "toubra", "offset", found[0]))
                    if found else (None, None, None))))
    return terms


NOISE_PLAN = {"bridge": "4.4", "pair": "13 thermal, 5.7 1/f", "sinks_sources": "4 + 4 (1/f)", "switches": "3.1",
              "cascodes": "", "keeper": "", "network": "1.3 (pseudo-R)", "bias": "", "other": ""}


def noise_terms(figures):
    found = worst(figures.row("toubra", "noise"))
    if not found:
        return [("noise at 20 kHz", "16 nV/rtHz", None, None, None)]
    where = found[0]
    log = figures.log("toubra", "noise", where)
    run = run_name(figures, "toubra", "noise", where)
    terms = []
    for term, plan in NOISE_PLAN.items():
        value = log.get(f"noise_{term}_nv")
        label = term.replace("_", " and ")
        terms.append((label, plan, f"{value:.2f} nV/rtHz" if value is not None else None,
                      f"{value * 1e-3 / FULL_SCALE_UV * 1e6:.4f} ppm/rtHz" if value is not None else None, run if value is not None else None))
    terms.append((f"total at {where} (row, <= 35 nV/rtHz)", "16", f"{found[1]:.2f} nV/rtHz",
                  f"{found[1] * 1e-3 / FULL_SCALE_UV * 1e6:.4f} ppm/rtHz", run))
    return terms


def gain_terms(figures):
    """Gain-error terms, the model's for each gain setting it ran at and the rows' at gain 32.

    Each setting's capacitor ratio is compared with that setting's own gain.
    """
    terms = []
    loop = {gain: {} for gain in GAINS}
    ratio = {gain: {} for gain in GAINS}
    for where in figures.corners("toubra", "model"):
        log = figures.log("toubra", "model", where)
        if all(name in log for name in ("a0_db", "cin_ff", "cfb_ff", "cp_ff")):
            gain = figures.setting("model", where)
            total = log["cin_ff"] + log["cfb_ff"] + log["cp_ff"]
            loop[gain][where] = -100 * total / (log["cfb_ff"] * 10 ** (log["a0_db"] / 20))
            ratio[gain][where] = 100 * (log["cin_ff"] / log["cfb_ff"] / gain - 1)
    for gain in GAINS:
        found = worst(loop[gain])
        if found or gain == NOMINAL_GAIN:
            terms.append((f"finite loop gain, -(Cin+Cfb+Cp)/(Cfb A0), gain {gain}", "-1.1 % at 70 dB" if gain == NOMINAL_GAIN else "",
                          *((f"{found[1]:+.4f} % at {found[0]}", f"{found[1] * 1e4:+.0f} ppm of reading",
                             run_name(figures, "toubra", "model", found[0])) if found else (None, None, None))))
    spike = {}
    chopped, static = figures.row("toubra", "gain"), {}
    for where in figures.corners("toubra", "bandwidth"):
        value = figures.log("toubra", "bandwidth", where).get("midband_gain_db")
        if value is not None and where in chopped:
            spike[where] = 100 * (10 ** ((chopped[where] - value) / 20) - 1)
    found = worst(spike)
    terms.append(("chopper-edge spike, chopped against static gain, gain 32", "-0.25 %",
                  *((f"{found[1]:+.3f} % at {found[0]}", f"{found[1] * 1e4:+.0f} ppm of reading",
                     f"{run_name(figures, 'toubra', 'gain', found[0])} against bandwidth") if found else (None, None, None))))
    for gain in GAINS:
        found = worst(ratio[gain])
        if found or gain == NOMINAL_GAIN:
            terms.append((f"capacitor ratio Cin/Cfb against {gain}", "0.7 % perimeter" if gain == NOMINAL_GAIN else "",
                          *((f"{found[1]:+.4f} % at {found[0]}", f"{found[1] * 1e4:+.0f} ppm of reading",
                             run_name(figures, "toubra", "model", found[0])) if found else (None, None, None))))
    found = worst({where: value - NOMINAL_GAIN_DB for where, value in chopped.items()})
    terms.append(("gain against 30.10 dB (row, +-0.3 dB), gain 32", "-0.2 dB worst",
                  *((f"{found[1]:+.4f} dB at {found[0]}", f"{(10 ** (found[1] / 20) - 1) * 1e6:+.0f} ppm of reading",
                     run_name(figures, "toubra", "gain", found[0])) if found else (None, None, None))))
    return terms


def supply_terms(figures):
    terms = []
    found = worst(figures.row("toubra", "offset_supply"))
    terms.append(("offset change, 3.2 V to 3.3 V (row, <= 10 uV)", "1 uV",
                  *((f"{found[1]:.3f} uV at {found[0]}", ppm(found[1]), run_name(figures, "toubra", "supply", found[0]))
                    if found else (None, None, None))))
    folds = {}
    for where in figures.corners("toubra", "model"):
        parameters = figures.parameters(where)
        if parameters and parameters.get("supply"):
            table = parameters["supply"]
            nearest = min(table, key=lambda row: abs(math.log(row[0] / (RIPPLE_HARMONIC * parameters["fchop_hz"]))))
            total = parameters["cin_f"] + parameters["cfb_f"] + parameters["cp_f"]
            folds[where] = abs(complex(nearest[1], nearest[2])) * RIPPLE_V * 2 / (RIPPLE_HARMONIC * math.pi) * total / parameters["cin_f"] * 1e6
    found = worst(folds)
    terms.append(("fold |kx| 20 mV 2/(21 pi), static ac, nominal", "1 uV",
                  *((f"{found[1]:.4f} uV at {found[0]}", ppm(found[1]), run_name(figures, "toubra", "model", found[0]))
                    if found else (None, None, None))))
    return terms


def duty_ota_offsets(root):
    """(run, largest OTA offset magnitude in V) from the duty bench's records, or None."""
    found = None
    for path in sorted(Path(root).glob("build/model/*/duty_samples/spec/duty/*/post.log")):
        for line in path.read_text().splitlines():
            words = line.split(" = ")
            if len(words) == 2 and words[0].strip() == "ota_offset_uv":
                value = abs(float(words[1])) * 1e-6
                if found is None or value > found[1]:
                    found = (str(path.parent.relative_to(root)), value)
    return found


def columns(rows, gap=2):
    """Lines of the rows with every column as wide as its longest entry and gap spaces after it."""
    widths = [max(len(row[index]) for row in rows) + gap for index in range(len(rows[0]) - 1)]
    return [("".join(text.ljust(width) for text, width in zip(row, widths)) + row[-1]).rstrip() for row in rows]


SECTIONS = [("OFFSET, INPUT-REFERRED", offset_terms), ("NOISE AT 20 KHZ, INPUT-REFERRED", noise_terms),
            ("GAIN ERROR", gain_terms), ("SUPPLY COUPLING", supply_terms)]


def main(root="."):
    figures = Figures(root)
    print(f"Full scale: 2 mV/V x 3.3 V = {FULL_SCALE_UV / 1e3:.1f} mV at the input, {FULL_SCALE_UV * 32e-3:.0f} mV at the output.")
    missing = 0
    for title, section in SECTIONS:
        rows = []
        for term, plan, measured, referred, run in section(figures):
            if measured is None:
                missing += 1
                measured, referred, run = "not measured", "", ""
            rows.append((term, plan, measured, referred, run))
        print(f"\n{title}")
        for line in columns([("term", "plan", "measured", "referred", "run")] + rows):
            print(f"  {line}")
    if missing:
        print(f"\n{missing} terms not measured: run make signoff, and make model for the OTA offset")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
