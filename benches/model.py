"""Model bench of reuref, run by signoff as a command bench."""

import math
import os
import re
import sys
from pathlib import Path
from string import Template

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from reuref import figures, model, trim
from reuref.model import ModelError
from reuref.spice import Session, SpiceError

BENCHES = Path(__file__).resolve().parent
BLOCK_STEP = 7.5
WHOLE_STEP = 5.0
INPUT = 50e-6
BIAS = 4e-6
NOISE = "dec 100 1k 100meg"
LINE_SUPPLIES = (1.62, 1.98)
LINE_TEMPERATURES = (trim.COLD, model.ROOM, trim.HOT)
RUNNING = 1e-6


def deck(name, **values):
    return Template((BENCHES / f"model_{name}.sp").read_text()).substitute(values)


def positive(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < RUNNING):
        raise ModelError(f"{what} reads {values.min():g} A, so the block is not running")
    return values


def temperature_sweep(session):
    session.analysis(f"dc temp {trim.COLD:g} {trim.HOT:g} {BLOCK_STEP:g}")
    temperatures = session.vector("temp-sweep")
    if abs(temperatures[0] - trim.COLD) > 1e-6 or abs(temperatures[-1] - trim.HOT) > 1e-6:
        raise SpiceError(f"the sweep ran from {temperatures[0]:g} to {temperatures[-1]:g} C")
    return temperatures


def code_sweep(session):
    session.analysis(f"dc vcode 0 {trim.CODES - 1} 1")
    codes = session.vector("v-sweep")
    if len(codes) != trim.CODES or np.any(np.abs(codes - np.arange(trim.CODES)) > 1e-6):
        raise SpiceError(f"the code sweep ran over {codes}")


def at(session, temperature):
    session.command(f"option temp={temperature:g}")
    session.op()
    if len(session.temperatures) != 1 or abs(session.temperatures[0] - temperature) > 1e-4:
        raise SpiceError(f"ngspice ran at {session.temperatures} C, not {temperature:g} C")


def noise_spectrum(session, output, source):
    """Output noise density against frequency; ngspice leaves the spectrum in the plot before the totals."""
    session.analysis(f"noise {output} {source} {NOISE} 1")
    totals = session.plot()
    if not re.fullmatch(r"noise\d+", totals):
        raise SpiceError(f"the noise run left plot {totals}")
    session.command(f"setplot noise{int(totals[5:]) - 1}")
    frequency, density = session.vector("frequency").real, session.vector("onoise_spectrum").real
    session.command(f"setplot {totals}")
    return frequency, density


# Tail mirror

def mirror(header, netlist, folder, temperature):
    found = {}
    with Session(folder / "model_mirror.ngspice.log") as session:
        session.load(deck("mirror", header=header, netlist=netlist, isum=INPUT, ibias=BIAS, hold=model.HOLD))
        tails = [f"vtail{branch}#branch" for branch in range(model.BRANCHES)]

        at(session, model.ROOM)
        found["gain"] = positive([session.value(tail) for tail in tails], "mirror tails") / INPUT
        found["isum"], found["ibias"] = session.value("isum"), session.value("ibias")

        # gain against the tail node voltage
        gains = []
        for hold in (0.5, 1.2):
            for branch in range(model.BRANCHES):
                session.alter(f"vhold{branch}", dc=hold)
            at(session, model.ROOM)
            gains.append(np.mean([session.value(tail) for tail in tails]) / INPUT)
        found["gain_out"] = (gains[1] - gains[0]) / 0.7 / found["gain"].mean()
        for branch in range(model.BRANCHES):
            session.alter(f"vhold{branch}", dc=model.HOLD)

        temperatures = temperature_sweep(session)
        gain = np.mean([positive(session.vector(tail), "mirror tails") for tail in tails], axis=0) / INPUT
        shape = model.fit(temperatures, gain)
        found["gain_tc"] = shape[1:] / shape[0]
        found["fit"] = model.fit_residual_pct(temperatures, gain, shape)

        # gm/I of the main devices from a 1% step of the input
        gate = session.vector("isum")
        session.alter("iin", dc=INPUT * 1.01)
        temperature_sweep(session)
        gm_over_i = math.log(1.01) / (session.vector("isum") - gate)
        found["gm_over_i"] = model.fit(temperatures, gm_over_i)
        session.alter("iin", dc=INPUT)

        # noise at the corner's temperature: transfer of the input, own noise of a tail, and of two tails' difference
        session.command(f"option temp={temperature:g}")
        session.analysis(f"ac {NOISE}")
        found["frequency"] = session.vector("frequency").real
        found["transfer"] = np.abs(session.vector("noise0")) ** 2
        frequency, own = noise_spectrum(session, "v(noise0)", "iin")
        _, difference = noise_spectrum(session, "v(noise0,noise1)", "iin")
        if len(frequency) != len(found["frequency"]) or np.any(np.abs(frequency / found["frequency"] - 1) > 1e-9):
            raise SpiceError("the noise and ac runs of the mirror have different frequencies")
        found["noise_mirror"] = figures.rms_noise(frequency, own) / INPUT * 100
        found["noise_branch"] = figures.rms_noise(frequency, difference / math.sqrt(2)) / INPUT * 100
    return found


