"""BEGLO's whole loop in ngspice: the seed loop on behavioural blocks, the model, and the transistor loop.

    python3 model/loop.py --transistor     the `loop` bench: measures the DCO at the corner, finds the
                                           codes for 5 GHz, runs the whole transistor deck from a warm
                                           start (band override and fine preset) with beglo_ctrl
                                           co-simulated, and prints its figures
    python3 model/loop.py --blocks dco,div the same deck with only the named blocks as transistors and the
                                           others behavioural (model/*_beh.sp): the seed loop and the
                                           swap of one block at a time (--blocks none: all behavioural)

Run by signoff (as a command bench) it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and the
corner's parameters; run by hand it writes a tt header of its own into --dir.

The deck: an ideal 250 MHz reference (10 ps edges) with a +50 ps phase step at t_step; rst_n released
at 6 ns; the register bus writes BAND = 0x80 | c, FINE = f, CTRL = 0x01, RATIO = 20, one a reference
cycle, which makes beglo_ctrl do one aligned restart on those codes and then track. The phase error
e_k = t(fb rise) - t(ref rise) at the PFD inputs, at vdd/2 (positive: fb late).

Figures (stdout, "name = number"):
    ferr_ppm     mean output frequency over the lock window against 20 x 250 MHz, in ppm
    spe_ps       mean phase error over the lock window
    pe_pp_ps     peak-to-peak phase error over the lock window
    power_mw     supply power of every block of the top (clk_out into 100 fF), lock window
    power_<block>_mw   the same by block (dco, div, pd: pfd + gfilt + uo_latch, buf)
    settle_ns    settling after the phase step: from the step to the first cycle from which the
                 8-cycle running mean of e stays within 5 ps of its pre-step mean (not printed where
                 the loop has not settled by the end of the window)
    d0_ps        restart latency: the phase error at the first comparison after the restart (D4)
    lock_cycles  reference cycles in the lock window, locked_ns the lock flag's first rise
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import waves  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
N_RATIO = 20
F_TARGET = N_RATIO * FREF

# The blocks of cells/beglo.sp: instance model name -> (parent file or None, behavioural file, name).
BLOCKS = {
    "dco": ("cells/dco.sp", "model/dco_beh.sp", "dco_beh"),
    "div": ("cells/div.sp", "model/div_beh.sp", "div_beh"),
    "pfd": (None, "model/pfd_beh.sp", "pfd_beh"),
    "gfilt": (None, "model/gfilt_beh.sp", "gfilt_beh"),
    "uo_latch": (None, "model/uo_latch_beh.sp", "uo_latch_beh"),
    "outbuf": (None, "model/outbuf_beh.sp", "outbuf_beh"),
}

# Register map of beglo_ctrl (rtl/beglo_ctrl.sv, its header comment).
REG_RATIO, REG_BAND, REG_FINE, REG_CTRL = 0, 1, 2, 3


class Timing:
    """The deck's time line (s)."""
    rst = 6e-9            # rst_n released
    first_write = 4       # reference cycle of the first bus write
    settle = 100e-9       # after tracking starts, before the lock window
    lock_cycles = 104     # reference cycles in the lock window (>= 100)
    after_step = 40       # reference cycles after the phase step
    step_ps = 50.0


def corner_env():
    """The corner as signoff gives it, or tt."""
    env = os.environ
    return {
        "corner": env.get("SIGNOFF_CORNER", "tt"),
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", 0.7)),
        "temp": float(env.get("SIGNOFF_TEMP", 25)),
        "cspread": float(env.get("SIGNOFF_CSPREAD", 1.0)),
        "wlbank": float(env.get("SIGNOFF_WLBANK", 1)),
    }


