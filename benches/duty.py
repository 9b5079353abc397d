#!/usr/bin/env python3
"""Bench duty: output duty over mismatch."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dcolib  # noqa: E402
import reference  # noqa: E402
import mismatch  # noqa: E402

N_SEEDS = 20              # mismatch seeds: numpy default_rng(SEED_BASE + k), the same at every corner
SEED_BASE = 3000
MISMATCH_CELLS = ("dco_core", "dco_bank", "outbuf")
PERIODS = 20              # settled periods read: one whole divider cycle at N = 20
T_SETTLE = 0.5e-9         # the read starts here, at the ring's first or second rise (its first at tt
                          # about 0.47 ns): at tt the read from the first rise and from the fifth agreed
                          # within 0.004 % at out and clk_out (seed 0, 2026-12-26)
SPAN = 22.0               # periods from T_SETTLE to the deck's end: the first rise after T_SETTLE, 20
                          # periods and a margin, for a seed down to 4.78 GHz (the slowest read 4.89)
PERIOD_SPREAD = 0.25      # a period further than this from the median is a missing edge or a runt
WORKERS = 2               # ngspice runs side by side, one thread each
T_REF_CLEAR, T_EN, T_START = 20e-12, 250e-12, 400e-12   # ref rise that clears enr, en rises, ref starts the ring
CLEAR_HIGH = 130e-12      # the clearing pulse's length (dcolib's restart: ref high 20..150 ps with en low)
# The seed decks run at the loop deck's numerics (model/numerics.py) without its breakpoints, which
# are there for the PFD's reset (not in these decks): at ff_cold, seed 0, 9 % fewer steps, duty
# within 0.007 %. At chgtol 1e-15 they ran in half the time at tt (duty within 0.04 %) but seed 0
# stopped at ff_cold (singular matrix; timestep too small at the reference driver's first stage)

# The code search: first the ends of two bands that bracket the five corners' 5 GHz bands (42 at
# ff_cold .. 60 at ss_hot in the CI run of commit 7f498fc), one deck each; then rounds of up to four
# bands nearest the line through the ends read so far, until every band that may hold 5 GHz is read
PROBES = (44, 58)
ROUND_BANDS = 4
WINDOW_FIRST = 1.6        # the probes' windows in tt estimates (dcolib): ss_hot's periods are 1.3 times them
WINDOW = 1.25             # later windows in periods of the corner's line

T_BENCH = time.monotonic()


def log(msg):
    print(f"[{time.monotonic() - T_BENCH:7.1f} s] duty: {msg}", file=sys.stderr, flush=True)


def duty(t, v, level, t_from=0.0, periods=PERIODS):
    """Duty of v in % over `periods` whole periods from its first rise through level after t_from:
    time above level over time. Raises ValueError on too few edges, edges out of turn or a period
    off the median by more than PERIOD_SPREAD (a missing edge or a runt)."""
    # cross only from t_from on: at the start (4 ps steps on flat nodes) the cubic through four points
    # put one of o2's falls at 0.80 ns, inside the read (tt, seed 14)
    keep = slice(max(int(np.searchsorted(t, t_from)) - 3, 0), None)
    t, v = t[keep], v[keep]
    rise = dcolib.crossings(t, v, level, True)
    fall = dcolib.crossings(t, v, level, False)
    rise = rise[rise >= t_from]
    if len(rise) < periods + 1:
        raise ValueError(f"{len(rise)} rises after {t_from * 1e9:.3f} ns, {periods + 1} needed")
    rise = rise[:periods + 1]
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if len(fall) != periods or np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise ValueError(f"{len(fall)} falls between {periods + 1} rises, or out of turn")
    per = np.diff(rise)
    if np.any(np.abs(per / np.median(per) - 1) > PERIOD_SPREAD):
        raise ValueError(f"periods {per.min() * 1e12:.1f}..{per.max() * 1e12:.1f} ps: an edge missing or a runt")
    return float(100 * np.sum(fall - rise[:-1]) / (rise[-1] - rise[0]))


def ref_pwl(tstop, tref):
    """The reference source (model/reference.py: its ramp-long edges, its 50 % clock): a pulse with en
    low that clears the enable flop, then the clock from T_START. Returns the PWL and the clock's rises."""
    rises = [T_START + k * tref for k in range(int((tstop - T_START) / tref) + 1)]
    r = reference.RAMP / 2
    clear = [f"{T_REF_CLEAR - r:.6e} 0", f"{T_REF_CLEAR + r:.6e} {{vdd}}",
             f"{T_REF_CLEAR + CLEAR_HIGH - r:.6e} {{vdd}}", f"{T_REF_CLEAR + CLEAR_HIGH + r:.6e} 0"]
    clock = reference.clock_pwl(rises, tref).split(" ", 2)[2]     # its points after "0 0"
    return "pwl(0 0 " + " ".join(clear) + " " + clock + ")", rises


