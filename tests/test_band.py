"""Band change bench: its measures on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import band  # noqa: E402

VDD = 0.7
STEP = 1e-12


def square(edges, t_end, rise=10e-12, start_high=False):
    """Trapezoid between 0 and VDD toggling at the given times (each edge `rise` long)."""
    t = np.arange(0, t_end, STEP)
    v = np.full_like(t, VDD if start_high else 0.0)
    level = start_high
    for te in edges:
        ramp = np.clip((t - te) / rise, 0, 1)
        v = np.where(t >= te, (1 - ramp) * v + ramp * (0.0 if level else VDD), v)
        level = not level
    return t, v


def clock(period, n, t0=50e-12):
    return [t0 + k * period / 2 for k in range(2 * n)]


def test_clean_clock_has_no_errors():
    p = 200e-12
    t, v = square(clock(p, 20), 20 * p + 100e-12)
    rises, falls, runts = band.swings(t, v, VDD)
    assert runts == 0
    assert len(rises) == 20 and len(falls) == 20
    errors, expected, found = band.edge_errors(rises, p)
    assert errors == 0 and expected == found == 20


def test_runt_is_counted():
    p = 200e-12
    t, v = square(clock(p, 10), 10 * p + 100e-12)
    # a dip from high to 40 % of vdd, 20 ps wide, in a high half period
    hole = (t > 70e-12) & (t < 90e-12)
    v = np.where(hole, 0.4 * VDD, v)
    _, _, runts = band.swings(t, v, VDD)
    assert runts == 1
    # a bump from low to 60 % in a low half period
    t, v = square(clock(p, 10), 10 * p + 100e-12)
    bump = (t > 170e-12) & (t < 185e-12)
    v = np.where(bump, 0.6 * VDD, v)
    _, _, runts = band.swings(t, v, VDD)
    assert runts == 1


def test_missed_and_extra_edges():
    p = 200e-12
    e = clock(p, 12)
    missed = e[:8] + e[10:]                   # one whole period lost: an interval of two periods
    t, v = square(missed, 12 * p + 100e-12)
    rises, _, _ = band.swings(t, v, VDD)
    errors, expected, found = band.edge_errors(rises, p)
    assert errors == 1 and expected == found + 1
    extra = sorted(e + [e[5] + 30e-12, e[5] + 60e-12])   # a second whole pulse inside one period
    t, v = square(extra, 12 * p + 100e-12)
    rises, _, runts = band.swings(t, v, VDD)
    errors, _, _ = band.edge_errors(rises, p)
    assert runts == 0 and errors >= 1


def test_period_deviation_in_lsb():
    lsb = 0.05e-12
    p_fast, p_slow = 190e-12, 200e-12
    edges = np.cumsum([100e-12] * 10 + [96e-12, 95e-12 - 2 * lsb] + [95e-12] * 10)
    dev, per = band.period_dev(edges, p_fast, p_slow, lsb)
    assert dev == pytest.approx(2.0, abs=1e-6)
    inside = np.cumsum([100e-12] * 10 + [97e-12] * 2 + [95e-12] * 10)
    assert band.period_dev(inside, p_fast, p_slow, lsb)[0] == pytest.approx(0.0, abs=1e-6)
    # the bounds swapped (the faster band's period as the slow one): every period is outside
    assert band.period_dev(inside, p_slow, p_fast, lsb)[0] > 50


def test_phases_and_gap():
    p = 200e-12
    rises = np.arange(0, 40) * p
    changes = [k * p + (k % 16) / 16 * p + 1e-15 for k in range(1, 17)]
    ph = band.step_phases(rises, changes, [p] * 16)
    assert np.allclose(np.sort(ph), np.arange(16) / 16, atol=1e-3)
    assert band.largest_gap(ph) == pytest.approx(1 / 16, abs=1e-3)
    assert band.largest_gap([0.1, 0.12, 0.15]) > 0.9
    with pytest.raises(RuntimeError):
        band.step_phases(rises[5:], [p], [p])     # no edge before the change


def test_plan_steps_both_ways():
    p = lambda c, f: 400e-12 - 7e-12 * c
    w, marks = band.plan([7, 31], p)
    for (i0, i1, i2), a in zip(marks, (7, 31)):
        tog = w[i1:i2]
        assert len(tog) == 2 * band.PHASES
        assert sum(x[0] == a + 1 for x in tog) == band.PHASES and sum(x[0] == a for x in tog) == band.PHASES
        assert all(x[1] == band.F_CODE for x in tog)
    assert w[marks[1][0]][6]             # the second pair starts from a park and restart
    assert all(b[3] == a[4] for a, b in zip(w, w[1:]))


def test_plan_changes_c_alone_and_holds_a_period():
    p = lambda c, f: 400e-12 - 7e-12 * c + 13e-12 * (255 - f) / 255
    w, marks = band.plan([7, 31], p)
    for (i0, i1, i2), a in zip(marks, (7, 31)):
        # every step of c (steady reads and toggles) keeps f
        for x, y in zip(w[i0:i2], w[i0 + 1:i2]):
            assert x[0] == y[0] or x[1] == y[1]
        steady = [x[:2] for x in w[i0 + 1:i1]]
        assert sorted(steady) == sorted((c, f) for c in (a, a + 1) for f in (0, band.F_CODE, 255))
        # each code held a period and 1/32; up steps 1/16 of a period apart in phase
        tog = w[i1:i2]
        holds = [(x[4] - x[3]) / p(x[0], x[1]) for x in tog]
        assert np.allclose(holds, 1 + 1 / 32)
        up = [x[3] for x in tog if x[0] == a + 1]
        advance = np.diff(up) / (0.5 * (p(a, 128) + p(a + 1, 128)))
        assert np.allclose(advance % 1, 1 / 16, atol=0.002)


def test_truncated_or_empty_input_fails():
    p = lambda c, f: 400e-12 - 7e-12 * c
    w, marks = band.plan([7], p)
    t = np.arange(0, w[-1][4] / 2, STEP)
    vec = {"time": t, "v(out)": np.zeros_like(t)}
    with pytest.raises(RuntimeError):
        band.analyse(vec, w, marks, [7], VDD)
    t = np.arange(0, w[-1][4], STEP)
    vec = {"time": t, "v(out)": np.zeros_like(t)}          # a ring that never ran
    with pytest.raises(RuntimeError):
        band.analyse(vec, w, marks, [7], VDD)
    with pytest.raises(RuntimeError):
        band.period_dev(np.array([1e-9]), 1e-10, 2e-10, 1e-13)