def own_header(folder, c):
    """A header like signoff's, for runs by hand."""
    model = {"tt": "TT", "ss": "SS", "ff": "FF"}[c["process"]]
    text = (f"* {c['corner']}\n.include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{model}.pm\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param cspread={c['cspread']}\n"
            f".param wlbank={c['wlbank']}\n.param sigvt1=0.032\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def own_netlist(folder):
    """The leaf cells, as signoff's netlist gives them, for runs by hand."""
    cells = ["dco_core", "dco_bank", "pfd", "gfilt", "uo_latch", "div_tspc", "div_cnt", "outbuf"]
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in cells if (ROOT / "cells" / f"{c}.sp").exists()))
    return path


def spiceinit(folder):
    """ngspice's start-up file, where signoff has not set one."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)   # for runs in sub-folders too


# ---------------------------------------------------------------------------------------------
# deck pieces

def ref_pwl(tstop, t_step, step_ps, tr=10e-12):
    """Reference: rising edges at (k + 0.5) TREF, later by step_ps from t_step on; 50 % duty."""
    pts = ["0 0"]
    k = 0
    while True:
        t0 = (k + 0.5) * TREF + (step_ps * 1e-12 if (k + 0.5) * TREF >= t_step else 0.0)
        if t0 > tstop:
            break
        t1 = t0 + TREF / 2
        pts += [f"{t0 - tr / 2:.6e} 0", f"{t0 + tr / 2:.6e} {{vdd}}", f"{t1 - tr / 2:.6e} {{vdd}}", f"{t1 + tr / 2:.6e} 0"]
        k += 1
    return "pwl(" + " ".join(pts) + ")"


def bus_pwl(writes, t_first):
    """PWL sources for we, a2..a0, d7..d0: write j (addr, data) is held over the reference rise
    at t_first + j TREF (set at the fall before it, cleared at the fall after)."""
    names = ["we", "a2", "a1", "a0"] + [f"d{k}" for k in range(7, -1, -1)]
    levels = {n: [] for n in names}
    for j, (addr, data) in enumerate(writes):
        t_set = t_first + j * TREF - TREF / 2
        bits = {"we": 1, "a2": addr >> 2 & 1, "a1": addr >> 1 & 1, "a0": addr & 1}
        bits.update({f"d{k}": data >> k & 1 for k in range(8)})
        for n in names:
            levels[n].append((t_set, bits[n]))
    t_end = t_first + len(writes) * TREF - TREF / 2
    lines = []
    for n in names:
        pts, last = ["0 0"], 0
        for t, b in levels[n] + [(t_end, 0)]:
            if b != last:
                pts += [f"{t:.6e} {'{vdd}' if last else 0}", f"{t + 10e-12:.6e} {'{vdd}' if b else 0}"]
                last = b
        lines.append(f"V{n} {n} 0 pwl(" + " ".join(pts) + ")")
    return lines


def top_text(transistor_blocks):
    """cells/beglo.sp with each block not in transistor_blocks swapped for its behavioural twin."""
    text = (ROOT / "cells" / "beglo.sp").read_text()
    for block, (_, _, beh) in BLOCKS.items():
        if block not in transistor_blocks:
            text, n = re.subn(rf"(?m)^(X\S+ .*) {block}$", rf"\1 {beh}", text)
            if n != 1:
                raise RuntimeError(f"cells/beglo.sp: expected one instance of {block}, found {n}")
    return text


def deck(header, netlist, transistor_blocks, c_code, f_code, t, tstop, t_step, maxstep, reltol=1e-3, chgtol=None,
         beh_files=None):
    inc = [f".include {header}"]
    if transistor_blocks:
        inc.append(f".include {netlist}")
    for block, (parent, beh_file, _) in BLOCKS.items():
        if block in transistor_blocks:
            if parent:
                inc.append(f".include {ROOT / parent}")
        else:
            inc.append(f".include {(beh_files or {}).get(block, ROOT / beh_file)}")
    inc.append(f".include {ROOT / 'model' / 'ctrl.sp'}")
    inc.append(".include top.sp")
    writes = [(REG_BAND, 0x80 | c_code), (REG_FINE, f_code), (REG_CTRL, 0x01), (REG_RATIO, N_RATIO)]
    t_first = (t.first_write + 0.5) * TREF
    nodes = "ref xtop.fb dec en kick_en lock xtop.out f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5"
    lines = [f"* BEGLO loop, transistor blocks: {', '.join(sorted(transistor_blocks)) or 'none'}", *inc,
             "Vdd vdd 0 {vdd}",
             f"Vref ref 0 {ref_pwl(tstop, t_step, t.step_ps)}",
             f"Vrst rst_n 0 pwl(0 0 {t.rst:.4e} 0 {t.rst + 10e-12:.4e} {{vdd}})",
             *bus_pwl(writes, t_first),
             "Xctl vdd 0 ref dec rst_n we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 en c5 c4 c3 c2 c1 c0",
             "+ f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol ctrl",
             "Xtop vdd 0 ref en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 dec clk_out beglo",
             "* the clock spine that clk_out drives",
             "Cspine clk_out 0 {100f*cspread}",
             # reltol 1e-3 (the default) and a 4 ps largest step keep ~400 BSIM-CMG devices near 2 s
             # a simulated ns; phase errors are read to well under a ps at that step
             f".options method=trap reltol={reltol:g} minbreak=1e-14" + (f" chgtol={chgtol:g}" if chgtol else ""),
             f".tran {maxstep / 4:.3e} {tstop:.6e} 0 {maxstep:.3e}",
             # only the vectors the figures need are kept in memory
             f".save {' '.join('v(' + n + ')' for n in nodes.split())} i(vdd)"
             " i(v.xtop.vmdco) i(v.xtop.vmdiv) i(v.xtop.vmpd) i(v.xtop.vmbuf)",
             ".control",
             "set filetype=binary",
             "run",
             "write loop.raw all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder, transistor_blocks):
    """The top with its swaps, and the co-simulated logic's library in the run folder."""
    (folder / "top.sp").write_text(top_text(transistor_blocks))
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True, stdout=sys.stderr)
    shutil.copy(ROOT / "build" / "cosim" / "beglo_cosim.so", folder / "beglo_cosim.so")


