"""Shared helpers for the DCO: one transient holds many (c, f, kick) codes, each held for a window set
by PWL sources on the code inputs; the period of each code is the mean of the rising `out` crossings at
vdd/2 that follow its settling time in that window.

Used by benches/dco.py and by the loop scripts (measure(), codes_for()).
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import reference  # noqa: E402
T_EDGE = 20e-12         # code-input edge time (5 ps met "timestep too small" when all eight switches turned on)
T_RESTART = 400e-12     # ref rise that starts the ring (en set at 250 ps, after a ref rise that clears enr)
T_BUFFER = reference.DELAY   # the reference buffer's delay: the ring starts that much after the source's rise
PARK_PULSE = 100e-12    # ref's park pulse: high this long with en low, which parks the ring
# The shortest park: the park pulse, then ref low for 50 ps between its ramps (the tree's buffer
# passes edges of 23..29 ps), so the restart's rise is a whole edge from a settled low
PARK_MIN = PARK_PULSE + reference.RAMP + 50e-12


def signoff_env(log):
    """The header, netlist, run folder and supply that signoff gives a command bench; None, after a
    log line, where one of them is missing."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as e:
        log(f"missing environment variable {e}: run through signoff")
        return None


def est_period(c, f=128, kick=0):
    """Rough tt period in s (measured at tt: 7.04 ps a band, 13.1 ps of bank, 0.6 ps of kick); sizes
    windows only."""
    return 131.4e-12 + 7.04e-12 * (63 - c) + 13.1e-12 * (255 - f) / 255 + 0.6e-12 * (1 - kick)


