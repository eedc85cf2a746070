import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS, ROWS = datasheet.read_config(ROOT / "signoff/reuref.toml")
PICTURES = ["datasheet_temperature.png", "datasheet_codes.png", "datasheet_ripple.png",
            "datasheet_startup.png", "datasheet_noise.png", "datasheet_wake.png", "datasheet_admittance.png"]


@pytest.fixture
def run_copy(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def opened(path):
    return datasheet.open_runs([path], "", CORNERS)[0]


def value(row, where, number):
    return datasheet.Value(row, where.split()[0], where, number, "%", "sample" in where.split())


# run folder names

@pytest.mark.parametrize("name, corner, at, sample", [
    ("tt", "tt", {}, None),
    ("ss_cold_vdd_1.62", "ss_cold", {"vdd": 1.62}, None),
    ("tt_code_15_sample_3", "tt", {"code": 15.0}, 3),
    ("ff_hot_code_0_temp_85_vdd_1.98", "ff_hot", {"code": 0.0, "temp": 85.0, "vdd": 1.98}, None),
])
def test_case_names(name, corner, at, sample):
    assert datasheet.parse_case(name, CORNERS) == (corner, at, sample)


@pytest.mark.parametrize("name", ["nokit_vdd_1.8", "tt_vdd", "tt_vdd_high", "ss_coldvdd_1.62"])
def test_bad_case_names_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_case(name, CORNERS)


# values.csv and table.md

def test_values_read():
    values = datasheet.read_values(RUN / "spec/values.csv", CORNERS)
    drift = [entry for entry in values if entry.row == "drift"]
    assert [(entry.corner, entry.value, entry.unit) for entry in drift] == [
        ("tt", 30.0, "ppm/C"), ("ss_cold", 40.0, "ppm/C"), ("ff_hot", 37.0, "ppm/C")]
    assert [entry.sample for entry in values if entry.row.startswith("accuracy")] == [False] * 4 + [True] * 2


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ndrift,tt vdd=1.8,thirty,ppm/C,schematic\n",
    "row,where,value,unit,netlist\ndrift,tt vdd=1.8,nan,ppm/C,schematic\n",
    "row,where,value,unit,netlist\ndrift,tt vdd=1.8,30,ppm/C\n",
    "row,where,value,unit,netlist\ndrift,nokit vdd=1.8,30,ppm/C,schematic\n",
    "row,place,value,unit,netlist\ndrift,tt vdd=1.8,30,ppm/C,schematic\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_values(path, CORNERS)


def test_statuses_read():
    statuses = datasheet.read_statuses(RUN / "spec/table.md")
    assert statuses["Supply current, outputs included"] == {"limit": "at most 520", "status": "met on the schematic"}


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| drift | at most 250 |\n")
    with pytest.raises(datasheet.DatasheetError, match="table.md"):
        datasheet.read_statuses(path)


def test_views_from_netlists():
    run = opened(RUN)
    assert run.views["reuref_ptat"] == "extracted"
    assert run.views["reuref_amp"] == "schematic"
    assert run.view() == "reuref_mirror and reuref_ptat extracted from layout, the other five blocks schematic"


# min, typ and max

def test_spread_of_unequal_values_both_orders():
    corner = [value("drift", "ss_cold vdd=1.62", 40.0), value("drift", "tt vdd=1.8", 30.0),
              value("drift", "ff_hot vdd=1.98", -45.0), value("drift", "tt vdd=1.62", 34.0)]
    mismatch = [value("drift", "tt vdd=1.8 sample 1", 50.0), value("drift", "tt vdd=1.8 sample 2", -60.0)]
    assert datasheet.spread(corner, mismatch) == (-60.0, 32.0, 50.0)
    assert datasheet.spread(corner[::-1], mismatch[::-1]) == (-60.0, 32.0, 50.0)


def test_spread_of_mismatch_alone_takes_its_median():
    mismatch = [value("matching", "tt sample 1", 0.5), value("matching", "tt sample 2", 0.3),
                value("matching", "tt sample 3", 0.4)]
    assert datasheet.spread([], mismatch) == (0.3, 0.4, 0.5)


def test_spread_without_tt_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread([value("drift", "ff_hot vdd=1.98", 37.0)], [])


# curve files

def test_trim_curves():
    supplies, codes = datasheet.read_trim(opened(RUN), CORNERS)
    vdd, temperature, hold, currents = next(sweep for sweep in supplies["tt"] if sweep[0] == 1.8)
    hot = (temperature == 85) & (hold == 0.5)
    assert currents[hot][0] == pytest.approx([50.1e-6, 50.125e-6, 50.15e-6, 50.175e-6], rel=1e-9)
    assert [codes[corner][1] for corner in datasheet.CORNERS] == [7, 9, 6]
    assert codes["ss_cold"][2][0, 0] == pytest.approx(50e-6 * (1 - 0.0215 * 7.5) * 1.02, rel=1e-9)


def test_psrr_curves_take_worst_tail():
    curves = datasheet.read_psrr(opened(RUN), CORNERS)
    frequency, ripple, _, sine = curves["ff_hot"]
    assert list(frequency) == [1e3, 1e6, 5e8]
    assert ripple == pytest.approx([0.12, 0.06, 0.32])
    assert sine[-1] == pytest.approx(0.16)


def test_noise_integrates_worst_tail():
    curves = datasheet.read_noise(opened(RUN), CORNERS)
    frequency, density, rms_pct = curves["tt"]
    assert density == pytest.approx([5e-12, 5e-12])
    assert rms_pct == pytest.approx(5e-12 * np.sqrt(1e8 - 1e3) / 50e-6 * 100, rel=1e-9)


def test_startup_curves_and_overshoot():
    run = opened(RUN)
    curves, ramps = datasheet.read_startup(run, CORNERS)
    assert ramps == [1e-6, 100e-6]
    time, vdd, tail, check = curves["ss_cold", 15.0, 100e-6]
    assert check == pytest.approx(1e-6 + 100e-6 + 50e-6)
    assert tail.max() == pytest.approx(65e-6)
    overshoot = datasheet.read_overshoot(run, CORNERS)
    assert datasheet.spread(overshoot[1.0], []) == pytest.approx((25.0, 30.15, 46.3))


def test_wake_curves_by_corner_and_code():
    curves = datasheet.read_wake(opened(RUN), CORNERS)
    assert sorted(curves) == sorted((edge, corner, code) for edge in ("fall", "rise")
                                    for corner in datasheet.CORNERS for code in (0.0, 15.0))
    time, pd, tail = curves["fall", "ss_cold", 15.0]
    assert pd[0] == pytest.approx(1.8) and pd[-1] == 0
    assert tail.max() == pytest.approx((50.5 * 1.005 + 0.015) * 1e-6, rel=1e-9)
    assert tail[-1] == pytest.approx(50.515e-6, rel=1e-9)
    # the entry: the mean of the four tails jumps 1 uA on the edge, then falls to the leakage
    time, pd, tail = curves["rise", "tt", 0.0]
    assert pd[0] == 0 and pd[-1] == pytest.approx(1.8)
    assert tail.max() == pytest.approx(51.25e-6, rel=1e-9)
    assert tail[-1] == pytest.approx(0.015e-6, rel=1e-9)


def test_admittance_takes_the_highest_tail_at_each_node():
    curves = datasheet.read_admittance(opened(RUN), CORNERS)
    frequency, magnitude = curves["ff_hot", 0.5]
    assert list(frequency) == [1e5, 1e7, 1e9, 4e9]
    assert magnitude[2] == pytest.approx(abs(complex(1e-7, 2 * np.pi * 1e9 * 48e-15 * 1.03)), rel=1e-6)
    assert curves["ff_hot", 1.2][1][2] < magnitude[2]


# missing or garbled input stops the run

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="run folder"):
        datasheet.main([str(tmp_path / "absent"), "--images", str(tmp_path), "--table", str(tmp_path / "table.rst")])


