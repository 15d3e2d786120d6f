"""Integral and differential nonlinearity of a buffered code ramp."""
import numpy as np


def inl_dnl(codes, values):
    """Worst |INL| and |DNL| in LSB, against the end-point line of the ramp.

    codes must run 0, 1, 2, ... without a gap; values are the settled outputs, in
    either direction. One LSB is the end-point span over the number of steps.
    """
    inl, dnl, lsb = inl_dnl_curves(codes, values)
    return float(np.abs(inl).max()), float(np.abs(dnl).max()), float(abs(lsb))


def inl_dnl_curves(codes, values):
    """INL of every code and DNL of every step in LSB, with the signed LSB in volts."""
    codes = np.asarray(codes)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise ValueError("codes and values must be two lists of one length")
    if codes.size < 3:
        raise ValueError(f"a ramp of {codes.size} codes is too short")
    if not np.array_equal(codes, np.arange(codes.size)):
        raise ValueError("the codes do not run 0, 1, 2, ... without a gap")
    if not np.all(np.isfinite(values)):
        raise ValueError("a settled value is not a number")
    steps = codes.size - 1
    lsb = (values[-1] - values[0]) / steps
    if lsb == 0:
        raise ValueError("the ramp does not move")
    line = values[0] + lsb * codes
    inl = (values - line) / lsb
    dnl = np.diff(values) / lsb - 1.0
    return inl, dnl, lsb
