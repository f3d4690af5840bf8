"""Behavioural model against the transistors at one corner.

Run by signoff as the command bench `model`: `python3 -m toubra.model bench`. The block decks are
simulated through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR, their figures become the
model's parameters (parameters.json), the Verilator model runs the gain bench's schedule, and the
transistor gain bench runs beside it. Every deck runs at the gain setting of $SIGNOFF_GAIN, which a
row sets with at = {gain = N}, and at 32 without it.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import behaviour, measure, post
from .data import BenchDataError, print_figures, read_table, read_values

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "toubra.spice"
CAPACITANCE_HZ = 20e3
GAINS = (8, 16, 32, 64)
RATIO_TOLERANCE = 0.05  # Cin/Cfb against the gain setting, relative
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter", re.M)


# DECKS

def assemble(deck, header, netlist, parameters=None, settings=None):
    """Deck text with the corner's header and cells in place of the project's own copies.

    parameters go ahead of the deck, for values that it leaves undefined. settings go after it,
    ahead of .end, because the last .param wins over the defaults of the deck and its includes.
    """
    lines = Path(deck).read_text().splitlines()
    body = [f".include {header}", f".include {netlist}"]
    body += [f".param {name}={value:.12g}" for name, value in (parameters or {}).items()]
    overrides = [f".param {name}={value:.12g}" for name, value in (settings or {}).items()]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = ROOT / words[1]
            if path == TOP:
                body += [text for text in TOP.read_text().splitlines() if not text.lower().startswith(".include")]
            elif path.is_file():
                body.append(f".include {path}")
            else:
                raise BenchDataError(f"{deck}: no such include {words[1]}")
        elif words and words[0].lower() == ".end":
            body += overrides + [line]
            overrides = []
        else:
            body.append(line)
    return "\n".join([lines[0]] + body + overrides) + "\n"


def simulate(deck, folder, header, netlist, parameters=None, settings=None):
    """Run one deck in its own folder and return that folder; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(Path(netlist).read_text())
    path = folder / "run.sp"
    path.write_text(assemble(deck, header, netlist, parameters, settings))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    found = ERROR.search(log)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise BenchDataError(f"{folder.name}: ngspice failed ({reason})")
    return folder


# BLOCK FIGURES

def ota_figures(folder):
    """OTA DC gain, dominant pole and input offset with the choppers static in phase 1.

    The pseudo-resistors close a DC unity loop from the output to xp, so the OTA's input sees
    x + vos = 0 at .op to within 1/a0.
    """
    table = read_table(folder / "static_ota.dat", ["frequency", "vout_re", "vout_im", "vx_re", "vx_im"], min_rows=10)
    gain = np.abs((table["vout_re"] + 1j * table["vout_im"]) / (table["vx_re"] + 1j * table["vx_im"]))
    a0 = gain[0]
    pole = measure.bandwidth(table["frequency"], gain, table["frequency"][0])
    if pole < 3 * table["frequency"][0]:
        raise BenchDataError(f"{folder}: the OTA's pole at {pole:.3g} Hz leaves no DC plateau in the sweep")
    values = read_values(folder / "static_op.txt", ["vx", "vout"])
    return {"a0": a0, "pole_hz": pole, "vos_v": -values["vx"] + values["vout"] / a0}


def supply_coupling(folder, beta):
    """Input-referred supply coupling before (kx) and after (kout) the output chopper.

    Static in one phase the output reads vout = (kx s + kout) / beta, where s is the output
    chopper's sign, so the difference of the two phases isolates the part that folds.
    """
    tables = [read_table(folder / f"static_supply{phase}.dat", ["frequency", "vout_re", "vout_im"], min_rows=3)
              for phase in (1, 2)]
    if not np.allclose(tables[0]["frequency"], tables[1]["frequency"]):
        raise BenchDataError(f"{folder}: the two phases' supply sweeps differ in frequency")
    first, second = (table["vout_re"] + 1j * table["vout_im"] for table in tables)
    return tables[0]["frequency"], beta * (first - second) / 2, beta * (first + second) / 2


