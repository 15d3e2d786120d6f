import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
from linearity import inl_dnl  # noqa: E402

CODES = 1024
LSB = 1.0 / 1023
BOTTOM = 0.4


def ramp(steps, lsb=LSB, descending=False):
    # Settled outputs from step widths in LSB, rising or falling with the code
    values = BOTTOM + lsb * np.concatenate(([0.0], np.cumsum(steps)))
    return (1.8 - values) if descending else values


def check(values, inl, dnl, lsb=LSB):
    result = inl_dnl(np.arange(len(values)), values)
    assert result[0] == pytest.approx(inl, abs=1e-6)
    assert result[1] == pytest.approx(dnl, abs=1e-6)
    assert result[2] == pytest.approx(lsb, rel=1e-9)


# KNOWN ANSWERS

@pytest.mark.parametrize("descending", [False, True])
def test_exact_ramp(descending):
    check(ramp(np.ones(CODES - 1), descending=descending), 0.0, 0.0)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_bow(descending, sign):
    # A parabola through both end points, 0.75 LSB at its peak between codes 511 and 512
    code = np.arange(CODES)
    bow = sign * 0.75 * code * (CODES - 1 - code) / (511 * 512)
    steps = 1.0 + np.diff(bow)
    check(ramp(steps, descending=descending), 0.75, 0.75 * 1022 / (511 * 512))


@pytest.mark.parametrize("descending", [False, True])
def test_one_wide_step(descending):
    # Code 700 is 1.5 LSB wide, so the end-point LSB grows to 1023.5 / 1023 of the step
    steps = np.ones(CODES - 1)
    steps[699] = 1.5
    check(ramp(steps, descending=descending), 349.5 / 1023.5, 1.5 * 1023 / 1023.5 - 1,
          lsb=LSB * 1023.5 / 1023)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("steps, inl, dnl", [
    ((1.3, 1.3, 0.8, 0.8, 0.8), 0.6, 0.3),
    ((0.8, 0.8, 0.8, 1.3, 1.3), 0.6, 0.3),
    ((1.0, 0.5, 1.2, 1.1, 1.2), 0.5, 0.5),
    ((1.2, 1.1, 1.2, 0.5, 1.0), 0.5, 0.5),
    ((0.7, 0.7, 1.2, 1.2, 1.2), 0.6, 0.3),
    ((1.2, 1.2, 1.2, 0.7, 0.7), 0.6, 0.3),
])
def test_worst_code_in_either_place(steps, inl, dnl, descending):
    check(ramp(steps, lsb=1.7e-3, descending=descending), inl, dnl, lsb=1.7e-3)


# BAD INPUTS

@pytest.mark.parametrize("codes, values, message", [
    ([0, 1, 2, 4, 5], [0.4, 0.5, 0.6, 0.7, 0.8], "gap"),
    ([1, 2, 3, 4, 5], [0.4, 0.5, 0.6, 0.7, 0.8], "gap"),
    ([4, 3, 2, 1, 0], [0.4, 0.5, 0.6, 0.7, 0.8], "gap"),
    ([0, 1, 2, 3, 4], [0.4, 0.5, np.nan, 0.7, 0.8], "not a number"),
    ([0, 1, 2, 3, 4], [0.4, 0.5, 0.6, 0.7, np.inf], "not a number"),
    ([0, 1], [0.4, 0.5], "too short"),
    ([], [], "too short"),
    ([0, 1, 2, 3, 4], [0.9, 0.9, 0.9, 0.9, 0.9], "does not move"),
    ([0, 1, 2, 3, 4], [0.9, 1.0, 1.1, 1.0, 0.9], "does not move"),
    ([0, 1, 2, 3, 4], [0.4, 0.5, 0.6, 0.7], "one length"),
    ([0, 1, 2, 3], [0.4, 0.5, 0.6, 0.7, 0.8], "one length"),
    ([[0, 1, 2], [3, 4, 5]], [[0.4, 0.5, 0.6], [0.7, 0.8, 0.9]], "one length"),
])
def test_bad_ramp_fails(codes, values, message):
    with pytest.raises(ValueError, match=message):
        inl_dnl(codes, values)
