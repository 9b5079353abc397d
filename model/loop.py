"""BEGLO's whole loop in ngspice: the seed loop on behavioural blocks, the model, and the transistor loop.

    python3 model/loop.py --transistor     the `loop` bench: measures the DCO near 5 GHz at the corner
                                           and finds the codes for 5 GHz (the loop deck's numerics),
                                           runs the model (every block behavioural, the DCO fitted to
                                           that measurement), then the whole transistor deck, both
                                           from a warm start with beglo_ctrl co-simulated, and prints
                                           their figures
    python3 model/loop.py --blocks dco,div the same with only the named blocks as transistors and the
                                           others behavioural (model/*_beh.sp): the seed loop and the
                                           swap of one block at a time (--blocks none: all behavioural)

Run by signoff (as a command bench) it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and the
corner's parameters; run by hand it writes a tt header of its own into --dir.

The deck: an ideal 250 MHz reference (10 ps edges) with a +10 ps phase step; rst_n released at 1 ns;
the register bus writes BAND = 0x80 | c, FINE = f, CTRL = 0x81 (preset enable and restart, at the
reset ratio 20), one a reference cycle, which makes beglo_ctrl do one aligned restart on those codes
and then track (gear 1, then gear 2).
The phase error e_k = t(fb rise) - t(ref rise) at the PFD inputs, at vdd/2 (positive: fb late).
Numerics: model/numerics.py, the same for the DCO search, the model and the transistor deck (the model's
run with a 1 ps largest step, MODEL_MAXSTEP).

Reading rules (review R2; class Rules): no figure in lock comes before the lock flag rises. The deck
keeps its own clock of the lock (deck(): tl, ns since the flag rose): the +10 ps reference phase step
comes exactly Rules.window reference rises after the flag, and the run stops Rules.after cycles after
the step. The model and the transistor loop each run so. A run whose lock flag never rises, or whose
window's two halves differ in mean by more than Rules.halves_ps, prints locked_ns (-1 without lock)
and what it saw, no lock figures, and the reason on standard error; the rows read in lock then have
no value and fail.
A simulation that fails (stall, error, time-out) exits non-zero.

Figures (stdout, "name = number"; model_* from the model's run):
    locked_ns    the lock flag's first rise (-1: none); gear2_ns, gear 2's first cycle
    lock_cycles  reference cycles from lock to the phase step (the window, Rules.window)
    halves_ps    difference of the window's two halves in mean
    spe_ps       mean phase error over the window
    pe_pp_ps     peak-to-peak phase error over the window, where it holds Rules.pp_cycles cycles or more
                 (row phase_pp: at least 64 in lock); pe_pp_short_ps the same over a shorter window
    power_mw     supply power of every block of the top (clk_out into 100 fF), over the window
    power_<block>_mw   the same by block (dco, div, pd: pfd + gfilt + uo_latch, buf)
    ferr_ppm     mean output frequency over the run's last Rules.ferr_cycles reference cycles
                 (all in gear 2, the lock window among them) against 20 times the reference's own,
                 in ppm; ferr_cycles the cycles it spans (not printed where the span leaves gear 2)
    settle_ns    after the +10 ps reference step, the first cycle from which the 8-cycle running mean
                 of e stays within Rules.settle_ps of the window's mean to the end of the run (not
                 printed where it does not); settle_cycles the same in reference cycles;
                 after_cycles the cycles run after the step
    settle_diff_pct   |settle_ns - model_settle_ns| / model_settle_ns
    d0_ps        restart latency: the phase error at the first comparison after the restart (D4)
    c_5g, f_5g   the warm-start codes; lsb_ps, dco_d0_ps the DCO measured for the model, kick_lsb
                 the model's kick (KICK_LSB)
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
import numerics  # noqa: E402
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
    """The deck's time line, in reference cycles where not in s."""
    rst = 1e-9            # rst_n released: the logic leaves reset on the second rise after it
    first_write = 2       # reference cycle of the first bus write
    max_cycles = 200      # the model's run: its end where the lock flag never rises
    # The transistor run's end, in reference cycles a corner, so that a corner's loop bench stays
    # within CI's 70 minutes. Measured here (signoff sim, three loop corners side by side, the work
    # after commit 0f979da, warm start from the loaded search): tt 8.0 s a simulated ns (448 ns in
    # 3590 s; 65 minutes with the 5-minute search and model), ff_cold 11.0 (336 ns in 3709 s; the
    # search 10 minutes); earlier sign-off runs put ss_hot at 0.73, ss_cold at 0.98 and ff_hot at 1.0
    # times tt's. With 15 % more for the sign-off's eight runs side by side and CI's 1.1 times these,
    # a corner gets about 55 minutes of deck here: 88 cycles (352 ns) at tt, ss_cold and ff_hot, 120
    # at ss_hot, 61 at ff_cold. In the runs above the tt loop locked at 306 ns and its 32-cycle window
    # ended at 434 ns, and ff_cold locked at 214 ns. In the sign-off run of commit daa7fc0 these cuts
    # held the whole lock window at ss_hot and ss_cold only (signoff/pending, R5_time).
    transistor_cycles = {"tt": 88, "ss_hot": 120, "ss_cold": 88, "ff_hot": 88, "ff_cold": 61}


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
            f"set num_threads=1\nset ng_nomodcheck\n{numerics.SPICEINIT}\n"
            f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)   # for runs in sub-folders too


