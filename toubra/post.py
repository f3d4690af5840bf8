"""Figures of each bench from the files its deck wrote.

Run as `python3 -m toubra.post BENCH [FOLDER]`, FOLDER defaulting to $SIGNOFF_DIR. Every figure is
printed as `name = value`; anything missing or unsettled raises, so the run fails.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .data import BenchDataError, print_figures, read_logged, read_table, read_values
from .duty import duty
from .recovery import recovery
from .reset import reset
from .track import track

CM_LIMIT = 0.05  # output common mode against vcm at .op, V
SAMPLE_DELAY = 12.5e-6  # datasheet's ADC sampling instant after each clk edge
EDGE_DELAY = 2e-6  # droop and common-mode ripple are read from this long after each clk edge
BALANCED_PERIOD = 1  # gain bench periods: the second balanced one and the second at -2 mV/V
NEGATIVE_PERIOD = 3


def schedule(folder, bench, table):
    """Chop period and start, after checking that the run reached its stop time."""
    values = read_values(folder / f"{bench}.schedule", ["period", "start", "stop"])
    if table["time"][-1] < values["stop"] * (1 - 1e-9):
        raise BenchDataError(f"{bench} run ended at {table['time'][-1]:.4g} s, before {values['stop']:.4g} s")
    return values["period"], values["start"]


def chopped(folder, bench):
    table = read_table(folder / f"{bench}.dat", ["time", "vout", "emf"], min_rows=100)
    period, start = schedule(folder, bench, table)

    def mean(name, first, count=1):
        return measure.window_mean(table["time"], table[name], start + first * period, start + (first + count) * period)

    return table, period, start, mean


# CHOPPED BENCHES

def gain(folder):
    """Gain between -0.5 and +0.5 mV/V, and between -2 and +2 mV/V where the run holds period 9.

    The rows of the other gain settings stop the deck after period 7 (tstop = 405u), which saves a
    fifth of each run, so such a run prints no full-scale gain.
    """
    table, period, start, mean = chopped(folder, "gain")
    small = measure.gain_between(mean("vout", 5), mean("vout", 7), mean("emf", 5), mean("emf", 7))
    ripple = measure.fundamental_pp(table["time"], table["vout"], start + period, period)
    figures = {"gain_db": measure.to_db(small)}
    if table["time"][-1] >= (start + 10 * period) * (1 - 1e-9):
        full = measure.gain_between(mean("vout", 3), mean("vout", 9), mean("emf", 3), mean("emf", 9))
        figures["full_scale_gain_db"] = measure.to_db(full)
    figures["ripple_mv"] = ripple * 1e3
    figures.update(full_scale_shape(folder, table, period, start))
    return figures


def full_scale_shape(folder, table, period, start):
    """Droop and output common mode in the -2 mV/V period of the gain bench.

    The droop is the largest change over one half period, from EDGE_DELAY after its clk edge to the
    next edge, as a share of the period's mean output. The common mode is compared with the balanced
    period, and its ripple leaves out EDGE_DELAY after each edge, where the chopper spikes are.
    """
    extra = read_table(folder / "gain.dat", ["time", "common", "clock"], min_rows=100)
    time = extra["time"]
    negative = start + NEGATIVE_PERIOD * period
    if measure.window_mean(time, table["emf"], negative, negative + period) >= 0:
        raise BenchDataError(f"the bridge is not at a negative imbalance in period {NEGATIVE_PERIOD}")
    halves = measure.half_periods(time, extra["clock"], negative, period)
    output = measure.window_mean(time, table["vout"], negative, negative + period)
    if output == 0:
        raise BenchDataError("the output is zero at -2 mV/V")
    changes = measure.half_period_changes(time, table["vout"], halves, EDGE_DELAY)
    balanced = start + BALANCED_PERIOD * period
    shift = (measure.window_mean(time, extra["common"], negative, negative + period)
             - measure.window_mean(time, extra["common"], balanced, balanced + period))
    return {"droop_percent": max(abs(change) for change in changes) / abs(output) * 100,
            "cm_shift_mv": abs(shift) * 1e3,
            "cm_ripple_mv": measure.peak_to_peak_after_edges(time, extra["common"], halves, EDGE_DELAY) * 1e3}


def offset(folder):
    """Offset over the balanced period, with the output ripple that the same periods show."""
    table, period, start, mean = chopped(folder, "offset")
    balanced = mean("vout", 1)
    stepped = mean("vout", 2)
    gain_ratio = measure.gain_between(balanced, stepped, mean("emf", 1), mean("emf", 2))
    clock = read_table(folder / "offset.dat", ["time", "clock"], min_rows=100)["clock"]
    ripple = measure.fundamental_pp(table["time"], table["vout"], start + period, period)
    difference = measure.half_period_difference(table["time"], table["vout"], clock, start + period, period, 1,
                                                SAMPLE_DELAY)
    return {"offset_uv": abs(balanced / gain_ratio) * 1e6, "loaded_gain_db": measure.to_db(gain_ratio),
            "ripple_mv": ripple * 1e3, "half_difference_mv": abs(difference) * 1e3}


def supply(folder):
    """Offset change between the 3.2 V and 3.3 V runs, each from its own operating point."""
    values = read_values(folder / "supply.schedule", ["period", "start", "low", "stop"])
    period, start = values["period"], values["start"]
    runs = {}
    for name, supply_level, stop in (("low", 3.2, values["low"]), ("high", 3.3, values["stop"])):
        table = read_table(folder / f"supply_{name}.dat", ["time", "vout", "emf", "supply"], min_rows=100)
        if table["time"][-1] < stop * (1 - 1e-9):
            raise BenchDataError(f"supply {name} run ended at {table['time'][-1]:.4g} s, before {stop:.4g} s")
        if np.max(np.abs(table["supply"] - supply_level)) > 1e-3:
            raise BenchDataError(f"supply {name} run is not at {supply_level} V")
        runs[name] = table

    def mean(name, column, first, count=1):
        table = runs[name]
        return measure.window_mean(table["time"], table[column], start + first * period,
                                   start + (first + count) * period)

    gain_ratio = measure.gain_between(mean("high", "vout", 1), mean("high", "vout", 2),
                                      mean("high", "emf", 1), mean("high", "emf", 2))
    low = mean("low", "vout", 1) / gain_ratio
    high = mean("high", "vout", 1) / gain_ratio
    return {"offset_change_uv": abs(high - low) * 1e6, "offset_low_uv": low * 1e6, "offset_high_uv": high * 1e6}


def ripple(folder):
    _, _, _, mean = chopped(folder, "ripple")
    baseline = mean("vout", 1)
    gain_ratio = measure.gain_between(baseline, mean("vout", 4), mean("emf", 1), mean("emf", 4))
    shifts = [(mean("vout", 2) - baseline) / gain_ratio, (mean("vout", 3) - baseline) / gain_ratio]
    worst, rss = measure.worst_and_rss(shifts)
    return {"shift_uv": worst * 1e6, "shift_rss_uv": rss * 1e6,
            "shift_0deg_uv": shifts[0] * 1e6, "shift_90deg_uv": shifts[1] * 1e6}


def power(folder):
    table = read_table(folder / "power.dat", ["time", "supply", "current"], min_rows=100)
    period, start = schedule(folder, "power", table)
    watts = table["supply"] * table["current"]
    return {"power_uw": measure.window_mean(table["time"], watts, start + 2 * period, start + 4 * period) * 1e6}


def startup(folder):
    table = read_table(folder / "startup.dat", ["time", "vout", "common", "vcm"], min_rows=100)
    period, start = schedule(folder, "startup", table)
    count = int(np.floor((table["time"][-1] - start) / period + 1e-9))
    if count < 4:
        raise BenchDataError("startup run holds fewer than four periods")
    starts = start + period * np.arange(count)
    means = measure.period_means(table["time"], table["vout"], start, period, count)
    common = measure.period_means(table["time"], table["common"] - table["vcm"], start, period, count)
    final = means[-1]
    if np.ptp(means[-3:]) > 1e-3 * abs(final):
        raise BenchDataError("the output still moves over the last three periods")
    settle = measure.settle_time(starts, period, means, final, 0.01 * abs(final), common, CM_LIMIT)
    return {"settle_us": settle * 1e6}


# STATIC BENCHES

OTA_DEVICES = ("xmt", "xm1a1", "xm1a2", "xm1a3", "xm1a4", "xm1b1", "xm1b2", "xm1b3", "xm1b4", "xmca", "xmcb",
               "xmsa", "xmsb", "xmqa", "xmqb", "xmnca", "xmncb", "xmpsa", "xmpsb", "xmpca", "xmpcb")
SCHEMATIC = Path(__file__).resolve().parents[1] / "spice" / "core.spice"


def subcircuit_devices(path, name):
    """Instance name to (drain, gate, source, body, model) for every X line of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    devices, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) >= 5:
                devices[words[0]] = tuple(nets[:5])
    if not devices:
        raise BenchDataError(f"{path}: no device in subcircuit {name}")
    return devices


