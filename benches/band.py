#!/usr/bin/env python3
"""Band change bench"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import dcolib as L  # noqa: E402
import deck  # noqa: E402
import numerics  # noqa: E402

WRAPS = (7, 15, 31)     # c -> c + 1 wraps stepped at every corner, besides the 5.0 and 2.5 GHz bands
F_CODE = 128
PHASES = 16
ADVANCE = 1 / 32        # phase advance a hold: up steps at phase i/16, down steps 1/32 of a period later
HOLD = 1.0              # whole periods a code is held besides ADVANCE: the select may wait a period
LEAD = 0.6              # periods run after a restart before the first fine change (not read)
READ = 1.6              # periods a steady read window holds past its settling: the first crossing
                        # comes within half a period, the third one period later
CAL_MARGIN = 1.08       # second calibration's windows over the period scaled from c = 63 and 0
                        # (that scale read the wraps 0.7..3 % short at tt, ss_hot and ff_cold)
JOBS = 1                # ngspice runs at a time: one, so that the sign-off's eight runs keep eight cores
LOW, HIGH = 0.2, 0.8    # a swing is whole when it crosses both
MAX_GAP = 0.2           # largest phase gap left by 16 steps a direction (1/16 when even)


def log(msg):
    print(f"[band] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# measures

def level_events(t, v, vdd):
    """Crossings of 20 % and 80 % of vdd in time order: (time, level, rising)."""
    ev = []
    for frac in (LOW, HIGH):
        s = v - frac * vdd
        up = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
        down = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
        ev += [(t[i + 1], frac, True) for i in up] + [(t[i + 1], frac, False) for i in down]
    ev.sort(key=lambda e: e[0])
    return ev


def swings(t, v, vdd):
    """(times of whole rising swings, times of whole falling swings, runts). A rise is whole when its
    20 % crossing is followed by the 80 % one; a runt leaves a rail band and returns to it unfinished."""
    rises, falls, runts = [], [], 0
    prev = None
    for ev in level_events(t, v, vdd):
        if prev is not None:
            (_, pl, pr), (tt, l, r) = prev, ev
            if pl == LOW and l == HIGH and pr and r:
                rises.append(tt)
            elif pl == HIGH and l == LOW and not pr and not r:
                falls.append(tt)
            elif pl == l and pr != r and ((l == HIGH and not pr) or (l == LOW and pr)):
                runts += 1
        prev = ev
    return np.array(rises), np.array(falls), runts


def edge_errors(rises, period):
    """Edges missed or extra between whole rising swings: an interval of about k periods holds k - 1
    missed edges; one shorter than half a period is an extra edge."""
    p = np.diff(rises) / period
    n = np.rint(p)
    return int(np.sum(np.abs(n - 1))), int(np.sum(n)) + 1, len(p) + 1


def period_dev(edges, p_fast, p_slow, lsb):
    """Worst period (vdd/2 crossings two apart, either polarity) outside [p_fast, p_slow], in LSBs."""
    e = np.sort(edges)
    p = e[2:] - e[:-2]
    if len(p) == 0:
        raise RuntimeError("no whole period to read")
    dev = np.maximum(p_fast - p, p - p_slow)
    return max(0.0, float(np.max(dev))) / lsb, p


def step_phases(rise_times, changes, periods_old):
    """Phase of each code change (its input at vdd/2) in the old code's period, from the last
    rising out edge before it."""
    ph = []
    for tc, p in zip(changes, periods_old):
        before = rise_times[rise_times <= tc]
        if len(before) == 0:
            raise RuntimeError(f"no out edge before the change at {tc * 1e9:.3f} ns")
        ph.append(((tc - before[-1]) / p) % 1.0)
    return np.array(ph)


def largest_gap(phases):
    """Largest gap between phases on the circle (1/16 when 16 are evenly spread)."""
    s = np.sort(np.asarray(phases) % 1.0)
    return float(np.max(np.diff(np.concatenate([s, [s[0] + 1.0]]))))


# ---------------------------------------------------------------------------------------------
# plan and decks

def pair_windows(a, p, t0, restart):
    """Windows of one pair (a, a + 1) from t0: a short lead-in after the (re)start at (a, 0), steady
    reads of a at f = 0, 128, 255 and of b = a + 1 at f = 255, 0, 128 (c steps at f = 255, so that
    the steps read later are c alone), then 2 x PHASES changes a+1 -> a -> a+1 ..., each held
    (HOLD + ADVANCE) periods.
    p(c, f) is the expected period. Returns windows (dcolib.plan's tuples) and the change indices."""
    b = a + 1
    w = []
    t = t0
    pp = p(a, 0)
    # Start or park and restart at (a, 0)
    if restart:
        tr = t + 0.6 * pp + 60e-12
        ts = tr + 10e-12 + 0.5 * pp
        w.append((a, 0, 0, t, ts + LEAD * pp, ts, True, tr))
    else:
        ts = L.T_RESTART + 10e-12 + 0.5 * pp
        w.append((a, 0, 0, t, ts + LEAD * pp, ts, False, None))
    t = w[-1][4]
    # Read the steady periods
    for c, f in ((a, 0), (a, F_CODE), (a, 255), (b, 255), (b, 0), (b, F_CODE)):
        pp = p(c, f)
        prev = w[-1][:2]
        if prev == (c, f):
            settle = 0.0
        elif prev[0] != c:
            settle = 1.5 * pp        # the band step: its disturbance lasts about two periods
        else:
            settle = min(0.45 * pp, 90e-12)
        w.append((c, f, 0, t, t + settle + READ * pp, t + settle, False, None))
        t = w[-1][4]
    first = len(w)
    # Step c both ways at f = 128
    c = b
    for k in range(2 * PHASES):
        c = a if c == b else b
        pp = p(c, F_CODE)
        w.append((c, F_CODE, 0, t, t + (HOLD + ADVANCE) * pp, t, False, None))
        t = w[-1][4]
    return w, first


def plan(pairs, p):
    windows, marks = [], []
    for i, a in enumerate(pairs):
        w, first = pair_windows(a, p, windows[-1][4] if windows else L.T_RESTART - 20e-12, bool(windows))
        marks.append((len(windows), len(windows) + first, len(windows) + len(w)))
        windows += w
    return windows, marks


def analyse(vec, windows, marks, pairs, vdd):
    """Figures of each pair in one run: (pair, errors, dev_lsb, phases up, phases down)."""
    t = vec["time"]
    v = vec["v(out)"]
    if t[-1] < windows[-1][4] * 0.999:
        raise RuntimeError(f"transient stopped at {t[-1]:.3e} s before {windows[-1][4]:.3e} s")
    res = []
    for a, (i0, i1, i2) in zip(pairs, marks):
        steady = L.periods(vec, windows[i0 + 1:i1], vdd, 1)
        pa0, pa, pa255, pb255, pb0, pb = steady
        lsb = min(pa0 - pa255, pb0 - pb255) / 255
        if not lsb > 0:
            raise RuntimeError(f"pair {a}/{a + 1}: fine range not monotonic")
        p_slow, p_fast = pa, pb
        if not p_fast < p_slow:
            raise RuntimeError(f"pair {a}/{a + 1}: band {a + 1} ({p_fast * 1e12:.2f} ps) not faster than "
                               f"{a} ({p_slow * 1e12:.2f} ps)")
        # the toggles: from the first change to the end of the pair
        t_lo, t_hi = windows[i1][3], windows[i2 - 1][4]
        sel = (t >= t_lo - 2 * p_slow) & (t <= t_hi)
        ts, vs = t[sel], v[sel]
        rises, falls, runts = swings(ts, vs, vdd)
        rises = rises[rises >= t_lo - p_slow]
        missed, expected, _ = edge_errors(rises, 0.5 * (p_fast + p_slow))
        mids = np.concatenate([L.crossings(ts, vs, vdd / 2, True), L.crossings(ts, vs, vdd / 2, False)])
        mids = mids[mids >= rises[0] - 1e-15] if len(rises) else mids
        dev, per = period_dev(mids, p_fast, p_slow, lsb)
        tog = windows[i1:i2]
        changes = [w[3] + L.T_EDGE / 2 for w in tog]
        old = [p_slow if w[0] == a + 1 else p_fast for w in tog]
        ph = step_phases(L.crossings(ts, vs, vdd / 2, True), changes, old)
        up = ph[[k for k, w in enumerate(tog) if w[0] == a + 1]]
        down = ph[[k for k, w in enumerate(tog) if w[0] == a]]
        res.append(dict(pair=a, errors=missed + runts, missed=missed, runts=runts, rises=len(rises),
                        expected=expected, dev=dev, lsb=lsb, p_slow=p_slow, p_fast=p_fast,
                        p_min=float(per.min()), p_max=float(per.max()), up=up, down=down))
    return res


def run_group(header, netlist, wd, name, pairs, p, vdd):
    windows, marks = plan(pairs, p)
    deck = L.deck(header, netlist, windows, maxstep=numerics.FINE_STEP, options=numerics.OPTIONS,
                  title=f"band changes {' '.join(f'{a}/{a + 1}' for a in pairs)}")
    t0 = time.time()
    log(f"{name}: pairs {pairs}, {windows[-1][4] * 1e9:.1f} ns")
    vec = L.run(deck, wd, name)
    log(f"{name}: ran in {time.time() - t0:.0f} s")
    return analyse(vec, windows, marks, pairs, vdd)


def main():
    env = L.signoff_env(log)
    if env is None:
        return 2
    header, netlist, wd, vdd = env
    os.makedirs(wd, exist_ok=True)
    deck.spiceinit(Path(wd))
    t0 = time.time()
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")

    # Measure f = 128 at both coarse ends, each after a park, for a scale of the rough table
    def measured(codes, est, name):
        per, _ = L.measure(header, netlist, [(c, F_CODE, 0) for c in codes], wd, vdd, est=est, name=name,
                           maxstep=numerics.FINE_STEP, options=numerics.OPTIONS)
        return dict(zip(codes, per))
    pm = measured([63, 0], lambda c, f, k: 1.6 * L.est_period(c, f, k), "cal")
    k_hi = pm[63] / L.est_period(63, F_CODE, 0)
    k_lo = pm[0] / L.est_period(0, F_CODE, 0)

    def scaled(c, f):
        return L.est_period(c, f, 0) * (k_lo + (k_hi - k_lo) * c / 63)
    log(f"cal {pm[63] * 1e12:.2f} / {pm[0] * 1e12:.2f} ps at c = 63 / 0 ({time.time() - t0:.0f} s)")

    # Pick the bands nearest 5.0 and 2.5 GHz at f = 128
    c5 = min(range(63), key=lambda c: abs(scaled(c, F_CODE) - 200e-12))
    c25 = min(range(63), key=lambda c: abs(scaled(c, F_CODE) - 400e-12))
    pairs = sorted(set(WRAPS) | {c5, c25})

    # Measure both bands of each pair at f = 128, each after a park: a round trip of steps holds
    # about two periods, so a period 0.3 % off moves each step's phase by 0.006 period
    more = sorted({c for a in pairs for c in (a, a + 1)} - set(pm))
    pm.update(measured(more, lambda c, f, k: CAL_MARGIN * scaled(c, f), "cal2"))
    log(f"pairs c -> c + 1 at c = {pairs} (5.0 GHz near {c5}, 2.5 GHz near {c25}; {time.time() - t0:.0f} s)")

    def p(c, f):
        return pm[c] * L.est_period(c, f, 0) / L.est_period(c, F_CODE, 0)

    # Split the pairs between two decks of about equal length
    cost = {a: pm[a] for a in pairs}
    groups = [[], []]
    for a in sorted(pairs, key=lambda a: -cost[a]):
        min(groups, key=lambda g: sum(cost[x] for x in g)).append(a)
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(run_group, header, netlist, wd, f"band{i}", sorted(g), p, vdd)
                for i, g in enumerate(groups) if g]
        res = sorted([r for j in jobs for r in j.result()], key=lambda r: r["pair"])

    # Report each pair
    worst_gap = 0.0
    for r in res:
        gap = max(largest_gap(r["up"]), largest_gap(r["down"]))
        worst_gap = max(worst_gap, gap)
        log(f"{r['pair']:2d} <-> {r['pair'] + 1:2d}: {r['rises']} rises, {r['expected']} expected, "
            f"{r['missed']} missed or extra, {r['runts']} runts; periods {r['p_min'] * 1e12:.3f}..{r['p_max'] * 1e12:.3f} "
            f"ps in [{r['p_fast'] * 1e12:.3f}, {r['p_slow'] * 1e12:.3f}], worst {r['dev']:.2f} LSB "
            f"(LSB {r['lsb'] * 1e12:.4f} ps); phase gap {gap:.3f}")
    errors = sum(r["errors"] for r in res)
    dev = max(r["dev"] for r in res)
    print(f"edge_errors = {errors}")
    print(f"period_dev_lsb = {dev:.4g}")
    print(f"phase_gap = {worst_gap:.4g}")
    log(f"total {time.time() - t0:.0f} s")
    if worst_gap > MAX_GAP:
        log(f"the steps left a phase gap of {worst_gap:.3f} period (more than {MAX_GAP}): phases not covered")
        return 1
    return 0 if np.isfinite(dev) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        log(f"FAILED: {e}")
        sys.exit(1)
