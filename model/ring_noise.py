"""BEGLO ring phase noise."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dcolib  # noqa: E402
import deck  # noqa: E402
import numerics  # noqa: E402

F_TARGET = 5e9
TREF = 4e-9                  # the reference period: w is the ring's phase noise over one
F_LOW = 10e3                 # lowest offset of the integrations (the budget's band)
MAXSTEP = 1e-12              # transient step: edges read to about a femtosecond
T_START = 400e-12            # ref rise that starts the ring (en high from 250 ps)
SETTLE = 1.2e-9              # from t = 0 to the first period read
PRE_PERIODS = 10             # unkicked periods that fix the period before the first kick
SLOT = 3.0                   # periods from one kick to the next
GUARD = 1.2                  # periods after a kick before out's edges are read again
KICK_WIDTH = 2e-12           # base of the triangular kick current
KICK_SWING = 0.02            # a kick moves its node by about this fraction of vdd
NOISE_FREQS = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
GROUPS = ("chain", "tree", "driver", "bank")
SHORT = {"points": 20, "kicks": 5}
FULL = {"points": 50, "kicks": 9}


@dataclass
class Result:
    """The free ring's phase noise at its 5 GHz code; BSIM-CMG's default noise parameters."""
    c: int
    f: int
    f0_hz: float
    offsets_hz: np.ndarray
    l_dbc_hz: np.ndarray
    by_source: dict
    w_ps: float
    w_white_ps: float
    cycle_jitter_fs: float
    corner_hz: float
    white: dict = field(default_factory=dict)
    flicker: dict = field(default_factory=dict)
    isf: dict = field(default_factory=dict)
    by_device: dict = field(default_factory=dict)


class NoiseError(RuntimeError):
    """A failed run or a missing figure."""


# ---- the DCO as one flat netlist, so sources reach its inner nodes -------------------------------

def read_subckts(*paths):
    """{name: (ports, body lines)} of every .subckt in the files."""
    subs = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            s = raw.split(";")[0].rstrip()
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:]
            elif s and not s.startswith("*"):
                lines.append(s)
        name = None
        for s in lines:
            tok = s.split()
            key = tok[0].lower()
            if key == ".subckt":
                name, ports, body = tok[1].lower(), [t.lower() for t in tok[2:]], []
            elif key == ".ends":
                if name is None:
                    raise NoiseError(f"{path}: .ends without .subckt")
                subs[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(s)
    return subs


def flatten(subs, cell, ports, prefix):
    """Device lines of one instance, inner nets named as ngspice names them (prefix + net)."""
    if cell not in subs:
        raise NoiseError(f"subcircuit {cell} not found")
    formal, body = subs[cell]
    if len(formal) != len(ports):
        raise NoiseError(f"{cell}: {len(ports)} nets for {len(formal)} ports")
    net = dict(zip(formal, ports))

    def name(n):
        n = n.lower()
        return n if n == "0" else net.get(n, prefix + n)

    out = []
    for s in body:
        tok = s.split()
        kind = tok[0][0].upper()
        tag = prefix.replace(".", "_")
        if kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            out += flatten(subs, pos[-1].lower(), [name(n) for n in pos[:-1]], f"{prefix}{tok[0].lower()}.")
        elif kind == "N":
            out.append(" ".join([f"N{tag}{tok[0][1:]}"] + [name(n) for n in tok[1:5]] + tok[5:]))
        elif kind in "CR":
            out.append(" ".join([f"{kind}{tag}{tok[0][1:]}"] + [name(n) for n in tok[1:3]] + tok[3:]))
        else:
            raise NoiseError(f"{cell}: no rule to flatten '{s}'")
    return out


def dco_lines(netlist):
    """The DCO (dco_core, dco_bank and their parent) as instance xd, flat."""
    subs = read_subckts(netlist, ROOT / "cells" / "dco.sp")
    ports = ["vdd", "vss", "en", "ref", *[f"c{k}" for k in range(5, -1, -1)],
             *[f"f{k}" for k in range(7, -1, -1)], "kick", "out", "enr"]
    return flatten(subs, "dco", ports, "xd.")


def node_caps(lines):
    """A rough capacitance of each net (F): fins at gates and diffusions, and the capacitors
    (at cspread = wlbank = 1); it only sizes the kicks."""
    cap = {}
    for s in lines:
        tok = s.split()
        if tok[0][0] == "N":
            fins = float(re.search(r"nfin=(\d+)", s).group(1))
            for j, n in enumerate(tok[1:4]):
                cap[n] = cap.get(n, 0.0) + fins * (0.05e-15 if j == 1 else 0.03e-15)
        elif tok[0][0] == "C":
            v = re.sub(r"[{}]", "", tok[3]).replace("cspread", "1").replace("wlbank", "1")
            v = float(eval(v.replace("f", "e-15"), {"__builtins__": {}}))
            for n in tok[1:3]:
                cap[n] = cap.get(n, 0.0) + v
    return cap


# ---- decks and runs ----------------------------------------------------------------------------

def code_sources(c, f, kick=0):
    """Static code inputs."""
    bit = lambda v, k: "{vdd}" if (v >> k) & 1 else "0"
    return ([f"vc{k} c{k} 0 {bit(c, k)}" for k in range(6)]
            + [f"vf{k} f{k} 0 {bit(f, k)}" for k in range(8)] + [f"vk kick 0 {bit(kick, 0)}"])


def tran_deck(header, lines, c, f, tstop, saves, extra=(), title="ring"):
    """Free-running ring at (c, f), 1 fF on out (as the dco bench), started at T_START."""
    return "\n".join([
        f"* {title}", f".include {header}", *lines,
        "vdd vdd 0 {vdd}", "vss vss 0 0",
        "vref ref 0 pwl(0 0 15p 0 25p {vdd} 145p {vdd} 155p 0 395p 0 405p {vdd})",
        "ven en 0 pwl(0 0 245p 0 255p {vdd})",
        *code_sources(c, f), "Cl out vss 1f", *extra,
        f".options {numerics.OPTIONS}",
        f".tran {MAXSTEP / 4:.3e} {tstop:.5e} 0 {MAXSTEP:.3e} uic",
        ".save " + " ".join(f"v({n})" for n in saves), ".end"]) + "\n"


def run_tran(text, folder, name):
    """One transient through dcolib.run; a failed or short one raises NoiseError."""
    try:
        vec = dcolib.run(text, str(folder), name)
    except RuntimeError as e:
        raise NoiseError(str(e)) from e
    tstop = float(re.search(r"\.tran \S+ (\S+)", text).group(1))
    if vec["time"][-1] < 0.999 * tstop:
        raise NoiseError(f"{name}: transient stopped at {vec['time'][-1]:.4e} s of {tstop:.4e}")
    return vec


def edges(t, v, vdd):
    """(rising, falling) crossings at vdd/2."""
    return dcolib.crossings(t, v, vdd / 2, True), dcolib.crossings(t, v, vdd / 2, False)


def dco_periods(*args, **kw):
    """dcolib.measure's periods; a failed run raises NoiseError."""
    try:
        return dcolib.measure(*args, **kw)[0]
    except RuntimeError as e:
        raise NoiseError(str(e)) from e


