"""Trim-search logic bench of reuref, run by signoff as a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = ROOT / "rtl/reuref_trim_search.sv"
SEARCH_BENCH = ROOT / "benches/trim_search_tb.sv"
RESET_BENCH = ROOT / "benches/trim_search_reset_tb.sv"
SEARCH_END = "end of trim search bench"
RESET_END = "end of reset test"
CODES = 16
SEARCHES_PER_DIE = 2


class BenchError(RuntimeError):
    pass


# Trim table

def read_table(path):
    """Threshold and dies of a trim table, as (threshold_pA, [(label, code, sums)])."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    threshold = None
    dies = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if threshold is None:
                if len(words) != 2 or words[0] != "threshold_pA":
                    raise ValueError("the first line must be threshold_pA N")
                threshold = int(words[1])
                continue
            if len(words) != CODES + 2:
                raise ValueError(f"{len(words)} fields, not {CODES + 2}")
            code = int(words[1])
            if not 0 <= code < CODES:
                raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
            dies.append((words[0], code, [int(word) for word in words[2:]]))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
    if threshold is None:
        raise BenchError(f"{path} has no threshold_pA line")
    if not dies:
        raise BenchError(f"{path} holds no die")
    return threshold, dies


# Simulator output

def _counts(text, names, end):
    if end not in text:
        raise BenchError(f"the simulation did not reach '{end}'")
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise BenchError(line)
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} is printed {len(found)} times, not once")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} = {found[0]} is not a count")
        counts[name] = int(found[0])
    counts["failed"] = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if len(counts["failed"]) != counts["failures"]:
        raise BenchError(f"{len(counts['failed'])} FAIL lines for failures = {counts['failures']}")
    return counts


def parse_search(text):
    return _counts(text, ("dies", "searches", "failures", "unknown_outputs"), SEARCH_END)


def parse_reset(text):
    return _counts(text, ("unknown_outputs", "failures"), RESET_END)


# Icarus

def simulate(bench, folder, name, plusargs=(), rtl=RTL):
    """Compile the bench with the RTL and run it, returning what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    steps = [
        ["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl)],
        ["vvp", "-n", str(image), *plusargs],
    ]
    output = ""
    for command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        output += result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return output


def run_search(table, folder, rtl=RTL):
    dies = read_table(table)[1]
    counts = parse_search(simulate(SEARCH_BENCH, folder, "trim_search", [f"+table={Path(table).resolve()}"], rtl))
    if counts["dies"] != len(dies) or counts["searches"] != SEARCHES_PER_DIE * len(dies):
        raise BenchError(f"the bench checked {counts['dies']} dies in {counts['searches']} searches, "
                         f"and the table holds {len(dies)} dies")
    return counts


def run_reset(folder, rtl=RTL):
    return parse_reset(simulate(RESET_BENCH, folder, "trim_search_reset", rtl=rtl))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff") from None
    try:
        from reuref.model import write_trim_table
    except ImportError as error:
        raise BenchError(f"the trim table's writer cannot be imported: {error}") from None

    table = folder / "trim_table.txt"
    try:
        write_trim_table(table)
    except Exception as error:
        raise BenchError(f"the trim table was not written: {error}") from error
    search = run_search(table, folder)
    reset = run_reset(folder)

    for line in search["failed"] + reset["failed"]:
        print(line, file=sys.stderr)
    print(f"{search['dies']} dies, {search['searches']} searches, reset test run", file=sys.stderr)
    print(f"failures = {search['failures'] + reset['failures']}")
    print(f"unknown_outputs = {search['unknown_outputs'] + reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
