"""Merge the parallel gate fingers of an extracted netlist into one device each.

Run as `python3 -m toubra.merge EXTRACTED MERGED`. Magic writes one device per gate finger, which
nearly doubles the PSP instances of a run. Fingers on the same gate, drain/source pair, bulk, model
and length become one device whose width, junction areas and perimeters are the sums and whose ng is
the finger count. One device of the summed area draws the same mismatch sigma as its fingers together.
A device with every terminal on one net (a dummy) carries no current and no charge, so it is dropped.
pre_layout is passed through and must agree within a group.

A resistor drawn as a chain of rhigh segments becomes one device of the summed length, as in the
schematic. Its inner nodes carry nothing but the chain, and 33 such nodes of the keeper resistor lost
the .op of a mismatch sample that the schematic solves. Each inner node's capacitors move to the
nearer end of the chain, so no capacitance is lost. Every other line is kept as written.
"""

import sys
from pathlib import Path

from .coupling import parse_value
from .data import BenchDataError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rhigh",)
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


def merge_chains(lines):
    """Series rhigh segments joined into one device each, and the number of segments joined."""
    ports, resistors, touches = set(), {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(word.lower() for word in words[2:])
            continue
        if words[0][0] in "*.+":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if words[0][0] in "xX":
            terminals = nets[:-1]
            if len(nets) == 4 and nets[-1] in RESISTOR_MODELS:
                parameters = {key.lower(): parse_value(value) for key, value in
                              (word.split("=", 1) for word in words[1:] if "=" in word)}
                if set(parameters) != {"l", "w"}:
                    raise BenchDataError(f"unexpected parameters in {line!r}")
                resistors[index] = (words[0], nets[0], nets[1], nets[2], nets[3], parameters)
        else:
            terminals = nets[:2]
        for net in terminals:
            touches.setdefault(net, set()).add(index)

    def inner(net, key):
        ends = [i for i in touches.get(net, ()) if i in resistors]
        others = [i for i in touches.get(net, ()) if i not in resistors and lines[i].split()[0][0] not in "cC"]
        return (net not in ports and len(ends) == 2 and not others
                and all(resistors[i][3:5] + (resistors[i][5]["w"],) == key for i in ends))

    used, chains = set(), []
    for index, (name, first, second, bulk, model, parameters) in resistors.items():
        if index in used:
            continue
        key = (bulk, model, parameters["w"])
        chain, nodes = [index], [first, second]
        used.add(index)
        for side in (0, 1):
            while True:
                net = nodes[0] if side == 0 else nodes[-1]
                if not inner(net, key):
                    break
                following = [i for i in touches[net] if i in resistors and i not in used]
                if not following:
                    break
                step = following[0]
                used.add(step)
                _, a, b = resistors[step][:3]
                other = b if a == net else a
                if side == 0:
                    chain.insert(0, step)
                    nodes.insert(0, other)
                else:
                    chain.append(step)
                    nodes.append(other)
        chains.append((chain, nodes))

    output = list(lines)
    joined = 0
    for chain, nodes in chains:
        if len(chain) < 2:
            continue
        joined += len(chain)
        name, _, _, bulk, model, parameters = resistors[chain[0]]
        length = sum(resistors[i][5]["l"] for i in chain)
        output[chain[0]] = f"{name} {nodes[0]} {nodes[-1]} {bulk} {model} l={length:.6g} w={parameters['w']:.6g}"
        for i in chain[1:]:
            output[i] = None
        for position, net in enumerate(nodes[1:-1], start=1):
            end = nodes[0] if position <= (len(nodes) - 1) / 2 else nodes[-1]
            for i in touches[net]:
                if output[i] is not None and output[i].split()[0][0] in "cC":
                    words = output[i].split()
                    words[1:3] = [end if word.lower() == net else word for word in words[1:3]]
                    output[i] = None if words[1].lower() == words[2].lower() else " ".join(words)
    return [line for line in output if line is not None], joined


def merge(text):
    """Merged netlist text and (fingers in, devices out, dummies dropped)."""
    output, groups, order = [], {}, []
    fingers = dummies = 0
    chained, _ = merge_chains(joined_lines(text))
    for line in chained:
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
