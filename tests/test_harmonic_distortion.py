import sys
from pathlib import Path

import numpy as np
import pytest

from test_thd import tone, uneven_time

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
from thd import harmonic_distortion  # noqa: E402

FREQ = 1e3
HARMONICS = 10


def record(stop=2.3e-3, points=60000, harmonics=None, amplitude=0.5):
    time = uneven_time(stop, points)
    return time, tone(time, FREQ, amplitude, harmonics or {}, offset=0.9)


# KNOWN ANSWERS

@pytest.mark.parametrize("harmonics, thd_db", [
    ({2: (1e-4, 0.4)}, -80.0),
    ({3: (3e-4, 1.3)}, 20 * np.log10(3e-4)),
    ({2: (1e-4, 0.4), 3: (3e-4, 1.3)}, -70.0),
])
def test_second_and_third_harmonic(harmonics, thd_db):
    thd, fundamental = harmonic_distortion(*record(harmonics=harmonics), FREQ, HARMONICS)
    assert thd == pytest.approx(thd_db, abs=0.01)
    assert fundamental == pytest.approx(0.5, rel=1e-4)


def test_exactly_one_period():
    time, out = record(stop=1e-3, points=30000, harmonics={2: (1e-3, 0.0)})
    thd, fundamental = harmonic_distortion(time, out, FREQ, HARMONICS)
    assert thd == pytest.approx(-60.0, abs=0.01)
    assert fundamental == pytest.approx(0.5, rel=1e-4)


# BAD INPUTS

def test_short_record_fails():
    with pytest.raises(ValueError, match="less than one period"):
        harmonic_distortion(*record(stop=0.99e-3), FREQ, HARMONICS)


def test_too_few_points_fails():
    # 199 points in the last period, one short of 20 per harmonic
    time = np.linspace(0, 2e-3, 397)
    out = tone(time, FREQ, 0.5, {2: (1e-3, 0.0)})
    with pytest.raises(ValueError, match="fewer than the 200 needed"):
        harmonic_distortion(time, out, FREQ, HARMONICS)


@pytest.mark.parametrize("amplitude", [0.0, 1e-10])
def test_zero_fundamental_fails(amplitude):
    time, out = record(amplitude=amplitude)
    with pytest.raises(ValueError, match="fundamental"):
        harmonic_distortion(time, out, FREQ, HARMONICS)


def test_harmonic_without_fundamental_fails():
    time = uneven_time(2.3e-3, 60000)
    out = 0.9 + 0.1 * np.sin(4 * np.pi * FREQ * time)
    with pytest.raises(ValueError, match="fundamental"):
        harmonic_distortion(time, out, FREQ, HARMONICS)


def test_nan_output_fails():
    time, out = record(harmonics={2: (1e-4, 0.0)})
    out[-100] = np.nan
    with pytest.raises(ValueError):
        harmonic_distortion(time, out, FREQ, HARMONICS)


def test_rows_out_of_order_fail():
    time, out = record(harmonics={2: (1e-4, 0.0)})
    rows = slice(-20000, -19000)
    time[rows], out[rows] = time[rows][::-1].copy(), out[rows][::-1].copy()
    with pytest.raises(ValueError):
        harmonic_distortion(time, out, FREQ, HARMONICS)