@pytest.mark.parametrize("damage, says", [
    (lambda run: (run / "spec/trim/ss_cold_vdd_1.62/trim_temperature.txt").unlink(), "trim_temperature.txt"),
    (lambda run: (run / "spec/noise/tt/noise_spectrum2.txt").write_text("frequency onoise_spectrum\n1e3 2e-12\n1e8 lots\n"),
     "noise_spectrum2.txt"),
    (lambda run: (run / "spec/psrr/tt/psrr_curve.txt").write_text("frequency tail0 tail1 tail2\n1e3 0.1 0.1 0.1\n"),
     "tail3"),
    (lambda run: shutil.rmtree(run / "spec/noise/ff_hot"), "ff_hot"),
    (lambda run: shutil.rmtree(run / "spec/trim/tt_vdd_1.98"), "tt runs"),
    (lambda run: shutil.rmtree(run / "netlists"), "netlists"),
    (lambda run: (run / "spec/table.md").unlink(), "table.md"),
    (lambda run: (run / "spec/startup/tt_code_15/post.log").write_text("overshoot_pct = 30  tail 0, 1 us ramp\n"),
     "post.log"),
    (lambda run: (run / "spec/wake/tt_code_0/wake_curve.txt").unlink(), "wake_curve.txt"),
    (lambda run: (run / "spec/wake/ss_cold_code_0/wake_entry_curve.txt").unlink(), "wake_entry_curve.txt"),
    (lambda run: (run / "spec/wake/tt_code_15/wake_entry_curve.txt").write_text(
        "time pd tail0 tail1 tail2 tail3\n1e-7 1.8 0 0 0 0\n2e-7 1.8 0 0 0 0\n"), "rising edge"),
    (lambda run: (run / "spec/wake/ff_hot_code_15/wake_curve.txt").write_text(
        "time pd tail0 tail1 tail2 tail3\n1e-6 0 5e-5 5e-5 5e-5 5e-5\n2e-6 0 5e-5 5e-5 5e-5 5e-5\n"), "falling edge"),
    (lambda run: (run / "spec/admittance/tt/admittance_curve.txt").write_text(
        "frequency tail0_0.5V\n1e9 3e-4\n"), "tail1_0.5V"),
    (lambda run: shutil.rmtree(run / "spec/admittance/ss_cold"), "ss_cold"),
    (lambda run: (run / "spec/trim/tt_vdd_1.8/trim_codes.txt").write_text(
        "code chosen tail0 tail1 tail2 tail3\n" + "".join(f"{code} 1 5e-5 5e-5 5e-5 5e-5\n" for code in range(16))),
     "chosen"),
])
def test_damaged_run_fails(run_copy, tmp_path, damage, says):
    damage(run_copy)
    images = tmp_path / "img"
    with pytest.raises(SystemExit, match=says):
        datasheet.main([str(run_copy), "--images", str(images), "--table", str(tmp_path / "table.rst")])
    assert not images.exists()


