#!/usr/bin/env python3
"""Prints the CPU time of the ngspice run that calls it from its control section (shell python3 ...)."""

import os
import pathlib
import sys

PROC = pathlib.Path("/proc")


class CpuTimeError(RuntimeError):
    pass


def parse_stat(text):
    """Command name, parent pid and user plus system clock ticks from a /proc/PID/stat line."""
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        # fields from the state on: ppid is the second, utime and stime the 12th and 13th
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError):
        raise CpuTimeError(f"unreadable stat line: {text[:80]!r}") from None


def simulator_ticks(start_pid, read=lambda pid: (PROC / str(pid) / "stat").read_text(), name="ngspice"):
    """Walk up from start_pid to the nearest process called name and give its CPU ticks."""
    pid = start_pid
    for _ in range(16):
        if pid <= 1:
            break
        command, parent, ticks = parse_stat(read(pid))
        if command == name:
            return ticks
        pid = parent
    raise CpuTimeError(f"no {name} process above pid {start_pid}")


def main():
    ticks = simulator_ticks(os.getppid())
    print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuTimeError as error:
        print(f"ERROR: cpu_time: {error}")
        sys.exit(1)
