"""Clock and feedback couplings onto the OTA inputs, read from an extracted netlist.

Run as `python3 -m toubra.coupling NETLIST`. A charge that follows one chop phase onto xp or xn is
demodulated like the signal, so the clock coupling is signed: ph1 and ph2b count positive, ph2 and
ph1b negative, and xn is taken from xp.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .data import BenchDataError, print_figures

CLOCK_SIGNS = {"ph1": 1, "ph2b": 1, "ph2": -1, "ph1b": -1}
FEEDBACK_PAIRS = (("xp", "fp"), ("xn", "fn"), ("xp", "fn"), ("xn", "fp"))
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


def parse_value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise BenchDataError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_capacitors(path):
    """Total capacitance between each unordered pair of nets, over every C element of the file."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    pairs = defaultdict(float)
    nets = set()
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] in "*.":
            continue
        nets.update(word.lower() for word in words[1:] if "=" not in word)
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise BenchDataError(f"{path}: unparsed line {line!r}")
        first, second = words[1].lower(), words[2].lower()
        pairs[frozenset((first, second))] += parse_value(words[3])
    return pairs, nets


def couplings(path):
    pairs, nets = read_capacitors(path)
    missing = sorted({"xp", "xn", "fp", "fn", *CLOCK_SIGNS} - nets)
    if missing:
        raise BenchDataError(f"{path}: no net {', '.join(missing)}")

    def between(first, second):
        return pairs.get(frozenset((first, second)), 0.0)

    clock = {node: sum(sign * between(node, clock) for clock, sign in CLOCK_SIGNS.items()) for node in ("xp", "xn")}
    figures = {"clock_coupling_af": (clock["xp"] - clock["xn"]) * 1e18,
               "clock_xp_af": clock["xp"] * 1e18, "clock_xn_af": clock["xn"] * 1e18}
    for first, second in FEEDBACK_PAIRS:
        figures[f"c_{first}_{second}_ff"] = between(first, second) * 1e15
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m toubra.coupling NETLIST", file=sys.stderr)
        return 2
    return print_figures("coupling", lambda: couplings(argv[0]))


if __name__ == "__main__":
    sys.exit(main())
