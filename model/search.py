"""BEGLO DCO search near 5 GHz."""
from __future__ import annotations

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import dcolib
import numerics
from deck import F_TARGET, N_RATIO, ROOT, TREF

# Loads on the ring in the loop (cells/beglo.sp): divider at N = 20, output buffer, spine, wires.
# They move the ring by about 0.2 ps at 5 GHz (4..6 fine codes at tt), so the search carries them;
# the divider also gives the restart's share after the ring (latency and fb's edge).
LOADS = [f".include {ROOT / 'cells' / 'div.sp'}",
         "* the DCO's loads in the loop: divider at N = 20, output buffer, spine, wires",
         "Xdiv vdd vss out enr n4 n3 n2 n1 n0 fb div",
         *[f"Vn{k} n{k} 0 {'{vdd}' if (N_RATIO >> k) & 1 else 0}" for k in range(5)],
         "Cwfb fb vss {1f*cspread}",
         "Xbuf vdd vss out clk_out outbuf",
         "Cspine clk_out vss {100f*cspread}",
         ".save v(fb)"]
CLOAD = "{1f*cspread}"   # out's wire between blocks (cells/beglo.sp, Cwout)

# The tt band table of the resized ring (loaded, at the fine step): the first guess of the band,
# scaled to the corner by one short read
TT_TABLE = ROOT / "tests" / "cases" / "model_points_tt.json"
FINE_MAX = 255
MIDDLE = FINE_MAX / 2

SCALE_PERIODS = 4   # the short read: 0.02 % of period, against 1..2 % of scale from band to band
SCALE_SPREAD = 1.5  # the short read's window sized for a corner up to 1.5 x tt's period (ss_hot 1.40)
END_PERIODS = 10    # half a divider cycle, each of its features once: within 5..18 fs of a whole cycle
FIT_PERIODS = 20    # a fine code: one whole divider cycle, whose states load the ring unevenly
FIT_HALF = 10       # the fine codes: the ends line's code -10 and +10 (the line straight within 1 fs)
FIT_RUNS = 3        # fine pairs at most, each centred on the last line's code
FIT_GUARD = 3.0     # periods skipped after each fine step: 0.45 left one code 2.5 LSB off
SETTLE_SKIP = 1.0   # periods skipped after the restart, past plan()'s settling time (4 fs at ss_hot)
BAND_MARGIN = 16    # codes: a band not read must sit this much nearer the middle to be read
BAND_READS = 4      # bands whose ends are read at most
EST_PAD = 1.03      # window sizing over the scaled table (its bands scatter 1..2 % in scale)
READ_TOL = 0.10     # a read further than this from its estimate is garbled (bands scatter 2 %)


class SearchError(RuntimeError):
    """A read the search can't use, or a DCO that holds no 5 GHz code."""


# ---------------------------------------------------------------------------------------------
# reads

def restart_share(vec, vdd):
    """The divider's share of the restart (out's edge N + 1 to fb's first rise), fb's 20-80 % rise,
    the enable flop's delay (the buffered ref's rise to enr's) and the reference buffer's delay (ref
    to the buffered ref, rises at vdd/2)."""
    t = vec["time"]
    tref = dcolib.crossings(t, vec["v(ref_buffered)"], vdd / 2, True)
    t_r = tref[np.argmin(np.abs(tref - dcolib.T_RESTART - dcolib.T_BUFFER))]
    tin = dcolib.crossings(t, vec["v(ref)"], vdd / 2, True)
    t_in = tin[np.argmin(np.abs(tin - dcolib.T_RESTART))]
    out = dcolib.crossings(t, vec["v(out)"], vdd / 2, True)
    out = out[out > t_r]
    fb = {lv: dcolib.crossings(t, vec["v(fb)"], lv * vdd, True) for lv in (0.2, 0.5, 0.8)}
    fb = {lv: x[x > t_r] for lv, x in fb.items()}
    enr = dcolib.crossings(t, vec["v(enr)"], vdd / 2, True)
    enr = enr[enr > t_r - 1e-12]
    if out.size <= N_RATIO or not enr.size or not all(x.size for x in fb.values()):
        raise RuntimeError("the fine run holds no fb edge after the restart")
    latency = fb[0.5][0] - out[N_RATIO]
    if not 0 < latency < 100e-12:
        raise RuntimeError(f"fb's first rise is {latency * 1e12:.1f} ps from out's edge {N_RATIO + 1}: not the divider's count")
    return latency, fb[0.8][0] - fb[0.2][0], enr[0] - t_r, t_r - t_in


