"""Wall and CPU time of every bench of a configuration and of its planted faults, one after another."""

import argparse
import resource
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# last lines of a signoff command that ran to its end
FINISHED = ("Not a sign-off", "SIGNOFF ")


class RuntimesError(RuntimeError):
    pass


def benches(config):
    """Bench names of a configuration, in its order."""
    try:
        names = [bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RuntimesError(f"{config}: {error}") from None
    if not names:
        raise RuntimesError(f"{config} names no bench")
    return names


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, log):
    """Wall and CPU seconds of a command and everything it starts, and its exit status.

    signoff sim exits with 1 when a row misses, which the sign-off judges and this table only
    reports, so a command that ran to its last line ("Not a sign-off" or a verdict) counts.
    """
    cpu, wall = children_cpu(), time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - wall, children_cpu() - cpu
    lines = [line for line in Path(log).read_text().splitlines() if line.strip()]
    finished = bool(lines) and lines[-1].startswith(FINISHED)
    if result.returncode != 0 and not finished:
        raise RuntimesError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return wall, cpu, result.returncode


def table(rows):
    """A reStructuredText table of (name, wall s, CPU s, exit status) rows with their total."""
    if not rows:
        raise RuntimesError("no rows")
    rows = list(rows) + [("total", sum(row[1] for row in rows), sum(row[2] for row in rows), None)]
    width = max(len(row[0]) for row in rows)
    rule = f"{'=' * width} ============ ============ ======"
    lines = [rule, f"{'Runs':{width}} Wall (min)   CPU (min)    Exit", rule]
    lines += [f"{name:{width}} {wall / 60:12.1f} {cpu / 60:12.1f} {'' if status is None else status:>6}"
              for name, wall, cpu, status in rows]
    return "\n".join(lines + [rule])


def run_seconds(folder):
    """Seconds from the first to the last file written in one run's folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RuntimesError(f"{folder}: {len(times)} files, too few to time the run")
    return max(times) - min(times)


def case_folders(spec):
    """Folders of the runs of each bench under a spec folder, by bench."""
    if not spec.is_dir():
        raise RuntimesError(f"{spec} is missing")
    benches = {bench.name: [case for case in sorted(bench.iterdir()) if case.is_dir()]
               for bench in sorted(spec.iterdir()) if bench.is_dir()}
    if not benches:
        raise RuntimesError(f"{spec} holds no bench")
    for bench, cases in benches.items():
        if not cases:
            raise RuntimesError(f"{spec / bench} holds no run")
    return benches


def folder_times(run):
    """(name, runs, least, median, greatest and total seconds) of each bench and planted fault of a sign-off run folder."""
    run = Path(run)
    groups = list(case_folders(run / "spec").items())
    if (run / "faults").is_dir():
        for fault in sorted(path for path in (run / "faults").iterdir() if path.is_dir()):
            benches = case_folders(fault / "run/spec")
            groups.append((f"fault {fault.name} ({', '.join(benches)})", [case for cases in benches.values() for case in cases]))

    rows = []
    for name, cases in groups:
        seconds = [run_seconds(case) for case in cases]
        rows.append((name, len(seconds), min(seconds), statistics.median(seconds), max(seconds), sum(seconds)))
    return rows


def folder_table(rows):
    """A Markdown table of folder_times rows."""
    lines = ["| Bench | Runs | Seconds a run (least, median, greatest) | Seconds in all |", "|---|---|---|---|"]
    lines += [f"| {name} | {runs} | {least:.0f}, {median:.0f}, {greatest:.0f} | {total:.0f} |"
              for name, runs, least, median, greatest, total in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/reuref.toml")
    parser.add_argument("-j", type=int, default=8, help="cores that signoff may use")
    parser.add_argument("--out", type=Path, default=ROOT / "build/runtimes")
    parser.add_argument("--folders", type=Path, metavar="RUN",
                        help="run nothing, and read each run's time from the file times of a sign-off run folder")
    arguments = parser.parse_args(argv)
    if arguments.folders:
        try:
            print(folder_table(folder_times(arguments.folders)))
        except (RuntimesError, OSError) as error:
            sys.exit(f"runtimes: {error}")
        return
    arguments.out.mkdir(parents=True, exist_ok=True)

    rows = []
    try:
        for name in benches(arguments.config):
            command = ["signoff", "sim", arguments.config, name, "-j", str(arguments.j), "--out", str(arguments.out / name)]
            rows.append((name,) + timed(command, arguments.out / f"{name}.log"))
            print(f"{name}: {rows[-1][1]:.0f} s wall, {rows[-1][2]:.0f} s CPU, exit {rows[-1][3]}", flush=True)
        command = ["signoff", "run", arguments.config, "--only", "faults"]
        rows.append(("planted faults",) + timed(command, arguments.out / "faults.log"))
    except RuntimesError as error:
        sys.exit(f"runtimes: {error}")
    print(table(rows))


if __name__ == "__main__":
    main()
