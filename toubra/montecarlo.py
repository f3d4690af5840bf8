"""Worst sample and lost runs of one mismatch row, read from a `signoff sim` folder."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .data import BenchDataError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "toubra.limits.toml"
VIEWS = ("schematic", "extracted")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def load_limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def mismatch_rows(limits):
    """Binding row with samples for each bench, keyed by bench name."""
    rows = {}
    for spec in limits.get("spec", []):
        if "samples" not in spec or spec.get("stretch"):
            continue
        bench, figure = spec["figure"].split(".", 1)
        rows[bench] = {"row": spec["name"], "figure": figure, "unit": spec.get("unit", ""),
                       "min": spec.get("min"), "max": spec.get("max")}
    return rows


def check(bench, corner, count, view, limits):
    """Raise ValueError for anything make mc must refuse."""
    rows = mismatch_rows(limits)
    if bench not in rows:
        raise ValueError(f"unknown bench '{bench}': use one of {', '.join(sorted(rows))}")
    corners = [entry["name"] for entry in limits.get("corner", [])]
    if corner not in corners:
        raise ValueError(f"unknown corner '{corner}': use one of {', '.join(corners)}")
    if not re.fullmatch(r"[1-9][0-9]*", count):
        raise ValueError(f"bad sample count '{count}': give a positive integer")
    if view not in VIEWS:
        raise ValueError(f"unknown view '{view}': use one of {', '.join(VIEWS)}")
    return rows[bench]


def read_values_csv(path):
    """Values of every row and place in signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise BenchDataError(f"{path}: header is {header}, expected {COLUMNS}")
        found = {}
        for line, record in enumerate(reader, start=2):
            if len(record) != len(COLUMNS):
                raise BenchDataError(f"{path}: line {line} has {len(record)} fields")
            try:
                value = float(record[2])
            except ValueError:
                raise BenchDataError(f"{path}: line {line} value {record[2]!r} is not a number") from None
            found[(record[0], record[1])] = value
    return found


def read_post_figure(path, figure):
    """Figure printed by the post script of one run, or None when the run printed none."""
    path = Path(path)
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        name, equals, text = line.partition("=")
        if equals and name.strip() == figure:
            try:
                return float(text)
            except ValueError:
                raise BenchDataError(f"{path}: {figure} value {text.strip()!r} is not a number") from None
    return None


def sample_values(folder, bench, corner, count, row):
    """Figure of each sample from 1 to count, None for a lost run.

    signoff leaves a row out of values.csv once any of its runs is lost, so the samples that did
    run are then read from their own post.log.
    """
    folder = Path(folder)
    table = read_values_csv(folder / "spec" / "values.csv")
    values = {}
    for sample in range(1, count + 1):
        value = table.get((row["row"], f"{corner} sample {sample}"))
        if value is None:
            value = read_post_figure(folder / "spec" / bench / f"{corner}_sample_{sample}" / "post.log", row["figure"])
        if value is not None and not math.isfinite(value):
            value = None
        values[sample] = value
    return values


def worst(values, row):
    """Sample and value furthest against the row's limits, or None when every run was lost."""
    present = [(sample, value) for sample, value in values.items() if value is not None]
    if not present:
        return None
    low, high = row["min"], row["max"]
    if high is not None and low is None:
        return max(present, key=lambda item: item[1])
    if low is not None and high is None:
        return min(present, key=lambda item: item[1])
    middle = 0.5 * (low + high)
    return max(present, key=lambda item: abs(item[1] - middle))


def report(folder, bench, corner, count, view, limits):
    row = check(bench, corner, count, view, limits)
    count = int(count)
    values = sample_values(folder, bench, corner, count, row)
    lost = sorted(sample for sample, value in values.items() if value is None)
    print(f"{bench} at {corner}, {count} samples, {view}: row {row['row']} ({row['figure']})")
    found = worst(values, row)
    if found is None:
        print("worst: none, every run was lost")
    else:
        print(f"worst: {found[1]:.6g} {row['unit']} at sample {found[0]}")
    print(f"lost runs: {len(lost)} of {count}" + (f" (samples {', '.join(map(str, lost))})" if lost else ""))
    return 1 if lost else 0


def main(argv):
    if len(argv) == 5 and argv[0] == "check":
        try:
            check(*argv[1:], load_limits())
        except ValueError as error:
            print(f"make mc: {error}", file=sys.stderr)
            return 2
        return 0
    if len(argv) == 6 and argv[0] == "report":
        bench, corner, count, view, folder = argv[1:]
        try:
            return report(folder, bench, corner, count, view, load_limits())
        except (ValueError, BenchDataError) as error:
            print(f"make mc: {error}", file=sys.stderr)
            return 2
    print("usage: python3 -m toubra.montecarlo check BENCH CORNER N VIEW\n"
          "       python3 -m toubra.montecarlo report BENCH CORNER N VIEW FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
