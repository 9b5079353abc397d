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
import mismatch  # noqa: E402

N_SEEDS = 20              # mismatch seeds: numpy default_rng(SEED_BASE + k), the same at every corner
SEED_BASE = 3000
MISMATCH_CELLS = ("dco_core", "dco_bank", "outbuf")
PERIODS = 20              # settled periods read: one whole divider cycle at N = 20
T_SETTLE = 1.5e-9         # the read starts here, about five periods after the ring starts
PERIOD_SPREAD = 0.25      # a period further than this from the median is a missing edge or a runt
WORKERS = 2               # ngspice runs side by side, one thread each
REF_EDGE = 25e-12         # the reference source's 0..100 % edges
REF_RESISTANCE = 100      # ohm: the reference tree's driver in front of refbuf
T_REF_CLEAR, T_EN, T_START = 50e-12, 300e-12, 500e-12   # ref pulse clears enr, en rises, ref starts the ring

T_BENCH = time.monotonic()


def log(msg):
    print(f"[{time.monotonic() - T_BENCH:7.1f} s] duty: {msg}", file=sys.stderr, flush=True)


def duty(t, v, level, t_from=0.0, periods=PERIODS):
    """Duty of v in % over `periods` whole periods from its first rise through level after t_from:
    time above level over time. Raises ValueError on too few edges, edges out of turn or a period
    off the median by more than PERIOD_SPREAD (a missing edge or a runt)."""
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
    """The reference source: a pulse that clears the enable flop, then a 50 % clock from T_START."""
    edges = [(T_REF_CLEAR, 1), (T_REF_CLEAR + 150e-12, 0)]
    t = T_START
    while t < tstop:
        edges += [(t, 1), (t + tref / 2, 0)]
        t += tref
    pts = ["0 0"]
    for te, lv in edges:
        pts += [f"{te - REF_EDGE / 2:.6e} {{vdd*{1 - lv}}}", f"{te + REF_EDGE / 2:.6e} {{vdd*{lv}}}"]
    return "pwl(" + " ".join(pts) + ")", [te for te, lv in edges[2:] if lv]


def seed_deck(header, netlist, c_code, f_code, n_ratio, tstop, tref, numerics, maxstep, title):
    """The DCO at (c_code, f_code), its loads as in cells/beglo.sp, ref through refbuf."""
    ref, rises = ref_pwl(tstop, tref)
    bit = lambda code, k: "{vdd}" if (code >> k) & 1 else "0"
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'dco.sp'}", f".include {ROOT / 'cells' / 'div.sp'}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "* reference source with 25 ps edges behind 100 ohm and its route, then refbuf",
             f"Vrefsrc refsrc 0 {ref}", f"Rref refsrc refin {REF_RESISTANCE}",
             "Cwrefin refin vss {1f*cspread}",
             "Xrb vdd vss refin ref refbuf",
             "Ven en 0 pwl(0 0 " + f"{T_EN - 5e-12:.4e} 0 {T_EN + 5e-12:.4e} {{vdd}})",
             *[f"Vc{k} c{k} 0 {bit(c_code, k)}" for k in range(6)],
             *[f"Vf{k} f{k} 0 {bit(f_code, k)}" for k in range(8)],
             "Vk kick 0 0",
             *[f"Vn{k} n{k} 0 {bit(n_ratio, k)}" for k in range(5)],
             "* the top's blocks on out: DCO, divider, output buffer into the spine",
             "Xdco vdd vss en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr dco",
             "Xdiv vdd vss out enr n4 n3 n2 n1 n0 fb div",
             "Xbuf vdd vss out clk_out outbuf",
             "Cspine clk_out vss {100f*cspread}",
             "* route wires between blocks (cells/beglo.sp)",
             *[f"Cw{n} {n} vss {{1f*cspread}}" for n in ("out", "ref", "fb", "kick", "enr")],
             *numerics.breakpoints(rises, tstop),
             f".options {numerics.OPTIONS}",
             f".tran {maxstep / 4:.3e} {tstop:.4e} 0 {maxstep:.3e} uic",
             ".save v(out) v(clk_out) v(ref) v(enr) v(fb) v(xbuf.o1) v(xbuf.o2) v(xbuf.o3) v(xdco.xcore.t1)",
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
    rise = dcolib.crossings(t, vec["v(out)"], vdd / 2, True)
    rise = rise[rise >= T_SETTLE][:PERIODS + 1]
    res["f_ghz"] = PERIODS / (rise[-1] - rise[0]) / 1e9
    return res


