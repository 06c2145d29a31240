import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_tuning  # noqa: E402

CODES = ["045", "050", "065", "085", "105", "120", "125"]


def table_text(skip=None, bad=None):
    lines = ["noise line", "f_low_mhz = 300"]
    for band in range(16):
        for code in CODES:
            if (band, code) == skip:
                continue
            value = "oops" if (band, code) == bad else f"{1000 - 40 * band + int(code)}"
            lines.append(f"f_b{band:02d}_v{code} = {value}")
    return "\n".join(lines) + "\n"


def test_known_table(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(table_text())
    table = plot_tuning.read_table(log)
    assert sorted(table) == list(range(16))
    assert table[0][0] == (0.45, 1045.0)
    assert table[15][-1] == (1.25, 1000 - 600 + 125.0)
    assert [v for v, _ in table[7]] == [0.45, 0.5, 0.65, 0.85, 1.05, 1.2, 1.25]


def test_lines_in_any_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join(reversed(table_text().splitlines())))
    table = plot_tuning.read_table(log)
    assert table[3][0] == (0.45, 1000 - 120 + 45.0)
    assert table[3][-1][0] == 1.25


def test_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(table_text(skip=(9, "085")))
    with pytest.raises(ValueError):
        plot_tuning.read_table(log)


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(table_text(bad=(2, "120")))
    with pytest.raises(ValueError):
        plot_tuning.read_table(log)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_tuning.read_table(tmp_path / "absent.log")


def test_writes_png(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(table_text())
    png = tmp_path / "tuning.png"
    assert plot_tuning.main([str(log), str(png)]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"
