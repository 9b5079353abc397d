"""Tests of the duty reader."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from duty import duty  # noqa: E402

PERIOD = 200e-12
EDGE = 10e-12


def square(high, periods=24, step=1e-12, vdd=0.7):
    """A PWL square of the given high share, 10 ps linear edges, sampled every step."""
    pts_t, pts_v = [0.0], [0.0]
    for k in range(periods):
        t0 = 50e-12 + k * PERIOD
        for te, lv in ((t0, vdd), (t0 + high * PERIOD, 0.0)):
            pts_t += [te - EDGE / 2, te + EDGE / 2]
            pts_v += [vdd - lv, lv]
    t = np.arange(0.0, pts_t[-1] + 20e-12, step)
    return t, np.interp(t, pts_t, pts_v)


def test_forty_percent():
    t, v = square(0.4)
    assert duty(t, v, 0.35, 0.0, 20) == pytest.approx(40.0, abs=0.01)


def test_edges_swapped():
    t, v = square(0.4)
    assert duty(t, 0.7 - v, 0.35, 0.0, 20) == pytest.approx(60.0, abs=0.01)


def test_no_crossings():
    t = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        duty(t, np.full_like(t, 0.7), 0.35, 0.0, 20)


def test_one_edge():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = np.where(t > 1e-9, 0.7, 0.0)
    with pytest.raises(ValueError):
        duty(t, v, 0.35, 0.0, 20)


def test_too_few_periods():
    t, v = square(0.4, periods=15)
    with pytest.raises(ValueError):
        duty(t, v, 0.35, 0.0, 20)


def test_missing_edge():
    t, v = square(0.5)
    v[(t > 2.0e-9) & (t < 2.2e-9)] = 0.0     # one whole pulse dropped
    with pytest.raises(ValueError):
        duty(t, v, 0.35, 0.0, 20)