# Core, CTAT loop and the sum's shares

def loop(header, netlist, folder, supply, code, temperature, holds):
    found = {}
    readings = {"i_p": "vr1#branch", "v_r1": "nr1", "i_r2": "vr2#branch", "v_r2": "nr2", "v_eb": "xctat.emit",
                "i_sum": "vsum#branch", "i_a": "vshare_a#branch", "i_b": "vshare_b#branch"}
    currents = ("i_p", "i_r2", "i_sum", "i_a", "i_b")
    shares = deck("shares", isum=holds["isum"], ibias=holds["ibias"])

    def read(vector=True):
        values = {name: (session.vector(node) if vector else session.value(node)) for name, node in readings.items()}
        for name in currents:
            positive(values[name], name)
        return values

    with Session(folder / "model_loop.ngspice.log") as session:
        session.load(deck("loop", header=header, netlist=netlist, supply=supply, code=code,
                          isum=holds["isum"], ibias=holds["ibias"], shares=shares))
        at(session, model.ROOM)
        found["room"] = read(vector=False)

        found["temperatures"] = temperature_sweep(session)
        found["sweep"] = read()

        session.command(f"option temp={model.ROOM:g}")
        code_sweep(session)
        found["codes"] = read()
        session.alter("vcode", dc=code)

        # line regulation of the sum from two supplies
        line = []
        for point in LINE_TEMPERATURES:
            session.command(f"option temp={point:g}")
            session.analysis(f"dc vsupply {LINE_SUPPLIES[0]:g} {LINE_SUPPLIES[1]:g} {LINE_SUPPLIES[1] - LINE_SUPPLIES[0]:g}")
            summed = positive(session.vector("vsum#branch"), "sum")
            if len(summed) != 2:
                raise SpiceError(f"the supply sweep gave {len(summed)} points")
            line.append((summed[1] - summed[0]) / summed.mean() / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0]))
        found["line"] = model.fit(LINE_TEMPERATURES, line)

    # Noise with the one sum alone, since the share instances would double the copies' load on the gate lines.
    with Session(folder / "model_loop_noise.ngspice.log") as session:
        session.load(deck("loop", header=header, netlist=netlist, supply=supply, code=code,
                          isum=holds["isum"], ibias=holds["ibias"], shares=""))
        at(session, temperature)
        positive(session.value("vsum#branch"), "sum")
        found["noise"] = noise_spectrum(session, "v(noise_sum)", "vsupply")
    return found


# R1 and R2 DACs and the tap string at NR2

