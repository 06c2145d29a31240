"""The model detector at release from rst, against the detector cell's figures at tt."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(directory):
    verilator = shutil.which("verilator")
    assert verilator, "verilator is not on PATH"
    sources = [ROOT / "model" / "model_params.sv", ROOT / "model" / "detector.sv",
               ROOT / "tests" / "detector_tb.sv"]
    build = subprocess.run(
        [verilator, "--binary", "--timing", "--sched-zero-delay", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "detector_tb", "-Mdir", str(directory / "obj"), "-o", "detector_tb",
         "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "-j", "1"] + [str(path) for path in sources],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    run = subprocess.run([str(directory / "obj" / "detector_tb")], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"{name} missing or repeated in:\n{text}"
    return int(found[0])


def test_release_matches_the_cell(tmp_path):
    output = run_bench(tmp_path)
    assert figure(output, "checks") == 16
    assert len(re.findall(r"^(ok  |MISS) ", output, re.M)) == 16
    assert figure(output, "failures") == 0, output
