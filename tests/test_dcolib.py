"""DCO deck helpers: the park-and-restart reference waveform."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dcolib  # noqa: E402
import reference  # noqa: E402


def pwl_points(text):
    """(time, level) pairs of a PWL source written by dcolib (levels as 0 or 1 of vdd)."""
    body = re.search(r"pwl\((.*)\)", text).group(1)
    tok = body.split()
    pts = []
    for t, v in zip(tok[0::2], tok[1::2]):
        m = re.search(r"vdd\*([01])", v)
        pts.append((float(t), float(m.group(1)) if m else float(v)))
    return pts


def test_park_of_a_fast_band_keeps_ref_in_order():
    # plan two coarse codes at 100 ps (a 10 GHz band, faster than any corner's top band)
    w = dcolib.plan([(63, 0, 0), (62, 0, 0)], lambda *_: 100e-12)
    assert w[1][6] and w[1][7] - w[1][3] >= dcolib.PARK_MIN - 1e-15
    pts = pwl_points(dcolib._restart_pwl(w, "ref"))
    times = [t for t, _ in pts]
    # check that time never runs backwards in the PWL
    assert all(b >= a for a, b in zip(times, times[1:]))
    # check that ref rests low for 50 ps at least between the park pulse's fall and the restart's rise
    t_fall_end = w[1][3] + dcolib.PARK_PULSE + reference.RAMP / 2
    t_rise_start = w[1][7] - reference.RAMP / 2
    assert t_rise_start - t_fall_end >= 50e-12 - 1e-15


def test_park_of_a_slow_band_is_its_own():
    # check that a 400 ps band parks for 0.6 of its period plus 60 ps, as before
    w = dcolib.plan([(10, 0, 0), (9, 0, 0)], lambda *_: 400e-12)
    assert abs((w[1][7] - w[1][3]) - (0.6 * 400e-12 + 60e-12)) < 1e-15


def square(edges, t_end, vdd=0.7, dt=0.5e-12):
    """out as a square wave with 5 ps ramps: rising at edges[0], edges[2], ..., falling at the others."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for j, e in enumerate(edges):
        up = j % 2 == 0
        ramp = np.clip((t - e) / 5e-12 + 0.5, 0.0, 1.0)
        v = np.where(t >= e - 2.5e-12, vdd * ramp if up else vdd * (1 - ramp), v)
    return {"time": t, "v(out)": v}


def test_restart_delay_reads_the_first_rise():
    # check a ring parked low that starts 62 ps after the restart at 400 ps (period 200 ps)
    vec = square([462e-12, 562e-12, 662e-12, 762e-12], 900e-12)
    d = dcolib.restart_delay(vec, 400e-12, 0.7, 200e-12)
    assert abs(d - 62e-12) < 0.2e-12


def test_restart_delay_fails_on_a_ring_that_ran_on():
    # check that an edge 50 ps before the restart (the ring not parked) fails
    vec = square([350e-12, 450e-12, 550e-12, 650e-12], 900e-12)
    with pytest.raises(RuntimeError):
        dcolib.restart_delay(vec, 400e-12, 0.7, 200e-12)


def test_restart_delay_fails_without_a_start():
    # check that a ring that never starts fails
    vec = square([], 900e-12)
    with pytest.raises(RuntimeError):
        dcolib.restart_delay(vec, 400e-12, 0.7, 200e-12)


def test_edge_delay_settles_between_the_first_two_edges():
    # plan a park from a 200 ps band to a 300 ps band with a 60 ps restart delay
    w = dcolib.plan([(40, 0, 0), (39, 0, 0)], lambda c, f, k: 300e-12 if c == 39 else 200e-12,
                    edge_delay=lambda c: 60e-12, wait=0.4)
    # check the settling a quarter period past the first edge, and the hold (1 + 0.4) x 1.04 periods
    assert abs(w[0][5] - (dcolib.T_RESTART + 60e-12 + 50e-12)) < 1e-16
    assert abs(w[1][5] - (w[1][7] + 60e-12 + 75e-12)) < 1e-16
    assert abs(w[1][4] - w[1][5] - 1.04 * 1.4 * 300e-12) < 1e-16
    # check that the default (no edge_delay) is as before: half a period past tt's buffer delay
    v = dcolib.plan([(40, 0, 0), (39, 0, 0)], lambda *_: 300e-12)
    assert abs(v[1][5] - (v[1][7] + dcolib.T_BUFFER + 10e-12 + 150e-12)) < 1e-16
    assert abs(v[1][4] - v[1][5] - 1.04 * 1.6 * 300e-12) < 1e-16


def test_edge_delay_holds_the_window_after_a_start_longer():
    # plan a restart, then two running windows (90 ps guard) at 300 ps
    w = dcolib.plan([(40, 0, 0), (39, 0, 0), (39, 255, 0), (39, 0, 0)], lambda *_: 300e-12, guard_max=90e-12,
                    edge_delay=lambda c: 60e-12, wait=0.4)
    # check 0.65 period for the first edge right after the start and 0.5 after a running window
    assert abs(w[2][4] - w[2][5] - 1.04 * 1.65 * 300e-12) < 1e-16
    assert abs(w[3][4] - w[3][5] - 1.04 * 1.5 * 300e-12) < 1e-16
    # check that without edge_delay every running window holds 0.5 period for it, as before
    v = dcolib.plan([(40, 0, 0), (39, 0, 0), (39, 255, 0)], lambda *_: 300e-12, guard_max=90e-12)
    assert abs(v[2][4] - v[2][5] - 1.04 * 1.5 * 300e-12) < 1e-16


def bands_table(n=64, p_fast=100e-12, step=7e-12, span=13e-12):
    """Periods at f = 0 and 255 of n even bands, c = 63 the fastest."""
    p255 = np.array([p_fast + step * (63 - c) for c in range(n)])
    return p255 + span, p255


def test_reaching_finds_the_bands_inside_the_range():
    p0, p255 = bands_table()
    # check against a direct count: band c reaches into 2.5..5.0 GHz if p255 <= 400 ps and p0 >= 200 ps
    expect = [c for c in range(64) if p255[c] <= 400e-12 and p0[c] >= 200e-12]
    assert dcolib.reaching(p0, p255, 2.5e9, 5.0e9) == expect
    assert expect[0] == 21 and expect[-1] == 50
    # check that a band not measured (NaN) is left out
    p0[30] = np.nan
    assert 30 not in dcolib.reaching(p0, p255, 2.5e9, 5.0e9)


def test_band_span_holds_the_range_and_a_neighbour():
    p0, p255 = bands_table()

    def est(c, f, k):
        return p0[c] if f == 0 else p255[c]
    # check the span at no widening: the reaching bands 21..50 and one either side
    assert dcolib.band_span(est, 2.5e9, 5.0e9, 1.0) == (20, 51)
    # check that widening by 3 % adds the bands whose ends lie within 3 % outside (412 ps: c = 19;
    # 194.2 ps: c = 51)
    assert dcolib.band_span(est, 2.5e9, 5.0e9, 1.03) == (18, 52)
    # check that a range no band reaches fails
    with pytest.raises(RuntimeError):
        dcolib.band_span(est, 20e9, 40e9)