def read_operating_points(path):
    """Device path to its parameters from ngspice's `show` with altshow set; '?' values stay None."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    devices, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 1 and words[0].endswith(":"):
            current = devices.setdefault(words[0][:-1].lower(), {})
        elif current is None:
            raise BenchDataError(f"{path}: unparsed line {line!r}")
        elif words[0] == "model":
            continue
        elif len(words) == 2:
            try:
                current[words[0]] = float(words[1])
            except ValueError:
                if set(words[1]) != {"?"}:
                    raise BenchDataError(f"{path}: unparsed line {line!r}") from None
                current[words[0]] = None
        else:
            raise BenchDataError(f"{path}: unparsed line {line!r}")
    if not devices:
        raise BenchDataError(f"{path}: no device")
    return devices


def matching_devices(run_netlist, devices, schematic=SCHEMATIC):
    """Each named schematic device of the core with the run's core devices on the same nets and model.

    Drain and source are taken as a set, since extraction may swap them. A device found nowhere fails.
    """
    wanted = subcircuit_devices(schematic, "core")
    present = subcircuit_devices(run_netlist, "core")
    matches = {}
    for device in devices:
        if device not in wanted:
            raise BenchDataError(f"{schematic}: no device {device}")
        drain, gate, source, body, model = wanted[device]
        found = sorted(name for name, (d, g, s, _, m) in present.items()
                       if g == gate and m == model and {d, s} == {drain, source})
        if not found:
            raise BenchDataError(f"no device of the run's core on the nets of {device} ({drain} {gate} {source})")
        matches[device] = found
    return matches


def ota_devices(run_netlist, schematic=SCHEMATIC):
    return matching_devices(run_netlist, OTA_DEVICES, schematic)


def check_operating_point(folder):
    """Output common mode near vcm and every OTA device saturated at .op."""
    values = read_values(folder / "op.txt", ["outp", "outn", "vcm"])
    common = 0.5 * (values["outp"] + values["outn"])
    if abs(common - values["vcm"]) > CM_LIMIT:
        raise BenchDataError(f"output common mode {common:.4f} V is {common - values['vcm']:+.4f} V from vcm")

    points = {}
    for path, parameters in read_operating_points(folder / "op_devices.txt").items():
        parts = path.split(".")
        if len(parts) >= 4 and parts[-3] == "xcore":
            points[parts[-2]] = parameters

    checked = set()
    for device, instances in ota_devices(folder / "cells.spice").items():
        for instance in instances:
            parameters = points.get(instance)
            if parameters is None:
                raise BenchDataError(f"no operating point for {instance} ({device})")
            vds, vdsat = parameters.get("vds"), parameters.get("vdss")
            if vds is None or vdsat is None:
                raise BenchDataError(f"no vds or vdss for {instance} ({device})")
            if abs(vds) < abs(vdsat):
                raise BenchDataError(f"{device} ({instance}) is not saturated: vds {vds:.3f} V, vdsat {vdsat:.3f} V")
            checked.add(instance)
    return {"op_common_mv": (common - values["vcm"]) * 1e3, "op_devices": len(checked)}


def ac_table(folder, bench, names):
    table = read_table(folder / f"{bench}.dat", ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")])
    return table["frequency"], {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}


def bandwidth(folder):
    figures = check_operating_point(folder)
    frequency, data = ac_table(folder, "bandwidth", ["vout", "emf"])
    response = np.abs(data["vout"] / data["emf"])
    figures["bandwidth_khz"] = measure.bandwidth(frequency, response, 1e3) / 1e3
    figures["midband_gain_db"] = measure.to_db(measure.interpolate_log(frequency, response, 1e3))
    return figures


def ota(folder):
    figures = check_operating_point(folder)
    frequency, data = ac_table(folder, "ota", ["vout", "vx"])
    ratio = np.abs(data["vout"] / data["vx"])
    figures["gain_db"] = measure.to_db(measure.interpolate_log(frequency, ratio, 100.0))
    return figures


NOISE_ROLES = {
    "pair": ("xm1a1", "xm1a2", "xm1a3", "xm1a4", "xm1b1", "xm1b2", "xm1b3", "xm1b4"),
    "sinks_sources": ("xmt", "xmsa", "xmsb", "xmqa", "xmqb", "xmpsa", "xmpsb"),
    "cascodes": ("xmca", "xmcb", "xmnca", "xmncb", "xmpca", "xmpcb"),
    "switches": ("xmin1", "xmip1", "xmin2", "xmip2", "xmin3", "xmip3", "xmin4", "xmip4",
                 "xmfn1", "xmfp1", "xmfn2", "xmfp2", "xmfn3", "xmfp3", "xmfn4", "xmfp4",
                 "xmnq1", "xmnq2", "xmnq3", "xmnq4", "xmpq1", "xmpq2", "xmpq3", "xmpq4",
                 "xms1", "xms2", "xms3", "xms4", "xms5", "xms6", "xms7", "xms8"),
    "keeper": ("xmkt1", "xmkt2", "xmk1", "xmk2", "xmkp1", "xmkr1", "xmkp2", "xmkr2"),
}
NOISE_TERMS = ("bridge", "pair", "sinks_sources", "switches", "cascodes", "keeper", "network", "bias", "other")


def core_roles(run_netlist, schematic=SCHEMATIC):
    """Each MOS of the run's core with its noise role, found as for the .op check."""
    roles = {}
    for role, devices in NOISE_ROLES.items():
        for instances in matching_devices(run_netlist, devices, schematic).values():
            roles.update(dict.fromkeys(instances, role))
    return roles


