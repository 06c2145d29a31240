#!/usr/bin/env python3
"""CPU minutes of a sign-off run, summed from the cpu_s line of every bench run it made."""

import argparse
import pathlib
import re
import sys

BUDGET_MIN = 150.0
LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class CpuTotalError(RuntimeError):
    pass


def run_cpu_s(text):
    """CPU seconds from a run log: the last cpu_s line, which is the whole bench's."""
    found = CPU_LINE.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        raise CpuTotalError(f"unreadable cpu_s value {found[-1]!r}") from None
    if value < 0:
        raise CpuTotalError(f"negative cpu_s value {value}")
    return value


def collect(folder):
    """(group, run, seconds or None) for every bench run below a sign-off output folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise CpuTotalError(f"no sign-off output folder {folder}")
    # deck benches log to run.log, command benches to command.log
    runs = []
    places = sorted({log.parent for name in LOGS for log in folder.rglob(name)})
    for place in places:
        # a bench run's folder is spec/BENCH/CORNER, also inside a fault's copy; others are tools' own
        parts = place.relative_to(folder).parts
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        group = "/".join(parts[:2])
        run = "/".join(parts[2:]) or "-"
        text = "\n".join((place / name).read_text(errors="replace") for name in LOGS if (place / name).is_file())
        runs.append((group, run, run_cpu_s(text)))
    if not runs:
        raise CpuTotalError(f"no run.log or command.log below {folder}")
    return runs


def summary(runs):
    """Minutes by group, the total, and the runs that printed no CPU time."""
    groups = {}
    missing = []
    for group, run, seconds in runs:
        if seconds is None:
            missing.append(f"{group}/{run}")
            continue
        groups[group] = groups.get(group, 0.0) + seconds / 60
    return groups, sum(groups.values()), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/clockgen")
    args = parser.parse_args(argv)

    total = 0.0
    unknown = []
    for folder in args.folders:
        groups, minutes, missing = summary(collect(folder))
        for group, value in sorted(groups.items()):
            print(f"cpu_min {folder} {group} = {value:.1f}")
        total += minutes
        unknown += [f"{folder}/{name}" for name in missing]
    for name in unknown:
        print(f"cpu_min {name} = unknown (no cpu_s line)")

    if unknown:
        note = f"at least, {len(unknown)} runs printed no CPU time"
    elif total <= BUDGET_MIN:
        note = f"within the {BUDGET_MIN:.0f} CPU minute budget"
    else:
        note = f"over the {BUDGET_MIN:.0f} CPU minute budget"
    print(f"cpu_min total = {total:.1f} ({note})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuTotalError as error:
        print(f"ERROR: cpu_total: {error}")
        sys.exit(1)
