"""Tests of the duty reader."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import duty as duty_bench  # noqa: E402
from duty import duty, pick_code, to_read  # noqa: E402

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


# ---- the code search, on band tables of a known answer (no ngspice)
PT = 200e-12


def table(p52, step, span):
    """Band ends (s) of a ring whose f = 0 period at band 52 is p52 ps, falling step ps a band, with a
    bank span of span ps."""
    return {c: ((p52 - step * (c - 52)) * 1e-12, (p52 - step * (c - 52) - span) * 1e-12) for c in range(64)}


def search_on(ends_of, monkeypatch):
    """code_for() with band_ends() read from a table; returns the code and the bands read."""
    read = []

    def fake(header, netlist, folder, parts, vdd, pool, numerics, search, tref, est):
        bands = [c for part in parts for c in part]
        assert all(est(c, f) > 0 for c in bands for f in (0, 255))
        read.extend(bands)
        return {c: ends_of[c] for c in bands}

    monkeypatch.setattr(duty_bench, "band_ends", fake)
    code = duty_bench.code_for(None, None, None, 0.7, None, None, None, 1 / PT, 4e-9)
    return code, read


@pytest.mark.parametrize("p52, step, span", [(204.0, 6.9, 11.9), (152.0, 5.2, 8.1), (285.0, 10.0, 18.4),
                                             (210.0, 7.0, 30.0)])
def test_search_finds_the_whole_tables_pick(p52, step, span, monkeypatch):
    ends = table(p52, step, span)
    code, read = search_on(ends, monkeypatch)
    assert code == pick_code(ends, PT)
    assert len(read) <= 10 and len(set(read)) == len(read)


def test_pick_nearest_middle_either_order():
    # band 51 holds 200 ps at fine code 204, band 52 at 85: 52 is nearer the middle
    a = {51: (210e-12, 198e-12), 52: (204e-12, 192e-12)}
    b = dict(reversed(list(a.items())))
    assert pick_code(a, PT) == pick_code(b, PT) == (52, 85)


def test_pick_fine_code():
    assert pick_code({30: (205e-12, 185e-12)}, PT) == (30, 64)
    assert pick_code({30: (200e-12, 180e-12)}, PT) == (30, 0)


def test_pick_none_held():
    with pytest.raises(RuntimeError):
        pick_code({30: (199e-12, 180e-12), 29: (230e-12, 201e-12)}, PT)


def test_to_read_between_slow_and_fast():
    ends = {44: (250e-12, 240e-12), 58: (160e-12, 150e-12)}
    assert to_read(ends, PT) == list(range(45, 58))
    ends.update({51: (210e-12, 198e-12), 50: (217e-12, 205e-12), 52: (204e-12, 192e-12), 53: (197e-12, 185e-12)})
    assert to_read(ends, PT) == []


def test_to_read_gap():
    # band 40 too slow at f = 255, band 41 too fast at f = 0: no band can hold 200 ps
    with pytest.raises(RuntimeError):
        to_read({40: (215e-12, 201e-12), 41: (199e-12, 185e-12)}, PT)


def test_start_crossing_outside_read():
    # o2's first samples in a tt seed run: a slow fall through vdd/2 whose cubic lands at 0.80 ns
    t, v = square(0.4)
    head_t = np.array([0.0, 1.85899484e-12, 2.77525599e-12, 4.25932466e-12, 4.375e-12])
    head_v = np.array([0.36, 0.35906664, 0.35906131, 0.32903141, 0.32525433])
    keep = t > 6e-12
    t, v = np.concatenate([head_t, t[keep]]), np.concatenate([head_v, v[keep]])
    assert duty(t, v, 0.35, 20e-12, 20) == pytest.approx(40.0, abs=0.01)