# ---------------------------------------------------------------------------------------------
# deck pieces

def ref_rises(tstop, t_step, step_ps):
    """The reference's rising edges (mid-swing): (k + 0.5) TREF, later by step_ps from t_step on."""
    out, k = [], 0
    while True:
        t0 = (k + 0.5) * TREF + (step_ps * 1e-12 if (k + 0.5) * TREF >= t_step else 0.0)
        if t0 > tstop:
            return out
        out.append(t0)
        k += 1


def ref_pwl(tstop, t_step, step_ps, tr=10e-12):
    """Reference: rising edges at ref_rises(), 50 % duty, tr edges."""
    pts = ["0 0"]
    for t0 in ref_rises(tstop, t_step, step_ps):
        t1 = t0 + TREF / 2
        pts += [f"{t0 - tr / 2:.6e} 0", f"{t0 + tr / 2:.6e} {{vdd}}", f"{t1 - tr / 2:.6e} {{vdd}}", f"{t1 + tr / 2:.6e} 0"]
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


def deck(header, netlist, transistor_blocks, c_code, f_code, t, tstop, done_cycles=None,
         maxstep=numerics.MAXSTEP, beh_files=None):
    """The whole-loop deck from a warm start: the reference, reset, the warm-start writes, the logic
    and the top, at the loop deck's numerics. The supply ramps up in 100 ps from a zero start (uic):
    every node starts at 0 V as in the block benches, since the operating point fails at -40 C (TSPC
    nodes held only by leakage).

    The bench's own clock of the lock: tl integrates 1 V a ns while the lock flag is high. The
    reference is refa until tl reaches Rules.window periods, refb (every edge Rules.step_ps later)
    after: the phase step comes exactly Rules.window reference rises after the lock flag, which rises
    a clock-to-output after a rise, while both are high. The run stops (ngspice's `stop when`) once tl
    has reached done_cycles periods, or at tstop."""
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
    # CTRL[7] restarts at the ratio held, 20 from reset (N_RATIO): one write fewer than a RATIO write
    writes = [(REG_BAND, 0x80 | c_code), (REG_FINE, f_code), (REG_CTRL, 0x81)]
    t_first = (t.first_write + 0.5) * TREF
    nodes = "ref xtop.fb dec en kick_en lock gear xtop.out f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5"
    lines = [f"* BEGLO loop, transistor blocks: {', '.join(sorted(transistor_blocks)) or 'none'}", *inc,
             "Vdd vdd 0 pwl(0 0 100p {vdd})",
             "* the reference: refa, and refb with every edge Rules.step_ps later, chosen by the lock clock",
             f"Vrefa refa 0 {ref_pwl(tstop, tstop, 0.0)}",
             f"Vrefb refb 0 {ref_pwl(tstop, 0.0, Rules.step_ps)}",
             f"Bref ref 0 V = v(tl) > {Rules.window * TREF * 1e9:g} ? v(refb) : v(refa)",
             "* the lock clock (tl, ns since the lock flag rose); done stops the run",
             "Btl 0 tl I = v(lock) > {vdd/2} ? 1e9 : 0",
             "Ctl tl 0 1",
             f"Bdone done 0 V = v(tl) > {(done_cycles or 0) * TREF * 1e9:g} ? 1 : 0",
             f"Vrst rst_n 0 pwl(0 0 {t.rst:.4e} 0 {t.rst + 10e-12:.4e} {{vdd}})",
             *bus_pwl(writes, t_first),
             "Xctl vdd 0 ref dec rst_n we a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 en c5 c4 c3 c2 c1 c0",
             "+ f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol gear ctrl",
             "Xtop vdd 0 ref en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 dec clk_out beglo",
             "* the clock spine that clk_out drives",
             "Cspine clk_out 0 {100f*cspread}",
             "* the loop deck's numerics (model/numerics.py) and their breakpoints at the reference rises",
             *numerics.breakpoints(ref_rises(tstop, tstop, 0.0), tstop),
             f".options {numerics.OPTIONS}",
             f".tran {maxstep / 4:.3e} {tstop:.6e} 0 {maxstep:.3e} uic",
             # only the vectors the figures need are kept in memory
             f".save {' '.join('v(' + n + ')' for n in nodes.split())} v(tl) v(done) i(vdd)"
             " i(v.xtop.vmdco) i(v.xtop.vmdiv) i(v.xtop.vmpd) i(v.xtop.vmbuf)",
             ".control",
             "set filetype=binary",
             *(["stop when v(done) > 0.5"] if done_cycles else []),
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


def run_ngspice(folder, name, text, minutes):
    """Run a deck once at the loop deck's numerics; returns its raw vectors. A stall, an error line
    in the log, a time-out or a missing raw file raises (ngspice can abort and still exit 0)."""
    log = folder / f"{name}.log"
    raw = folder / "loop.raw"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    if raw.exists():
        raw.unlink()
    with open(log, "w") as fh:
        try:
            rc = subprocess.call(["ngspice", "-b", deck_path.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT,
                                 timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice on {deck_path} passed its {minutes:g} minutes; see {log}") from None
    out = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(timestep too small|singular matrix|simulation\(s\) aborted|error on line|"
                    r"d_cosim failed|unknown subckt|could not find|fatal).*$", out)
    if rc != 0 or bad or not raw.exists():
        raise RuntimeError(f"ngspice failed on {deck_path} (rc {rc}{': ' + bad.group(0).strip() if bad else ''}); "
                           f"see {log}")
    return waves.read_raw(raw)


# ---------------------------------------------------------------------------------------------
# figures

def lock_figures(v, vdd, t_first_cmp, rules):
    """The loop's figures, read only in lock (review R2). Returns (figures, edges, why): why is None
    when the lock figures stand, else the reason there are none (then figures holds only locked_ns,
    d0_ps and what was seen)."""
    time = v["time"]
    half = vdd / 2
    ref = waves.crossings(time, v["v(ref)"], half)
    fb = waves.crossings(time, v["v(xtop.fb)"], half)
    r, e = waves.pair_edges(ref, fb, TREF / 2)
    res = {}
    # restart latency d0 (D4): the phase error at the first comparison after the warm restart
    k0 = np.argmin(np.abs(r - t_first_cmp)) if r.size else 0
    if r.size and abs(r[k0] - t_first_cmp) <= TREF / 4:
        res["d0_ps"] = float(e[k0] * 1e12)
    g2 = waves.crossings(time, v["v(gear)"], half)
    if g2.size:
        res["gear2_ns"] = float(g2[0] * 1e9)
    lk = waves.crossings(time, v["v(lock)"], half)
    t_lock = float(lk[0]) if lk.size else None
    res["locked_ns"] = t_lock * 1e9 if t_lock is not None else -1.0
    if t_lock is None:
        return res, (r, e), "no lock in the run"
    # the phase step: where the deck's lock clock reached the window (deck(), Bref)
    st = waves.crossings(time, v["v(tl)"], rules.window * TREF * 1e9)
    t_step = float(st[0]) if st.size else None
    win = (r > t_lock) & (r < (t_step if t_step is not None else time[-1]))
    n_win = int(win.sum())
    res["lock_cycles"] = n_win
    if t_step is None or n_win < rules.window:
        return res, (r, e), f"only {n_win} reference cycles in lock before the run ended (need {rules.window})"
    if (np.interp(r[win], time, v["v(lock)"]) < half).any():
        return res, (r, e), "the lock flag fell inside the window"
    ew = e[win] * 1e12
    h = n_win // 2
    halves = abs(ew[:h].mean() - ew[h:].mean())
    res["halves_ps"] = float(halves)
    if halves > rules.halves_ps:
        return res, (r, e), f"the lock window's halves differ by {halves:.2f} ps in mean (more than {rules.halves_ps})"
    res["spe_ps"] = float(ew.mean())
    # row phase_pp reads the peak-to-peak over at least rules.pp_cycles cycles in lock: a shorter
    # window's peak-to-peak is printed under another name, and the row has no value
    pp = float(ew.max() - ew.min())
    res["pe_pp_ps" if n_win >= rules.pp_cycles else "pe_pp_short_ps"] = pp
    # power over the window, whole reference periods
    rw = r[win]
    sel = (time >= rw[0]) & (time <= rw[-1])
    tt = time[sel]
    for key, vec in (("power", "i(vdd)"), ("power_dco", "i(v.xtop.vmdco)"), ("power_div", "i(v.xtop.vmdiv)"),
                     ("power_pd", "i(v.xtop.vmpd)"), ("power_buf", "i(v.xtop.vmbuf)")):
        i_mean = np.trapezoid(v[vec][sel], tt) / (tt[-1] - tt[0])
        sign = -1 if key == "power" else 1   # i(vdd) flows into the source's + node
        res[f"{key}_mw"] = sign * i_mean * vdd * 1e3
    # output frequency over the last rules.ferr_cycles reference cycles of the run, all in gear 2
    # with the lock window among them: output cycles between the span's first and last reference
    # rise against N times its reference cycles (the phase step is the reference's own, and a
    # loop in lock follows it)
    out = waves.crossings(time, v["v(xtop.out)"], half)
    span = ref[ref < time[-1] - TREF / 4][-(rules.ferr_cycles + 1):]
    in_g2 = np.interp(span, time, v["v(gear)"]) > half
    if span.size == rules.ferr_cycles + 1 and in_g2.all() and span[0] < t_lock:
        n_out = np.interp(span[-1], out, np.arange(out.size)) - np.interp(span[0], out, np.arange(out.size))
        res["ferr_cycles"] = int(span.size - 1)
        res["ferr_ppm"] = float((n_out / (N_RATIO * (span.size - 1)) - 1) * 1e6)
    # settling after the phase step: the 8-cycle running mean of e within rules.settle_ps of the lock
    # window's mean, and staying there to the end of the run
    after = r >= t_step
    ra, ea = r[after], e[after] * 1e12
    res["after_cycles"] = int(ra.size)
    if ra.size >= 8:
        run_mean = np.convolve(ea, np.ones(8) / 8, mode="valid")
        ok = np.abs(run_mean - res["spe_ps"]) <= rules.settle_ps
        bad = np.flatnonzero(~ok)
        first = 0 if bad.size == 0 else bad[-1] + 1
        if first < ok.size:
            res["settle_ns"] = float((ra[first + 7] - t_step) * 1e9)
            res["settle_cycles"] = int(first + 7 + 1)
    return res, (r, e), None


class Rules:
    """The loop bench's reading rules (architecture, "Benches, rows and run time"; review R2)."""
    window = 32        # reference cycles between the lock flag and the phase step
    pp_cycles = 64     # the least cycles in lock that row phase_pp reads its peak-to-peak over
    halves_ps = 2.0    # the window's two halves agree in mean within this
    settle_ps = 2.0    # settled: the 8-cycle running mean within this of the lock mean, and staying
    step_ps = 10.0     # the reference phase step
    after = 24         # reference cycles after the step (the sign-off run of commit 4ce7cea, which ran 28:
                       # settled in 18..24 with the settling read the same at 24)
    ferr_cycles = 100  # ferr_ppm's span (row lock_tt), the run's last cycles, all in gear 2


# The DCO's loads in the loop (cells/beglo.sp): the divider at N = 20, the output buffer into the
# clock spine, and out's wire. They move the ring: at tt, c = 54, f = 192, the period read 200.02 ps
# with 1 fF on out and 199.85 ps with these loads (0.17 ps, 4 fine codes); a ref clocking the enable
# flop moved it by 0.04 ps more (scratch runs of 40 ns, commit 0f979da). The search found its codes
# without them until then, and the loop started about 6 codes fast (notes/failures.md).
LOADS = [f".include {ROOT / 'cells' / 'div.sp'}",
         "* the DCO's loads in the loop (cells/beglo.sp): divider at N = 20, output buffer, spine, wires",
         "Xdiv vdd vss out enr n4 n3 n2 n1 n0 fb div",
         *[f"Vn{k} n{k} 0 {'{vdd}' if (N_RATIO >> k) & 1 else 0}" for k in range(5)],
         "Cwfb fb vss {1f*cspread}",
         "Xbuf vdd vss out clk_out outbuf",
         "Cspine clk_out vss {100f*cspread}"]
CLOAD = "{1f*cspread}"   # out's wire between blocks (cells/beglo.sp, Cwout)


def dco_search(header, netlist, folder, vdd):
    """The corner's DCO near 5 GHz, from the transistor cells at the loop deck's exact numerics
    (model/numerics.py, its breakpoints included) and with its loads in the loop (LOADS): the
    numerics move the simulated ring by up to 2 % (step) and 740 ppm (chgtol), and the loads by
    0.1 %, so codes found otherwise would start the loop far from lock (review R5). The ends of the
    bands around the tt estimate (widened until one holds 5 GHz), the restart delay at the ring;
    then, in the band that holds 5 GHz nearest its middle, one run through 7 fine codes (FIT_SPAN,
    FIT_STEP) around the band's straight-line estimate with ref clocking the enable flop as in the loop, and
    the code for 5 GHz from a straight line through their periods (a single period scatters by
    about 1 LSB at these numerics; FIT_PERIODS periods a code and the line average it)."""
    import dcolib
    work = folder / "dco"
    pt = 1 / F_TARGET

    def measure(codes_list, name, est, n_meas=1, ref_period=None):
        w = dcolib.plan([codes_list[0]] + list(codes_list), est, n_meas=n_meas)
        text = dcolib.deck(str(header), str(netlist), w, maxstep=numerics.MAXSTEP, title=f"dco search {name}",
                           options=numerics.OPTIONS, cload=CLOAD, ref_period=ref_period,
                           extra=LOADS + numerics.breakpoints(
                               [k * TREF + TREF / 2 for k in range(int(w[-1][4] / TREF) + 2)], w[-1][4]))
        vec = dcolib.run(text, str(work), name)
        return dcolib.periods(vec, w, vdd, n_meas)[1:], dcolib.first_edge(vec, vdd)

    def line_code(p0, p255):
        """5 GHz's fine code on the straight line through a band's two ends."""
        return (p0 - pt) / (p0 - p255) * 255

    # the tt estimate's band for 5 GHz, then the bands around it
    c_est = min(range(64), key=lambda c: abs(dcolib.est_period(c, 128, 0) - pt))
    lo, hi = max(c_est - 4, 0), min(c_est + 4, 63)
    ends = {}
    while True:
        todo = [c for c in range(lo, hi + 1) if c not in ends]
        p, d0 = measure([(c, f, 0) for c in todo for f in (0, 255)], f"bands{lo}_{hi}",
                        lambda c, f, k: 1.6 * dcolib.est_period(c, f, k))
        ends.update({c: (p[2 * j], p[2 * j + 1]) for j, c in enumerate(todo)})
        held = [(abs(line_code(p0, p255) - 127.5), c) for c, (p0, p255) in ends.items() if p255 <= pt <= p0]
        if held or (lo == 0 and hi == 63):
            break
        # widen towards the target only: every band read too fast (its f = 0 period short of the
        # target) means slower bands, lower c; every one too slow, higher c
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
    # the band's ends put 5 GHz up to 12 codes off at ff_hot (the fine steps are not all equal): the
    # fine run is centred again on its own line's code where that lies outside the codes it read
    for attempt in range(FIT_RUNS):
        base = int(round(min(max(f_star, FIT_SPAN), 255 - FIT_SPAN)))
        fits = [base + j for j in range(-FIT_SPAN, FIT_SPAN + 1, FIT_STEP)]
        per, _ = measure([(c_code, f, 0) for f in fits], f"fine{attempt}", lambda *_: pt, n_meas=FIT_PERIODS,
                         ref_period=TREF)
        slope, icpt = np.polyfit(fits, per, 1)
        f_star = (pt - icpt) / slope
        if slope < 0 and fits[0] - 1 <= f_star <= fits[-1] + 1:
            break
    else:
        raise RuntimeError(f"the fine codes {fits[0]}..{fits[-1]} of band {c_code} do not bracket "
                           f"{F_TARGET / 1e9:.2f} GHz (line: code {f_star:.2f}), {FIT_RUNS} runs")
    np.savetxt(work / "fine_fit.txt", np.c_[fits, np.asarray(per) * 1e12], fmt=["%d", "%.4f"],
               header=f"band {c_code}: fine code, mean period (ps) over {FIT_PERIODS} periods; 5 GHz at {f_star:.3f}")
    return ends, d0, c_code, f_star


FIT_SPAN = 12       # the fine run reads codes base - 12 .. base + 12, every FIT_STEP-th one
FIT_STEP = 4
FIT_RUNS = 3        # fine runs at most (each centred on the last one's line)
FIT_PERIODS = 16    # periods a code in the fine run


# The kick in fine LSBs for the model: cells/dco_bank.sp's kick toggled every reference period, as the
# loop drives it, moved the mean period at tt by 0.013 ps, half a kick of 0.027 ps, 0.65 of an LSB
# (0.041 ps). The kick and the LSB are both capacitance switched at mid, so their ratio is taken as the
# same at every corner. Not measured in the bench: a 24 ns toggled reading from a cold start read 3.8
# LSB (the off cells' switch nodes still settling from 0 V), and an 8-period one scatters by 0.5 LSB.
KICK_LSB = 0.65


def fit_dco_beh(band_ends, d0, kick_lsb, c5, f5, path, tq=15e-12):
    """A copy of model/dco_beh.sp fitted to the corner: the band table (period at f = 0, ps) over the
    bands measured, the mean fine step of the band that holds 5 GHz, the kick, and the first-edge
    delay after enr. The band that holds 5 GHz is anchored at the search's result: its period is
    1 / 5 GHz at the real code f5 (the fine run's line), so that the model starts about as far from
    lock as the transistor loop does (a straight line through the band's two ends put 5 GHz 1.4 codes
    away at tt: the fine steps are not all equal)."""
    lsb = (band_ends[c5][0] - band_ends[c5][1]) / 255 * 1e12
    t0 = {c: band_ends[c][0] * 1e12 for c in band_ends}
    t0[c5] = 1e12 / F_TARGET + lsb * f5
    table = ", ".join(f"{c},{t0[c]:.4f}" for c in sorted(t0))
    text = (ROOT / "model" / "dco_beh.sp").read_text()
    text, n = re.subn(r"pwl\(v\(cv\), [^)]*\)(?= - )", f"pwl(v(cv), {table})", text)
    if n != 1:
        raise RuntimeError("model/dco_beh.sp: the band table (TBAND) was not found")
    text = re.sub(r"lsb=[0-9.e+-]+", f"lsb={lsb:.5f}", text, count=1)
    text = re.sub(r"kcells=[0-9.e+-]+", f"kcells={kick_lsb:.4f}", text, count=1)
    text = re.sub(r"tstart=[0-9.e+-]+", f"tstart={max(d0 - tq, 1e-12) * 1e12:.2f}", text, count=1)
    path.write_text(text)
    return {"lsb_ps": lsb, "kick_lsb": kick_lsb, "dco_d0_ps": d0 * 1e12}


def run_loop(folder, header, netlist, blocks, c_code, f_code, minutes, beh_files=None, rules=Rules,
             maxstep=numerics.MAXSTEP, max_cycles=Timing.max_cycles):
    """One whole-loop run from a warm start; returns (figures, why) as lock_figures does. The run
    stops rules.window + rules.after cycles after the lock flag rises, or at max_cycles. (It no
    longer runs on at tt until rules.ferr_cycles cycles of gear 2, for ferr_ppm: that took the tt
    run, the sign-off's longest, past CI's two hours; ferr_ppm is printed where the run's last
    rules.ferr_cycles cycles are all in gear 2.)"""
    t = Timing()
    # the CTRL write is held over the rise W = (first_write + 2.5) TREF; en is low from W and high
    # from W + 1 (t_restart); the ring, divider and PFD restart at W + 2; the first comparison is at
    # W + 3 (rtl/beglo_ctrl.sv, "Restart windows")
    t_restart = (t.first_write + 3 + 0.5) * TREF
    tstop = max_cycles * TREF
    prepare(folder, blocks)
    text = deck(header, netlist, blocks, c_code, f_code, t, tstop, done_cycles=rules.window + rules.after,
                maxstep=maxstep, beh_files=beh_files)
    v = run_ngspice(folder, "loop", text, minutes)
    vdd = float(os.environ.get("SIGNOFF_VDD", 0.7))
    res, (r, e), why = lock_figures(v, vdd, t_restart + 2 * TREF, rules)
    cc, ff = codes(v, vdd, r)
    lk = (np.interp(r, v["time"], v["v(lock)"]) > vdd / 2).astype(int)
    g2 = (np.interp(r, v["time"], v["v(gear)"]) > vdd / 2).astype(int)
    np.savetxt(folder / "loop_edges.txt", np.c_[r * 1e9, e * 1e12, cc, ff, lk, g2],
               fmt=["%.4f", "%.3f", "%d", "%d", "%d", "%d"],
               header="ref edge (ns), phase error fb - ref (ps), c, f, lock, gear 2 at that edge")
    return res, why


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
    if "dco" in blocks and not a.codes:
        band_ends, d0, c_code, f_star = dco_search(header, netlist, folder, c["vdd"])
        f_code = int(round(f_star))
        fit = fit_dco_beh(band_ends, d0, KICK_LSB, c_code, f_star, folder / "dco_fit.sp")
        fit["f_star"] = f_star
        beh_files = {"dco": folder / "dco_fit.sp"}
    elif a.codes:
        c_code, f_code = map(int, a.codes.split(","))
    else:
        # the behavioural DCO's own table: T = tband(c) - lsb * f, tband from 570 ps (c = 0) to 130 ps (c = 63)
        best = None
        for cc in range(64):
            tb = 570 - cc * 440 / 63
            ff = (tb - 1e12 / F_TARGET) / 0.051
            if 0 <= ff <= 255 and (best is None or abs(ff - 127.5) < abs(best[1] - 127.5)):
                best = (cc, ff)
        c_code, f_code = best[0], int(best[1])
    print(f"codes for 5 GHz: c = {c_code}, f = {f_code}", file=sys.stderr)
    res = dict(fit)
    res["c_5g"], res["f_5g"] = c_code, f_code

    # 1. the model: every block behavioural, the DCO fitted to this corner where it was measured
    mfold = folder / "model"
    mfold.mkdir(exist_ok=True)
    model, mwhy = run_loop(mfold, header, netlist, set(), c_code, f_code, a.minutes, beh_files,
                           maxstep=numerics.MODEL_MAXSTEP)
    for key in ("locked_ns", "settle_ns", "pe_pp_ps", "pe_pp_short_ps", "spe_ps"):
        if key in model:
            res[f"model_{key}"] = model[key]
    if mwhy:
        print(f"model: {mwhy}", file=sys.stderr)

    # 2. the loop as asked (every block as transistors for the loop bench)
    if blocks:
        loop_res, why = run_loop(folder, header, netlist, blocks, c_code, f_code, a.minutes, beh_files,
                                 max_cycles=Timing.transistor_cycles[c["corner"]])
    else:
        loop_res, why = model, mwhy     # every block behavioural: the model's run is the loop asked for
    res.update(loop_res)
    if why is None and "settle_ns" in res and "model_settle_ns" in res:
        res["settle_diff_pct"] = abs(res["settle_ns"] - res["model_settle_ns"]) / res["model_settle_ns"] * 100
    emit(res)
    if why:
        # a figure of the design, not a failed simulation: the rows read in lock get no value and
        # fail (their reason in signoff/pending); a simulation that failed has raised before here
        print(f"no lock figures: {why}", file=sys.stderr)


def emit(res):
    for k, val in res.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")


if __name__ == "__main__":
    main()