def shares_of(vec, vdd):
    """The restart's shares of one run (the point set's keys): ring, then divider."""
    latency, fb_edge, tq, ref_delay = restart_share(vec, vdd)
    return {"tstart": float(dcolib.first_edge(vec, vdd)), "tq": float(tq), "div_latency": float(latency),
            "fb_edge": float(fb_edge), "ref_delay": float(ref_delay)}


class SpiceReader:
    """The search's reads on ngspice: each deck restarts the loaded ring on its first code with ref
    clocking the enable flop as in the loop, holds each code n periods (FIT_GUARD periods skipped
    after a fine step), at the loop deck's numerics and largest step `step`. Decks of one call run
    side by side, one ngspice thread each."""

    def __init__(self, header, netlist, work, vdd, step, options=numerics.OPTIONS):
        self.header, self.netlist, self.work, self.vdd, self.step = str(header), str(netlist), Path(work), vdd, step
        self.options = options

    def windows(self, codes, n, est):
        # plan the codes; skip SETTLE_SKIP periods more after the restart
        w = dcolib.plan([(c, f, 0) for c, f in codes], lambda c, f, k: est(c, f), n_meas=n, guard=FIT_GUARD)
        shift = SETTLE_SKIP * est(*codes[0])
        return [(*x[:3], x[3] + (shift if j else 0.0), x[4] + shift, x[5] + shift, *x[6:]) for j, x in enumerate(w)]

    def one(self, codes, n, name, est, shares):
        w = self.windows(codes, n, est)
        # place the breakpoints at the buffered reference's edges, as in the loop deck
        t0 = dcolib.T_RESTART + dcolib.T_BUFFER
        text = dcolib.deck(self.header, self.netlist, w, maxstep=self.step, title=f"dco search {name}",
                           options=self.options, cload=CLOAD, ref_period=TREF,
                           extra=LOADS + numerics.breakpoints(
                               [t0 + k * TREF for k in range(int(w[-1][4] / TREF) + 2)], w[-1][4]))
        vec = dcolib.run(text, str(self.work), name)
        return dcolib.periods(vec, w, self.vdd, n), (shares_of(vec, self.vdd) if shares else None)

    def __call__(self, decks, n, name, est, shares=False):
        names = [name] if len(decks) == 1 else [f"{name}_{j}" for j in range(len(decks))]
        with ThreadPoolExecutor(len(decks)) as pool:
            return list(pool.map(lambda d, nm: self.one(d, n, nm, est, shares), decks, names))


