import runpy
from pathlib import Path

import pytest

from reuref.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = runpy.run_path(str(ROOT / "benches/ptat.py"))
UA = 1e-6
HEADER = " vdd v(vdd) i(vread)\n"


def write_tables(folder, low=9.95 * UA, mid=10 * UA, high=10.05 * UA, supplies=(1.62, 1.8, 1.98)):
    for level, current, supply in zip(("low", "mid", "high"), (low, mid, high), supplies):
        (folder / f"ptat_{level}.txt").write_text(HEADER + f" {supply} {supply} {current}\n")


def printed(capsys):
    return [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]


def test_line_known_answer():
    assert BENCH["line_pct"](9.95 * UA, 10 * UA, 10.05 * UA) == pytest.approx(1.0)


def test_line_falling_current_is_negative():
    assert BENCH["line_pct"](10.02 * UA, 10 * UA, 9.98 * UA) == pytest.approx(-0.4)


@pytest.mark.parametrize("current", [0.0, 1e-9, -10 * UA, float("nan")])
def test_stopped_core_fails(current):
    with pytest.raises(FigureError):
        BENCH["line_pct"](10 * UA, current, 10 * UA)


def test_levels_read_in_order(tmp_path, capsys):
    write_tables(tmp_path, low=10 * UA, mid=10.01 * UA, high=10.03 * UA)
    BENCH["main"](tmp_path)
    assert printed(capsys) == pytest.approx([0.2997], abs=1e-4)


def test_wrong_supply_fails(tmp_path):
    write_tables(tmp_path, supplies=(1.98, 1.8, 1.62))
    with pytest.raises(FigureError):
        BENCH["main"](tmp_path)


def test_missing_level_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "ptat_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        BENCH["main"](tmp_path)


def test_missing_current_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "ptat_mid.txt").write_text(" vdd v(vdd)\n 1.8 1.8\n")
    with pytest.raises(FigureError):
        BENCH["main"](tmp_path)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "ptat_low.txt").write_text(HEADER + " 1.62 1.62 garbled\n")
    with pytest.raises(FigureError):
        BENCH["main"](tmp_path)


def test_script_exits_non_zero_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(ROOT / "benches/ptat.py"), run_name="__main__")
    assert stop.value.code not in (0, None)