def seed_deck(header, netlist, c_code, f_code, n_ratio, tstop, tref, maxstep, options, title):
    """The DCO at (c_code, f_code) with its loads as in cells/beglo.sp (divider at n_ratio, outbuf into
    the 100 fF spine, route wires); ref from model/reference.py's source through refbuf, as in the top;
    at options (the loop deck's)."""
    ref, _ = ref_pwl(tstop, tref)
    bit = lambda code, k: "{vdd}" if (code >> k) & 1 else "0"
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'dco.sp'}", f".include {ROOT / 'cells' / 'div.sp'}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "* the reference: the clock tree's source (model/reference.py), then refbuf as in cells/beglo.sp",
             f"Vrefsrc ref_source 0 {ref}", *reference.source_lines("ref_source", "ref"),
             *reference.buffer_lines("ref", "ref_buffered", vdd="vdd", vss="vss"),
             "Ven en 0 pwl(0 0 " + f"{T_EN - 5e-12:.4e} 0 {T_EN + 5e-12:.4e} {{vdd}})",
             *[f"Vc{k} c{k} 0 {bit(c_code, k)}" for k in range(6)],
             *[f"Vf{k} f{k} 0 {bit(f_code, k)}" for k in range(8)],
             "Vk kick 0 0",
             *[f"Vn{k} n{k} 0 {bit(n_ratio, k)}" for k in range(5)],
             "* the top's blocks on out: DCO, divider, output buffer into the spine",
             "Xdco vdd vss en ref_buffered c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr dco",
             "Xdiv vdd vss out enr n4 n3 n2 n1 n0 fb div",
             "Xbuf vdd vss out clk_out outbuf",
             "Cspine clk_out vss {100f*cspread}",
             "* route wires between blocks (cells/beglo.sp)",
             *[f"Cw{n} {n} vss {{1f*cspread}}" for n in ("out", "ref_buffered", "fb", "kick", "enr")],
             f".options {options}",
             f".tran {maxstep / 4:.3e} {tstop:.4e} 0 {maxstep:.3e} uic",
             ".save v(out) v(clk_out) v(ref_buffered) v(enr) v(fb) v(xbuf.o1) v(xbuf.o2) v(xbuf.o3) v(xdco.xcore.t1)",
             ".end"]
    return "\n".join(lines) + "\n"


def read_seed(vec, vdd, tstop):
    """Duty at clk_out, out and the buffer's inner nodes; out's mean frequency."""
    t = vec["time"]
    if t[-1] < tstop * 0.999:
        raise RuntimeError(f"the transient stopped at {t[-1] * 1e9:.3f} ns of {tstop * 1e9:.3f}")
    res = {name: duty(t, vec[f"v({node})"], vdd / 2, T_SETTLE)
           for name, node in (("clk_out", "clk_out"), ("out", "out"), ("t1", "xdco.xcore.t1"),
                              ("o1", "xbuf.o1"), ("o2", "xbuf.o2"), ("o3", "xbuf.o3"))}
    keep = t >= T_SETTLE
    rise = dcolib.crossings(t[keep], vec["v(out)"][keep], vdd / 2, True)[:PERIODS + 1]
    res["f_ghz"] = PERIODS / (rise[-1] - rise[0]) / 1e9
    return res


