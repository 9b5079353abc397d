"""BEGLO loop deck pieces."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numerics
import reference
import waves

ROOT = Path(__file__).resolve().parents[1]
FREF = 250e6
TREF = 1 / FREF
N_RATIO = 20
F_TARGET = N_RATIO * FREF

# The detector's threshold m at tt (pfd bench, m_ps: 2.9..5.3 ps over the corners). The decks place
# their first comparison relative to it; every figure that judges a decision against m keeps
# |e - m| > 2 ps, far outside that spread, so the estimate never decides a reading.
M_PS = 4.0

# Blocks of cells/beglo.sp: name -> (parent file for the transistor cell, or None)
PARENTS = {"dco": "cells/dco.sp", "div": "cells/div.sp", "pfd": None, "gfilt": None, "uo_latch": None,
           "outbuf": None, "refbuf": None}

# Behavioural twins: name -> (file, subckt)
BEHAVIOURAL = {"pfd": ("model/pfd_beh.sp", "pfd_beh"), "gfilt": ("model/gfilt_beh.sp", "gfilt_beh"),
               "uo_latch": ("model/uo_latch_beh.sp", "uo_latch_beh"), "outbuf": ("model/outbuf_beh.sp", "outbuf_beh"),
               "refbuf": ("model/refbuf_beh.sp", "refbuf_beh")}

# Register map of beglo_ctrl (doc/datasheet.md, "Registers")
REG_RATIO, REG_BAND, REG_FINE, REG_CTRL, REG_FRAC = 0, 1, 2, 3, 8
CTRL_WARM = 0x81     # fine preset enable and restart: gear 1 pull-in from the written codes
CTRL_RESUME = 0x83   # preset enable, resume and restart: straight into gear 2


class Timing:
    """The deck's time line in reference rises (rise k at (k + 0.5) TREF)."""
    rst = 1e-9           # rst_n released; the logic leaves reset on the second rise after it
    first_write = 2      # the rise over which the first bus write is held

    def __init__(self, n_writes):
        # the last write (CTRL) is held over rise W; en is low for the cycle after it, the DCO's
        # flop restarts ring, divider and detector on rise W + 2, comparison 1 is at W + 3
        self.ctrl = self.first_write + n_writes - 1
        self.restart = self.ctrl + 2
        self.first_cmp = self.restart + 1

    @staticmethod
    def at(k):
        return (k + 0.5) * TREF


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
    """Write a header like signoff's, for runs by hand."""
    model = {"tt": "TT", "ss": "SS", "ff": "FF"}[c["process"]]
    text = (f"* {c['corner']}\n.include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{model}.pm\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param cspread={c['cspread']}\n"
            f".param wlbank={c['wlbank']}\n.param sigvt1=0.032\n")
    path = folder / "header.spice"
    path.write_text(text)
    return path


def own_netlist(folder):
    """Write the leaf cells as signoff's netlist gives them, for runs by hand."""
    cells = ["dco_core", "dco_bank", "pfd", "gfilt", "uo_latch", "div_tspc", "div_cnt", "outbuf", "refbuf"]
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in cells))
    return path


def spiceinit(folder):
    """Write ngspice's start-up file where signoff has not set one."""
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\n{numerics.SPICEINIT}\n"
            f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        os.environ["SPICE_USERINIT_DIR"] = str(folder)


def setup(folder_arg):
    """Run folder, header, netlist and start-up file, from signoff or for a run by hand."""
    c = corner_env()
    folder = Path(os.environ.get("SIGNOFF_DIR") or folder_arg).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]) if "SIGNOFF_HEADER" in os.environ else own_header(folder, c)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else own_netlist(folder)
    spiceinit(folder)
    return c, folder, header, netlist


# ---------------------------------------------------------------------------------------------
# sources

def rise_time(k, shifts=()):
    """Reference rise k (mid-swing): (k + 0.5) TREF, and later by every shift (k0, ps) with k0 <= k."""
    return Timing.at(k) + sum(ps for k0, ps in shifts if k >= k0) * 1e-12


def lead_shifts(timing, period):
    """The shifts of a fast lead-in: rises 1 .. timing.restart come period apart (the writes and the
    logic's cold start before a resume), and TREF apart from the restart on. The restart resets ring,
    divider and detector, and the logic's registers hold what was written, so only the deck's time
    before the restart changes; at the 1 ps largest step it is points taken while the ring waits."""
    return [(k, (period - TREF) * 1e12) for k in range(1, timing.restart + 1)]


