"""DCO search on a synthetic ring."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import phase_model  # noqa: E402
import search  # noqa: E402

PT = 200e-12
# every approx on seconds below sets abs=0: pytest's default abs of 1e-12 is a whole ps here


def tt_like():
    """A tt band table shaped as the resized ring's: 7 ps a band, 11.5 ps of bank at 200 ps."""
    t0 = lambda c: 203e-12 + 7e-12 * (52 - c)
    return {c: (t0(c), t0(c) * (1 - 11.5 / 203)) for c in range(64)}


class Ring:
    """A DCO in place of ngspice: period(c, f) (s); each deck's shares from its first code."""

    def __init__(self, period, garble=None):
        self.period, self.garble, self.calls = period, garble, []

    def shares(self, c, f):
        return {"tstart": 40e-12 + 0.01e-12 * f, "tq": 15e-12, "div_latency": 12e-12, "fb_edge": 4e-12,
                "ref_delay": 20e-12}

    def __call__(self, decks, n, name, est, shares=False):
        self.calls.append((name, n, [list(d) for d in decks]))
        out = [(np.array([self.period(c, f) for c, f in d]), self.shares(*d[0]) if shares else None) for d in decks]
        return self.garble(name, out) if self.garble else out


def corner_ring(table, ratio, bow=0.3e-12):
    """The table scaled band by band (ratio(c)), each band bowed off its ends line by bow at mid-code
    (0.3 ps: a few times the ring's, which puts the secant 0.02..0.03 code off the bowed line)."""
    def period(c, f):
        a, b = table[c]
        u = f / 255
        return ratio(c) * (a - (a - b) * u) + bow * 4 * u * (1 - u)
    return period


def root(period, c):
    """The fine code of PT on the ring, by bisection."""
    lo, hi = 0.0, 255.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if period(c, mid) > PT else (lo, mid)
    return (lo + hi) / 2


def test_known_line():
    table = tt_like()
    period = corner_ring(table, lambda c: 0.75)
    ring = Ring(period)
    got = search.code_for(ring, PT, table, side=2)
    # the band: band 42 holds 200 ps at 0.75 x, nearest its middle
    assert got["c5"] == 42
    want = root(period, 42)
    assert got["f5"] == pytest.approx(want, abs=0.05)
    assert got["fine"]["codes"][0] < want < got["fine"]["codes"][1]
    lsb = -(period(42, want + 0.5) - period(42, want - 0.5))
    slope = np.polyfit(got["fine"]["codes"], got["fine"]["periods"], 1)[0]
    assert -slope == pytest.approx(lsb, rel=0.01, abs=0)
    # shares at f5 on the line through the decks' first codes
    assert got["shares"]["tstart"] == pytest.approx(40e-12 + 0.01e-12 * got["f5"], rel=1e-9, abs=0)
    # the reads: one short, one band's ends, one fine pair each a whole divider cycle
    assert [(name, n) for name, n, _ in ring.calls] == [("scale", 4), ("ends42", 10), ("fine0", 20)]
    assert all(len(d) == 1 for _, _, decks in ring.calls[1:] for d in decks)


def test_known_line_one_deck_at_a_time():
    table = tt_like()
    period = corner_ring(table, lambda c: 1.39)
    ring = Ring(period)
    got = search.code_for(ring, PT, table, side=1)
    want = root(period, got["c5"])
    assert period(got["c5"], 0) > PT > period(got["c5"], 255)
    assert got["f5"] == pytest.approx(want, abs=0.05)
    assert all(len(decks) == 1 for _, _, decks in ring.calls)
    assert got["shares"]["tstart"] == pytest.approx(40e-12 + 0.01e-12 * got["fine"]["codes"][0], rel=1e-9, abs=0)


def test_point_set(tmp_path):
    table = tt_like()
    period = corner_ring(table, lambda c: 0.9)
    ring = Ring(period)
    points = search.dco_search(None, None, tmp_path, 0.7, read=ring, table=table, side=2)
    assert (tmp_path / "dco" / "points.json").exists()
    c = points["c5"]
    assert points["bands_read"] == [c]
    assert points["bands"][str(c)] == [pytest.approx(period(c, 0), rel=1e-9, abs=0), pytest.approx(period(c, 255), rel=1e-9, abs=0)]
    assert len(points["bands"]) == 64
    assert search.d0_of(points) == pytest.approx(52e-12 + 0.01e-12 * points["f5"], rel=1e-9, abs=0)
    want = root(period, c)
    assert search.fine_lsb(points) == pytest.approx(-(period(c, want + 0.5) - period(c, want - 0.5)), rel=0.01, abs=0)
    fit = phase_model.fit(dict(points, kick=0.02e-12))
    assert fit.code_for(1 / PT) == pytest.approx(points["f5"], abs=1e-6)
    assert fit.period(c, 0) == pytest.approx(period(c, 0), rel=1e-9, abs=0)


def test_target_near_a_band_end():
    # bands 7 ps apart, each 6.9 ps of bank: 200 ps sits at code 250 of band 40, in no other band
    top = 200e-12 + 6.9e-12 * 250 / 255
    table = {c: (top + 7e-12 * (40 - c), top - 6.9e-12 + 7e-12 * (40 - c)) for c in range(64)}
    period = corner_ring(table, lambda c: 1.0, bow=0.0)
    got = search.code_for(Ring(period), PT, table, side=2)
    assert got["c5"] == 40
    assert got["f5"] == pytest.approx(250, abs=0.05)
    assert got["fine"]["codes"] == [235, 255]


