"""Trim-search logic through the stock OpenROAD flow, run by signoff as a command bench."""

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.sh"
CONFIG = ROOT / "flow/config.mk"
DESIGN = "reuref_trim_search"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
PATHS = {"max": "setup_slack_ns", "min": "hold_slack_ns"}

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class BenchError(RuntimeError):
    pass


# Route and antenna counts

def _last(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no {what} line in the route log")
    return int(found[-1])


def route_violations(log_text, report=None):
    """Violations left after detailed routing and antenna repair, from 5_2_route.log and, if given, 5_2_route.json."""
    route = _last(ROUTE_COUNT, log_text, "'Number of violations'")
    antenna = _last(ANTENNA_NETS, log_text, "antenna net")
    if report is not None:
        for key, value in (("detailedroute__route__drc_errors", route),
                           ("detailedroute__antenna__violating__nets", antenna)):
            if key in report and report[key] != value:
                raise BenchError(f"{key} = {report[key]} in the route report, {value} in its log")
    return route + antenna


# Slack from OpenROAD

SLACK_SCRIPT = """\
define_corners {corners}
{liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
foreach corner {{{corners}}} {{
  foreach path {{max min}} {{
    puts "== $corner $path"
    report_checks -path_delay $path -scenes $corner -format slack_only -digits 4
  }}
}}
puts "== end"
"""


def parse_slacks(text):
    """Worst slack over the path groups of each corner and check, as {(corner, 'max' or 'min'): ns}."""
    if "== end" not in text:
        raise BenchError("the slack report did not reach its end")
    slacks = {}
    sections = re.split(r"^== (\S+) (\S+)$", text.split("== end")[0], flags=re.MULTILINE)[1:]
    for corner, path, body in zip(sections[0::3], sections[1::3], sections[2::3]):
        values = []
        for line in body.splitlines():
            match = re.fullmatch(r"\s*(\S+)\s+(-?\d+(?:\.\d+)?)\s*", line)
            if match:
                values.append(float(match.group(2)))
            elif line.strip() and not line.startswith(("Group", "---")):
                raise BenchError(f"unexpected line in the {corner} {path} report: {line.strip()}")
        if not values:
            raise BenchError(f"no slack reported for {corner} {path}")
        slacks[(corner, path)] = min(values)
    for corner in CORNERS:
        for path in PATHS:
            if (corner, path) not in slacks:
                raise BenchError(f"no {corner} {path} report")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    return {path: min(slacks[(corner, path)] for corner in CORNERS) for path in PATHS}


# Running

def _run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_variables(work, names, environment):
    command = ["make", "--no-print-directory", "-s", "-C", environment["FLOW_HOME"],
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    if result.returncode != 0 or any(not values.get(name, "").strip() for name in names):
        raise BenchError(f"the flow's configuration gave no {', '.join(names)}: {result.stderr.strip()}")
    return {name: values[name].split() for name in names}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set; run this bench through signoff") from None
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    work = folder / "orfs"
    for name, sub in (("TMPDIR", "tmp"), ("XDG_RUNTIME_DIR", "xdg/runtime"), ("XDG_STATE_HOME", "xdg/state")):
        environment[name] = str(work / sub)
        (work / sub).mkdir(parents=True, exist_ok=True)

    # flow
    start = time.monotonic()
    _run([str(SCRIPT), str(work)], folder / "flow.log", environment)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU", file=sys.stderr)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    route_json = logs / "5_2_route.json"
    for path in (route_log, results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    report = json.loads(route_json.read_text()) if route_json.is_file() else None
    violations = route_violations(route_log.read_text(), report)

    # slack at each corner
    libraries = flow_variables(work, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS], environment)
    liberty = "\n".join(f"read_liberty -corner {corner} {path}"
                        for corner in CORNERS for path in libraries[f"{corner.upper()}_LIB_FILES"])
    script = folder / "slack.tcl"
    script.write_text(SLACK_SCRIPT.format(corners=" ".join(CORNERS), liberty=liberty, odb=results / "6_final.odb",
                                          sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    _run(["openroad", "-no_init", "-exit", "-threads", "2", str(script)], folder / "slack.log", environment)
    slacks = parse_slacks((folder / "slack.log").read_text())

    print(f"violations = {violations}")
    for path, name in PATHS.items():
        for corner in CORNERS:
            print(f"{name} = {slacks[(corner, path)]:.4f}")
    worst = worst_slacks(slacks)
    print(f"worst setup slack {worst['max']:.4f} ns, worst hold slack {worst['min']:.4f} ns", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