def dacs(header, netlist, folder, supply, code, v_r1, v_r2):
    found = {}

    def read():
        r1 = v_r1 / positive(-session.vector("vr1#branch"), "R1 current")
        r2 = v_r2 / positive(-session.vector("vr2#branch"), "R2 current")
        # the tap string carries about 1.5 uA, under the running check of the DACs
        taps = -session.vector("vtaps#branch")
        if np.any(taps <= 0):
            raise ModelError("no current into the tap string")
        return r1, r2, v_r2 / taps

    with Session(folder / "model_dacs.ngspice.log") as session:
        session.load(deck("dacs", header=header, netlist=netlist, supply=supply, code=code, r1_volts=v_r1, r2_volts=v_r2))
        session.command(f"option temp={model.ROOM:g}")
        code_sweep(session)
        found["r1_code"], found["r2_code"], taps = read()
        found["taps"] = taps.mean()

        session.alter("vcode", dc=code)
        temperatures = temperature_sweep(session)
        r1, r2, taps = read()
        found["temperatures"], found["r1"], found["r2"], found["taps_t"] = temperatures, r1, r2, taps
    return found


def relative_tc(temperatures, values):
    shape = model.fit(temperatures, values)
    return shape[1:] / shape[0], model.fit_residual_pct(temperatures, values, shape)


def parameters(corner, supply, code, temperature, header, netlist, folder):
    held = mirror(header, netlist, folder, temperature)
    core = loop(header, netlist, folder, supply, code, temperature, held)
    room = core["room"]
    resistors = dacs(header, netlist, folder, supply, code, room["v_r1"], room["v_r2"])
    temperatures, sweep, codes = core["temperatures"], core["sweep"], core["codes"]
    if np.any(np.abs(temperatures - resistors["temperatures"]) > 1e-6):
        raise ModelError("the loop and DAC sweeps ran at different temperatures")
    residuals = [held["fit"]]

    n = model.slope_factor(sweep["v_r1"], temperatures)
    n_fit = model.fit(temperatures, n)
    v_eb_fit = model.fit(temperatures, sweep["v_eb"])
    # Each share alone runs its cascode at half the current, which gives its copies more drain
    # voltage, and the two add up to 0.14% over the whole sum. Both are scaled to the whole sum.
    whole = sweep["i_sum"] / (sweep["i_a"] + sweep["i_b"])
    a = whole * sweep["i_a"] / sweep["i_p"]
    b = whole * sweep["i_b"] / (sweep["i_r2"] + sweep["v_r2"] / resistors["taps_t"])
    a_fit, b_fit = model.fit(temperatures, a), model.fit(temperatures, b)
    residuals += [model.fit_residual_pct(temperatures, values, coefficients)
                  for values, coefficients in ((n, n_fit), (sweep["v_eb"], v_eb_fit), (a, a_fit), (b, b_fit))]
    r1_tc, residual_r1 = relative_tc(temperatures, resistors["r1"])
    r2_tc, residual_r2 = relative_tc(temperatures, resistors["r2"])
    taps_tc, residual_taps = relative_tc(temperatures, resistors["taps_t"])
    residuals += [residual_r1, residual_r2, residual_taps]

    # sum's noise through the mirror's transfer, both as densities on one grid
    frequency, density = core["noise"]
    if len(frequency) != len(held["frequency"]) or np.any(np.abs(frequency / held["frequency"] - 1) > 1e-9):
        raise SpiceError("the noise runs of the loop and the mirror have different frequencies")
    noise_sum = figures.rms_noise(frequency, np.sqrt(held["transfer"]) * density) / INPUT * 100

    found = model.Parameters(
        corner=corner, supply=supply, code=code, n=n_fit, n_code=model.slope_factor(codes["v_r1"], model.ROOM),
        v_eb=v_eb_fit, v_eb_code=codes["v_eb"], r1_code=resistors["r1_code"], r1_tc=r1_tc,
        r2_code=resistors["r2_code"], r2_tc=r2_tc, taps=resistors["taps"], taps_tc=taps_tc, a=a_fit, b=b_fit,
        gain=held["gain"], gain_tc=held["gain_tc"], gain_out=held["gain_out"], gm_over_i=held["gm_over_i"],
        line=core["line"], noise_sum_pct=noise_sum, noise_mirror_pct=held["noise_mirror"],
        noise_branch_pct=held["noise_branch"])
    return found, room, max(residuals)


