"""The trim-search logic acting on the whole circuit: Icarus inside ngspice through d_cosim."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from reuref import trim
from reuref.spice import Session, SpiceError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches/trim_search_cosim.sv", ROOT / "rtl/reuref_trim_search.sv"]

CLOCK = 100e-9
RESET_LOW = 20e-9
RESET_HIGH = 2e-6
CLOCK_FROM = 76e-6
# start and above change between clock edges, as a tester's would
START = CLOCK_FROM + 40.5 * CLOCK
START_WIDTH = 1e-6
SYNC_CYCLES = 3
SETTLE_CYCLES = 64
SEARCH = (SYNC_CYCLES + trim.BITS * (SETTLE_CYCLES + SYNC_CYCLES) + 8) * CLOCK
STOP = START + SEARCH + 4e-6
STEP = 50e-9
EDGE = 5e-9
RESET_CODE = 8

# d_cosim reports these and then runs on with every output at 0
COSIM_FAILURES = re.compile(
    r"Unable to open input file|mismatched XSPICE/co-simulator|Cannot open shared library|vvp: .*(error|not found)",
    re.IGNORECASE,
)

DECK = """\
* reuref with its trim-search logic
.include "{header}"
.include "{netlist}"
.include "{top}"

vsupply vdd 0 dc {supply} pwl(0 0 {ramp:g} {supply})
xdut vdd 0 iout0 iout1 iout2 iout3 trim0 trim1 trim2 trim3 pd reuref

{loads}
* tester: clock, reset, start, and the comparison of the summed tails
* The clock starts shortly before start, because its edges cost most of the run's time.
vclock clock 0 pulse(0 1.8 {clock_from:g} {edge:g} {edge:g} {width:g} {period:g})
vreset reset_n 0 pwl(0 1.8 {reset_low:g} 1.8 {reset_low_end:g} 0 {reset_high:g} 0 {reset_high_end:g} 1.8)
vstart start 0 pwl(0 0 {start:g} 0 {start_end:g} 1.8 {stop_start:g} 1.8 {stop_start_end:g} 0)
babove above 0 v = 0.9 + 0.9 * tanh((-(i(vhold0) + i(vhold1) + i(vhold2) + i(vhold3)) - {threshold:.12g}) / 1e-9)

aadc [clock reset_n start above] [d_clock d_reset_n d_start d_above] tester_adc
.model tester_adc adc_bridge(in_low=0.9 in_high=0.9)

asearch [d_clock d_reset_n d_start d_above] [d_trim3 d_trim2 d_trim1 d_trim0 d_done] trim_search
.model trim_search d_cosim simulation="ivlng" sim_args=["{vvp}"]

adac [d_trim3 d_trim2 d_trim1 d_trim0 d_done] [logic3 logic2 logic1 logic0 done] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise={edge:g} t_fall={edge:g})

* the logic runs from the same supply, and drives the trim pins through 1k
bdrive0 drive0 0 v = v(vdd) * v(logic0) / 1.8
bdrive1 drive1 0 v = v(vdd) * v(logic1) / 1.8
bdrive2 drive2 0 v = v(vdd) * v(logic2) / 1.8
bdrive3 drive3 0 v = v(vdd) * v(logic3) / 1.8
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k

* power-down pin held low through 1k
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k
.end
"""


def compile_search(folder):
    """The trim search and its d_cosim wrapper, compiled by Icarus into the run folder."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise trim.MeasureError("iverilog is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise trim.MeasureError(f"{source} is missing")
    output = Path(folder).resolve() / "trim_search.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(output), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise trim.MeasureError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return output


def deck(header, netlist, vvp, ramp, hold=0.85, top=None):
    return DECK.format(
        header=header, netlist=netlist, top=top or trim.TOP, vvp=vvp, supply="1.8", ramp=ramp, loads=trim.LOADS.format(hold=hold),
        clock_from=CLOCK_FROM, edge=EDGE, width=CLOCK / 2 - EDGE, period=CLOCK,
        reset_low=RESET_LOW, reset_low_end=RESET_LOW + EDGE, reset_high=RESET_HIGH, reset_high_end=RESET_HIGH + EDGE,
        start=START, start_end=START + EDGE, stop_start=START + START_WIDTH, stop_start_end=START + START_WIDTH + EDGE,
        threshold=trim.threshold(),
    )


def cosim_failures(lines):
    return [line.strip() for line in lines if COSIM_FAILURES.search(line)]


def code_at(time, bits, when):
    """The code on the four trim lines (bits[0] the LSB) at a time, read at half the swing."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise trim.MeasureError(f"no point at {when:g} s in a run from {time[0]:g} to {time[-1]:g} s")
    if len(bits) != trim.BITS:
        raise trim.MeasureError(f"{len(bits)} trim lines, not {trim.BITS}")
    levels = [float(np.interp(when, time, np.asarray(bit, dtype=float))) for bit in bits]
    if any(0.2 * 1.8 < level < 0.8 * 1.8 for level in levels):
        raise trim.MeasureError(f"trim lines at {when:g} s sit between levels: {levels}")
    return sum(int(level > 0.9) << index for index, level in enumerate(levels))


def search_result(time, bits, done):
    """The code the logic ends on, after checking its reset value before start and done after the search."""
    time = np.asarray(time, dtype=float)
    done = np.asarray(done, dtype=float)
    before = code_at(time, bits, START - 1e-6)
    if before != RESET_CODE:
        raise trim.MeasureError(f"the logic holds code {before} before start, not its reset code {RESET_CODE}")
    if np.interp(START - 1e-6, time, done) > 0.9:
        raise trim.MeasureError("done is high before start")
    if time[-1] < STOP * (1 - 1e-9) or done[-1] < 0.9:
        raise trim.MeasureError(f"done is not high at the end of the run ({time[-1]:g} s, code {code_at(time, bits, time[-1])})")
    rise = time[np.argmax(done > 0.9)]
    if not START + trim.BITS * SETTLE_CYCLES * CLOCK < rise < START + SEARCH:
        raise trim.MeasureError(f"done rose at {rise:g} s, outside the search from {START:g} s")
    return code_at(time, bits, time[-1])


def choose_code(header, netlist, folder, ramp, log=None, top=None):
    """One transient at 27 C and 1.8 V in which the logic searches the code; returns the code it ends on."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    log = Path(log).resolve() if log else None
    vvp = compile_search(folder)

    # ngspice lowercases the deck, sim_args too, and a .vvp it can't open hangs the run
    # instead of failing it. So ngspice works in the run folder and gets the bare name.
    if vvp.name != vvp.name.lower():
        raise trim.MeasureError(f"{vvp.name} would reach ngspice in lower case")
    here = os.getcwd()
    os.chdir(folder)
    try:
        return _search(header, netlist, vvp.name, ramp, log, top)
    finally:
        os.chdir(here)


def _search(header, netlist, vvp, ramp, log, top):
    session = Session(log)
    try:
        session.load(deck(header, netlist, vvp, ramp, top=top))
        session.command("option temp=27")
        session.analysis(f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
        failures = cosim_failures(session.output)
        if failures:
            raise SpiceError("d_cosim failed: " + "; ".join(failures[:3]))
        if len(session.temperatures) != 1 or abs(session.temperatures[0] - 27) > 1e-4:
            raise SpiceError(f"ngspice ran at {session.temperatures} C, not 27 C")
        time = session.vector("time")
        bits = [session.vector(f"logic{index}") for index in range(trim.BITS)]
        return search_result(time, bits, session.vector("done"))
    finally:
        session.close()
