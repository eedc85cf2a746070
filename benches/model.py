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

from reuref import checks, figures, model, trim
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
BALANCE = 1e-4
LEVEL = 1e-3
EMITTER = 0.3
SHIFT = 0.2


def deck(name, **values):
    return Template((BENCHES / f"model_{name}.sp").read_text()).substitute(values)


def _positive_array(values, what):
    values = checks.finite(values, what, ModelError)
    if np.any(values <= 0):
        raise ModelError(f"{what} is not positive")
    return values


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
        found["temperatures"] = temperatures
        found["v_isum"], found["v_ibias"] = session.vector("isum"), session.vector("ibias")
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


# Blocks alone at every block temperature, with bench sources set from the blocks before them

def block_temperatures():
    return np.arange(trim.COLD, trim.HOT + BLOCK_STEP / 2, BLOCK_STEP)


def stepped(session, temperatures, sources, read, settle=None):
    """An operating point at each temperature, each source altered to its value there."""
    rows = []
    for index, temperature in enumerate(temperatures):
        for source, values in sources.items():
            session.alter(source, dc=values[index])
        at(session, temperature)
        if settle:
            settle(index, temperature)
        rows.append(read())
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


def drain_at(session, v_r2):
    """A second operating point with the pass cascode's drain moved onto NR2's voltage."""

    def settle(index, temperature):
        session.alter("vshift", dc=session.value("cbias") - v_r2[index])
        at(session, temperature)
        if abs(session.value("drain") - v_r2[index]) > LEVEL:
            raise ModelError(f"the pass cascode's drain sits {session.value('drain') - v_r2[index]:.3g} V off NR2's voltage")

    return settle


def core(header, netlist, folder, supply, code):
    """reuref_ptat with its start-up and the R1 DAC: I_P, V(NR1) and PCAS over temperature and code."""
    found = {}

    def read(vector=True):
        take = session.vector if vector else session.value
        return {"i_p": positive(take("vr1#branch"), "I_P"), "v_r1": take("nr1"), "pcas": take("pcas")}

    with Session(folder / "model_core.ngspice.log") as session:
        session.load(deck("core", header=header, netlist=netlist, supply=supply, code=code))
        found["temperatures"] = temperature_sweep(session)
        found["sweep"] = read()
        session.command(f"option temp={model.ROOM:g}")
        code_sweep(session)
        found["codes"] = read()
    return found


def ctat(header, netlist, folder, supply, temperatures, bias, codes):
    """reuref_ctat with its pass units off: V_EB at its own feed, the emitter-side tap and the R-side tap string."""
    path = BENCHES / "model_bias.sp"

    def read():
        v_r2 = session.value("nr2")
        taps = -session.value("vtaps#branch")
        if v_r2 < EMITTER:
            raise ModelError(f"the pnp's emitter sits at {v_r2:.3g} V, so its feed is not running")
        if taps <= 0:
            raise ModelError("no current into the tap string")
        return {"v_eb": session.value("xctat.emit"), "tape": session.value("tape"),
                "tap_ratio": session.value("tapr") / v_r2, "taps": v_r2 / taps}

    with Session(folder / "model_ctat.ngspice.log") as session:
        session.load(deck("ctat", header=header, netlist=netlist, bias=path, supply=supply, ip=bias["i_p"][0],
                          pcas=bias["pcas"][0]))
        sweep = stepped(session, temperatures, {"ipbias": bias["i_p"], "vpcas": bias["pcas"]}, read)
        at_codes = stepped(session, [model.ROOM] * trim.CODES, {"ipbias": codes["i_p"], "vpcas": codes["pcas"]}, read)
    return sweep, at_codes


def dacs(header, netlist, folder, supply, code, temperatures, held, held_codes):
    """reuref_trim alone, NR1 and NR2 held at the core's and the pnp's voltages."""

    def read():
        return {"r1": session.value("nr1") / positive(-session.value("vr1#branch"), "R1 current"),
                "r2": session.value("nr2") / positive(-session.value("vr2#branch"), "R2 current")}

    with Session(folder / "model_dacs.ngspice.log") as session:
        session.load(deck("dacs", header=header, netlist=netlist, supply=supply, code=code,
                          r1_volts=held["v_r1"][0], r2_volts=held["v_r2"][0]))
        sweep = stepped(session, temperatures, {"vr1": held["v_r1"], "vr2": held["v_r2"]}, read)
        at_codes = stepped(session, [model.ROOM] * trim.CODES,
                           {"vcode": np.arange(trim.CODES), "vr1": held_codes["v_r1"], "vr2": held_codes["v_r2"]}, read)
    return sweep, at_codes


