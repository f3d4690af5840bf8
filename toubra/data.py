"""Readers for the tables and key-value files that the benches write."""

import sys
from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    """A bench file is missing, garbled or incomplete."""


def read_table(path, names, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchDataError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchDataError(f"{path}: missing columns {missing}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise BenchDataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    try:
        values = np.array([[float(item) for item in row] for row in rows])
    except ValueError as error:
        raise BenchDataError(f"{path}: unparsed value ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise BenchDataError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(values)):
        raise BenchDataError(f"{path}: value is not finite")
    return {name: values[:, header.index(name)] for name in names}


def read_values(path, names):
    """Read 'name value' or 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchDataError(f"{path}: unparsed line {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise BenchDataError(f"{path}: unparsed line {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchDataError(f"{path}: missing values {missing}")
    if not all(np.isfinite(found[name]) for name in names):
        raise BenchDataError(f"{path}: value is not finite")
    return found


def read_logged(path):
    """Figures that a bench printed as 'name = value' in its post.log or command.log."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise BenchDataError(f"{path}: unparsed line {line!r}") from None
    return found


def print_figures(label, compute):
    """Print each figure as 'name = value' for signoff, or the error; the exit status to return."""
    try:
        figures = compute()
    except BenchDataError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