def test_missing_row_fails(run_copy, tmp_path):
    values = run_copy / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("phase_margin")))
    with pytest.raises(SystemExit, match="phase_margin"):
        datasheet.main([str(run_copy), "--images", str(tmp_path), "--table", str(tmp_path / "table.rst")])


def test_unknown_row_fails(run_copy, tmp_path):
    with (run_copy / "spec/values.csv").open("a") as file:
        file.write("leakage,tt,1.0,nA,schematic\n")
    with pytest.raises(SystemExit, match="leakage"):
        datasheet.main([str(run_copy), "--images", str(tmp_path), "--table", str(tmp_path / "table.rst")])


def test_mismatch_rows_only_optional_when_asked(run_copy, tmp_path):
    values = run_copy / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "sample" not in line))
    arguments = [str(run_copy), "--images", str(tmp_path), "--table", str(tmp_path / "table.rst")]
    with pytest.raises(SystemExit, match="accuracy_mismatch"):
        datasheet.main(arguments)
    datasheet.main(arguments + ["--corners-only"])
    rows = (tmp_path / "table.rst").read_text().split("   * - ")
    matching = next(row for row in rows if row.startswith("Worst difference between two branches"))
    assert "no mismatch samples in this run" in matching
    branch = next(row for row in rows if row.startswith("Branch current error after trim"))
    assert cells(branch)[2:5] == ["-1.2", "0.1", "1.3"]


# whole run on the test case

def cells(row):
    return [line.strip().removeprefix("- ") for line in row.splitlines()]


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_datasheet_from_test_run(tmp_path):
    images, table = tmp_path / "img", tmp_path / "table.rst"
    datasheet.main([str(RUN), "--images", str(images), "--table", str(table), "--note", "test case"])

    for name in PICTURES:
        path = images / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
        assert b"Generated by doc/datasheet.py" in path.read_bytes()

    text = table.read_text()
    assert text.splitlines()[0].startswith(".. Generated by doc/datasheet.py")
    assert "tests/cases/datasheet_run (signoff sim, test case), reuref_mirror and reuref_ptat extracted" in text
    rows = text.split("   * - ")
    branch = next(row for row in rows if row.startswith("Branch current error after trim"))
    assert cells(branch)[2:5] == ["-1.6", "0.1", "1.4"]
    supply = next(row for row in rows if row.startswith("Supply current"))
    assert cells(supply)[2:6] == ["380", "392.5", "405", "uA"]

    first = {name: (images / name).read_bytes() for name in PICTURES}
    datasheet.main([str(RUN), "--images", str(images), "--table", str(table), "--note", "test case"])
    assert all((images / name).read_bytes() == first[name] for name in PICTURES)


def test_bench_in_two_run_folders_fails(tmp_path):
    with pytest.raises(SystemExit, match="exactly one run folder"):
        datasheet.main([str(RUN), str(RUN), "--images", str(tmp_path), "--table", str(tmp_path / "table.rst")])