def amplifier(header, netlist, folder, supply, temperatures, bias):
    """reuref_amp alone: the input difference that puts its output on the CBIAS of the pass current."""
    path = BENCHES / "model_bias.sp"

    def read():
        if abs(session.value("out") - session.value("cbias")) > BALANCE:
            raise ModelError(f"the amplifier's output sits {session.value('out') - session.value('cbias'):.3g} V "
                             f"from CBIAS, so it is not in its linear range")
        return {"offset": session.value("inp") - session.value("inn")}

    with Session(folder / "model_amp.ngspice.log") as session:
        session.load(deck("amp", header=header, netlist=netlist, bias=path, supply=supply, ip=bias["i_p"][0],
                          pcas=bias["pcas"][0], ipass=bias["i_pass"][0], shift=SHIFT, tape=bias["tape"][0]))
        sources = {"ipbias": bias["i_p"], "vpcas": bias["pcas"], "icbias": bias["i_pass"], "vinn": bias["tape"]}
        return stepped(session, temperatures, sources, read, drain_at(session, bias["v_r2"]))["offset"]


def shares(header, netlist, folder, supply, temperatures, bias):
    """reuref_sum alone: the whole sum, and each share with its copies at the whole sum's drain voltage."""
    path = BENCHES / "model_bias.sp"

    def read():
        for share in ("xptatshare", "xctatshare"):
            if abs(session.value(f"{share}.copy") - session.value("xsum.copy")) > BALANCE:
                raise ModelError(f"the copies of {share} sit off the whole sum's drain voltage")
        return {"whole": positive(session.value("vsum#branch"), "sum"),
                "a": positive(session.value("vshare_a#branch"), "PTAT share"),
                "b": positive(session.value("vshare_b#branch"), "CTAT share")}

    with Session(folder / "model_sum.ngspice.log") as session:
        session.load(deck("sum", header=header, netlist=netlist, bias=path, supply=supply, ip=bias["i_p"][0],
                          pcas=bias["pcas"][0], ipass=bias["i_pass"][0], shift=SHIFT, isum=bias["isum"][0],
                          ibias=bias["ibias"][0]))
        sources = {"ipbias": bias["i_p"], "vpcas": bias["pcas"], "icbias": bias["i_pass"]}
        sources.update({name: bias["isum"] for name in ("vsum", "vshare_a", "vshare_b")})
        sources.update({name: bias["ibias"] for name in ("vbias", "vbias_a", "vbias_b")})
        return stepped(session, temperatures, sources, read, drain_at(session, bias["v_r2"]))


def share_ratios(summed, i_p, i_pass):
    """a and b from the two share instances, and how far they add up beyond the whole sum."""
    currents = [_positive_array(values, name) for name, values in
                (("whole sum", summed["whole"]), ("PTAT share", summed["a"]), ("CTAT share", summed["b"]),
                 ("I_P", i_p), ("pass current", i_pass))]
    if len({values.shape for values in currents}) != 1:
        raise ModelError("the shares, I_P and the pass current are not read at the same temperatures")
    whole, share_a, share_b, i_p, i_pass = currents
    return share_a / i_p, share_b / i_pass, (share_a + share_b) / whole - 1


# Closed loop, for what only the loop sets: the line regulation (the loop corrects ncasn's
# 9 mV/V) and the sum's noise

def loop(header, netlist, folder, supply, code, temperature, holds):
    found = {}
    with Session(folder / "model_loop.ngspice.log") as session:
        session.load(deck("loop", header=header, netlist=netlist, supply=supply, code=code,
                          isum=holds["isum"], ibias=holds["ibias"]))
        line = []
        for point in LINE_TEMPERATURES:
            session.command(f"option temp={point:g}")
            session.analysis(f"dc vsupply {LINE_SUPPLIES[0]:g} {LINE_SUPPLIES[1]:g} {LINE_SUPPLIES[1] - LINE_SUPPLIES[0]:g}")
            summed = positive(session.vector("vsum#branch"), "sum")
            if len(summed) != 2:
                raise SpiceError(f"the supply sweep gave {len(summed)} points")
            line.append((summed[1] - summed[0]) / summed.mean() / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0]))
        found["line"] = model.fit(LINE_TEMPERATURES, line)

        session.alter("vsupply", dc=supply)
        at(session, temperature)
        positive(session.value("vsum#branch"), "sum")
        found["noise"] = noise_spectrum(session, "v(noise_sum)", "vsupply")
    return found


def relative_tc(temperatures, values):
    shape = model.fit(temperatures, values)
    return shape[1:] / shape[0], model.fit_residual_pct(temperatures, values, shape)