def read_raw(path):
    """ngspice binary rawfile (real transient) -> {name: array}."""
    with open(path, "rb") as fh:
        data = fh.read()
    pos = data.index(b"Binary:\n")
    head = data[:pos].decode("latin-1")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npt = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    names = re.search(r"Variables:\s*\n(.*)", head, re.S).group(1).strip().splitlines()
    names = [ln.split()[1].lower() for ln in names[:nvar]]
    arr = np.frombuffer(data[pos + 8:pos + 8 + 8 * nvar * npt], dtype=np.float64).reshape(npt, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Crossing times of v through level: cubic through the two points either side of each crossing,
    solved for time (inverse interpolation); about 0.001 ps at a 1 ps step against 0.01 ps for linear."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    idx = idx[(idx >= 1) & (idx + 2 < len(t))]
    out = np.empty(len(idx))
    for j, i in enumerate(idx):
        x = s[i - 1:i + 3]
        y = t[i - 1:i + 3] - t[i]
        if np.all(np.diff(x) > 0) or np.all(np.diff(x) < 0):
            out[j] = t[i] + np.polyval(np.polyfit(x, y, 3), 0.0)
        else:   # not monotonic over four points: linear between the two either side
            out[j] = t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
    return out


def plan(codes, est, n_meas=1, guard=0.45, margin=1.04, park=None, guard_max=None, wait=0.6, edge_delay=None):
    """Windows for a list of (c, f, kick) codes: (c, f, kick, t_start, t_end, t_settled, restart, t_restart).
    A code may carry a fourth element, the periods to hold it (default n_meas).
    est(c, f, kick) is the expected period. A window whose coarse code differs from the previous one parks
    the ring (en low, ref rise), changes the code and restarts it (ref rise) after park(period) s (at
    least PARK_MIN, so that ref is low between the two rises), so a
    coarse change never leaves extra edges in the ring; after a restart the measure starts half a period
    later, past the first out edge: that edge is launched by eni through the NAND's top device, every later
    one by m through its bottom device, and a period from it read 0.1..0.2 ps off (4 LSB at a carry).
    Otherwise the code changes while the ring runs and guard periods are skipped (0.45: the largest bit's
    gate drivers and the PWL edge take about 60 ps; 0.2 left a 127 -> 128 step of 2.6 LSB). Periods are measured
    between out edges of one polarity over either polarity (see periods()), so a window holds the wait for
    the first edge (half a period at most), n_meas periods, and margin.
    guard_max (s), when given, caps the guard (the drivers' 60 ps do not grow with the ring's period).
    wait: periods held for the first edge after a restart (0.6 by default); the edge that follows the
    settling time there comes about d0 - 10 ps after it (d0 22..37 ps at the five corners in the signoff
    run of commit 4ce7cea). With ref through the reference buffer the restart moves with the corner's
    buffer delay against T_BUFFER (tt's), so that edge may come just before the settling time and the
    next one up to half a period after it: 0.3 left two settled edges at ff_cold, 0.6 holds them.
    edge_delay(c), when given: the corner's measured time (s) from a restart's ref rise (the source's)
    to the ring's first out edge (restart_delay()); every window that starts the ring (the first and
    each after a park) then settles a quarter period after that edge, half way to the next, and holds
    wait periods for the next (0.4 with it: the first half period is 0.49..0.54 of the period). The window
    after such a start then changes the code at a phase that moves slowly with the period, so its settling
    time sits on an edge for a span of bands (at ss_hot c = 53..61, where the next edge came half a
    period later and c = 53 held 2 edges): it holds 0.65 period for its first edge, not 0.5."""
    park = park or (lambda p: max(0.6 * p + 60e-12, PARK_MIN))

    def settled(tr, c, p):   # settling time after a restart at tr
        if edge_delay is None:
            return tr + T_BUFFER + 10e-12 + 0.5 * p
        return tr + edge_delay(c) + 0.25 * p
    t = T_RESTART - 20e-12
    out = []
    prev_c = None
    for code in codes:
        c, f, k = code[:3]
        n = code[3] if len(code) > 3 else n_meas
        p = est(c, f, k)
        if prev_c is None:
            ts = settled(T_RESTART, c, p)
            out.append((c, f, k, t, ts + margin * (n + wait) * p, ts, False, None))
        elif c != prev_c:
            tr = t + park(p)
            ts = settled(tr, c, p)
            out.append((c, f, k, t, ts + margin * (n + wait) * p, ts, True, tr))
        else:
            ts = t + (guard * p if guard_max is None else min(guard * p, guard_max))
            first = 0.65 if edge_delay is not None and (len(out) == 1 or out[-1][6]) else 0.5
            out.append((c, f, k, t, ts + margin * (n + first) * p, ts, False, None))
        t = out[-1][4]
        prev_c = c
    return out


def deck(header, netlist, windows, maxstep=1e-12, reltol=1e-3, cload=1e-15, title="dco codes", opts="",
         options=None, extra=(), ref_period=None):
    """The ngspice deck: DCO, 1 fF on out, ref/en restart, code bits by PWL, one transient; ref is the
    clock tree's (model/reference.py) through the reference buffer, whose output ref_buffered clocks the
    DCO's enable flop as in the top. options
    replaces the whole .options line (the loop deck's numerics); extra lines go before it (loads on
    out, as the loop's search adds). ref_period: ref keeps rising every ref_period after the start
    (50 % duty), as the loop clocks the enable flop; only for windows without a park."""
    if ref_period and any(w[6] for w in windows):
        raise ValueError("a clocked ref and a park-and-restart window do not mix")
    # first window codes apply from t = 0 so the parked ring starts on them
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT}/cells/dco.sp",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "* ref rises at 20 ps with en = 0 (clears enr), en rises at 250 ps, ref rises again at 400 ps;",
             "* each coarse change: en falls, ref rises (ring parks), code changes, en rises, ref rises (restart)",
             "vref ref_source 0 " + _restart_pwl(windows, "ref", ref_period),
             *reference.source_lines("ref_source", "ref"),
             "* the reference buffer on its own supply, outside the DCO's power (vdd)",
             "vrefvdd vdd_ref 0 {vdd}", *reference.buffer_lines("ref", "ref_buffered", vdd="vdd_ref", vss="vss"),
             "Cwref ref_buffered vss {1f*cspread}",
             "ven en 0 " + _restart_pwl(windows, "en"),
             "Xd vdd vss en ref_buffered c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr dco",
             f"Cl out vss {cload if isinstance(cload, str) else format(cload, '.3e')}"]
    for k in range(6):
        lines.append(f"vc{k} c{k} 0 " + _pwl_from(windows, lambda w, k=k: (w[0] >> k) & 1))
    for k in range(8):
        lines.append(f"vf{k} f{k} 0 " + _pwl_from(windows, lambda w, k=k: (w[1] >> k) & 1))
    lines.append("vk kick 0 " + _pwl_from(windows, lambda w: w[2] & 1))
    tstop = windows[-1][4]
    lines += list(extra)
    lines += [f".options {options}" if options else f".options method=trap reltol={reltol:g} {opts}".rstrip(),
              f".tran {maxstep / 4:.3e} {tstop:.4e} 0 {maxstep:.3e} uic",
              ".save v(out) v(enr) v(ref) v(ref_buffered) v(xd.mid) i(vdd)", ".end"]
    return "\n".join(lines) + "\n"