def split(codes, side):
    """The codes in min(side, len) decks of consecutive codes."""
    k = max(1, min(side, len(codes)))
    cut = [len(codes) * j // k for j in range(k + 1)]
    return [codes[cut[j]:cut[j + 1]] for j in range(k)]


def measure(read, codes, n, name, est, side, tol=READ_TOL, shares=False):
    """Periods of codes [(c, f), ...] (s), checked against est(c, f) within tol, and each deck's
    restart shares (with shares). A read that is missing, short or off its estimate raises."""
    decks = split(list(codes), side)
    print(f"dco search: {name}, {len(codes)} code(s) at {n} periods"
          + (f" in {len(decks)} decks side by side" if len(decks) > 1 else ""), file=sys.stderr, flush=True)
    got = read(decks, n, name, est, shares=shares)
    if not isinstance(got, (list, tuple)) or len(got) != len(decks):
        raise SearchError(f"{name}: {len(decks)} decks run, {0 if not got else len(got)} read")
    per, sh = [], []
    for deck_codes, g in zip(decks, got):
        if not isinstance(g, (list, tuple)) or len(g) != 2:
            raise SearchError(f"{name}: a deck's read is not (periods, shares)")
        p = np.asarray(g[0], dtype=float).ravel()
        if p.size != len(deck_codes):
            raise SearchError(f"{name}: {len(deck_codes)} codes, {p.size} periods read")
        for (c, f), x in zip(deck_codes, p):
            e = est(c, f)
            if not math.isfinite(x) or abs(x / e - 1) > tol:
                raise SearchError(f"{name}: code c = {c} f = {f} read {x * 1e12:.3f} ps against "
                                  f"{e * 1e12:.1f} ps expected: a garbled read")
        per.extend(p)
        if shares:
            if not isinstance(g[1], dict):
                raise SearchError(f"{name}: a deck gave no restart shares")
            sh.append(g[1])
    return np.array(per), sh


# ---------------------------------------------------------------------------------------------
# band table

def tt_table(path=TT_TABLE):
    """The tt band ends {c: (T at f = 0, T at f = 255)} (s) of the point set at path."""
    raw = json.loads(Path(path).read_text())["bands"]
    table = {int(c): (float(a), float(b)) for c, (a, b) in raw.items()}
    if not table or any(not 0 < b < a for a, b in table.values()):
        raise SearchError(f"{path}: the band table is not periods falling with f")
    return table


def on_line(ends, f):
    """The period at fine code f on the straight line through a band's ends."""
    return ends[0] - (ends[0] - ends[1]) * f / FINE_MAX


def position(ends, pt):
    """Fine code of period pt on the band's line (outside 0..255 where the band doesn't hold it)."""
    return (ends[0] - pt) / (ends[0] - ends[1]) * FINE_MAX


def scaled(table, measured, scale):
    """The corner's table: bands read as read, every other band scaled by the nearest band read
    (its two ends' ratios to tt), or by scale (one ratio) where none is read."""
    out = {}
    for c, (a, b) in table.items():
        if c in measured:
            out[c] = measured[c]
        elif measured:
            near = min(measured, key=lambda m: (abs(m - c), m))
            out[c] = (a * measured[near][0] / table[near][0], b * measured[near][1] / table[near][1])
        else:
            out[c] = (a * scale, b * scale)
    return out


def pick_band(table, measured, pt, margin=BAND_MARGIN):
    """The band for pt: the one holding it nearest its middle, a band not read (its position
    estimated) only where it sits margin codes nearer the middle than any band read. Returns
    (c, position) or None."""
    best = None
    for c, ends in table.items():
        f = position(ends, pt)
        if 0 <= f <= FINE_MAX:
            cost = abs(f - MIDDLE) + (0 if c in measured else margin)
            if best is None or cost < best[0]:
                best = (cost, c, f)
    return best and best[1:]


def band_ends(read, bands, est, side=2, n=END_PERIODS, name="ends"):
    """The two ends (f = 0 and 255) of each band given, {c: (T0, T255)} (s), in one set of decks
    (a band's two ends in decks side by side, or in one deck at side = 1)."""
    codes = [(c, f) for c in bands for f in (0, FINE_MAX)]
    per, _ = measure(read, codes, n, name, est, side)
    ends = {c: (float(per[2 * j]), float(per[2 * j + 1])) for j, c in enumerate(bands)}
    for c, (a, b) in ends.items():
        if not 0 < b < a:
            raise SearchError(f"band {c}: {a * 1e12:.3f} ps at f = 0, {b * 1e12:.3f} at 255: not falling with f")
    return ends


# ---------------------------------------------------------------------------------------------
# search

def code_for(read, pt=1 / F_TARGET, table=None, side=2):
    """The DCO's code for period pt (s): a short read at the tt table's code gives the corner's
    scale; the ends of the band the scaled table picks, read at the fine step (its neighbour's too
    where the rescaled table puts pt BAND_MARGIN codes nearer that band's middle); then a
    secant on the fine line through two codes FIT_HALF either side of the ends line's code, each one
    whole divider cycle, again about the line's code where that falls outside them.
    Returns {c5, f5, bands (read), fine {c, codes, periods}, shares (restart, at f5), scale}."""
    table = tt_table() if table is None else table

    # read one short code at the tt table's pick: the corner's scale
    c, f = pick_band(table, {}, pt)
    f = int(round(f))
    tt_p = on_line(table[c], f)
    per, _ = measure(read, [(c, f)], SCALE_PERIODS, "scale", lambda *_: SCALE_SPREAD * tt_p, side, tol=1.0)
    scale = float(per[0] / tt_p)
    if not 1 / SCALE_SPREAD <= scale <= SCALE_SPREAD:
        raise SearchError(f"scale: band {c} code {f} read {per[0] * 1e12:.3f} ps, {scale:.3f} x tt's: "
                          f"outside 1/{SCALE_SPREAD} .. {SCALE_SPREAD}, a garbled read")
    print(f"dco search: scale {scale:.4f} of tt at band {c}", file=sys.stderr, flush=True)

    # read band ends until the pick is a band read
    measured = {}
    while True:
        corner = scaled(table, measured, scale)
        got = pick_band(corner, measured, pt)
        if got is None:
            raise SearchError(f"no band of the DCO holds {1 / pt / 1e9:.3f} GHz (bands read: {sorted(measured)})")
        c, f_line = got
        if c in measured:
            break
        if len(measured) >= BAND_READS:
            raise SearchError(f"no band among the {BAND_READS} read holds {1 / pt / 1e9:.3f} GHz")
        est = lambda cc, ff, t=corner: EST_PAD * on_line(t[cc], ff)
        measured.update(band_ends(read, [c], est, side, name=f"ends{c}"))
        print(f"dco search: band {c}: {measured[c][0] * 1e12:.3f} .. {measured[c][1] * 1e12:.3f} ps",
              file=sys.stderr, flush=True)

    # secant on the fine line, centred again while its code falls outside the pair
    ends = measured[c]
    fine = {}
    est = lambda cc, ff: EST_PAD * on_line(ends, ff)
    f_star = f_line
    for attempt in range(FIT_RUNS):
        base = int(round(min(max(f_star, FIT_HALF), FINE_MAX - FIT_HALF)))
        pair = [base - FIT_HALF, base + FIT_HALF]
        todo = [x for x in pair if x not in fine]
        if not todo:
            raise SearchError(f"band {c}: the fine line puts {1 / pt / 1e9:.3f} GHz at code {f_star:.2f}, "
                              f"outside the codes {pair} read")
        per, sh = measure(read, [(c, x) for x in todo], FIT_PERIODS, f"fine{attempt}", est, side, shares=True)
        fine.update({x: float(p) for x, p in zip(todo, per)})
        codes = sorted(fine)
        slope, icpt = np.polyfit(codes, [fine[x] for x in codes], 1)
        if not slope < 0:
            raise SearchError(f"band {c}: the fine codes {codes} read a period that does not fall with f")
        f_star = (pt - icpt) / slope
        if pair[0] - 1 <= f_star <= pair[1] + 1:
            break
    else:
        raise SearchError(f"the fine codes of band {c} do not bracket {1 / pt / 1e9:.3f} GHz "
                          f"(line: code {f_star:.2f}), {FIT_RUNS} pairs")
    if not 0 <= f_star <= FINE_MAX:
        raise SearchError(f"band {c}: the fine line puts {1 / pt / 1e9:.3f} GHz at code {f_star:.2f}")

    # take the restart's shares at f5: a line through the decks' first codes
    firsts = [d[0][1] for d in split([(c, x) for x in todo], side)]
    shares = {}
    for k in sh[0]:
        vals = [s[k] for s in sh]
        if len(set(firsts)) > 1:
            shares[k] = float(np.polyval(np.polyfit(firsts, vals, 1), f_star))
        else:
            shares[k] = float(np.mean(vals))
    return {"c5": c, "f5": float(f_star), "bands": measured, "scale": scale, "shares": shares,
            "fine": {"c": c, "codes": codes, "periods": [fine[x] for x in codes]}}


def dco_search(header, netlist, folder, vdd, fine_step=numerics.MAXSTEP, side=1, read=None, table=None,
               options=numerics.OPTIONS):
    """The corner's DCO near 5 GHz at the loop deck's exact numerics, with its loads in the loop,
    every read at the largest step fine_step and the options of the deck it serves (code_for()).
    Returns the measured point set (model/phase_model.py's schema) with c5 and f5 added: the bands read, and every other band the
    tt table scaled by its nearest band read (the loop holds its band, so they fill the fit only).
    side: decks side by side in each step of the search, one ngspice thread each.
    read: the reader (SpiceReader's call) in place of ngspice, for tests."""
    work = Path(folder) / "dco"
    read = read or SpiceReader(header, netlist, work, vdd, fine_step, options)
    table = tt_table() if table is None else table
    got = code_for(read, 1 / F_TARGET, table, side)
    bands = scaled(table, got["bands"], got["scale"])
    points = {"source": f"dco search of model/search.py in {folder}",
              "f0": F_TARGET, "vdd": vdd,
              "bands": {str(c): [float(a), float(b)] for c, (a, b) in sorted(bands.items())},
              "bands_read": sorted(got["bands"]),
              "fine": got["fine"], **got["shares"], "c5": got["c5"], "f5": got["f5"]}
    work.mkdir(parents=True, exist_ok=True)
    (work / "points.json").write_text(json.dumps(points, indent=1))
    return points


def d0_of(points):
    """The restart latency d0 of ring and divider: the phase error the first comparison sees in lock."""
    return points["tstart"] + points["div_latency"]


def fine_lsb(points):
    """The mean fine step of the 5 GHz band, s a code, from the fine run's line."""
    slope, _ = np.polyfit(points["fine"]["codes"], points["fine"]["periods"], 1)
    return float(-slope)