def main():
    import deck
    import numerics
    import search

    c, folder, header, netlist = deck.setup("build/duty")
    vdd, sigvt1 = c["vdd"], float(os.environ["SIGNOFF_SIGVT1"])
    log(f"corner {c['corner']}, run folder {folder}")

    # find the 5 GHz code at the loop deck's numerics
    points = search.dco_search(header, netlist, folder, vdd)
    c_code, f_code = points["c5"], int(np.clip(round(points["f5"]), 0, 255))
    log(f"5 GHz code c = {c_code}, f = {f_code} (line {points['f5']:.2f})")

    # write one netlist a seed: delvtrand on dco_core, dco_bank and outbuf
    text = Path(netlist).read_text()
    work = folder / "duty"
    work.mkdir(exist_ok=True)
    lists = {"nom": netlist}
    for k in range(N_SEEDS):
        mc, n = mismatch.with_delvtrand(text, np.random.default_rng(SEED_BASE + k), sigvt1, MISMATCH_CELLS)
        lists[k] = work / f"seed{k:02d}_cells.spice"
        lists[k].write_text(mc)
    log(f"{N_SEEDS} seeds, {n} devices drawn each (sigma {sigvt1 * 1e3:.1f} mV at one fin, 20 nm)")

    # run the seeds, two ngspice side by side
    tstop = T_SETTLE + (PERIODS + 2.5) / deck.F_TARGET

    def one(key):
        name = "nom" if key == "nom" else f"seed{key:02d}"
        text = seed_deck(header, lists[key], c_code, f_code, deck.N_RATIO, tstop, deck.TREF, numerics,
                         numerics.MAXSTEP, f"duty bench, {name}")
        vec = dcolib.run(text, str(work), name)
        r = read_seed(vec, vdd, tstop)
        log(f"{name}: clk_out {r['clk_out']:.2f} %, out {r['out']:.2f} % (t1 {r['t1']:.2f}, o1 {r['o1']:.2f}, "
            f"o2 {r['o2']:.2f}, o3 {r['o3']:.2f}), {r['f_ghz']:.4f} GHz")
        return r

    pool = ThreadPoolExecutor(WORKERS)
    runs = {key: pool.submit(one, key) for key in lists}
    try:
        res = {key: run.result() for key, run in runs.items()}
    finally:
        pool.shutdown(cancel_futures=True)
    nom = res.pop("nom")
    if len(res) != N_SEEDS:
        raise RuntimeError(f"{len(res)} seeds read of {N_SEEDS}")
    d = np.array([r["clk_out"] for r in res.values()])
    o = np.array([r["out"] for r in res.values()])
    f = np.array([r["f_ghz"] for r in res.values()])
    figures = {"duty_min_pct": d.min(), "duty_max_pct": d.max(), "duty_mean_pct": d.mean(),
               "duty_sigma_pct": d.std(ddof=1), "out_duty_min_pct": o.min(), "out_duty_max_pct": o.max(),
               "out_duty_mean_pct": o.mean(), "duty_nom_pct": nom["clk_out"], "out_duty_nom_pct": nom["out"],
               "f_min_ghz": f.min(), "f_max_ghz": f.max(), "code_c": c_code, "code_f": f_code, "seeds": len(res)}
    for k, v in figures.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        log(f"FAILED: {exc}")
        sys.exit(1)
