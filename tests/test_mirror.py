import runpy
from pathlib import Path

import pytest

from reuref.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
BENCH = runpy.run_path(str(ROOT / "benches/mirror.py"))
UA = 1e-6
HEADER = " feed i(vin) i(vtail0) i(vtail1) i(vtail2) i(vtail3)\n"


def write_tables(folder, low="0.6856 5e-05 4.99e-05 5.01e-05 5e-05 5.0025e-05", high="0.6856 5e-05 5e-05 5e-05 5e-05 4.975e-05"):
    (folder / "mirror_low.txt").write_text(HEADER + f" {low}\n")
    (folder / "mirror_high.txt").write_text(HEADER + f" {high}\n")


def printed(capsys):
    return [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]


def test_gain_error_signs_and_scale():
    errors = BENCH["gain_error_pct"]([50.1 * UA, 49.9 * UA, 50 * UA, 50.25 * UA], 50 * UA)
    assert errors == pytest.approx([0.2, -0.2, 0.0, 0.5], abs=1e-9)


@pytest.mark.parametrize("reference", [0.0, -50 * UA, float("nan")])
def test_bad_input_current_fails(reference):
    with pytest.raises(FigureError):
        BENCH["gain_error_pct"]([50 * UA] * 4, reference)


def test_stopped_tail_fails():
    with pytest.raises(FigureError):
        BENCH["gain_error_pct"]([50 * UA, 50 * UA, 1e-9, 50 * UA], 50 * UA)


def test_both_levels_printed_in_order(tmp_path, capsys):
    write_tables(tmp_path)
    BENCH["main"](tmp_path)
    assert printed(capsys) == pytest.approx([-0.2, 0.2, 0.0, 0.05, 0.0, 0.0, 0.0, -0.5], abs=1e-9)


def test_missing_level_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "mirror_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        BENCH["main"](tmp_path)


def test_missing_tail_fails(tmp_path):
    (tmp_path / "mirror_low.txt").write_text(" feed i(vin) i(vtail0) i(vtail1) i(vtail2)\n 0.6856 5e-05 5e-05 5e-05 5e-05\n")
    with pytest.raises(FigureError):
        BENCH["main"](tmp_path)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path, high="0.6856 5e-05 5e-05 garbled 5e-05 5e-05")
    with pytest.raises(FigureError):
        BENCH["main"](tmp_path)


def test_script_exits_non_zero_without_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(ROOT / "benches/mirror.py"), run_name="__main__")
    assert stop.value.code not in (0, None)