def capacitances(folder, frequency=CAPACITANCE_HZ):
    """Cin, Cfb and the rest of the xp node (network load and the pair's input) from ac currents."""
    names = ["cin", "cfb", "node", "pair"]
    table = read_table(folder / "caps.dat", ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")], min_rows=1)
    omega = 2 * math.pi * frequency
    if abs(table["frequency"][0] - frequency) > 1e-6 * frequency:
        raise BenchDataError(f"{folder}: capacitances read at {table['frequency'][0]:g} Hz, not {frequency:g} Hz")
    current = {name: table[f"{name}_re"][0] + 1j * table[f"{name}_im"][0] for name in names}
    # drive amplitude and the sign that the source's current takes for a capacitor
    drive = {"cin": (1.0, 1), "cfb": (1.0, 1), "node": (1.0, -1), "pair": (0.5, -1)}
    farads = {}
    for name, (amplitude, sign) in drive.items():
        value = sign * current[name].imag / (omega * amplitude)
        if value <= 0 or abs(current[name].real) > abs(current[name].imag):
            raise BenchDataError(f"{folder}: the {name} current is not capacitive ({current[name]:.3g} A)")
        farads[name] = value
    network_load = farads["node"] - farads["cin"] - farads["cfb"]
    if network_load < 0:
        raise BenchDataError(f"{folder}: xp node capacitance {farads['node']:.4g} F is below Cin plus Cfb")
    return {"cin_f": farads["cin"], "cfb_f": farads["cfb"], "cp_f": network_load + farads["pair"]}


def pseudo_resistance(folder):
    """Small-signal resistance of one side's pseudo-resistor pair, from xp to fp."""
    values = read_values(folder / "pseudo.txt", ["current", "voltage"])
    if values["current"] >= 0 or values["voltage"] <= 0:
        raise BenchDataError(f"{folder}: no current from xp into the pseudo-resistor ({values['current']:.3g} A)")
    return values["voltage"] / -values["current"]


def clock_phases(folder):
    """Phase-1 fraction and non-overlap gap over the second period of the clock run."""
    table = read_table(folder / "clock.dat", ["time", "ph1", "ph2", "supply"], min_rows=100)
    values = read_values(folder / "clock.schedule", ["period", "start", "stop"])
    period, start = values["period"], values["start"]
    if table["time"][-1] < values["stop"] * (1 - 1e-9):
        raise BenchDataError(f"{folder}: clock run ended early")
    level = 0.5 * np.median(table["supply"])
    edges = {(name, rising): measure.crossings(table["time"], table[name], level, rising)
             for name in ("ph1", "ph2") for rising in (True, False)}

    def next_edge(name, rising, after):
        times = edges[name, rising][edges[name, rising] > after]
        if not len(times):
            raise BenchDataError(f"{folder}: no {'rising' if rising else 'falling'} edge of {name} after {after:.4g} s")
        return times[0]

    # The second period opens as clk_src rises: ph1 falls, then ph2 rises, falls, and ph1 rises.
    ph1_fall = next_edge("ph1", False, start + period - period / 4)
    ph2_rise = next_edge("ph2", True, ph1_fall)
    ph2_fall = next_edge("ph2", False, ph2_rise)
    ph1_rise = next_edge("ph1", True, ph2_fall)
    if ph1_fall - start - period > period / 4 or next_edge("ph1", False, ph1_rise) < ph1_fall + period * (1 - 1e-3):
        raise BenchDataError(f"{folder}: the phases do not repeat at the bench clock's period")
    gaps = [ph2_rise - ph1_fall, ph1_rise - ph2_fall]
    return {"duty": (ph2_rise + period - ph1_rise) / period, "gap_s": float(np.mean(gaps)),
            "fchop_hz": 1 / period}


def transistor_gain(folder):
    """Gain as the gain bench reads it, and the residual input offset from the same two levels."""
    figures = post.gain(folder)
    table, period, start, mean = post.chopped(folder, "gain")
    low, high = (mean("vout", 5), mean("emf", 5)), (mean("vout", 7), mean("emf", 7))
    ratio = measure.gain_between(low[0], high[0], low[1], high[1])
    offset = (low[0] + high[0]) / (2 * ratio) - (low[1] + high[1]) / 2
    return figures["gain_db"], offset


# GAIN SETTING

def gain_setting(text):
    """The gain that signoff passes as SIGNOFF_GAIN (8, 16, 32 or 64); 32 when it passes none."""
    if text is None:
        return 32
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError(f"gain setting {text!r} is not a number") from None
    if value not in GAINS:
        raise BenchDataError(f"gain setting {text!r} is not one of {', '.join(map(str, GAINS))}")
    return int(value)


def check_ratio(parameters, gain):
    """Refuse block figures whose Cin/Cfb is not the gain setting's."""
    ratio = parameters["cin_f"] / parameters["cfb_f"]
    if abs(ratio / gain - 1) > RATIO_TOLERANCE:
        raise BenchDataError(f"Cin/Cfb is {ratio:.4g} at the gain setting {gain}")


# MODEL

def model_parameters(parameters):
    """The model's own parameters, with the supply ripple left out."""
    values = {name: parameters[name] for name in behaviour.PARAMETERS if name in parameters}
    values.update(ripple_x_gain=0.0, ripple_x_phase_deg=0.0, ripple_out_gain=0.0, ripple_out_phase_deg=0.0)
    return values


def coupling(parameters):
    """The supply-coupling table as the model takes it, from block_parameters' rows."""
    table = np.array(parameters["supply"], dtype=float)
    if table.ndim != 2 or table.shape[1] != 5:
        raise BenchDataError("the supply-coupling table needs frequency, kx and kout in each row")
    return behaviour.Coupling(model_parameters(parameters), table[:, 0], table[:, 1] + 1j * table[:, 2],
                              table[:, 3] + 1j * table[:, 4])


# COMMAND

def block_parameters(folder, header, netlist, gain=32):
    """Every model parameter from the block decks at this corner and gain setting."""
    settings = {"gain": gain}
    static = simulate(ROOT / "benches" / "model_static.sp", folder / "static", header, netlist, settings=settings)
    parameters = ota_figures(static)
    operating_point = read_values(static / "static_op.txt", ["inp", "ap", "xp", "xn", "fp", "fn", "outp", "outn", "ctrl"])
    caps = simulate(ROOT / "benches" / "model_caps.sp", folder / "caps", header, netlist,
                    {f"{name}_dc": value for name, value in operating_point.items()}, settings)
    parameters.update(capacitances(caps))
    check_ratio(parameters, gain)
    parameters["pseudo_ohm"] = pseudo_resistance(caps)
    clock = simulate(ROOT / "benches" / "model_clock.sp", folder / "clock", header, netlist, settings=settings)
    parameters.update(clock_phases(clock))

    beta = parameters["cfb_f"] / (parameters["cin_f"] + parameters["cfb_f"] + parameters["cp_f"])
    frequency, folded, unfolded = supply_coupling(static, beta)
    parameters["supply"] = [[f, k.real, k.imag, o.real, o.imag] for f, k, o in zip(frequency, folded, unfolded)]
    return parameters


def bench(folder, header, netlist, vdd, gain=32):
    folder = Path(folder)
    parameters = block_parameters(folder, header, netlist, gain)
    # The run stops after period 7, the last that gain_db and the offset read, as the gain rows of the
    # other settings do; it saves a fifth of the run and reads the same gain to the last digit.
    gain_run = simulate(ROOT / "benches" / "gain.sp", folder / "gain", header, netlist,
                        settings={"gain": gain, "tstop": 405e-6})
    transistor_db, parameters["charge_offset_v"] = transistor_gain(gain_run)
    parameters["vdd"] = vdd
    parameters["gain"] = gain
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    binary = behaviour.compile_model(folder / "verilator")
    model_db = behaviour.gain_db(binary, model_parameters(parameters), folder / "run", vdd, from_op=True)
    return {
        "gain_error_db": model_db - transistor_db,
        "model_gain_db": model_db,
        "transistor_gain_db": transistor_db,
        "a0_db": measure.to_db(parameters["a0"]),
        "pole_hz": parameters["pole_hz"],
        "vos_uv": parameters["vos_v"] * 1e6,
        "cin_ff": parameters["cin_f"] * 1e15,
        "cfb_ff": parameters["cfb_f"] * 1e15,
        "cp_ff": parameters["cp_f"] * 1e15,
        "duty_percent": parameters["duty"] * 100,
        "gap_ns": parameters["gap_s"] * 1e9,
        "charge_offset_uv": parameters["charge_offset_v"] * 1e6,
        "pseudo_gohm": parameters["pseudo_ohm"] * 1e-9,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m toubra.model bench", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    return print_figures("model", lambda: bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                                                gain_setting(os.environ.get("SIGNOFF_GAIN"))))


if __name__ == "__main__":
    sys.exit(main())
