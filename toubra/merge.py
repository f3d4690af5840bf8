"""Merge the parallel gate fingers of an extracted netlist into one device each.

Run as `python3 -m toubra.merge EXTRACTED MERGED`. Magic writes one device per gate finger, which
nearly doubles the PSP instances of a run. Fingers on the same gate, drain/source pair, bulk, model
and length become one device whose width, junction areas and perimeters are the sums and whose ng is
the finger count. One device of the summed area draws the same mismatch sigma as its fingers together.
A device with every terminal on one net (a dummy) carries no current and no charge, so it is dropped.
pre_layout is passed through and must agree within a group. Every other line is kept as written.
"""

import sys
from pathlib import Path

from .coupling import parse_value
from .data import BenchDataError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
KNOWN = set(SUMMED) | {"l", "ng"}
PASSED = ("pre_layout",)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if key.lower() not in KNOWN | set(PASSED):
                raise BenchDataError(f"unexpected parameter {key!r} in {line!r}")
            parameters[key.lower()] = parse_value(value)
    return words[0], nets[:-1], nets[-1].lower(), parameters


def merge(text):
    """Merged netlist text and (fingers in, devices out, dummies dropped)."""
    output, groups, order = [], {}, []
    fingers = dummies = 0
    for line in joined_lines(text):
        words = line.split()
        is_mos = words and words[0][0] in "xX" and any(word.lower() in MOS_MODELS for word in words)
        if not is_mos:
            output.append(line)
            continue
        name, nets, model, parameters = parse_device(line)
        if len(nets) != 4 or model not in MOS_MODELS:
            raise BenchDataError(f"unparsed device {line!r}")
        if "w" not in parameters or "l" not in parameters:
            raise BenchDataError(f"device without w or l: {line!r}")
        fingers += 1
        drain, gate, source, bulk = nets
        if len(set(nets)) == 1:
            dummies += 1
            continue
        passed = tuple(parameters.get(item) for item in PASSED)
        key = (model, gate, frozenset((drain, source)), bulk, round(parameters["l"] * 1e9), passed)
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "l": parameters["l"], "ng": 0, "passed": passed,
                           **{item: 0.0 for item in SUMMED}}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["ng"] += int(round(parameters.get("ng", 1)))
        for item in SUMMED:
            group[item] += parameters.get(item, 0.0)

    lines = []
    for item in output:
        if isinstance(item, tuple):
            group = groups[item]
            sizes = " ".join(f"{key}={group[key]:.6g}" for key in ("w", "l"))
            areas = " ".join(f"{key}={group[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
            passed = "".join(f" {key}={value:g}" for key, value in zip(PASSED, group["passed"]) if value is not None)
            lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {sizes} ng={group['ng']} {areas}{passed}")
        else:
            lines.append(item)
    if fingers == 0:
        raise BenchDataError("no MOS device in the netlist")
    return "\n".join(lines) + "\n", (fingers, len(order), dummies)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m toubra.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(argv[0])
    try:
        if not source.is_file():
            raise BenchDataError(f"{source}: no such file")
        text, (fingers, devices, dummies) = merge(source.read_text())
    except BenchDataError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    print(f"{fingers} fingers into {devices} devices, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