@pytest.mark.parametrize("ratio_low,want", [(0.98, 41), (1.03, 43)])
def test_neighbour_nearer_the_middle(ratio_low, want):
    # bands below 45 run 2 % faster or 3 % slower than the scale read's band: the first band read
    # (42) holds 200 ps near one of its ends, and the band next to it nearer its middle
    table = tt_like()
    period = corner_ring(table, lambda c: 0.75 if c >= 45 else 0.75 * ratio_low)
    ring = Ring(period)
    got = search.code_for(ring, PT, table, side=2)
    assert sorted(got["bands"]) == sorted([42, want])
    assert abs(search.position(got["bands"][42], PT) - 127.5) > 80
    assert got["c5"] == want
    assert got["f5"] == pytest.approx(root(period, want), abs=0.05)


def test_first_guess_misses():
    # the ratio to tt falls 0.4 % a band: scaled at band 52, the table puts 5 GHz in band 42,
    # which does not hold it (it reads 196.6 .. 185.4 ps)
    table = tt_like()
    period = corner_ring(table, lambda c: 0.75 * (1 + 0.004 * (c - 52)))
    ring = Ring(period)
    got = search.code_for(ring, PT, table, side=2)
    assert ring.calls[1][0] == "ends42"
    assert period(42, 0) < PT
    c = got["c5"]
    assert c in got["bands"] and 42 in got["bands"]
    assert got["f5"] == pytest.approx(root(period, c), abs=0.05)
    # the answer is the band nearest its middle among the bands holding 200 ps
    held = [cc for cc in range(64) if period(cc, 0) > PT > period(cc, 255)]
    assert c == min(held, key=lambda cc: abs(root(period, cc) - 127.5))


def test_tt_table_file():
    table = search.tt_table()
    assert len(table) == 64
    c, f = search.pick_band(table, {}, PT)
    assert c == 52 and 55 < f < 75


def test_pick_band_either_order():
    # band 10 holds 200 ps at code 140, band 11 at code 100 (15 ps of bank each)
    ends = lambda pos: (PT + 15e-12 * pos / 255, PT + 15e-12 * pos / 255 - 15e-12)
    a = {10: ends(140), 11: ends(100)}
    b = dict(reversed(list(a.items())))
    assert search.pick_band(a, {}, PT)[0] == search.pick_band(b, {}, PT)[0] == 10
    # a band read wins unless a band not read sits BAND_MARGIN codes nearer the middle
    assert search.pick_band(a, {11: a[11]}, PT)[0] == search.pick_band(b, {11: a[11]}, PT)[0] == 11
    assert search.pick_band(a, {10: a[10]}, PT)[0] == 10
    far = {10: ends(140), 11: ends(60)}
    assert search.pick_band(far, {11: far[11]}, PT)[0] == 10


def garbled(which, how):
    """The first read whose name begins with which, garbled by how(periods, shares, reads)."""
    done = []

    def g(name, out):
        if done or not name.startswith(which):
            return out
        done.append(name)
        p, s = out[0]
        return how(p, s, out)
    return g


@pytest.mark.parametrize("which,how", [
    ("scale", lambda p, s, out: [(p * np.nan, s)] + out[1:]),
    ("scale", lambda p, s, out: [(p * 3, s)] + out[1:]),
    ("ends", lambda p, s, out: [(p * 2, s)] + out[1:]),
    ("ends", lambda p, s, out: [(p[:0], s)] + out[1:]),
    ("ends", lambda p, s, out: out[:1]),
    ("ends", lambda p, s, out: out[:1] + [(out[1][0] * 0.9, s)]),
    ("fine", lambda p, s, out: [(p, None)] + out[1:]),
    ("fine", lambda p, s, out: [(p * np.inf, s)] + out[1:]),
    ("fine", lambda p, s, out: None),
])
def test_garbled_read_fails(which, how):
    table = tt_like()
    ring = Ring(corner_ring(table, lambda c: 0.75), garble=garbled(which, how))
    with pytest.raises(search.SearchError):
        search.code_for(ring, PT, table, side=2)


def test_swapped_ends_fail():
    table = tt_like()
    period = corner_ring(table, lambda c: 0.75)
    ring = Ring(lambda c, f: period(c, 255 - f))
    with pytest.raises(search.SearchError):
        search.code_for(ring, PT, table, side=2)


def test_no_band_holds():
    table = tt_like()
    # every band of this ring is slower than 200 ps at the scale read's 1.45 (it reads 1.45 x tt)
    period = corner_ring(table, lambda c: 1.45 if c < 60 else 3.0)
    with pytest.raises(search.SearchError):
        search.code_for(Ring(period), PT, table, side=2)


def test_windows_skip_a_period_after_the_restart():
    reader = search.SpiceReader("h", "n", "/tmp", 0.7, 1e-12)
    est = lambda c, f: 200e-12
    plain = search.dcolib.plan([(42, 90, 0), (42, 102, 0)], lambda *_: 200e-12, n_meas=20, guard=search.FIT_GUARD)
    w = reader.windows([(42, 90), (42, 102)], 20, est)
    assert w[0][5] - plain[0][5] == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert w[1][3] - plain[1][3] == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert w[-1][4] - plain[-1][4] == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert not any(x[6] for x in w)


def test_split_keeps_order():
    codes = [(1, 0), (1, 255), (2, 0), (2, 255)]
    assert search.split(codes, 2) == [codes[:2], codes[2:]]
    assert search.split(codes, 8) == [[x] for x in codes]
    assert search.split(codes, 1) == [codes]
    assert math.isclose(search.position((210e-12, 195e-12), PT), 170.0)
