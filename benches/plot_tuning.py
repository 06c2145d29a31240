#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's printed table."""

import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^f_b(\d\d)_v(\d\d\d)\s*=\s*(\S+)\s*$")
BANDS = 16
POINTS = 7


def read_table(path):
    """Return {band: [(vctrl, MHz), ...]} sorted by vctrl; raise on a gap or a bad number."""
    text = pathlib.Path(path).read_text()
    table = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        band, code, value = int(match.group(1)), int(match.group(2)), match.group(3)
        try:
            mhz = float(value)
        except ValueError:
            raise ValueError(f"unreadable frequency in line: {line.strip()}") from None
        if not mhz > 0:
            raise ValueError(f"frequency not positive in line: {line.strip()}")
        table.setdefault(band, {})[code / 100] = mhz
    if sorted(table) != list(range(BANDS)):
        raise ValueError(f"{path}: bands found {sorted(table)}, expected 0 to {BANDS - 1}")
    for band, points in table.items():
        if len(points) != POINTS:
            raise ValueError(f"{path}: band {band} has {len(points)} vctrl points, expected {POINTS}")
    return {band: sorted(points.items()) for band, points in table.items()}


def plot(table, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 4.2), dpi=90)
    colours = plt.cm.viridis
    for band, points in sorted(table.items()):
        volts = [v for v, _ in points]
        mhz = [f for _, f in points]
        axes.plot(volts, mhz, ".-", color=colours(band / (BANDS - 1)), linewidth=0.9, markersize=3)
        axes.annotate(str(band), (volts[-1], mhz[-1]), fontsize=6, xytext=(3, -2),
                      textcoords="offset points")
    axes.axhspan(500, 1000, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the vco bench, or the output of signoff sim")
    parser.add_argument("png", nargs="?", default="doc/plots/tuning_tt.png")
    parser.add_argument("--title", default="vco bands, tt, extracted layout")
    args = parser.parse_args(argv)
    plot(read_table(args.log), args.png, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
