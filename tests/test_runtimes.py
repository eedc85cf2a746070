import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("runtimes", ROOT / "doc/runtimes.py")
runtimes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runtimes)


def test_benches_in_order():
    assert runtimes.benches(CASES / "runtimes.toml") == ["match", "tails"]


@pytest.mark.parametrize("text", ["[[bench]\nname = 'x'", "name = 'no benches'", "[[bench]]\ndeck = 'nameless.sp'"])
def test_benches_refuse_bad_configurations(tmp_path, text):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(runtimes.RuntimesError):
        runtimes.benches(config)


def test_benches_refuse_a_missing_file(tmp_path):
    with pytest.raises(runtimes.RuntimesError):
        runtimes.benches(tmp_path / "missing.toml")


def test_table_totals():
    text = runtimes.table([("trim", 120.0, 1800.0, 1), ("loop", 30.0, 60.0, 0)])
    lines = text.splitlines()
    assert lines[3].split() == ["trim", "2.0", "30.0", "1"]
    assert lines[4].split() == ["loop", "0.5", "1.0", "0"]
    assert lines[5].split() == ["total", "2.5", "31.0"]


def test_table_needs_rows():
    with pytest.raises(runtimes.RuntimesError):
        runtimes.table([])


def test_timed_counts_a_child_and_fails_with_it(tmp_path):
    wall, cpu, status = runtimes.timed(["python3", "-c", "sum(range(3_000_000))"], tmp_path / "busy.log")
    assert 0 < cpu < 30 and wall >= cpu * 0.5 and status == 0
    with pytest.raises(runtimes.RuntimesError, match="exited with 3"):
        runtimes.timed(["python3", "-c", "raise SystemExit(3)"], tmp_path / "failed.log")


def test_timed_keeps_a_finished_run_with_a_missed_row(tmp_path):
    finished = "print('row x, missed'); print('Not a sign-off. Schematic'); raise SystemExit(1)"
    assert runtimes.timed(["python3", "-c", finished], tmp_path / "missed.log")[2] == 1
    crashed = "print('row x, missed'); raise SystemExit(1)"
    with pytest.raises(runtimes.RuntimesError, match="exited with 1"):
        runtimes.timed(["python3", "-c", crashed], tmp_path / "crashed.log")


def write_run(folder, times):
    """A file for each mtime in times, in a new run folder."""
    folder.mkdir(parents=True)
    for index, mtime in enumerate(times):
        path = folder / f"file{index}.txt"
        path.write_text("x")
        os.utime(path, (mtime, mtime))


@pytest.mark.parametrize("order", [(30, 10), (10, 30)])
def test_folder_times_of_benches_and_faults(tmp_path, order):
    write_run(tmp_path / "spec/trim/tt_vdd_1.62", [1000, 1000 + order[0]])
    write_run(tmp_path / "spec/trim/tt_vdd_1.98", [2000, 2005, 2000 + order[1]])
    write_run(tmp_path / "spec/loop/tt", [500, 502])
    write_run(tmp_path / "faults/miller/run/spec/loop/tt", [700, 706])
    write_run(tmp_path / "faults/miller/run/spec/loop/ff_hot", [700, 703])
    rows = {row[0]: row[1:] for row in runtimes.folder_times(tmp_path)}
    assert rows["trim"] == (2, 10, 20, 30, 40)
    assert rows["loop"] == (1, 2, 2, 2, 2)
    assert rows["fault miller (loop)"] == (2, 3, 4.5, 6, 9)
    text = runtimes.folder_table(runtimes.folder_times(tmp_path))
    assert "| trim | 2 | 10, 20, 30 | 40 |" in text.splitlines()


def test_folder_times_refuse_missing_and_empty_runs(tmp_path):
    with pytest.raises(runtimes.RuntimesError, match="missing"):
        runtimes.folder_times(tmp_path)
    (tmp_path / "spec/trim").mkdir(parents=True)
    with pytest.raises(runtimes.RuntimesError, match="holds no run"):
        runtimes.folder_times(tmp_path)
    write_run(tmp_path / "spec/trim/tt", [100])
    with pytest.raises(runtimes.RuntimesError, match="too few"):
        runtimes.folder_times(tmp_path)


def test_folder_times_refuse_a_fault_without_runs(tmp_path):
    write_run(tmp_path / "spec/loop/tt", [500, 502])
    (tmp_path / "faults/miller").mkdir(parents=True)
    with pytest.raises(runtimes.RuntimesError, match="missing"):
        runtimes.folder_times(tmp_path)


def test_main_prints_folder_times_or_fails(tmp_path, capsys):
    write_run(tmp_path / "spec/loop/tt", [500, 503])
    runtimes.main(["--folders", str(tmp_path)])
    assert "| loop | 1 | 3, 3, 3 | 3 |" in capsys.readouterr().out
    with pytest.raises(SystemExit, match="runtimes: .*missing"):
        runtimes.main(["--folders", str(tmp_path / "none")])
