"""BEGLO DCO search near 5 GHz."""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor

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

FIT_SPAN = 12       # the fine run reads base - 12 .. base + 12, every FIT_STEP-th code
FIT_STEP = 4
FIT_RUNS = 3        # fine runs at most, each centred on the last one's line
FIT_PERIODS = 20    # periods a code in the fine run: whole divider cycles, whose states load the ring unevenly
FIT_GUARD = 3.0     # periods skipped after each fine step: 0.45 left one code 2.5 LSB off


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


def dco_search(header, netlist, folder, vdd, fine_step=numerics.MAXSTEP, side=1):
    """The corner's DCO near 5 GHz at the loop deck's exact numerics, with its loads in the loop:
    band ends around the tt estimate (widened until a band holds 5 GHz), then one run through
    7 fine codes of the band that holds it nearest its middle, with ref clocking the enable flop
    as in the loop, and the code for 5 GHz from a straight line through their periods. Returns
    the measured point set (model/phase_model.py's schema) with c5 and f5 added.
    fine_step below the loop deck's largest step reads the band's two ends again and runs the fine
    run at that step, so the fine band's points all come from one step.
    side: decks run side by side in each step of the search, one ngspice thread each (the codes
    split into runs of consecutive codes, each deck with its own restart)."""
    work = folder / "dco"
    pt = 1 / F_TARGET

    def measure_one(codes_list, name, est, n_meas, ref_period, maxstep, plan_kw):
        w = dcolib.plan([codes_list[0]] + list(codes_list), est, n_meas=n_meas, **plan_kw)
        # place the breakpoints at the buffered reference's edges, as in the loop deck
        t0 = (dcolib.T_RESTART if ref_period else TREF / 2) + dcolib.T_BUFFER
        text = dcolib.deck(str(header), str(netlist), w, maxstep=maxstep, title=f"dco search {name}",
                           options=numerics.OPTIONS, cload=CLOAD, ref_period=ref_period,
                           extra=LOADS + numerics.breakpoints(
                               [t0 + k * TREF for k in range(int(w[-1][4] / TREF) + 2)], w[-1][4]))
        vec = dcolib.run(text, str(work), name)
        return dcolib.periods(vec, w, vdd, n_meas)[1:], vec

    def measure(codes_list, name, est, n_meas=1, ref_period=None, maxstep=numerics.MAXSTEP, group=1, **plan_kw):
        # split the codes into `side` decks of consecutive codes (whole groups: a band's two ends
        # stay together), run them side by side, join their periods
        n_groups = len(codes_list) // group
        k = min(side, n_groups)
        cut = [n_groups * j // k * group for j in range(k + 1)]
        parts = [codes_list[cut[j]:cut[j + 1]] for j in range(k)]
        names = [name] if k == 1 else [f"{name}_{j}" for j in range(k)]
        print(f"dco search: {name}, {len(codes_list)} codes" + (f" in {k} decks side by side" if k > 1 else ""),
              file=sys.stderr, flush=True)
        with ThreadPoolExecutor(k) as pool:
            got = list(pool.map(lambda part, nm: measure_one(part, nm, est, n_meas, ref_period, maxstep, plan_kw),
                                parts, names))
        # the last deck's vectors: the restart's shares are read from it
        return np.concatenate([g[0] for g in got]), got[-1][1]

    def line_code(p0, p255):
        return (p0 - pt) / (p0 - p255) * 255

    # read the band ends around the tt estimate, widening towards the target
    c_est = min(range(64), key=lambda c: abs(dcolib.est_period(c, 128, 0) - pt))
    lo, hi = max(c_est - 4, 0), min(c_est + 4, 63)
    ends = {}
    while True:
        todo = [c for c in range(lo, hi + 1) if c not in ends]
        p, _ = measure([(c, f, 0) for c in todo for f in (0, 255)], f"bands{lo}_{hi}",
                       lambda c, f, k: 1.6 * dcolib.est_period(c, f, k), group=2)
        ends.update({c: (p[2 * j], p[2 * j + 1]) for j, c in enumerate(todo)})
        held = [(abs(line_code(p0, p255) - 127.5), c) for c, (p0, p255) in ends.items() if p255 <= pt <= p0]
        if held or (lo == 0 and hi == 63):
            break
        if all(p0 < pt for p0, _ in ends.values()):
            lo = max(lo - 8, 0)
        elif all(p255 > pt for _, p255 in ends.values()):
            hi = min(hi + 8, 63)
        else:
            lo, hi = max(lo - 8, 0), min(hi + 8, 63)
    if not held:
        raise RuntimeError(f"no band of the DCO holds {F_TARGET / 1e9:.2f} GHz")
    c_code = min(held)[1]
    f_star = line_code(*ends[c_code])

    # read the band's ends again at the fine step, which moves the ring by up to 1 %
    if fine_step < numerics.MAXSTEP:
        p, _ = measure([(c_code, 0, 0), (c_code, 255, 0)], "ends", lambda *_: 1.1 * pt,
                       n_meas=FIT_PERIODS, ref_period=TREF, guard=FIT_GUARD, maxstep=fine_step)
        ends[c_code] = (p[0], p[1])
        f_star = line_code(*ends[c_code])

    # fit a line through 7 fine codes, centred again where its code falls outside them
    for attempt in range(FIT_RUNS):
        base = int(round(min(max(f_star, FIT_SPAN), 255 - FIT_SPAN)))
        fits = [base + j for j in range(-FIT_SPAN, FIT_SPAN + 1, FIT_STEP)]
        per, vec = measure([(c_code, f, 0) for f in fits], f"fine{attempt}", lambda *_: pt, n_meas=FIT_PERIODS,
                           ref_period=TREF, guard=FIT_GUARD, maxstep=fine_step)
        slope, icpt = np.polyfit(fits, per, 1)
        f_star = (pt - icpt) / slope
        if slope < 0 and fits[0] - 1 <= f_star <= fits[-1] + 1:
            break
    else:
        raise RuntimeError(f"the fine codes {fits[0]}..{fits[-1]} of band {c_code} do not bracket "
                           f"{F_TARGET / 1e9:.2f} GHz (line: code {f_star:.2f}), {FIT_RUNS} runs")

    # take the restart's shares from the last fine run: ring, then divider
    tstart = dcolib.first_edge(vec, vdd)
    latency, fb_edge, tq, ref_delay = restart_share(vec, vdd)
    points = {"source": f"dco search of model/search.py in {folder}",
              "f0": F_TARGET, "vdd": vdd,
              "bands": {str(c): [float(a), float(b)] for c, (a, b) in sorted(ends.items())},
              "fine": {"c": c_code, "codes": fits, "periods": [float(x) for x in per]},
              "tstart": float(tstart), "tq": float(tq), "div_latency": float(latency), "fb_edge": float(fb_edge),
              "ref_delay": float(ref_delay), "c5": c_code, "f5": float(f_star)}
    (work / "points.json").write_text(json.dumps(points, indent=1))
    return points


def d0_of(points):
    """The restart latency d0 of ring and divider: the phase error the first comparison sees in lock."""
    return points["tstart"] + points["div_latency"]


def fine_lsb(points):
    """The mean fine step of the 5 GHz band, s a code, from the fine run's line."""
    slope, _ = np.polyfit(points["fine"]["codes"], points["fine"]["periods"], 1)
    return float(-slope)