def _restart_pwl(windows, which, ref_period=None):
    """ref and en waveforms: the first start at T_RESTART, then a park-and-restart at each window
    flagged restart (ref rises at the window start with en low, and again t_park later with en high).
    With ref_period, ref goes on as a clock after T_RESTART (falls half a period after each rise)."""
    # the clock tree's ref edges (model/reference.py), 10 ps en edges (the logic's)
    e = reference.RAMP / 2 if which == "ref" else 5e-12
    if which == "ref":
        ev = [(20e-12, 1), (150e-12, 0), (T_RESTART, 1)]
        k = 0
        while ref_period and T_RESTART + (k + 1) * ref_period < windows[-1][4]:
            ev += [(T_RESTART + (k + 0.5) * ref_period, 0), (T_RESTART + (k + 1) * ref_period, 1)]
            k += 1
    else:
        ev = [(250e-12, 1)]
    for w in windows:
        if w[6]:
            t = w[3]
            if which == "ref":
                ev += [(t - 100e-12, 0), (t, 1), (t + PARK_PULSE, 0), (w[7], 1)]
            else:
                ev += [(t - 40e-12, 0), (t + 60e-12, 1)]
    return "pwl(0 0 " + " ".join(f"{tt - e:.5e} {{vdd*{1 - v}}} {tt + e:.5e} {{vdd*{v}}}" for tt, v in ev) + ")"


def _pwl_from(windows, value_of):
    """PWL for one code bit, holding the first window's value from t = 0."""
    v0 = value_of(windows[0])
    vs = lambda v: "{vdd}" if v else "0"
    pts = [f"0 {vs(v0)}"]
    last = v0
    for w in windows[1:]:
        v = value_of(w)
        if v != last:
            tc = w[3] + (30e-12 + T_BUFFER if w[6] else 0.0)     # after a park, change once enr is low
            pts.append(f"{tc:.5e} {vs(last)}")
            pts.append(f"{tc + T_EDGE:.5e} {vs(v)}")
            last = v
    return "pwl(" + " ".join(pts) + ")"


def run(deck_text, workdir, name):
    """Write and run one deck; returns the raw vectors. Raises RuntimeError on any failure."""
    os.makedirs(workdir, exist_ok=True)
    sp = os.path.join(workdir, name + ".sp")
    raw = os.path.join(workdir, name + ".raw")
    log = os.path.join(workdir, name + ".log")
    with open(sp, "w") as fh:
        fh.write(deck_text)
    if os.path.exists(raw):
        os.remove(raw)
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", "-r", raw, sp], cwd=workdir, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    bad = re.search(r"(?i)(timestep too small|singular matrix|simulation aborted|doAnalyses: |"
                    r"error on line|could not find|unknown subckt|fatal)", text)
    if rc != 0 or bad or not os.path.exists(raw):
        raise RuntimeError(f"ngspice failed on {sp} (rc={rc}{', ' + bad.group(0) if bad else ''}); see {log}")
    return read_raw(raw)


