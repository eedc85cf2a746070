import math

import numpy as np
import pytest

from reuref import admittance
from reuref.figures import FigureError

FREQUENCY = 10 ** np.arange(5, 10.05, 0.1)


def pin(capacitance, conductance=1e-7, drive=0.98 + 0.05j):
    """Current into a pin of conductance G and capacitance C, and the pin's voltage."""
    omega = 2 * math.pi * FREQUENCY
    voltage = np.full(FREQUENCY.shape, drive)
    return (conductance + 1j * omega * capacitance) * voltage, voltage


def test_capacitance_known_answer():
    current, voltage = pin(52e-15)
    values = admittance.admittance(current, voltage)
    assert admittance.capacitance(FREQUENCY, values) == pytest.approx(52e-15, rel=1e-9)
    assert admittance.capacitance(FREQUENCY, values, at=1e6) == pytest.approx(52e-15, rel=1e-9)


def test_capacitance_keeps_its_sign_and_order():
    current, voltage = pin(52e-15)
    # a current read out of the pin, or the ratio turned over, must not pass for the same capacitor
    assert admittance.capacitance(FREQUENCY, admittance.admittance(-current, voltage)) == pytest.approx(-52e-15, rel=1e-9)
    swapped = admittance.capacitance(FREQUENCY, admittance.admittance(voltage, current))
    assert abs(swapped - 52e-15) > 1e-15


def test_capacitance_needs_its_frequency():
    current, voltage = pin(52e-15)
    values = admittance.admittance(current, voltage)
    with pytest.raises(FigureError, match="0 points"):
        admittance.capacitance(FREQUENCY[:-11], values[:-11])
    with pytest.raises(FigureError, match="frequencies"):
        admittance.capacitance(FREQUENCY[:-1], values)


@pytest.mark.parametrize("current, voltage", [([1j, 2j], [1.0]), ([], []), ([1j], [0.0]), ([np.nan], [1.0])])
def test_admittance_refuses_bad_runs(current, voltage):
    with pytest.raises(FigureError):
        admittance.admittance(current, voltage)
