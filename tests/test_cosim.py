import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reuref import cosim, trim
from reuref.trim import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
HIGH = 1.8


def levels(code, points):
    return [np.full(points, HIGH * (code >> bit & 1)) for bit in range(trim.BITS)]


# Reading the trim lines

def test_code_at_reads_lsb_first():
    time = np.array([0.0, 1.0])
    assert cosim.code_at(time, levels(11, 2), 0.5) == 11
    assert cosim.code_at(time, levels(1, 2), 0.5) == 1


def test_code_at_refuses_a_line_between_levels():
    bits = levels(3, 2)
    bits[2] = np.array([0.9, 0.9])
    with pytest.raises(MeasureError, match="between levels"):
        cosim.code_at(np.array([0.0, 1.0]), bits, 0.5)


def test_code_at_refuses_a_time_outside_the_run():
    with pytest.raises(MeasureError, match="no point"):
        cosim.code_at(np.array([0.0, 1.0]), levels(3, 2), 2.0)


# Whole search

def search_signals(final, done_at, before=cosim.RESET_CODE):
    time = np.array([0.0, cosim.START - 2e-6, cosim.START, done_at - 1e-9, done_at, cosim.STOP])
    codes = [before, before, before, final, final, final]
    bits = [np.array([HIGH * (code >> bit & 1) for code in codes]) for bit in range(trim.BITS)]
    done = np.where(time >= done_at, HIGH, 0.0)
    return time, bits, done


def test_search_result_gives_the_final_code():
    done_at = cosim.START + 26.5e-6
    assert cosim.search_result(*search_signals(6, done_at)) == 6
    assert cosim.search_result(*search_signals(9, done_at)) == 9


def test_search_result_fails_when_done_never_rises():
    time, bits, done = search_signals(6, cosim.START + 26.5e-6)
    with pytest.raises(MeasureError, match="done is not high"):
        cosim.search_result(time, bits, np.zeros_like(done))


def test_search_result_fails_on_outputs_stuck_at_zero():
    # what d_cosim shows when it could not start the logic
    time, bits, done = search_signals(0, cosim.START + 26.5e-6, before=0)
    with pytest.raises(MeasureError, match="reset code"):
        cosim.search_result(time, bits, done)


def test_search_result_fails_when_done_rises_too_early():
    with pytest.raises(MeasureError, match="outside the search"):
        cosim.search_result(*search_signals(6, cosim.START + 5e-6))


def test_cosim_failures_are_found_in_a_log():
    lines = (CASES / "cosim_failed.txt").read_text().splitlines()
    found = cosim.cosim_failures(lines)
    assert len(found) == 2
    assert cosim.cosim_failures(["Doing analysis at TEMP = 27"]) == []


def test_choose_code_leaves_the_working_folder_as_it_was(monkeypatch, tmp_path):
    # a failure inside the run folder must not leave the bench working there
    def broken(*_):
        raise cosim.SpiceError("no circuit")

    monkeypatch.setattr(cosim, "compile_search", lambda folder: Path(folder) / "trim_search.vvp")
    monkeypatch.setattr(cosim, "_search", broken)
    here = Path.cwd()
    with pytest.raises(cosim.SpiceError):
        cosim.choose_code(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 10e-6)
    assert Path.cwd() == here


def test_capitals_in_the_compiled_name_are_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim, "compile_search", lambda folder: Path(folder) / "Trim_Search.vvp")
    with pytest.raises(MeasureError, match="lower case"):
        cosim.choose_code(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 10e-6)


def test_compile_fails_without_iverilog(monkeypatch, tmp_path):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(MeasureError, match="iverilog"):
        cosim.compile_search(tmp_path)


# The logic in ngspice, on a stand-in circuit whose code is known

SEARCH = """
import sys
sys.path.insert(0, {root!r})
from reuref import cosim
empty = {folder!r} + "/empty.spice"
open(empty, "w").write("* nothing\\n")
print(cosim.choose_code(empty, empty, {folder!r}, 10e-6, top={top!r}))
"""


def test_logic_finds_the_rule_code_in_ngspice(tmp_path):
    # d_cosim runs a compiled search once in a process, so it gets a process of its own.
    # The folder's capitals are those that ngspice's lower-casing of the deck once lost.
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    script = SEARCH.format(root=str(ROOT), folder=str(folder), top=str(CASES / "cosim_top.spice"))
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    tails = lambda code: 4 * (39.2e-6 + code * 1e-6)
    assert trim.choose_code(tails) == 11
    assert result.stdout.strip().splitlines()[-1] == "11"