def periods(vec, windows, vdd, n_meas=1):
    """Period of each window's code: from the first out crossing at vdd/2 after the settling time (either
    direction) to the crossing 2*n_meas later (same direction), divided by n_meas."""
    t = vec["time"]
    if t[-1] < windows[-1][4] * 0.999:
        raise RuntimeError(f"transient stopped at {t[-1]:.3e} s before {windows[-1][4]:.3e} s")
    v = vec["v(out)"]
    e = np.sort(np.concatenate([crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)]))
    res = []
    for w in windows:
        x = e[(e >= w[5]) & (e < w[4])]
        if len(x) < 2 * n_meas + 1:
            raise RuntimeError(f"code c={w[0]} f={w[1]} kick={w[2]}: {len(x)} settled edges in its window")
        res.append((x[2 * n_meas] - x[0]) / n_meas)
    return np.array(res)


def supply_power(vec, windows, vdd, i):
    """Mean supply power over one whole period of window i (vdd source current; the period from the
    first out crossing after settling to the crossing two later, as in periods())."""
    t = vec["time"]
    w = windows[i]
    v = vec["v(out)"]
    e = np.sort(np.concatenate([crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)]))
    e = e[(e >= w[5]) & (e < w[4])]
    if len(e) < 3:
        raise RuntimeError("power window holds no whole period")
    sel = (t >= e[0]) & (t <= e[2])
    q = np.trapezoid(-vec["i(vdd)"][sel], t[sel])
    return vdd * q / (t[sel][-1] - t[sel][0])


def restart_delay(vec, t_restart, vdd, period):
    """The source ref's rise at t_restart to the ring's first rising out edge (vdd/2) after it, in s;
    raises unless out rests low for half a period before it and that edge comes within a period (a
    ring that ran on, or never started)."""
    t = vec["time"]
    v = vec["v(out)"]
    e = np.sort(np.concatenate([crossings(t, v, vdd / 2, True), crossings(t, v, vdd / 2, False)]))
    i = np.searchsorted(t, t_restart)
    if v[i] > vdd / 2 or np.any((e > t_restart - 0.5 * period) & (e <= t_restart)):
        raise RuntimeError(f"out not resting low before the restart at {t_restart:.4e} s")
    tout = crossings(t, v, vdd / 2, True)
    tout = tout[tout > t_restart]
    if len(tout) == 0 or tout[0] - t_restart > period:
        raise RuntimeError(f"no out edge within a period of the restart at {t_restart:.4e} s")
    return tout[0] - t_restart


def reaching(p0, p255, f_low, f_high):
    """Bands whose range reaches into f_low..f_high (Hz), from their periods (s) at f = 0 and 255 (arrays
    over c; NaN for a band not measured)."""
    with np.errstate(invalid="ignore"):
        return [c for c in range(len(p0)) if p255[c] <= 1 / f_low and p0[c] >= 1 / f_high]


def band_span(est, f_low, f_high, tol=1.03):
    """(lowest, highest) coarse code to measure so that every band reaching into f_low..f_high (Hz) and
    its neighbours are in it, from estimated periods est(c, f, kick), the limits widened by tol."""
    near = [c for c in range(64) if est(c, 255, 0) <= tol / f_low and est(c, 0, 0) >= 1 / (tol * f_high)]
    if not near:
        raise RuntimeError(f"no band estimated to reach into {f_low / 1e9:g}..{f_high / 1e9:g} GHz")
    return max(0, min(near) - 1), min(63, max(near) + 1)


def first_edge(vec, vdd):
    """d0: the buffered ref's rise (vdd/2) at the restart to the first rising edge of out."""
    t = vec["time"]
    tref = crossings(t, vec["v(ref_buffered)"], vdd / 2, True)
    tref = tref[np.argmin(np.abs(tref - T_RESTART))]
    tout = crossings(t, vec["v(out)"], vdd / 2, True)
    tout = tout[tout > tref]
    if len(tout) == 0:
        raise RuntimeError("no out edge after the restart")
    return tout[0] - tref


