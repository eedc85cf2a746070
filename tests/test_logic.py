import importlib.util
import sys
from pathlib import Path

import pytest

from reuref import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)
BenchError = logic.BenchError

TABLE = CASES / "logic_table.txt"
TABLE_CODES = {"all_above": 0, "all_below": 15, "equal_at_9": 9, "dip_at_8": 8}
TABLE_CODES.update({f"linear_{code:02d}": code for code in range(15)})


# trim table

def test_table_reads_every_die():
    threshold, dies = logic.read_table(TABLE)
    assert threshold == 202150000
    assert {label: code for label, code, _ in dies} == TABLE_CODES
    assert all(len(sums) == 16 for _, _, sums in dies)


def test_table_codes_follow_the_trim_rule():
    threshold, dies = logic.read_table(TABLE)
    assert threshold == round(trim.threshold() * 1e12)
    for label, code, sums in dies:
        assert trim.choose_code(lambda trial: sums[trial] * 1e-12) == code, label


@pytest.mark.parametrize("name", ["logic_table_short_row.txt", "logic_table_no_threshold.txt",
                                  "logic_table_bad_code.txt", "logic_table_absent.txt"])
def test_bad_table_fails(name):
    with pytest.raises(BenchError):
        logic.read_table(CASES / name)


# simulator output

def test_search_output_with_failures():
    counts = logic.parse_search((CASES / "logic_search_fault.txt").read_text())
    assert (counts["dies"], counts["searches"], counts["failures"], counts["unknown_outputs"]) == (19, 38, 16, 0)
    assert counts["failed"][0] == "FAIL linear_01 lag 63 clocks: code 8, expected 1"


@pytest.mark.parametrize("name", ["logic_search_truncated.txt", "logic_search_count_mismatch.txt",
                                  "logic_search_garbled.txt", "logic_search_error.txt"])
def test_bad_search_output_fails(name):
    with pytest.raises(BenchError):
        logic.parse_search((CASES / name).read_text())


def test_figure_printed_twice_fails():
    text = (CASES / "logic_search_fault.txt").read_text().replace("dies = 19", "dies = 19\ndies = 20")
    with pytest.raises(BenchError):
        logic.parse_search(text)


@pytest.mark.parametrize("change", [("dies = 19", "dies = 18"), ("searches = 38", "searches = 37")])
def test_bench_short_of_the_table_fails(change, monkeypatch, tmp_path):
    output = (CASES / "logic_search_fault.txt").read_text().replace(*change)
    monkeypatch.setattr(logic, "simulate", lambda *arguments, **options: output)
    with pytest.raises(BenchError, match="the table holds 19 dies"):
        logic.run_search(TABLE, tmp_path)


def test_reset_output_with_unknowns():
    counts = logic.parse_reset((CASES / "logic_reset_no_trim_reset.txt").read_text())
    assert counts["unknown_outputs"] == 25
    assert counts["failures"] == 9


def test_reset_output_needs_its_end():
    text = (CASES / "logic_reset_no_trim_reset.txt").read_text().replace(logic.RESET_END, "")
    with pytest.raises(BenchError):
        logic.parse_reset(text)


# Icarus runs

def test_search_finds_every_code(tmp_path):
    counts = logic.run_search(TABLE, tmp_path)
    assert (counts["dies"], counts["searches"]) == (19, 38)
    assert counts["failures"] == 0
    assert counts["unknown_outputs"] == 0


def test_search_catches_a_short_settling_wait(tmp_path):
    rtl = (ROOT / "rtl/reuref_trim_search.sv").read_text()
    short = rtl.replace("WAIT_CYCLES = SETTLE_CYCLES + SYNC_STAGES;", "WAIT_CYCLES = SETTLE_CYCLES;")
    assert short != rtl
    (tmp_path / "short.sv").write_text(short)
    counts = logic.run_search(TABLE, tmp_path, rtl=tmp_path / "short.sv")
    assert counts["failures"] >= 10
    assert all(" lag 63 clocks: " in line for line in counts["failed"])


def test_bench_stops_on_a_short_row(tmp_path):
    output = logic.simulate(logic.SEARCH_BENCH, tmp_path, "short", [f"+table={CASES / 'logic_table_short_row.txt'}"])
    with pytest.raises(BenchError):
        logic.parse_search(output)


def test_reset_test_passes(tmp_path):
    counts = logic.run_reset(tmp_path)
    assert counts["unknown_outputs"] == 0
    assert counts["failures"] == 0


def test_reset_test_catches_an_unreset_output(tmp_path):
    rtl = (ROOT / "rtl/reuref_trim_search.sv").read_text()
    unreset = rtl.replace("      trim       <= MID_SCALE;\n", "      trim       <= trim;\n", 1)
    assert unreset != rtl
    (tmp_path / "unreset.sv").write_text(unreset)
    counts = logic.run_reset(tmp_path, rtl=tmp_path / "unreset.sv")
    assert counts["unknown_outputs"] > 0
    assert counts["failures"] > 0


def test_compile_error_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module reuref_trim_search(\n")
    with pytest.raises(BenchError):
        logic.run_reset(tmp_path, rtl=tmp_path / "broken.sv")


def test_bench_needs_the_table_writer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sys.modules, "reuref.model", None)
    with pytest.raises(BenchError, match="cannot be imported"):
        logic.main()