def ref_rises(tstop, shifts=()):
    """Reference rises (mid-swing) at (k + 0.5) TREF; shifts is a list of (k0, ps): every rise from
    rise k0 on comes that much later (shifts add up)."""
    out, k = [], 0
    while True:
        t0 = rise_time(k, shifts)
        if t0 > tstop:
            return out
        out.append(t0)
        k += 1


def ref_pwl(rises, tr=reference.RAMP):
    """Reference from its rises: 50 % duty, tr-long linear edges (the clock tree's, model/reference.py)."""
    return "pwl(" + reference.clock_pwl(rises, TREF, tr) + ")"


def bus_pwl(writes, t_first, period=TREF):
    """PWL sources for we, a3..a0, d7..d0: write j (addr, data) is held over the reference rise at
    t_first + j period (set at the fall before it, cleared at the fall after)."""
    names = ["we", "a3", "a2", "a1", "a0"] + [f"d{k}" for k in range(7, -1, -1)]
    levels = {n: [] for n in names}
    for j, (addr, data) in enumerate(writes):
        t_set = t_first + j * period - period / 2
        bits = {"we": 1, "a3": addr >> 3 & 1, "a2": addr >> 2 & 1, "a1": addr >> 1 & 1, "a0": addr & 1}
        bits.update({f"d{k}": data >> k & 1 for k in range(8)})
        for n in names:
            levels[n].append((t_set, bits[n]))
    t_end = t_first + len(writes) * period - period / 2
    lines = []
    for n in names:
        pts, last = ["0 0"], 0
        for t, b in levels[n] + [(t_end, 0)]:
            if b != last:
                pts += [f"{t:.6e} {'{vdd}' if last else 0}", f"{t + 10e-12:.6e} {'{vdd}' if b else 0}"]
                last = b
        lines.append(f"V{n} {n} 0 pwl(" + " ".join(pts) + ")")
    return lines


def resume_writes(c_code, f_real, ctrl=CTRL_RESUME, frac=None):
    """The register writes that start a deck on band c_code at fine code f_real: BAND, FINE, FRAC
    (the accumulator's 7 fractional bits, or frac in 1/128 codes where given) and CTRL."""
    fine = int(f_real)
    fr = int(round((f_real - fine) * 128)) if frac is None else frac
    if fr == 128:
        fine, fr = fine + 1, 0
    if not (0 <= fine <= 255 and 0 <= c_code <= 63):
        raise ValueError(f"codes out of range: c = {c_code}, f = {f_real}")
    return [(REG_BAND, 0x80 | c_code), (REG_FINE, fine), (REG_FRAC, fr), (REG_CTRL, ctrl)]


# ---------------------------------------------------------------------------------------------
# the deck

def top_text(swaps):
    """cells/beglo.sp with each block in swaps (name -> subckt) swapped for that subckt."""
    text = (ROOT / "cells" / "beglo.sp").read_text()
    for block, sub in swaps.items():
        text, n = re.subn(rf"(?m)^(X\S+ .*) {block}$", rf"\1 {sub}", text)
        if n != 1:
            raise RuntimeError(f"cells/beglo.sp: expected one instance of {block}, found {n}")
    return text