def band_ends(header, netlist, folder, parts, vdd, pool, numerics, search, tref, est):
    """Periods at f = 0 and 255 of each band, one deck a part of bands side by side, at the loop deck's
    numerics with the search's loads (model/search.py); est(c, f) sizes the windows."""
    def read(part):
        codes = [(c, f, 0) for c in part for f in (0, 255)]
        w = dcolib.plan([codes[0]] + codes, lambda c, f, k: est(c, f))
        rises = [tref / 2 + dcolib.T_BUFFER + k * tref for k in range(int(w[-1][4] / tref) + 2)]
        text = dcolib.deck(str(header), str(netlist), w, maxstep=numerics.MAXSTEP, title=f"duty bands {part[0]}..{part[-1]}",
                           options=numerics.OPTIONS, cload=search.CLOAD,
                           extra=search.LOADS + numerics.breakpoints(rises, w[-1][4]))
        p = dcolib.periods(dcolib.run(text, str(folder), f"bands{part[0]}_{part[-1]}"), w, vdd)[1:]
        return {c: (p[2 * j], p[2 * j + 1]) for j, c in enumerate(part)}

    ends = {}
    for part in pool.map(read, parts):
        ends.update(part)
    return ends


def lines_of(ends):
    """Straight lines (slope, intercept) of the band ends read so far against c, at f = 0 and 255."""
    c = sorted(ends)
    return [np.polyfit(c, [ends[k][j] for k in c], 1) for j in (0, 1)]


def to_read(ends, pt):
    """Bands not read yet between the last band too slow at f = 255 and the first too fast at f = 0
    (a band's period falls with c and with f): every band that may hold pt lies there."""
    slow = [c for c, (_, p255) in ends.items() if p255 > pt]
    fast = [c for c, (p0, _) in ends.items() if p0 < pt]
    lo, hi = (max(slow) + 1 if slow else 0), (min(fast) - 1 if fast else 63)
    if lo > hi:
        raise RuntimeError(f"no band holds {pt * 1e12:.2f} ps: band {lo - 1} too slow, band {hi + 1} too fast")
    return [c for c in range(lo, hi + 1) if c not in ends]


def pick_code(ends, pt):
    """The band that holds pt nearest its middle code, and the fine code from the line through its ends."""
    held = [(abs((p0 - pt) / (p0 - p255) * 255 - 127.5), c) for c, (p0, p255) in ends.items()
            if p255 <= pt <= p0]
    if not held:
        raise RuntimeError(f"no band read holds {pt * 1e12:.2f} ps")
    c_code = min(held)[1]
    p0, p255 = ends[c_code]
    return c_code, int(round((p0 - pt) / (p0 - p255) * 255))


def code_for(header, netlist, folder, vdd, pool, numerics, search, f_target, tref):
    """The 5 GHz code: the probes' ends, then rounds of the unread bands nearest the corner's line
    until every band that may hold f_target is read; the pick as pick_code()."""
    pt = 1 / f_target
    log(f"band ends of c = {PROBES[0]}, {PROBES[1]}")
    ends = band_ends(header, netlist, folder, [[c] for c in PROBES], vdd, pool, numerics, search, tref,
                     lambda c, f: WINDOW_FIRST * dcolib.est_period(c, f))
    while todo := to_read(ends, pt):
        # read the unread bands nearest where the line's middle code is pt
        (s0, i0), (s1, i1) = lines_of(ends)
        c_mid = (2 * pt - i0 - i1) / (s0 + s1)
        part = sorted(sorted(todo, key=lambda c: abs(c - c_mid))[:ROUND_BANDS])
        half = (len(part) + 1) // 2
        parts = [part[:half], part[half:]] if len(part) > 1 else [part]
        log(f"band ends of c = {', '.join(str(c) for c in part)} (line's 5 GHz band {c_mid:.1f})")
        ends.update(band_ends(header, netlist, folder, parts, vdd, pool, numerics, search, tref,
                              lambda c, f: WINDOW * (s0 * c + i0 + (s1 * c + i1 - s0 * c - i0) * f / 255)))
    return pick_code(ends, pt)