# ---- the 5 GHz code -------------------------------------------------------------------------------

def find_code(header, netlist, folder, vdd, log):
    """(c, f) nearest 5 GHz: band ends around the tt estimate (dcolib.measure, widened once), then
    the fine code on a straight line between the band's ends."""
    pt = 1 / F_TARGET
    c_est = min(range(64), key=lambda c: abs(dcolib.est_period(c, 128, 0) - pt))
    for span in (3, 10):
        cs = list(range(max(c_est - span, 0), min(c_est + span, 63) + 1))
        codes = [(c, f, 0) for c in cs for f in (0, 255)]
        p = dco_periods(str(header), str(netlist), codes, str(folder), vdd,
                        est=lambda c, f, k: 1.6 * dcolib.est_period(c, f, k), name=f"bands{span}",
                        maxstep=2e-12, options=numerics.OPTIONS)
        held = []
        for j, c in enumerate(cs):
            p0, p255 = p[2 * j], p[2 * j + 1]
            if p255 <= pt <= p0:
                held.append((abs((p0 - pt) / (p0 - p255) * 255 - 127.5), c, (p0 - pt) / (p0 - p255) * 255))
        log(f"band ends {cs[0]}..{cs[-1]}: {len(held)} bands hold 5 GHz")
        if held:
            _, c, f = min(held)
            return c, int(round(f))
    raise NoiseError("no band holds 5 GHz")


