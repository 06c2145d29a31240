import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cpu_time  # noqa: E402


def stat(pid, name, ppid, utime, stime):
    return f"{pid} ({name}) S {ppid} 1 1 0 -1 4194304 100 0 0 0 {utime} {stime} 0 0 20 0 1 0 5 1000 100"


def test_parse_known_answer():
    assert cpu_time.parse_stat(stat(42, "ngspice", 7, 250, 50)) == ("ngspice", 7, 300)


def test_name_with_spaces_and_parentheses():
    assert cpu_time.parse_stat(stat(42, "a (b) c", 7, 3, 4)) == ("a (b) c", 7, 7)


def test_walks_up_to_the_simulator():
    table = {30: stat(30, "python3", 20, 1, 1), 20: stat(20, "sh", 10, 0, 0), 10: stat(10, "ngspice", 1, 900, 100)}
    assert cpu_time.simulator_ticks(30, read=table.__getitem__) == 1000


def test_no_simulator_fails():
    table = {30: stat(30, "python3", 20, 1, 1), 20: stat(20, "sh", 1, 0, 0)}
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.simulator_ticks(30, read=table.__getitem__)


@pytest.mark.parametrize("text", ["", "42 ngspice S 7", "42 (ngspice) S"])
def test_garbled_stat_fails(text):
    with pytest.raises(cpu_time.CpuTimeError):
        cpu_time.parse_stat(text)