def noise_terms(folder):
    """Input-referred density of each group of generators at 20 kHz, in nV/rtHz of bridge EMF."""
    path = folder / "noise_terms.txt"
    values = read_logged(path)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise BenchDataError(f"{path}: no {name}")
    if abs(values["frequency"] - 20e3) > 1.0:
        raise BenchDataError(f"{path}: terms at {values['frequency']:g} Hz, not 20 kHz")

    generators = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in generators if any(other.startswith(name + "_") for other in generators)]
    if not devices:
        raise BenchDataError(f"{path}: no device densities")
    roles = core_roles(folder / "cells.spice")
    squares = dict.fromkeys(NOISE_TERMS, 0.0)
    for name in devices:
        parts = name[len("onoise_"):].split(".")
        if parts[0].startswith("rarm"):
            term = "bridge"
        elif parts[1:3] == ["xdut", "xcore"] and len(parts) > 3:
            term = roles.get(parts[3], "other")
        elif parts[1:3] == ["xdut", "xnetwork"]:
            term = "network"
        elif parts[1:3] == ["xdut", "xbias"]:
            term = "bias"
        else:
            term = "other"
        squares[term] += values[name] ** 2

    # VIMB carries twice the EMF
    scale = values["inoise_spectrum"] / values["onoise_spectrum"] / 2
    total = math.sqrt(sum(squares.values())) * scale
    spot = values["inoise_spectrum"] / 2
    if abs(total - spot) > 0.02 * spot:
        raise BenchDataError(f"{path}: the terms add to {total * 1e9:.2f} nV/rtHz, the total is {spot * 1e9:.2f}")
    figures = {f"noise_{term}_nv": math.sqrt(square) * scale * 1e9 for term, square in squares.items()}
    figures["noise_terms_nv"] = total * 1e9
    return figures


def noise(folder):
    figures = check_operating_point(folder)
    table = read_table(folder / "noise.dat", ["frequency", "inoise"])
    figures["noise_nv"] = measure.interpolate_log(table["frequency"], table["inoise"], 20e3) * 1e9
    figures.update(noise_terms(folder))
    return figures


def loop(folder):
    figures = check_operating_point(folder)
    for mode in ("dm", "cm"):
        frequency, data = ac_table(folder, f"loop_{mode}", ["vreturn", "vforward", "iforward"])
        injected = read_values(folder / f"loop_{mode}.schedule", ["current"])["current"]
        loop_gain = measure.loop_gain(data["vreturn"], data["vforward"], injected, data["iforward"])
        figures[f"{mode}_margin_deg"] = measure.phase_margin(frequency, loop_gain)
        figures[f"{mode}_low_gain_db"] = measure.to_db(np.abs(loop_gain[0]))
    return figures


BENCHES = {function.__name__: function for function in
           (gain, offset, supply, ripple, power, startup, bandwidth, ota, noise, loop, duty, recovery, reset,
            track)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m toubra.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    return print_figures(argv[0], lambda: BENCHES[argv[0]](folder))


if __name__ == "__main__":
    sys.exit(main())
