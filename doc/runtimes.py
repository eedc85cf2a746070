"""Wall and CPU time of every bench of a configuration and of its planted faults, one after another."""

import argparse
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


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
    """Wall and CPU seconds of a command and everything it starts; an error when it fails."""
    cpu, wall = children_cpu(), time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    wall, cpu = time.monotonic() - wall, children_cpu() - cpu
    if result.returncode != 0:
        raise RuntimesError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return wall, cpu


def table(rows):
    """A reStructuredText table of (name, wall s, CPU s) rows with their total."""
    if not rows:
        raise RuntimesError("no rows")
    rows = list(rows) + [("total", sum(row[1] for row in rows), sum(row[2] for row in rows))]
    width = max(len(row[0]) for row in rows)
    rule = f"{'=' * width} ============ ============"
    lines = [rule, f"{'Runs':{width}} Wall (min)   CPU (min)", rule]
    lines += [f"{name:{width}} {wall / 60:12.1f} {cpu / 60:12.1f}" for name, wall, cpu in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", nargs="?", default="signoff/reuref.toml")
    parser.add_argument("-j", type=int, default=8, help="cores that signoff may use")
    parser.add_argument("--out", type=Path, default=ROOT / "build/runtimes")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    rows = []
    try:
        for name in benches(arguments.config):
            command = ["signoff", "sim", arguments.config, name, "-j", str(arguments.j), "--out", str(arguments.out / name)]
            rows.append((name,) + timed(command, arguments.out / f"{name}.log"))
            print(f"{name}: {rows[-1][1]:.0f} s wall, {rows[-1][2]:.0f} s CPU", flush=True)
        command = ["signoff", "run", arguments.config, "--only", "faults"]
        rows.append(("planted faults",) + timed(command, arguments.out / "faults.log"))
    except RuntimesError as error:
        sys.exit(f"runtimes: {error}")
    print(table(rows))


if __name__ == "__main__":
    main()
