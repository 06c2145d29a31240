#!/usr/bin/env python3
"""CPU minutes of a sign-off run, summed from the cpu_s line of every bench run it made."""

import argparse
import pathlib
import re
import sys

BUDGET_MIN = 150.0
LOGS = ("run.log", "command.log")
CPU_LINE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)

# the line of the Makefile's GNU time format (TIME_FORMAT)
TIME_LINE = re.compile(r"^signoff_cpu user (\S+) system (\S+)$")
TIME_NOTE = re.compile(r"^Command (exited with non-zero status|terminated by signal) \d+$")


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


def process_seconds(path):
    """User and system seconds of one signoff run and all it started, from GNU time's file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CpuTotalError(f"no CPU time file {path}")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        # GNU time puts a line of its own ahead of the figures when the command failed
        if not line or TIME_NOTE.match(line):
            continue
        match = TIME_LINE.match(line)
        if not match:
            raise CpuTotalError(f"unreadable line in {path}: {line[:80]!r}")
        found.append(match.groups())
    if len(found) != 1:
        raise CpuTotalError(f"{path} holds {len(found)} CPU time lines, not one")
    try:
        user, system = (float(value) for value in found[0])
    except ValueError:
        raise CpuTotalError(f"unreadable CPU time in {path}: {found[0]}") from None
    if user < 0 or system < 0:
        raise CpuTotalError(f"negative CPU time in {path}")
    return user, system


def budget_note(minutes):
    if minutes <= BUDGET_MIN:
        return f"within the {BUDGET_MIN:.0f} CPU minute budget"
    return f"over the {BUDGET_MIN:.0f} CPU minute budget"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/clockgen")
    parser.add_argument("--run-time", action="append", default=[], metavar="FILE",
                        help="GNU time's file for one whole signoff run (repeat for each)")
    args = parser.parse_args(argv)
    runs = [(path, *process_seconds(path)) for path in args.run_time]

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
    else:
        note = budget_note(total)
    print(f"cpu_min total = {total:.1f} ({note})")

    # Magic, Netgen and KLayout in the drawn checks print no cpu_s, so only these hold them.
    if runs:
        for path, user, system in runs:
            print(f"cpu_min run {path} = {(user + system) / 60:.1f} (user {user / 60:.1f}, system {system / 60:.1f})")
        whole = sum(user + system for _, user, system in runs) / 60
        print(f"cpu_min whole run = {whole:.1f} (signoff and all it started, {budget_note(whole)})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuTotalError as error:
        print(f"ERROR: cpu_total: {error}")
        sys.exit(1)