def parameters(corner, supply, code, temperature, header, netlist, folder):
    temperatures = block_temperatures()
    held = mirror(header, netlist, folder, temperature)
    if np.any(np.abs(held["temperatures"] - temperatures) > 1e-6):
        raise ModelError("the mirror ran at other temperatures than the blocks")
    residuals = [held["fit"]]

    # core, then the pnp at the core's current, then the DACs at both their voltages
    found_core = core(header, netlist, folder, supply, code)
    if np.any(np.abs(found_core["temperatures"] - temperatures) > 1e-6):
        raise ModelError("the core ran at other temperatures than the blocks")
    sweep, codes = found_core["sweep"], found_core["codes"]
    pnp, pnp_codes = ctat(header, netlist, folder, supply, temperatures, sweep, codes)
    resistors, resistor_codes = dacs(header, netlist, folder, supply, code, temperatures,
                                     {"v_r1": sweep["v_r1"], "v_r2": pnp["v_eb"]},
                                     {"v_r1": codes["v_r1"], "v_r2": pnp_codes["v_eb"]})

    # the amplifier at the pass current without its offset, then the sum at the pass current with it
    r2_taps = model.parallel(resistors["r2"], pnp["taps"])
    bias = {"i_p": sweep["i_p"], "pcas": sweep["pcas"], "tape": pnp["tape"], "v_r2": pnp["v_eb"],
            "i_pass": pnp["v_eb"] / r2_taps}
    offset = amplifier(header, netlist, folder, supply, temperatures, bias) / pnp["tap_ratio"]
    bias.update(v_r2=pnp["v_eb"] + offset, isum=held["v_isum"], ibias=held["v_ibias"])
    bias["i_pass"] = bias["v_r2"] / r2_taps
    summed = shares(header, netlist, folder, supply, temperatures, bias)
    a, b, closure = share_ratios(summed, sweep["i_p"], bias["i_pass"])

    core_loop = loop(header, netlist, folder, supply, code, temperature, held)

    n = model.slope_factor(sweep["v_r1"], temperatures)
    # n bends too much for a quadratic, which left 0.05% at either end
    fits = {name: model.fit(temperatures, values) for name, values in
            (("v_eb", pnp["v_eb"]), ("offset", offset), ("a", a), ("b", b))}
    fits["n"] = model.fit(temperatures, n, order=3)
    residuals += [model.fit_residual_pct(temperatures, values, fits[name])
                  for name, values in (("n", n), ("v_eb", pnp["v_eb"]), ("a", a), ("b", b))]
    r1_tc, residual_r1 = relative_tc(temperatures, resistors["r1"])
    r2_tc, residual_r2 = relative_tc(temperatures, resistors["r2"])
    taps_fit = model.fit(temperatures, pnp["taps"])
    residuals += [residual_r1, residual_r2, model.fit_residual_pct(temperatures, pnp["taps"], taps_fit)]

    # sum's noise through the mirror's transfer, both as densities on one grid
    frequency, density = core_loop["noise"]
    if len(frequency) != len(held["frequency"]) or np.any(np.abs(frequency / held["frequency"] - 1) > 1e-9):
        raise SpiceError("the noise runs of the loop and the mirror have different frequencies")
    noise_sum = figures.rms_noise(frequency, np.sqrt(held["transfer"]) * density) / INPUT * 100

    found = model.Parameters(
        corner=corner, supply=supply, code=code, n=fits["n"], n_code=model.slope_factor(codes["v_r1"], model.ROOM),
        v_eb=fits["v_eb"], v_eb_code=pnp_codes["v_eb"], offset=fits["offset"], r1_code=resistor_codes["r1"],
        r1_tc=r1_tc, r2_code=resistor_codes["r2"], r2_tc=r2_tc, taps=taps_fit[0], taps_tc=taps_fit[1:] / taps_fit[0],
        a=fits["a"], b=fits["b"], gain=held["gain"], gain_tc=held["gain_tc"], gain_out=held["gain_out"],
        gm_over_i=held["gm_over_i"], line=core_loop["line"], noise_sum_pct=noise_sum,
        noise_mirror_pct=held["noise_mirror"], noise_branch_pct=held["noise_branch"])
    readings = {"i_p": codes["i_p"][code], "closure_pct": np.max(np.abs(closure)) * 100}
    return found, readings, max(residuals)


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
    fixture.check_fallbacks()

    found, readings, residual = parameters(corner, supply, code, temperature, header, netlist, folder)
    predicted = model.tails(found, temperatures)
    highest, lowest = model.difference_extremes(predicted, transistors)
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
    print(f"ip_27_ua = {readings['i_p'] * 1e6:.6g}")
    print(f"ic_27_ua = {model.core_currents(found, model.ROOM)[1] * 1e6:.6g}")
    print(f"offset_27_uv = {model.polynomial(found.offset, model.ROOM) * 1e6:.6g}")
    print(f"r1_27_kohm = {found.r1_code[code] / 1e3:.6g}")
    print(f"r2_27_kohm = {model.parallel(found.r2_code[code], found.taps) / 1e3:.6g}")
    print(f"r_tc1_ppm = {found.r1_tc[0] * 1e6:.6g}")
    print(f"line_pct_per_v = {model.polynomial(found.line, model.ROOM) * 100:.6g}")
    print(f"noise_pct = {math.hypot(found.noise_sum_pct, found.noise_mirror_pct):.6g}")
    print(f"fit_residual_pct = {residual:.3g}")
    print(f"share_closure_pct = {readings['closure_pct']:.3g}")

    # box drift of the worst tail, the model's and the transistors' from the same sweep
    print(f"model_drift_ppm = {model.worst_drift_ppm(temperatures, predicted):.4g}")
    print(f"transistor_drift_ppm = {model.worst_drift_ppm(temperatures, transistors):.4g}")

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