def measure(header, netlist, codes, workdir, vdd, est=None, name="codes", n_meas=1, maxstep=1e-12,
            reltol=1e-3, opts="", options=None, **plan_kw):
    """Periods (s) of a list of (c, f, kick) codes in one transient, and d0 (s). The first code is held
    once more before the list (the bank's drivers settle from t = 0 during it) and not returned.
    est(c, f, kick) gives each window's expected period (est_period, a tt guess, when not given:
    pass a measured one at other corners). opts: extra .options for the first run (RETRY_OPTS: the
    small-charge options from the start, as the band runs do). options: the whole .options line
    (model/numerics.py's OPTIONS): one run, no retry; a stall raises. plan_kw go to plan()."""
    codes = [codes[0]] + list(codes)     # the first window settles the bank's drivers after t = 0: dropped
    w = plan(codes, est or est_period, n_meas=n_meas, **plan_kw)
    if options:
        vec = run(deck(header, netlist, w, maxstep=maxstep, options=options), workdir, name)
        return periods(vec, w, vdd, n_meas)[1:], first_edge(vec, vdd)
    vec = run_retry(lambda ms, o: deck(header, netlist, w, maxstep=ms, reltol=reltol, opts=o), workdir, name,
                    maxstep, first_opts=opts)
    return periods(vec, w, vdd, n_meas)[1:], first_edge(vec, vdd)


RETRY_OPTS = "chgtol=1e-17 minbreak=1e-14"


def run_retry(make_deck, workdir, name, maxstep, first_opts=""):
    """run() at maxstep; if ngspice stops ('timestep too small' at a restart or a code edge), once more
    with chgtol 1e-17 C (the default 1e-14 C is far above a node's charge here) and minbreak 1e-14 s.
    make_deck(maxstep, opts) returns the deck; first_opts are the first run's (RETRY_OPTS: no second run).
    Raises when the second run fails too."""
    try:
        return run(make_deck(maxstep, first_opts), workdir, name)
    except RuntimeError as e:
        if first_opts == RETRY_OPTS:
            raise
        print(f"[dcolib] {e}; again with {RETRY_OPTS}", file=sys.stderr, flush=True)
        return run(make_deck(maxstep, RETRY_OPTS), workdir, name + "_retry")


def codes_for(header, netlist, f_target_hz, workdir, vdd, band_ends=None):
    """(c, f) for a target frequency: the band whose range holds the target nearest its middle code
    (from band_ends {c: (period at f=0, period at f=255)}, measured here when not given), then a
    successive approximation on f (8 one-code runs, in one transient each), kick 0."""
    if band_ends is None:
        codes = [(c, f, 0) for c in range(64) for f in (0, 255)]
        p, _ = measure(header, netlist, codes, workdir, vdd, est=lambda c, f, k: 1.6 * est_period(c, f, k),
                       name="bandends", maxstep=2e-12)
        band_ends = {c: (p[2 * c], p[2 * c + 1]) for c in range(64)}
    pt = 1.0 / f_target_hz
    best = None
    for c, (p0, p255) in band_ends.items():
        if p255 <= pt <= p0:
            pos = (p0 - pt) / (p0 - p255) * 255
            if best is None or abs(pos - 127.5) < abs(best[1] - 127.5):
                best = (c, pos)
    if best is None:
        raise RuntimeError(f"no band holds {f_target_hz / 1e9:.4f} GHz")
    c = best[0]
    f = 0
    for bit in range(7, -1, -1):
        trial = f | (1 << bit)
        p, _ = measure(header, netlist, [(c, trial, 0)], workdir, vdd, est=lambda *_: pt, name=f"sa_{bit}",
                       n_meas=4)
        if p[0] >= pt:      # still slow (or equal): keep the bit
            f = trial
    return c, f