def main():
    fixture = trim.Fixture.from_environment("model")
    supply, temperature = fixture.supply, fixture.temperature
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # code chosen at 27 C and 1.8 V from every code's tails, as the trim bench does
    fixture.set(supply=model.NOMINAL_SUPPLY, temperature=model.ROOM, hold=model.HOLD)
    table = fixture.code_table()
    code = trim.choose_code(lambda trial: table[trial].sum())

    # whole circuit over temperature at the corner's supply, then at the other end of the supply and tail ranges
    fixture.set(code=code, supply=supply, temperature=temperature)
    temperatures, transistors = fixture.sweep_temperature(trim.COLD, trim.HOT, WHOLE_STEP)
    other_supply, other_hold = (1.62, 0.5) if supply >= model.NOMINAL_SUPPLY else (1.98, 1.2)
    fixture.set(supply=other_supply, hold=other_hold)
    other_temperatures, other = fixture.sweep_temperature(trim.COLD, trim.HOT, BLOCK_STEP)
    fixture.close()
    fixture.report_fallbacks()

    found, room, residual = parameters(corner, supply, code, temperature, header, netlist, folder)
    highest, lowest = model.difference_extremes(model.tails(found, temperatures), transistors)
    modelled = [model.tails(found, model.ROOM, model.NOMINAL_SUPPLY, trial, model.HOLD) for trial in range(trim.CODES)]
    code_differences = model.difference_pct(modelled, table)
    supply_differences = model.difference_pct(model.tails(found, other_temperatures, other_supply, code, other_hold), other)

    print(f"code = {code}")
    for pair in zip(highest, lowest):
        for value in pair:
            print(f"error_pct = {value:.6g}")

    # parameters at 27 C, to read at a glance
    a_share, b_share = (model.polynomial(coefficients, model.ROOM) for coefficients in (found.a, found.b))
    print(f"n = {model.polynomial(found.n, model.ROOM):.6g}")
    print(f"a_share = {a_share:.6g}")
    print(f"b_share = {b_share:.6g}")
    print(f"mirror_gain = {found.gain.mean():.6g}")
    print(f"veb_27_mv = {model.polynomial(found.v_eb, model.ROOM) * 1e3:.6g}")
    print(f"veb_slope_mv_per_c = {found.v_eb[1] * 1e3:.6g}")
    print(f"ip_27_ua = {room['i_p'] * 1e6:.6g}")
    print(f"ic_27_ua = {(room['i_r2'] + room['v_r2'] / found.taps) * 1e6:.6g}")
    print(f"r1_27_kohm = {found.r1_code[code] / 1e3:.6g}")
    print(f"r2_27_kohm = {model.parallel(found.r2_code[code], found.taps) / 1e3:.6g}")
    print(f"r_tc1_ppm = {found.r1_tc[0] * 1e6:.6g}")
    print(f"line_pct_per_v = {model.polynomial(found.line, model.ROOM) * 100:.6g}")
    print(f"noise_pct = {math.hypot(found.noise_sum_pct, found.noise_mirror_pct):.6g}")
    print(f"fit_residual_pct = {residual:.3g}")

    # the model against the whole circuit at every code, and at the other supply and tail voltage
    print(f"code_error_pct = {code_differences.max():.4g}")
    print(f"code_error_pct = {code_differences.min():.4g}")
    print(f"supply_error_pct = {supply_differences.max():.4g}")
    print(f"supply_error_pct = {supply_differences.min():.4g}")

    # every parameter, for reuref/model_parameters.csv
    for name, value in model.to_flat(found).items():
        if name != "code":
            print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ModelError, trim.MeasureError, figures.FigureError, OSError, KeyError) as error:
        sys.exit(f"model bench failed: {error}")
