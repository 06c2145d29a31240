#!/usr/bin/env python3
"""Phase noise at the oscillator by source, from the table that model/noise.py writes."""

import argparse
import pathlib
import sys

import numpy as np

SOURCES = ("ring", "pump", "filter", "divider_pfd", "reference")
LABELS = {"ring_free": "ring, free running", "ring_supply_free": "ring's supply path, free running",
          "ring": "ring in the loop", "pump": "pump and amplifier",
          "filter": "filter R and R3", "divider_pfd": "divider and detector (estimate)",
          "reference": "reference floor", "total": "total"}


class TableError(RuntimeError):
    pass


def read_table(path):
    """Columns of a phase_noise.txt by name, with the figures from its comment lines."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    figures, rows, names = {}, [], None
    for line in lines:
        if line.startswith("#"):
            name, equals, value = line[1:].partition("=")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise TableError(f"{path}: bad figure line {line!r}") from None
        elif names is None:
            names = line.split()
        elif line.strip():
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise TableError(f"{path}: bad row {line!r}") from None
            if len(rows[-1]) != len(names):
                raise TableError(f"{path}: row of {len(rows[-1])} fields under {len(names)} columns")
    needed = ("offset_hz", "ring_free", "ring_supply_free", "total") + SOURCES
    if names is None or any(name not in names for name in needed) or len(rows) < 2:
        raise TableError(f"{path}: needs columns {', '.join(needed)} and at least two rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="phase_noise.txt from a model run")
    parser.add_argument("png")
    parser.add_argument("--title", default="phase noise at 800 MHz by source, ss, model estimate")
    args = parser.parse_args(argv)
    columns, figures = read_table(args.table)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offset = columns["offset_hz"]
    shown = (offset >= 1e3) & (offset <= 1e9)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.semilogx(offset[shown], columns["ring_free"][shown], "--", color="0.5", linewidth=0.8,
                  label=LABELS["ring_free"])
    axes.semilogx(offset[shown], columns["ring_supply_free"][shown], ":", color="0.4", linewidth=0.8,
                  label=LABELS["ring_supply_free"])
    for name in SOURCES:
        axes.semilogx(offset[shown], columns[name][shown], linewidth=1.0, label=LABELS[name])
    axes.semilogx(offset[shown], columns["total"][shown], color="k", linewidth=1.6, label=LABELS["total"])
    axes.axvspan(10e3, 25e6, color="0.9", zorder=0)
    if "jitter_ps" in figures:
        axes.text(0.02, 0.03, f"{figures['jitter_ps']:.1f} ps rms, 10 kHz to 25 MHz", transform=axes.transAxes,
                  fontsize=8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("dBc/Hz")
    axes.set_ylim(-170, -50)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(args.title, fontsize=10)
    figure.tight_layout()
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
