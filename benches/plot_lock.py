#!/usr/bin/env python3
"""Lock transient plot from the loop bench's settling run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import clockmeas as cm  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="settle.raw of a loop run")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="pll_core settling, tt, schematic")
    args = parser.parse_args(argv)

    data = cm.read_raw(args.raw)
    time_axis = data["time"]
    ref = cm.crossings(time_axis, data["v(ref)"], args.vdd / 2, "rise")
    fb = cm.crossings(time_axis, data["v(fb)"], args.vdd / 2, "rise")
    delays = cm.edge_delays(ref, fb)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    upper.plot(ref * 1e6, delays * 1e9, ".-", markersize=3)
    upper.set_ylabel("fb - ref (ns)")
    upper.grid(alpha=0.3)
    upper.set_title(args.title, fontsize=10)
    lower.plot(time_axis * 1e6, data["v(vctrl)"], label="vctrl (pump node)", linewidth=0.6)
    lower.plot(time_axis * 1e6, data["v(vtune)"], label="vtune (ring input)", linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