def main():
    import deck
    import numerics
    import search

    c, folder, header, netlist = deck.setup("build/duty")
    vdd, sigvt1 = c["vdd"], float(os.environ["SIGNOFF_SIGVT1"])
    log(f"corner {c['corner']}, run folder {folder}")

    pool = ThreadPoolExecutor(WORKERS)
    try:
        run_all(c, folder, header, netlist, vdd, sigvt1, pool, deck, numerics, search)
    finally:
        pool.shutdown(cancel_futures=True)


def run_all(c, folder, header, netlist, vdd, sigvt1, pool, deck, numerics, search):
    """The code search and the seed runs; prints the figures."""
    # find the 5 GHz code at the loop deck's numerics
    c_code, f_code = code_for(header, netlist, folder, vdd, pool, numerics, search, deck.F_TARGET, deck.TREF)
    log(f"5 GHz code c = {c_code}, f = {f_code}")

    # write one netlist a seed: delvtrand on dco_core, dco_bank and outbuf
    text = Path(netlist).read_text()
    work = folder / "duty"
    work.mkdir(exist_ok=True)
    lists = {}
    for k in range(N_SEEDS):
        mc, n = mismatch.with_delvtrand(text, np.random.default_rng(SEED_BASE + k), sigvt1, MISMATCH_CELLS)
        lists[k] = work / f"seed{k:02d}_cells.spice"
        lists[k].write_text(mc)
    log(f"{N_SEEDS} seeds, {n} devices drawn each (sigma {sigvt1 * 1e3:.1f} mV at one fin, 20 nm)")

    # run the seeds, two ngspice side by side
    tstop = T_SETTLE + SPAN / deck.F_TARGET

    def one(key):
        name = f"seed{key:02d}"
        text = seed_deck(header, lists[key], c_code, f_code, deck.N_RATIO, tstop, deck.TREF, numerics.MAXSTEP,
                         numerics.OPTIONS, f"duty bench, {name}")
        vec = dcolib.run(text, str(work), name)
        r = read_seed(vec, vdd, tstop)
        log(f"{name}: clk_out {r['clk_out']:.2f} %, out {r['out']:.2f} % (t1 {r['t1']:.2f}, o1 {r['o1']:.2f}, "
            f"o2 {r['o2']:.2f}, o3 {r['o3']:.2f}), {r['f_ghz']:.4f} GHz")
        return r

    runs = {key: pool.submit(one, key) for key in lists}
    res = {key: run.result() for key, run in runs.items()}
    if len(res) != N_SEEDS:
        raise RuntimeError(f"{len(res)} seeds read of {N_SEEDS}")
    d = np.array([r["clk_out"] for r in res.values()])
    o = np.array([r["out"] for r in res.values()])
    f = np.array([r["f_ghz"] for r in res.values()])
    figures = {"duty_min_pct": d.min(), "duty_max_pct": d.max(), "duty_mean_pct": d.mean(),
               "duty_sigma_pct": d.std(ddof=1), "out_duty_min_pct": o.min(), "out_duty_max_pct": o.max(),
               "out_duty_mean_pct": o.mean(), "f_min_ghz": f.min(), "f_max_ghz": f.max(), "code_c": c_code, "code_f": f_code, "seeds": len(res)}
    for k, v in figures.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        log(f"FAILED: {exc}")
        sys.exit(1)