def fine_steps(header, netlist, folder, vdd, log, span=8, periods=16):
    """(c, f, LSB ps, kick in LSBs) at the 5 GHz code: the mean step over f - span .. f + span and
    the kick's step at f, each code read over periods periods at a 1 ps step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.spiceinit(folder)
    c, f = find_code(header, netlist, folder, vdd, log)
    lo, hi = max(f - span, 0), min(f + span, 255)
    p = dco_periods(str(header), str(netlist), [(c, lo, 0), (c, hi, 0), (c, f, 0), (c, f, 1)], str(folder),
                    vdd, est=lambda *_: 1.05 / F_TARGET, name="steps", n_meas=periods, maxstep=MAXSTEP,
                    options=numerics.OPTIONS, guard_max=90e-12)
    lsb = (p[0] - p[1]) / (hi - lo)
    if not lsb > 0:
        raise NoiseError(f"band {c}: the fine codes {lo}..{hi} do not step the period down")

    # move f onto the line through the two codes read (the band's end points bow)
    f_line = int(round(lo + (p[0] - 1 / F_TARGET) / lsb))
    return c, min(max(f_line, 0), 255), lsb * 1e12, (p[2] - p[3]) / lsb


# ---- the cycle: period, crossings and the bias points ----------------------------------------------

def switched(lines, vec, vdd, c, f, kick=0):
    """Nets joined to each other by switches that stay on through the run: a device whose gate is
    held (a code input, or a net whose mean over the cycle run's last nanosecond lies within a
    quarter of vdd of a rail and that moves less than 0.4 vdd) and on, between two nets that are
    not rails. The bank's gates bounce by up to 0.13 V with mid at tt. Returns reach(net) -> the
    set joined to net (itself included)."""
    codes = {**{f"c{k}": (c >> k) & 1 for k in range(6)}, **{f"f{k}": (f >> k) & 1 for k in range(8)},
             "kick": kick & 1, "vdd": 1, "vss": 0, "0": 0}
    t = vec["time"]
    late = t > t[-1] - 1e-9

    def level(n):
        if n in codes:
            return codes[n] * vdd
        v = vec.get(f"v({n})")
        if v is None or np.ptp(v[late]) > 0.4 * vdd or abs(np.mean(v[late]) - vdd / 2) < vdd / 4:
            return None
        return float(np.mean(v[late]))

    join = {}
    for x in lines:
        tok = x.split()
        if tok[0][0] != "N" or tok[1] in codes or tok[3] in codes:
            continue
        g = level(tok[2])
        if g is None or (g > vdd / 2) != tok[5].startswith("nmos"):
            continue
        join.setdefault(tok[1], set()).add(tok[3])
        join.setdefault(tok[3], set()).add(tok[1])

    def reach(n):
        seen, todo = {n}, [n]
        while todo:
            for m in join.get(todo.pop(), ()):
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
        return seen
    return reach


def path_classes(reach):
    """Nets on the ring's path in kick classes {rep: (group, members)}: each class's ISF is
    measured at rep and laid on every member at the member's own edges. The tap is the buffer
    that the multiplexer's on switches join to m; the loads and bank units are those their on
    switches join to tp0 and mid. Off-path nets (the chain past the tap, the other tap buffers and
    branches, out, the flop) and static nets are left out: their noise does not move the ring."""
    p = lambda n: "xd.xcore." + n
    tree = reach(p("m"))
    taps = [n for n in tree if re.fullmatch(r"xd\.xcore\.s\d", n)]
    if len(taps) != 1:
        raise NoiseError(f"the multiplexer joins {len(taps)} tap buffers to m")
    tap = int(taps[0][-1])
    p1 = sorted(n for n in tree if n.startswith(p("p1_")))
    p2 = sorted(n for n in tree if n.startswith(p("p2_")))
    if len(p1) != 1 or len(p2) != 1:
        raise NoiseError(f"the multiplexer's path from {taps[0]} to m: {p1 + p2}")
    chain = [p("tp0")] + [p(f"h{k}{s}") for k in range(1, tap + 1) for s in "abc"] + \
            [p(f"tp{k}") for k in range(1, tap + 1)]
    loads = sorted(n for n in reach(p("tp0")) if re.fullmatch(r"xd\.xcore\.y\d", n))
    xs = sorted(n for n in reach("xd.mid") if re.fullmatch(r"xd\.xbank\.x(\d|k)", n))
    classes = {
        p("na"): ("chain", [p("na")]),
        p("h1b") if tap else p("tp0"): ("chain", chain + loads),
        taps[0]: ("tree", taps),
        p1[0]: ("tree", p1 + p2),
        p("m"): ("tree", [p("m")]),
        p("t1"): ("driver", [p("t1"), p("ng")]),
        p("t2"): ("driver", [p("t2")]),
        p("t3"): ("driver", [p("t3")]),
        "xd.mid": ("driver", ["xd.mid"]),
    }
    if xs:
        classes[max(xs, key=lambda x: -1 if x.endswith("k") else int(x[-1]))] = ("bank", xs)
    return classes


def cycle_of(vec, classes, vdd):
    """Period T, the start t_a of the last whole period (a rising out edge) and each path net's
    rising and falling crossing in it with its 20-80 % edge time; a member that does not cross
    vdd/2 once each way a period (the NAND's stack node) takes its rep's edges."""
    t = vec["time"]
    rise, _ = edges(t, vec["v(out)"], vdd)
    rise = rise[rise > SETTLE]
    if len(rise) < 4:
        raise NoiseError(f"cycle run: {len(rise)} settled rising edges of out")
    T = (rise[-1] - rise[-4]) / 3
    t_a = rise[-2]
    cross = {}
    for rep, (_, members) in classes.items():
        for n in [rep] + [m for m in members if m != rep]:
            v = vec.get(f"v({n})")
            if v is None:
                raise NoiseError(f"cycle run: net {n} not saved")
            pair = []
            for up in (True, False):
                x = dcolib.crossings(t, v, vdd / 2, up)
                x = x[(x >= t_a) & (x < t_a + T)]
                lo = dcolib.crossings(t, v, 0.2 * vdd, up)
                hi = dcolib.crossings(t, v, 0.8 * vdd, up)
                if len(x) != 1 or not len(lo) or not len(hi):
                    break
                a = lo[np.argmin(np.abs(lo - x[0]))]
                b = hi[np.argmin(np.abs(hi - x[0]))]
                pair.append((x[0] - t_a, abs(b - a)))
            if len(pair) == 2:
                cross[n] = pair
            elif n == rep:
                raise NoiseError(f"cycle run: kicked net {n} does not cross vdd/2 once each way a period")
            else:
                cross[n] = cross[rep]
    return T, t_a, cross


# ---- kicks and their phase shifts -------------------------------------------------------------------

def kick_shifts(rise, fall, kick_times, T, guard):
    """Phase shift (s, positive = later) each kick leaves on out's edges: least squares of the
    edge times against a_rise, a_fall, the period and the shifts summed up to each edge, edges
    within guard after a kick left out. Raises if a kick has no edge read after it."""
    kick_times = np.asarray(kick_times)
    obs = []
    for pol, x in enumerate((rise, fall)):
        for tx in x:
            if np.any((tx > kick_times) & (tx < kick_times + guard)):
                continue
            obs.append((pol, tx))
    obs = np.array(obs)
    if len(obs) == 0:
        raise NoiseError("no edges to read the kicks from")
    k = len(kick_times)
    t_first = [np.min(obs[obs[:, 0] == p, 1]) for p in (0, 1)]
    A = np.zeros((len(obs), 3 + k))
    for r, (pol, tx) in enumerate(obs):
        pol = int(pol)
        A[r, pol] = 1.0
        A[r, 2] = np.round((tx - t_first[pol]) / T)
        A[r, 3:] = tx >= kick_times + guard
    seen = A[:, 3:].sum(axis=0) - np.concatenate([A[:, 4:].sum(axis=0), [0]])
    if np.any(seen < 1) or np.sum(A[:, 3] == 0) < 4:
        raise NoiseError("a kick has no edge of its own to read it from")
    sol, *_ = np.linalg.lstsq(A, obs[:, 1], rcond=None)
    return sol[3:]


def kick_plan(classes, cross, per_edge, T):
    """(rep, polarity, offset) of every kick: per class and edge, per_edge offsets evenly over
    +-3 edge times (at least 6 ps, at most a fifth of the period) about the rep's crossing; at
    +-1.5 edge times the ends still held up to two thirds of the peak (tt)."""
    plan = []
    for rep in classes:
        for pol in (0, 1):
            w = min(max(3 * cross[rep][pol][1], 6e-12), 0.2 * T)
            plan += [(rep, pol, d) for d in np.linspace(-w, w, per_edge)]
    return plan


def kick_times(plan, cross, T, t_a):
    """(t, rep, polarity, offset) of a run's kicks: one a slot of SLOT periods after PRE_PERIODS,
    each at its offset from the rep's edge in the slot's second half period."""
    t0 = t_a + PRE_PERIODS * T
    out = []
    for j, (rep, pol, d) in enumerate(plan):
        tc = t_a + cross[rep][pol][0] + d
        m = np.ceil((t0 + j * SLOT * T + 0.5 * T - tc) / T)
        out.append((tc + m * T, rep, pol, d))
    return out


def kick_source(name, net, times, q):
    """A current source that puts q into net at each time (triangles KICK_WIDTH at the base)."""
    pts = ["0 0"]
    h = KICK_WIDTH / 2
    for t in times:
        pts.append(f"{t - h:.6e} 0 {t:.6e} {q / h:.6e} {t + h:.6e} 0")
    return f"{name} 0 {net} pwl({' '.join(pts)})"


def isf_runs(header, lines, c, f, classes, cross, T, t_a, per_edge, q, folder, vdd, log, split=2):
    """Kick transients (split runs side by side): {rep: [(polarity, offset s, ISF s/C), ...]}."""
    plan = kick_plan(classes, cross, per_edge, T)
    jobs = []
    for i in range(split):
        moved = kick_times(plan[i::split], cross, T, t_a)
        tstop = moved[-1][0] + (SLOT + 1) * T
        srcs = [kick_source(f"ik{k}", rep, [t for t, r, _, _ in moved if r == rep], q[rep])
                for k, rep in enumerate(classes)]
        text = tran_deck(header, lines, c, f, tstop, ["out", *classes], srcs, f"ring kicks {i}")
        jobs.append((text, f"kicks{i}", moved))
    log(f"kicks: {len(plan)} in {split} runs of {jobs[0][2][-1][0] * 1e9:.1f} ns")
    with ThreadPoolExecutor(max_workers=split) as pool:
        vecs = list(pool.map(lambda j: run_tran(j[0], folder, j[1]), jobs))
    samples = {rep: [] for rep in classes}
    for (_, name, moved), vec in zip(jobs, vecs):
        t = vec["time"]
        rise, fall = edges(t, vec["v(out)"], vdd)
        rise, fall = rise[rise > SETTLE], fall[fall > SETTLE]
        times = np.array([m[0] for m in moved])
        shifts = kick_shifts(rise, fall, times, T, GUARD * T)
        for (tk, rep, pol, _), dt in zip(moved, shifts):
            # the offset from the rep's own edge, as the kicked run had it before the kick
            x = dcolib.crossings(t, vec[f"v({rep})"], vdd / 2, pol == 0)
            before = x[x < tk - 0.3 * T]
            if len(before) == 0:
                raise NoiseError(f"{name}: no edge of {rep} before the kick at {tk:.4e} s")
            tc = before[-1] + np.round((tk - before[-1]) / T) * T
            samples[rep].append((pol, tk - tc, dt / q[rep]))
        log(f"{name}: {len(moved)} kicks read, shifts {np.min(shifts) * 1e15:.1f}..{np.max(shifts) * 1e15:.1f} fs")
    return samples


# ---- .noise at the cycle's bias points --------------------------------------------------------------

def device_group(name):
    """The block a flat device belongs to: chain (head, loads, inverter chain), tree (tap buffers
    and the multiplexer), driver (enable NAND, taper, mid driver), bank, or other (select
    inverters, the enable flop, out's driver: off the ring's path)."""
    n = name.lower()
    if n.startswith("nxd_xbank_"):
        return "bank"
    m = re.fullmatch(r"nxd_xcore_[np](.*)", n)
    key = m.group(1) if m else ""
    if re.fullmatch(r"a|b|l\d|kl\d|d\d|e\d[a-d]|edum", key):
        return "chain"
    if re.fullmatch(r"iso\d|t[123].*", key):
        return "tree"
    if re.fullmatch(r"g\d|tp\d|drv", key):
        return "driver"
    return "other"


def noise_deck(header, lines, c, f, pins, bias, outs, gains, data):
    """Every DCO net held at its value by a source; the output is the ISF-weighted sum of the
    path nets' held currents (a chain of noiseless CCVS), so each device's share of the output
    is its noise through the ISF of both its ends at that instant. One .noise a bias point with
    each device's share written out; default sparse solver (KLU breaks .noise)."""
    idx = {n: j for j, n in enumerate(pins)}
    devs = [s.split()[0].lower() for s in lines if s[0] == "N"]
    body = [f"* ring noise at {len(bias)} bias points", f".include {header}", *lines,
            "vdd vdd 0 {vdd}", "vss vss 0 0", "vref ref 0 {vdd}", "ven en 0 {vdd}", *code_sources(c, f),
            "Cl out vss 1f", "vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    body += [f"vp{j} {n} 0 dc {bias[0][j]:.6f}" for j, n in enumerate(pins)]
    prev = "0"
    for k, n in enumerate(outs):
        body.append(f"hs{k} w{k} {prev} vp{idx[n]} 0")
        prev = f"w{k}"
    ctl = [".control", "set appendwrite", "set wr_singlescale"]
    for b, vals in enumerate(bias):
        ctl += [f"alter vp{j} dc = {v:.6f}" for j, v in enumerate(vals)]
        ctl += [f"alter hs{k} gain = {gains[b][k]:.6e}" for k in range(len(outs))]
        ctl += [f"noise v({prev}) vin dec 1 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g} 1", "setplot previous"]
        ctl += [f"wrdata {data} onoise_{d}" for d in devs] + [f"wrdata {data} onoise_spectrum", "destroy all"]
    ctl += [".endc"]
    return "\n".join(body + ctl + [".end"]) + "\n", devs


def read_noise(path, n_bias, devs):
    """(n_bias, devices, frequencies) one-sided densities (1/Hz) and the totals (n_bias, frequencies)
    from the wrdata file; a short, long or garbled file raises."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise NoiseError(f"noise data {path}: {e}")
    nf = len(NOISE_FREQS)
    rows = n_bias * (len(devs) + 1) * nf
    if d.shape != (rows, 2):
        raise NoiseError(f"noise data {path}: {d.shape} read, {rows} rows of 2 expected")
    if not np.allclose(d[:, 0], np.tile(NOISE_FREQS, rows // nf), rtol=1e-6):
        raise NoiseError(f"noise data {path}: frequencies out of order")
    if not np.all(np.isfinite(d[:, 1])) or np.any(d[:, 1] < 0):
        raise NoiseError(f"noise data {path}: a density is not a number")
    s = (d[:, 1] ** 2).reshape(n_bias, len(devs) + 1, nf)
    return s[:, :-1, :], s[:, -1, :]


def split_flicker(s):
    """(white, flicker K with S = K / f) from densities at NOISE_FREQS (last axis): white from the
    top frequency less the 1/f part that the bottom one implies, K from the bottom one."""
    fr = np.asarray(NOISE_FREQS)
    white = (s[..., -1] - s[..., 0] * fr[0] / fr[-1]) / (1 - fr[0] / fr[-1])
    k = (s[..., 0] - white) * fr[0]
    return np.maximum(white, 0.0), np.maximum(k, 0.0)


def run_noise(header, lines, c, f, pins, bias, outs, gains, folder, log):
    """The .noise deck in one ngspice run: (densities by device, totals, device names)."""
    folder = Path(folder)
    data = folder / "noise.data"
    if data.exists():
        data.unlink()
    sp = folder / "noise.sp"
    text, devs = noise_deck(header, lines, c, f, pins, bias, outs, gains, data.name)
    sp.write_text(text)
    logf = folder / "noise.log"
    with open(logf, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", sp.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
    out = logf.read_text(errors="replace")
    bad = re.search(r"(?i)(singular matrix|simulation\(s\) aborted|doAnalyses|error on line|"
                    r"could not find|unknown subckt|fatal|not available|no such vector)", out)
    if rc != 0 or bad:
        raise NoiseError(f"ngspice failed on {sp} (rc={rc}{', ' + bad.group(0) if bad else ''}); see {logf}")
    s, total = read_noise(data, len(bias), devs)
    return s, total, devs


# ---- the combination ----------------------------------------------------------------------------------

def isf_on(t, samples, edges_at, T):
    """A net's ISF at times t (s from the cycle's start): its class's samples for each edge
    polarity laid on the net's own edge of that polarity, linear between samples and to zero one
    sample step past the ends."""
    out = np.zeros_like(np.asarray(t, float))
    for pol in (0, 1):
        pts = sorted((d, g) for p, d, g in samples if p == pol)
        if len(pts) < 2:
            raise NoiseError("an edge window holds fewer than two kicks")
        d = np.array([p[0] for p in pts])
        g = np.array([p[1] for p in pts])
        h = (d[-1] - d[0]) / (len(d) - 1)
        d = np.concatenate([[d[0] - h], d, [d[-1] + h]])
        g = np.concatenate([[0.0], g, [0.0]])
        tau = (t - edges_at[pol] + T / 2) % T - T / 2
        out = out + np.interp(tau, d, g, left=0.0, right=0.0)
    return out


def combine(s, sign, groups):
    """Per source: the white level W (1/Hz) and flicker coefficient F of the one-sided density of
    the ring's timing rate, S(f) = W + F / f. s (bias points, devices, NOISE_FREQS): each device's
    density through the ISF at each bias point (the points even through one period); sign (bias
    points, devices): the sign of the ISF difference across the device (drain less source);
    groups: one source name a device. Cyclostationary: white as the period's mean; flicker as the
    square of the period's mean of the signed root of K (each device one slow source)."""
    white, k = split_flicker(s)
    W, F = {}, {}
    for j, g in enumerate(groups):
        W[g] = W.get(g, 0.0) + np.mean(white[:, j])
        F[g] = F.get(g, 0.0) + np.mean(sign[:, j] * np.sqrt(k[:, j])) ** 2
    return W, F


def phase_noise(f0, offsets, W, F):
    """L(f) in dBc/Hz from S(f) = W + F / f (one-sided, timing rate): L = f0^2 S / (2 f^2)."""
    s = W + F / offsets
    return 10 * np.log10(f0 ** 2 * s / (2 * offsets ** 2))


def increment_rms(W, F, T, f_low=F_LOW):
    """rms of the ring's timing error gathered over T (s): white W T / 2, and flicker from f_low up."""
    f = np.logspace(np.log10(f_low), 13, 4000)
    h = (np.sin(np.pi * f * T) / (np.pi * f)) ** 2
    return np.sqrt(W * T / 2 + np.trapezoid(F / f * h, f))


# ---- the measurement -------------------------------------------------------------------------------

def measure(header, netlist, folder, vdd, points=FULL["points"], kicks=FULL["kicks"], code=None,
            log=None, split=2):
    """Ring phase noise at the corner of header and netlist: points bias points through a cycle for
    .noise, kicks per edge window for each kick class; code (c, f) or a short search for 5 GHz.
    Raises NoiseError on any failed run or missing figure."""
    say = (lambda m: print(f"[ring_noise] {m}", file=log or sys.stderr, flush=True))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    deck.spiceinit(folder)

    # find the 5 GHz code
    if code is None:
        code = find_code(header, netlist, folder, vdd, say)
    c, f = int(code[0]), int(code[1])
    say(f"code c = {c}, f = {f}")

    # run one settled cycle with every net saved
    lines = dco_lines(netlist)
    nets = sorted({n for s in lines for n in s.split()[1:5 if s[0] == "N" else 3]
                   if n.startswith("xd.") or n in ("out", "enr")})
    vec = run_tran(tran_deck(header, lines, c, f, SETTLE + 7 / F_TARGET, ["out", *nets]), folder, "cycle")
    classes = path_classes(switched(lines, vec, vdd, c, f))
    T, t_a, cross = cycle_of(vec, classes, vdd)
    f0 = 1 / T
    path = list(cross)
    say(f"cycle: {f0 / 1e9:.4f} GHz, {len(path)} nets on the path in {len(classes)} kick classes")

    # kick each class's rep through its two edges
    cap = node_caps(lines)
    q = {rep: KICK_SWING * vdd * cap[rep] for rep in classes}
    samples = isf_runs(header, lines, c, f, classes, cross, T, t_a, kicks, q, folder, vdd, say, split)

    # lay each rep's ISF on its class's nets at the bias points
    tb = np.arange(points) * T / points
    rep_of = {m: rep for rep, (_, ms) in classes.items() for m in ms}
    gains = np.array([isf_on(tb, samples[rep_of[n]], [cross[n][0][0], cross[n][1][0]], T) for n in path]).T
    bias = np.array([[np.interp(t_a + x, vec["time"], vec[f"v({n})"]) for n in nets] for x in tb])

    # hold the nets at each bias point and read each device's noise through the ISF
    s, total, devs = run_noise(header, lines, c, f, nets, bias, path, gains, folder, say)
    gsum = np.abs(s.sum(axis=1) - total) / total
    if np.max(gsum) > 1e-3:
        raise NoiseError(f"the devices' shares miss the total by {np.max(gsum):.2e}")
    wt, kt = split_flicker(total)
    fit = wt[:, None] + kt[:, None] / np.asarray(NOISE_FREQS)
    say(f"noise: {points} bias points, {len(devs)} devices; white + 1/f misses the weighted total by "
        f"{np.max(np.abs(fit / total - 1)) * 100:.1f} % at most over {NOISE_FREQS[0]:g}..{NOISE_FREQS[-1]:g} Hz")

    # combine by source; sign of each device's ISF difference, drain less source
    gain_of = lambda n: gains[:, path.index(n)] if n in path else np.zeros(points)
    ends = {x.split()[0].lower(): x.split()[1:4:2] for x in lines if x[0] == "N"}
    sign = np.array([np.sign(gain_of(ends[d][0]) - gain_of(ends[d][1])) for d in devs]).T
    groups = [device_group(d) for d in devs]
    W, F = combine(s, sign, groups)
    offsets = np.logspace(np.log10(F_LOW), 9, 51)
    by_source = {g: phase_noise(f0, offsets, W[g], F[g]) for g in GROUPS if g in W and W[g] > 0}
    Wt, Ft = sum(W.values()), sum(F.values())
    res = Result(c=c, f=f, f0_hz=f0, offsets_hz=offsets, l_dbc_hz=phase_noise(f0, offsets, Wt, Ft),
                 by_source=by_source, w_ps=increment_rms(Wt, Ft, TREF) * 1e12,
                 w_white_ps=np.sqrt(Wt * TREF / 2) * 1e12,
                 cycle_jitter_fs=increment_rms(Wt, Ft, T) * 1e15, corner_hz=Ft / Wt if Wt > 0 else np.inf,
                 white=W, flicker=F,
                 isf={rep: [(int(p), float(d), float(g)) for p, d, g in x] for rep, x in samples.items()},
                 by_device={d: float(x) for d, x in zip(devs, np.mean(split_flicker(s)[0], axis=0))})
    figs = [res.w_ps, res.cycle_jitter_fs, res.corner_hz, *res.l_dbc_hz]
    if Wt <= 0 or not all(np.isfinite(x) for x in figs) or set(by_source) != set(GROUPS):
        raise NoiseError("a figure is missing or not finite")
    say(f"w = {res.w_ps:.4f} ps a {TREF * 1e9:.0f} ns period, cycle jitter {res.cycle_jitter_fs:.2f} fs, "
        f"1/f^3 corner {res.corner_hz / 1e6:.3f} MHz (BSIM-CMG default noise parameters)")
    return res
