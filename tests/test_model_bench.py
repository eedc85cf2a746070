import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from reuref.model import ModelError
from reuref.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class FakeSession:
    """Stands in for an ngspice session: records alters, and answers values from a rule of the sources."""

    def __init__(self, answer, shifted=0.0):
        self.sources = {}
        self.log = []
        self.temperature = None
        self.temperatures = []
        self.answer = answer
        self.shifted = shifted

    def alter(self, device, **values):
        self.sources.update({device: value for value in values.values()})
        self.log.append(("alter", device, values["dc"]))

    def command(self, text):
        found = re.fullmatch(r"option temp=(\S+)", text)
        if found:
            self.temperature = float(found[1])

    def op(self):
        self.temperatures = [self.temperature + self.shifted]
        self.log.append(("op", self.temperature))

    def value(self, name):
        return self.answer(name, self.sources, self.temperature)


# Operating points at each temperature

def test_stepped_alters_every_source_before_its_point():
    session = FakeSession(lambda name, sources, temperature: sources["ipbias"] * 2 + temperature)
    found = bench.stepped(session, [-20.0, 85.0], {"ipbias": [1.0, 3.0], "vpcas": [0.6, 0.7]},
                          lambda: {"read": session.value("x")})
    assert found["read"] == pytest.approx([-18.0, 91.0])
    assert session.log == [("alter", "ipbias", 1.0), ("alter", "vpcas", 0.6), ("op", -20.0),
                           ("alter", "ipbias", 3.0), ("alter", "vpcas", 0.7), ("op", 85.0)]


def test_stepped_fails_at_another_temperature():
    session = FakeSession(lambda *_: 1.0, shifted=1.0)
    with pytest.raises(SpiceError):
        bench.stepped(session, [27.0], {}, lambda: {"read": session.value("x")})


# Pass cascode's drain onto NR2's voltage

def cascode(name, sources, temperature):
    # CBIAS 0.95 V, the drain a shift below it
    return {"cbias": 0.95, "drain": 0.95 - sources.get("vshift", 0.2)}[name]


def test_drain_moves_onto_nr2():
    session = FakeSession(cascode)
    session.command("option temp=27")
    session.op()
    bench.drain_at(session, [0.73])(0, 27.0)
    assert session.sources["vshift"] == pytest.approx(0.22)
    assert session.log[-1] == ("op", 27.0)


def test_drain_off_nr2_fails():
    session = FakeSession(lambda name, sources, temperature: {"cbias": 0.95, "drain": 0.70}[name])
    session.command("option temp=27")
    with pytest.raises(ModelError):
        bench.drain_at(session, [0.73])(0, 27.0)


# Shares

def test_share_ratios_known_answer():
    summed = {"whole": [50e-6, 51e-6], "a": [24e-6, 24.5e-6], "b": [26.01e-6, 26.5e-6]}
    a, b, closure = bench.share_ratios(summed, [10e-6, 9.8e-6], [23e-6, 25e-6])
    assert a == pytest.approx([2.4, 2.5])
    assert b == pytest.approx([26.01 / 23, 1.06])
    assert closure == pytest.approx([2e-4, 0.0], abs=1e-12)


@pytest.mark.parametrize("summed, i_p, i_pass", [
    ({"whole": [50e-6], "a": [24e-6], "b": [26e-6]}, [0.0], [23e-6]),
    ({"whole": [50e-6], "a": [np.nan], "b": [26e-6]}, [10e-6], [23e-6]),
    ({"whole": [50e-6, 50e-6], "a": [24e-6], "b": [26e-6]}, [10e-6], [23e-6]),
    ({"whole": [50e-6], "a": ["garbled"], "b": [26e-6]}, [10e-6], [23e-6]),
    ({"whole": [], "a": [], "b": []}, [], []),
])
def test_share_ratios_refuse_bad_input(summed, i_p, i_pass):
    with pytest.raises(ModelError):
        bench.share_ratios(summed, i_p, i_pass)


def test_share_ratios_need_every_reading():
    with pytest.raises(KeyError):
        bench.share_ratios({"whole": [50e-6], "a": [24e-6]}, [10e-6], [23e-6])