def deck(header, netlist, swaps, includes, writes, tstop, *, shifts=(), lock_step=None, done_cycles=None,
         stop_after=None, maxstep=numerics.MAXSTEP, title="BEGLO loop", pre=(), extra=(),
         ref_delay=reference.DELAY, options=numerics.OPTIONS):
    """The whole-loop deck: reference, reset, register writes, the co-simulated logic and the top,
    at the loop deck's numerics. swaps: blocks swapped (name -> subckt), whose files are in includes;
    every other block is the transistor cell. The supply ramps up in 100 ps from a zero start (uic):
    the operating point fails at -40 C (TSPC nodes held only by leakage).

    The reference has the fixed shifts (ref_rises) and, with lock_step = (window, ps, count, spacing),
    steps timed by the lock flag: tl integrates 1 V a ns while lock is high, and from tl = window +
    j spacing periods (j = 0..count-1) every edge comes (j + 1) ps later. The run stops once tl reaches done_cycles periods and time has passed stop_after
    (ngspice's `stop when`), or at tstop. pre: lines right after the title (model loading); extra:
    lines before the options (more breakpoints). ref_delay: the delay from the source's edges to the
    buffered reference's, where the breakpoint windows sit. With refbuf swapped (behavioural) the ref
    pin takes the PWL itself, its rises reference.DRIVER_DELAY later, in place of the tree's
    transistor buffer. options: the deck's .options line."""
    inc = [f".include {header}"]
    transistor = [b for b in PARENTS if b not in swaps]
    if transistor:
        inc.append(f".include {netlist}")
    inc += [f".include {ROOT / PARENTS[b]}" for b in transistor if PARENTS[b]]
    inc += [f".include {p}" for p in includes]
    inc += [f".include {ROOT / 'model' / 'ctrl.sp'}", ".include top.sp"]
    rises = ref_rises(tstop, shifts)
    # hold the writes over their rises, at the lead-in's spacing where the deck has one
    t_first = rises[Timing.first_write]
    bus_period = min(TREF, rises[Timing.first_write + 1] - t_first)
    # the ref pin: the tree's transistor buffer, or the PWL itself where refbuf is behavioural
    ideal_pin = "refbuf" in swaps
    lag = reference.DRIVER_DELAY if ideal_pin else 0.0
    window, step_ps, count, spacing = (tuple(lock_step) + (1, 0))[:4] if lock_step else (1e6, 0.0, 1, 0)
    nodes = "ref ref_buffered xtop.fb dec en kick_en lock gear xtop.out xtop.kick f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5"
    done = []
    if done_cycles is not None:
        done.append(f"v(tl) > {done_cycles * TREF * 1e9:g}")
    if stop_after is not None:
        done.append(f"time > {stop_after:.6e}")
    lines = [f"* {title}", *pre, *inc,
             "Vdd vdd 0 pwl(0 0 100p {vdd})",
             "* the reference as the clock tree gives it: refs0, and refs1.. with every edge later by the",
             "* lock-timed steps, through the tree's driver resistance into the top's ref port (refbuf)",
             f"Vrefs0 refs0 0 {ref_pwl([t + lag for t in rises])}",
             *[f"Vrefs{j} refs{j} 0 {ref_pwl([t + lag + j * step_ps * 1e-12 for t in rises])}" for j in range(1, count + 1)],
             "Bref ref_source 0 V = " + "".join(f"(v(tl) > {(window + j * spacing) * TREF * 1e9:g} ? v(refs{j + 1}) : "
                                         for j in reversed(range(count))) + "v(refs0)" + ")" * count,
             *(reference.ideal_lines if ideal_pin else reference.source_lines)("ref_source", "ref"),
             "* the lock clock: ns since the lock flag rose",
             "Btl 0 tl I = v(lock) > {vdd/2} ? 1e9 : 0",
             "Ctl tl 0 1",
             f"Bdone done 0 V = {' && '.join(done)} ? 1 : 0" if done else "Vdone done 0 0",
             f"Vrst rst_n 0 pwl(0 0 {Timing.rst:.4e} 0 {Timing.rst + 10e-12:.4e} {{vdd}})",
             *bus_pwl(writes, t_first, bus_period),
             "Xctl vdd 0 ref_buffered dec rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 en c5 c4 c3 c2 c1 c0",
             "+ f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol gear ctrl",
             "Xtop vdd 0 ref en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 dec clk_out ref_buffered beglo",
             "* the clock spine that clk_out drives",
             "Cspine clk_out 0 {100f*cspread}",
             "* the loop deck's numerics and their breakpoints at the buffered reference's edges",
             *numerics.breakpoints([t + ref_delay for t in rises], tstop),
             *(numerics.power_up_points() if maxstep > numerics.MAXSTEP else ()),
             *extra,
             f".options {options}",
             f".tran {maxstep / 4:.3e} {tstop:.6e} 0 {maxstep:.3e} uic",
             f".save {' '.join('v(' + n + ')' for n in nodes.split())} v(tl) v(done) i(vdd)"
             " i(v.xtop.vmdco) i(v.xtop.vmdiv) i(v.xtop.vmpd) i(v.xtop.vmbuf) i(v.xtop.vmref)",
             ".control",
             "set filetype=binary",
             *(["stop when v(done) > 0.5"] if done else []),
             "run",
             "write loop.raw all",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder, swaps):
    """Write the top with its swaps, and copy the co-simulated logic's library into the run folder."""
    (folder / "top.sp").write_text(top_text(swaps))
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True, stdout=sys.stderr)
    shutil.copy(ROOT / "build" / "cosim" / "beglo_cosim.so", folder / "beglo_cosim.so")


def run_ngspice(folder, name, text, minutes):
    """Run a deck once; returns its raw vectors. A stall, an error line in the log, a time-out or a
    missing raw file raises (ngspice can abort and still exit 0)."""
    log = folder / f"{name}.log"
    raw = folder / "loop.raw"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    if raw.exists():
        raw.unlink()
    print(f"{folder.name}/{name}: ngspice running", file=sys.stderr, flush=True)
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
