import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cpu_total  # noqa: E402


def write(folder, path, text, name="run.log"):
    log = folder / path / name
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_known_total(tmp_path):
    write(tmp_path, "spec/vco/tt", "f_low_mhz = 250\ncpu_s = 120\n")
    write(tmp_path, "spec/vco/ss", "cpu_s = 60.0\n")
    write(tmp_path, "spec/phase/tt_sample_1", "cpu_s = 30\n")
    write(tmp_path, "faults/vco_long/run/spec/vco/tt", "settle_cpu_s = 999\ncpu_s = 90\n", "command.log")
    groups, total, missing = cpu_total.summary(cpu_total.collect(tmp_path))
    assert groups == {"spec/vco": 3.0, "spec/phase": 0.5, "faults/vco_long": 1.5}
    assert total == pytest.approx(5.0)
    assert missing == []


def test_last_line_is_the_bench_total(tmp_path):
    write(tmp_path, "spec/loop/tt", "cpu_s = 10\ncpu_s = 600\n")
    assert cpu_total.summary(cpu_total.collect(tmp_path))[1] == pytest.approx(10.0)


def test_run_without_cpu_is_listed_not_zero(tmp_path):
    write(tmp_path, "spec/vco/tt", "cpu_s = 60\n")
    write(tmp_path, "spec/fbdiv/ff", "ERROR: divider power not measured\n")
    groups, total, missing = cpu_total.summary(cpu_total.collect(tmp_path))
    assert missing == ["spec/fbdiv/ff"]
    assert total == pytest.approx(1.0)


def test_main_says_at_least_when_a_run_is_unknown(tmp_path, capsys):
    write(tmp_path, "spec/fbdiv/ff", "no figures\n")
    write(tmp_path, "spec/vco/tt", "cpu_s = 60\n")
    assert cpu_total.main([str(tmp_path)]) == 0
    assert "at least, 1 runs printed no CPU time" in capsys.readouterr().out


def test_over_budget_is_said(tmp_path, capsys):
    write(tmp_path, "spec/phase/tt", "cpu_s = 9060\n")
    cpu_total.main([str(tmp_path)])
    assert "151.0 (over the 150" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = -3\n"])
def test_garbled_cpu_fails(tmp_path, text):
    write(tmp_path, "spec/vco/tt", text)
    with pytest.raises(cpu_total.CpuTotalError):
        cpu_total.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_total.CpuTotalError):
        cpu_total.collect(tmp_path / "absent")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_total.CpuTotalError):
        cpu_total.collect(tmp_path)


def test_other_logs_are_not_runs(tmp_path):
    write(tmp_path, "spec/logic/tt", "cpu_s = 60\n", "command.log")
    write(tmp_path, "spec/logic/tt/tb", "iverilog output\n")
    write(tmp_path, "faults/logic_edge", "patching file rtl/x.sv\n")
    groups, total, missing = cpu_total.summary(cpu_total.collect(tmp_path))
    assert groups == {"spec/logic": 1.0}
    assert missing == []


def write_time(path, text):
    path.write_text(text)
    return str(path)


def test_whole_run_known_answer(tmp_path, capsys):
    write(tmp_path, "spec/vco/tt", "cpu_s = 60\n")
    first = write_time(tmp_path / "clockgen.time", "signoff_cpu user 5400.50 system 599.50\n")
    second = write_time(tmp_path / "ring.time", "Command exited with non-zero status 1\nsignoff_cpu user 540.0 system 60.0\n")
    assert cpu_total.process_seconds(first) == (5400.5, 599.5)
    assert cpu_total.main([str(tmp_path), "--run-time", first, "--run-time", second]) == 0
    out = capsys.readouterr().out
    assert "cpu_min total = 1.0 (within" in out
    assert f"cpu_min run {first} = 100.0 (user 90.0, system 10.0)" in out
    assert f"cpu_min run {second} = 10.0 (user 9.0, system 1.0)" in out
    assert "cpu_min whole run = 110.0 (signoff and all it started, within" in out


def test_whole_run_over_budget_is_said(tmp_path, capsys):
    write(tmp_path, "spec/vco/tt", "cpu_s = 60\n")
    first = write_time(tmp_path / "clockgen.time", "signoff_cpu user 9000 system 60\n")
    cpu_total.main([str(tmp_path), "--run-time", first])
    assert "cpu_min whole run = 151.0 (signoff and all it started, over the 150" in capsys.readouterr().out


def test_missing_time_file_fails(tmp_path):
    write(tmp_path, "spec/vco/tt", "cpu_s = 60\n")
    with pytest.raises(cpu_total.CpuTotalError, match="no CPU time file"):
        cpu_total.main([str(tmp_path), "--run-time", str(tmp_path / "absent.time")])


@pytest.mark.parametrize("text", [
    "",
    "Command terminated by signal 9\n",
    "signoff_cpu user fast system 1\n",
    "signoff_cpu user 10 system -1\n",
    "0:12.34elapsed 99%CPU\n",
    "signoff_cpu user 1 system 1\nsignoff_cpu user 1 system 1\n",
])
def test_garbled_time_file_fails(tmp_path, text):
    with pytest.raises(cpu_total.CpuTotalError):
        cpu_total.process_seconds(write_time(tmp_path / "run.time", text))
