"""Output admittance of a tail, from an AC run that drives its pin's node."""

import math

import numpy as np

from reuref.figures import FigureError

CAPACITANCE_AT = 1e9


def admittance(current, voltage):
    """Y = I / V, with I the current into the pin and V the pin's voltage, both complex."""
    current, voltage = np.asarray(current, dtype=complex), np.asarray(voltage, dtype=complex)
    if current.shape != voltage.shape or current.size == 0:
        raise FigureError(f"{current.size} currents and {voltage.size} voltages")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise FigureError("nan or inf in the AC run")
    if np.any(np.abs(voltage) == 0):
        raise FigureError("the pin does not move, so the run has no drive")
    return current / voltage


def capacitance(frequency, values, at=CAPACITANCE_AT):
    """Im(Y) / (2 pi f) at a frequency that the sweep holds, in F."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape:
        raise FigureError(f"{frequency.size} frequencies for {values.size} admittances")
    found = np.flatnonzero(np.abs(frequency / at - 1) < 1e-6)
    if len(found) != 1:
        raise FigureError(f"the sweep holds {len(found)} points at {at:g} Hz, not one")
    return float(values[found[0]].imag / (2 * math.pi * at))