# Numerical settings, tried in turn when ngspice stops on "timestep too small": the default charge
# tolerance (1e-14 C) is far above a node's charge here (0.2 fF x 0.7 V), and a sharp switching event
# then stalls the step control (two whole-loop runs stopped so, at 26 and 268 ns); a tighter one and
# a damped trapezoid rule (xmu): chgtol=1e-15 cost 25 % more time on a 30 ns stretch of the deck.
# That too stopped at 358 ns at tt in the sign-off run of commit a1eba0f; a second try would
# take the bench past CI's time, so there is one try until the deck is made robust (pending).
RETRIES = [" chgtol=1e-15 xmu=0.4"]


def run_ngspice(folder, name, text, minutes):
    """Run a deck (retrying with the settings of RETRIES on a stalled step); returns its raw vectors."""
    log = folder / f"{name}.log"
    raw = folder / "loop.raw"
    for k, extra in enumerate(RETRIES):
        deck_path = folder / f"{name}.sp"
        deck_path.write_text(re.sub(r"(?m)^(\.options .*)$", lambda m: m.group(1) + extra, text, count=1))
        if raw.exists():
            raw.unlink()
        with open(log, "w") as fh:
            rc = subprocess.call(["ngspice", "-b", deck_path.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                                 timeout=minutes * 60)
        out = log.read_text(errors="replace")
        bad = re.search(r"(?im)^.*(timestep too small|singular matrix|simulation\(s\) aborted|error on line|"
                        r"d_cosim failed|unknown subckt|could not find|fatal).*$", out)
        if rc == 0 and not bad and raw.exists():
            return waves.read_raw(raw)
        why = f"ngspice failed on {deck_path} (rc {rc}{': ' + bad.group(0).strip() if bad else ''}); see {log}"
        if not (bad and "too small" in bad.group(0).lower()) or k == len(RETRIES) - 1:
            raise RuntimeError(why)
        print(f"{why}; again with{RETRIES[k + 1]}", file=sys.stderr)
        log.rename(folder / f"{name}.try{k}.log")


# ---------------------------------------------------------------------------------------------
# figures

def figures(v, vdd, t_track, t_step, t, t_first_cmp):
    """The loop's figures from the raw vectors; raises where a window has too few edges."""
    time = v["time"]
    half = vdd / 2
    ref = waves.crossings(time, v["v(ref)"], half)
    fb = waves.crossings(time, v["v(xtop.fb)"], half)
    out = waves.crossings(time, v["v(xtop.out)"], half)
    r, e = waves.pair_edges(ref, fb, TREF / 2)
    lock_a = t_track + t.settle
    lock_b = lock_a + t.lock_cycles * TREF
    if lock_b > t_step:
        raise RuntimeError("lock window runs into the phase step")
    win = (r >= lock_a) & (r < lock_b)
    if win.sum() < 100:
        raise RuntimeError(f"only {win.sum()} reference cycles with a feedback edge in the lock window")
    ew = e[win] * 1e12
    o = out[(out >= lock_a) & (out < lock_b)]
    if o.size < 1000:
        raise RuntimeError(f"only {o.size} output edges in the lock window")
    fout = (o.size - 1) / (o[-1] - o[0])
    res = {
        "ferr_ppm": (fout / F_TARGET - 1) * 1e6,
        "spe_ps": float(ew.mean()),
        "pe_pp_ps": float(ew.max() - ew.min()),
        "lock_cycles": int(win.sum()),
    }
    sel = (time >= lock_a) & (time < lock_b)
    tt = time[sel]
    for key, vec in (("power", "i(vdd)"), ("power_dco", "i(v.xtop.vmdco)"), ("power_div", "i(v.xtop.vmdiv)"),
                     ("power_pd", "i(v.xtop.vmpd)"), ("power_buf", "i(v.xtop.vmbuf)")):
        i_mean = np.trapezoid(v[vec][sel], tt) / (tt[-1] - tt[0])
        sign = -1 if key == "power" else 1   # i(vdd) flows into the source's + node
        res[f"{key}_mw"] = sign * i_mean * vdd * 1e3
    # settling after the phase step: running mean of 8 cycles within 5 ps of the pre-step mean
    pre = ew.mean()
    after = r >= t_step
    ra, ea = r[after], e[after] * 1e12
    if ra.size < 16:
        raise RuntimeError("too few cycles after the phase step")
    run = np.convolve(ea, np.ones(8) / 8, mode="valid")
    ok = np.abs(run - pre) <= 5.0
    settled = None
    for i in range(ok.size):
        if ok[i:].all():
            settled = i + 7          # the last cycle of the first good 8-cycle window
            break
    if settled is None:
        # a figure, not a failed simulation: no settle_ns is printed (so no settle_diff_pct), and the
        # other figures stand
        print(f"the loop did not settle in the {ra.size} cycles after the phase step", file=sys.stderr)
    else:
        res["settle_ns"] = (ra[settled] - t_step) * 1e9
    # restart latency d0 (D4): the phase error at the first comparison after the warm restart,
    # one reference period after the ring starts (the codes are the preset ones, so the frequency
    # error adds well under a ps in that one period)
    k0 = np.argmin(np.abs(r - t_first_cmp))
    if abs(r[k0] - t_first_cmp) > TREF / 4:
        raise RuntimeError("no feedback edge at the first comparison after the restart")
    res["d0_ps"] = float(e[k0] * 1e12)
    lk = waves.crossings(time, v["v(lock)"], half)
    res["locked_ns"] = float(lk[0] * 1e9) if lk.size else -1.0
    res["_edges"] = (r, e)
    return res


def dco_at_corner(header, netlist, folder, vdd, maxstep):
    """The corner's DCO from the transistor cells, with the loop deck's own numerics (largest step,
    reltol 1e-3): at a 4 ps step the simulated ring runs about 2 % slower than at 1 ps, so codes
    found at another step would start the loop a long way from lock. Returns every band's two ends
    (f = 0 and 255, kick 0), the restart delay at the ring, and the codes (c, f) for 5 GHz: the band
    that holds it nearest its middle code, then a successive approximation on f."""
    import dcolib
    work = str(folder / "dco")
    codes_list = [(c, f, 0) for c in range(64) for f in (0, 255)]
    p, d0 = dcolib.measure(str(header), str(netlist), codes_list, work, vdd,
                           est=lambda c, f, k: 1.6 * dcolib.est_period(c, f, k), name="bandends",
                           maxstep=maxstep, reltol=1e-3)
    ends = {c: (p[2 * c], p[2 * c + 1]) for c in range(64)}
    pt = 1 / F_TARGET
    held = [(abs((p0 - pt) / (p0 - p255) * 255 - 127.5), c) for c, (p0, p255) in ends.items() if p255 <= pt <= p0]
    if not held:
        raise RuntimeError(f"no band of the DCO holds {F_TARGET / 1e9:.2f} GHz")
    c_code = min(held)[1]
    f_code = 0
    for bit in range(7, -1, -1):
        trial = f_code | (1 << bit)
        per, _ = dcolib.measure(str(header), str(netlist), [(c_code, trial, 0)], work, vdd, est=lambda *_: pt,
                                name=f"sa_{bit}", n_meas=8, maxstep=maxstep, reltol=1e-3)
        if per[0] >= pt:          # still slow (or exact): keep the bit
            f_code = trial
    return ends, d0, c_code, f_code


def fit_dco_beh(band_ends, d0, path, tq=15e-12):
    """A copy of model/dco_beh.sp fitted to the corner: the band table (period at f = 0, ps), the
    mean fine step of the band that holds 5 GHz, and the first-edge delay after enr."""
    table = ", ".join(f"{c},{band_ends[c][0] * 1e12:.4f}" for c in range(64))
    c5 = min(band_ends, key=lambda c: abs((band_ends[c][0] + band_ends[c][1]) / 2 - 1 / F_TARGET))
    lsb = (band_ends[c5][0] - band_ends[c5][1]) / 255 * 1e12
    text = (ROOT / "model" / "dco_beh.sp").read_text()
    text, n = re.subn(r"pwl\(v\(cv\), [^)]*\)(?= - )", f"pwl(v(cv), {table})", text)
    if n != 1:
        raise RuntimeError("model/dco_beh.sp: the band table (TBAND) was not found")
    text = re.sub(r"lsb=[0-9.e+-]+", f"lsb={lsb:.5f}", text, count=1)
    text = re.sub(r"tstart=[0-9.e+-]+", f"tstart={max(d0 - tq, 1e-12) * 1e12:.2f}", text, count=1)
    path.write_text(text)
    return {"lsb_ps": lsb, "c_5g_fit": c5}


def run_loop(folder, header, netlist, blocks, c_code, f_code, maxstep, minutes, beh_files=None):
    """One whole-loop run from a warm start; returns its figures and (edges, codes)."""
    t = Timing()
    # the RATIO write is held over the rise W = (first_write + 3.5) TREF; en is low from W and high
    # from W + 1 (t_restart); the ring, divider and PFD restart at W + 2; the first comparison is at
    # W + 3; tracking reads dec from W + 4 (rtl/beglo_ctrl.sv, "Restart windows")
    t_restart = (t.first_write + 4 + 0.5) * TREF
    t_track = t_restart + 3 * TREF
    t_step = t_track + t.settle + t.lock_cycles * TREF + TREF / 4
    tstop = t_step + t.after_step * TREF
    prepare(folder, blocks)
    text = deck(header, netlist, blocks, c_code, f_code, t, tstop, t_step, maxstep, beh_files=beh_files)
    v = run_ngspice(folder, "loop", text, minutes)
    res = figures(v, float(os.environ.get("SIGNOFF_VDD", 0.7)), t_track, t_step, t, t_restart + 2 * TREF)
    r, e = res.pop("_edges")
    cc, ff = codes(v, float(os.environ.get("SIGNOFF_VDD", 0.7)), r)
    np.savetxt(folder / "loop_edges.txt", np.c_[r * 1e9, e * 1e12, cc, ff], fmt=["%.4f", "%.3f", "%d", "%d"],
               header="ref edge (ns), phase error fb - ref (ps), c, f at that edge")
    return res


def codes(v, vdd, times):
    """f and c at the given times, from the saved code bits."""
    f = sum((np.interp(times, v["time"], v[f"v(f{k})"]) > vdd / 2).astype(int) << k for k in range(8))
    c = sum((np.interp(times, v["time"], v[f"v(c{k})"]) > vdd / 2).astype(int) << k for k in range(6))
    return c, f


def main():
    ap = argparse.ArgumentParser(description="BEGLO's loop deck")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--transistor", action="store_true", help="every block as transistors (the loop bench)")
    g.add_argument("--blocks", help="comma list of transistor blocks (dco, div, pfd, gfilt, uo_latch, outbuf), or none")
    ap.add_argument("--dir", help="run folder when not run by signoff")
    ap.add_argument("--codes", help="c,f for 5 GHz, skipping the DCO search (runs by hand)")
    ap.add_argument("--maxstep", type=float, default=4e-12)
    ap.add_argument("--minutes", type=float, default=70, help="time-out of each ngspice run (keeps the sign-off within CI's time)")
    a = ap.parse_args()

    c = corner_env()
    folder = Path(os.environ.get("SIGNOFF_DIR") or a.dir or "build/loop").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]) if "SIGNOFF_HEADER" in os.environ else own_header(folder, c)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else own_netlist(folder)
    spiceinit(folder)
    blocks = set(BLOCKS) if a.transistor else (set() if a.blocks == "none" else set(a.blocks.split(",")))
    unknown = blocks - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks: {sorted(unknown)}")

    # codes for 5 GHz at this corner, and the behavioural DCO fitted to it
    beh_files, fit = None, {}
    if a.codes:
        c_code, f_code = map(int, a.codes.split(","))
    elif "dco" in blocks:
        band_ends, d0, c_code, f_code = dco_at_corner(header, netlist, folder, c["vdd"], a.maxstep)
        fit = fit_dco_beh(band_ends, d0, folder / "dco_fit.sp")
        beh_files = {"dco": folder / "dco_fit.sp"}
    else:
        # the behavioural DCO's own table: T = tband(c) - lsb * f, tband from 570 ps (c = 0) to 130 ps (c = 63)
        best = None
        for cc in range(64):
            tb = 570 - cc * 440 / 63
            ff = (tb - 1e12 / F_TARGET) / 0.064
            if 0 <= ff <= 255 and (best is None or abs(ff - 127.5) < abs(best[1] - 127.5)):
                best = (cc, ff)
        c_code, f_code = best[0], int(best[1])
    print(f"codes for 5 GHz: c = {c_code}, f = {f_code}", file=sys.stderr)

    res = {}
    if a.transistor and beh_files:
        # the model: every block behavioural, the DCO fitted to this corner, the same deck and step
        mfold = folder / "model"
        mfold.mkdir(exist_ok=True)
        model = run_loop(mfold, header, netlist, set(), c_code, f_code, a.maxstep, a.minutes, beh_files)
        if "settle_ns" in model:
            res["model_settle_ns"] = model["settle_ns"]
        res["model_pe_pp_ps"] = model["pe_pp_ps"]
    res.update(run_loop(folder, header, netlist, blocks, c_code, f_code, a.maxstep, a.minutes, beh_files))
    if "model_settle_ns" in res and "settle_ns" in res:
        res["settle_diff_pct"] = abs(res["settle_ns"] - res["model_settle_ns"]) / res["model_settle_ns"] * 100
    res["c_5g"], res["f_5g"] = c_code, f_code
    res.update(fit)
    for k, val in res.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")


if __name__ == "__main__":
    main()
