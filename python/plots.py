#!/usr/bin/env python3
# Report figures

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("svg")
from matplotlib import pyplot  # noqa: E402

# Fix the salt of the SVG's element ids and leave out the date, so that the
# same data always gives the same file and a redraw shows no diff.
matplotlib.rcParams["svg.hashsalt"] = "imdel"
METADATA = {"Date": None}


class PlotError(Exception):
    pass


def read_columns(path):
    """The header of a CSV of numbers and one list of values a column."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    rows = [row for row in csv.reader(text.splitlines()) if row]
    if not rows:
        raise PlotError(f"{path}: the file is empty")
    header = [name.strip() for name in rows[0]]
    if len(header) < 2 or any(not name for name in header):
        raise PlotError(f"{path}:1: the header must name at least two columns, found {rows[0]}")
    columns = [[] for _ in header]
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{line}: {len(row)} fields, the header has {len(header)}")
        for column, field in zip(columns, row):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{line}: {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{line}: {field.strip()!r} is not a finite number")
            column.append(value)
    if len(columns[0]) < 2:
        raise PlotError(f"{path}: {len(columns[0])} rows of numbers, at least two are needed")
    return header, columns


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="svg", metadata=METADATA)
    pyplot.close(figure)


def waveform(data, output):
    """Driver shapes against a straight ramp: share of the swing against time."""
    header, columns = read_columns(data)
    if header[:2] != ["share", "ramp"]:
        raise PlotError(f"{data}:1: the first two columns must be share and ramp, found {header[:2]}")
    shares = columns[0]
    if shares[0] != 0.0 or shares[-1] != 1.0 or any(low >= high for low, high in zip(shares, shares[1:])):
        raise PlotError(f"{data}: the shares must rise from 0 to 1")

    # draw the ramp behind the shapes
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    axes.plot(columns[1], shares, color="0.55", linestyle="--", linewidth=1.2, label="ramp")
    for name, times in zip(header[2:], columns[2:]):
        axes.plot(times, shares, linewidth=1.5, label=name)

    # label the axes in the report's units
    times = [time for column in columns[1:] for time in column]
    axes.set_xlim(min(-1.0, min(times)), max(2.5, max(times)))
    axes.set_ylim(0.0, 1.0)
    axes.set_yticks([0.0, 0.2, 0.5, 0.8, 1.0])
    axes.grid(axis="y", color="0.87")
    axes.set_xlabel("time in 20 to 80 % times from the 20 % crossing")
    axes.set_ylabel("share of the swing")
    axes.legend(loc="lower right", frameon=False)
    figure.tight_layout()
    save(figure, output)
    return len(header) - 2


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the report figures from the data that imdel writes.")
    commands = parser.add_subparsers(dest="command", required=True)
    shapes = commands.add_parser("waveform", help="driver shapes from imdel waveform's CSV")
    shapes.add_argument("data", type=Path, help="CSV of share, ramp and one column of times a shape")
    shapes.add_argument("output", type=Path, help="SVG to write")
    options = parser.parse_args(arguments)

    try:
        lines = waveform(options.data, options.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {options.output} ({lines} shapes and the ramp)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
