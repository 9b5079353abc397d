#!/usr/bin/env python3
"""Bench `pfd`: pfd -> gfilt -> uo_latch on transistors, at the corner signoff gives.

An ideal ref (10 ps edges, 50 % duty) and fb = ref delayed by e (fb - ref, positive = fb late)
drive the PFD; up goes through gfilt into uo_latch; dec is read after each ref fall. The cycles
that test holding over the loop's whole period (follow, restarts, power) run at the loop's 250 MHz
(T = 4 ns); the cycles that only read the decision 100 ps after the ref fall (the sweep, the
refinement, the latch's pulse list) run at T_SHORT = 1 ns: each of them is a ref rise, the PFD's
reset and the latch's capture at the ref fall, all over within 200 ps of their edges (up is at most
30 + t_rst ps wide, dec_tcq about 30..65 ps), so the 3 ns of idle time a 4 ns cycle adds changes
no decision and only costs simulation time. Decks:

  sweep    one e per cycle (T_SHORT) after a restart (en rises 5 ps after a ref rise, as enr from
           dco_core does): +1 .. +12 ps in 1 ps steps (the coarse threshold: m is 2.9..5.3 ps over
           the corners, 2..10 by its rows; a 1 at +1 ps, the first cycle, stops the bench) and
           +14 .. +30 ps in 2 ps steps (t_rst and the monotonic check above m). fb early is read
           in the reset runs (e from -30 ps, 120 resets), so the sweep has no cycle below +1 ps.
  follow   the threshold refined in 0.1 ps steps (T_SHORT cycles); two restarts; 16 cycles at
           m - 5 / m + 5 ps (alternating and in runs); 5 cycles with e = 0..20 ps for the power
           (all these at T = 4 ns).
  pulse    uo_latch alone, one ideal uo pulse per cycle (T_SHORT, 1 ps edges), width at vdd/2
           0.8 .. 3 ps in 0.1 ps steps.
  mc       mismatch: for each of N_SEEDS fixed seeds, a copy of the netlist with delvtrand appended
           to every FinFET line (a normal draw, sigma = sigvt1 / sqrt(nfin * l / 20n)), and the
           threshold of that copy found by bisection on a 0.1 ps grid, from m - 1.6 .. m + 1.6 ps
           (about 2 sigma at every corner measured, sigma(m) 0.5..0.9 ps; a bracket end is tested
           when the search reaches it and the bracket widened by 1.6 ps when the threshold is
           outside, so the result is the same least 1 as from a wider bracket): one short deck a
           step (en released while ref is low, one ref rise with fb at e, ref high 400 ps, dec read
           300 ps after the ref fall), five steps a seed.
           These decks run at reltol 1e-3 (the main decks at 1e-4) to keep the bench short; the
           same search on the netlist without mismatch (m_mc_nom_ps) shows what that and the short
           deck move against m_ps.
  reset    the whole loop deck's numerics proved on the detector (review R5): the same dut, one
           transient for each of RESET_SEEDS, a restart and then RESET_CYCLES ref cycles (120
           resets over the three seeds), fb - ref drawn uniformly from -30 .. +100 ps (numpy
           default_rng(seed); near lock and gear 1's pull-in), run once, with no retry, at exactly
           model/numerics.py: its .options, its largest step MAXSTEP (4 ps; the whole transistor
           loop decks run at the finer FINE_STEP) and its dummy breakpoint source around every
           ref edge (`set xtrtol=7` comes from signoff's .spiceinit; these decks hold no XSPICE
           device, so trtol is 7 either way), from an operating point (the loop deck ramps its
           supply from zero with uic; such a ramp did not help where a reset run stalled at
           ff_cold, notes/failures.md). A run that stops ("timestep too small", an error, a
           singular matrix after the operating point, no data, or data that ends early) is a
           stall. Each run is the least the check needs (a restart cycle, RESET_CYCLES cycles,
           250 ps after the last capture); they run after the other decks, one ngspice at a time.
           The reset runs keep the loop's own 250 MHz (T = 4 ns), although most of a cycle is
           idle 4 ps steps: a shorter period is another sample of the events, not the loop
           deck's. With breakpoints at the ref rises only, the run of seed 1 at tt stalled at
           4 ns (90.2 ns, 18 ps after a ref fall) and ran through at 1 ns, and at 0.5 ns all three
           ff_cold runs stalled where the 4 ns runs had run through (notes/failures.md). So
           whether a reset stalls hangs on the steps before it, and only the loop's period proves
           the loop's numerics.

Figures (standard output, `name = number`):
  m_ps            least e at which dec captures 1 (refined to 0.1 ps)
  follow_errors   follow cycles where dec is not the sign of e - m at any of: ref fall + 100 ps,
                  ref fall + 1 ns, just after the next ref rise (where the logic reads it), just
                  before the next ref fall
  restart_errors  wrong decisions around the two restarts (the restart edge must be ignored)
  kick_errors     follow cycles where kick is not dec AND kick_en (kick_en is held at 1, so kick must
                  equal the captured decision over the whole period, both halves: two-sided) at
                  any of: ref fall + 200 ps, just before the next ref rise, just after it, just
                  before the next ref fall
  sweep_zeros_above_m, latch_zeros_above_min
                  sweep cycles above the first 1 that read 0 (both should be 0: monotonic)
  t_rst_ps        up pulse width less e, for fb late by 10..30 ps: the reset path's share of up
  dtf_ps          the least up pulse width that sets dec (up width at e = m): the filter's delay,
                  so that m = dtf - t_rst
  min_pulse_ps    least uo pulse width (at vdd/2) that uo_latch catches
  dec_tcq_ps      ref fall to dec (vdd/2), worst over the follow cycles where dec changes
  power_uw        the three blocks' supply power at 250 MHz, e = 0..20 ps, kick_en = 1
  m_mc_nom_ps     the mismatch search's threshold for the netlist without mismatch
  m_mc_mean_ps, m_min_ps, m_max_ps, m_sigma_ps
                  the threshold over the mismatch seeds: mean, least, largest, standard deviation
  m_lo_4sigma_ps  m - 4 m_sigma (must stay above 0: reset glitches never pass)
  static_hi_ps    m + 4 m_sigma + min_pulse (the filter's share of the static phase error, <= 12)
  reset_runs      reset runs made (3, RESET_CYCLES resets each)
  reset_stalls    reset runs that stalled
  reset_dec_errors
                  reset cycles with |e - m| > 1 ps whose captured dec is not the sign of e - m, at
                  ref fall + 200 ps or just before the next ref fall (m = m_ps); a
                  cycle that a stalled run did not reach could not be checked and counts as an error
Every intermediate file goes to $SIGNOFF_DIR; any failed run or missing measure exits non-zero.
Standard error logs each deck with the seconds since the bench started.
"""
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "model"))
import numerics  # noqa: E402  (the whole loop deck's transient settings)
import mismatch  # noqa: E402  (delvtrand on every FinFET line)

RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
SIGVT1 = float(os.environ["SIGNOFF_SIGVT1"])
HALF = VDD / 2

T = 4e-9          # reference period, 250 MHz
T_SHORT = 1e-9    # period of the cycles that read dec only 100 ps after the ref fall (docstring)
T0 = 1e-9         # first ref rise (vdd/2 crossing)
EDGE = 10e-12     # ref, fb and en edges, 0..100 %
C_DEC = 1e-15     # the logic's input on dec
C_KICK = 0.5e-15  # the kick cell's first inverter in dco_bank and its route (uo_latch's stated load)
# (largest step, trapezoidal damping xmu) tried in turn until a deck runs to its end
LADDER = [("10p", 0.5), ("5p", 0.4), ("3p", 0.4), ("2p", 0.5)]
N_SEEDS = 20      # mismatch seeds (numpy default_rng(1000 + k), the same draws at every corner)
MC_SPAN = 1.6     # ps either side of m searched first (2^5 steps of 0.1 ps, about 2 sigma)
MC_HIGH = 0.4e-9  # ref high time of a mismatch deck: dec is captured at the fall
RESET_SEEDS = (1, 2, 3)        # numpy default_rng(seed): the same offsets at every corner
RESET_CYCLES = 40              # PFD resets a run: 120 over the three seeds (row pfd_reset_stalls)
RESET_E_PS = (-30.0, 100.0)    # fb - ref range: near lock and gear 1's pull-in
RESET_T0 = 0.2e-9              # first ref rise of a reset run (the restart)
RESET_PROCS = []               # the reset runs' ngspice processes (ended if the bench fails)


class BenchError(Exception):
    pass


T_START = time.monotonic()


def log(msg):
    print(f"[{time.monotonic() - T_START:7.1f} s] {msg}", file=sys.stderr, flush=True)


def clock_pwl(edges):
    """PWL points for a 0/vdd wave; edges = [(t_mid, level)] in time order, each EDGE long."""
    pts = [(0.0, 0.0)]
    for t, lev in edges:
        a, b = t - EDGE / 2, t + EDGE / 2
        if a <= pts[-1][0]:
            raise BenchError("stimulus edges overlap")
        pts.append((a, pts[-1][1]))
        pts.append((b, lev))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)


def cycles(plan):
    """Each cycle's ref rise and period (a cycle's "T", else T), and the end of the last."""
    starts, per = [T0], []
    for c in plan:
        per.append(c.get("T", T))
        starts.append(starts[-1] + per[-1])
    return starts, per


def stimuli(plan):
    """plan: list of cycles {e: fb offset or None (no fb edge), en: level during the cycle,
    optional T: the cycle's period, 50 % duty}. en changes at 5 ps after the ref rise of the first
    cycle with a new level (as enr does), except falls, which come 1 ns after the ref fall of the
    cycle before."""
    ref, fb, en = [], [], []
    level = 0.0
    starts, per = cycles(plan)
    for k, c in enumerate(plan):
        tk, tp = starts[k], per[k]
        ref += [(tk, VDD), (tk + tp / 2, 0.0)]
        want = VDD if c["en"] else 0.0
        if want != level:
            if want > level:
                en.append((tk + 5e-12, want))
            else:
                en.append((starts[k - 1] + per[k - 1] / 2 + 1e-9, want))
            level = want
        if c["e"] is not None:
            fb += [(tk + c["e"], VDD), (tk + c["e"] + tp / 2, 0.0)]
    return clock_pwl(ref), clock_pwl(fb) if fb else "0 0", clock_pwl(en)


def run_deck(name, body, tend, vectors, netlist=NETLIST, reltol="1e-4"):
    """Write and run one deck. A run that stops on "timestep too small" (the kit's BSIM-CMG does so
    at points that move with the step settings) is run again with the next settings of LADDER;
    the figures come only from a run that reached its end. Returns the wrdata array."""
    deck = os.path.join(RUN, f"{name}.sp")
    data = os.path.join(RUN, f"{name}.dat")
    logf = os.path.join(RUN, f"{name}.log")
    for tmax, xmu in LADDER:
        if os.path.exists(data):
            os.remove(data)
        with open(deck, "w") as f:
            f.write(f"* pfd bench, deck {name}\n")
            f.write(f".include {HEADER}\n.include {netlist}\n")
            f.write(body)
            # chgtol: the default 1e-14 C is 100x the charge of a node here (0.2 fF x 0.7 V), which
            # leaves the step uncontrolled and ends runs on "timestep too small"; minbreak: PWL
            # corners closer than 10 fs are merged; uic: the operating point does not converge
            # at ff_cold with reltol=1e-4 (en = 0 holds the PFD reset and the latch clears
            # before the first ref edge, so the start state does not matter)
            f.write(f".options method=trap reltol={reltol} chgtol=1e-17 minbreak=1e-14 xmu={xmu}\n")
            f.write(f".tran 1p {tend:.6e} 0 {tmax} uic\n")
            f.write(".control\nset wr_singlescale\nset wr_vecnames\nrun\n")
            f.write(f"wrdata {data} {' '.join(vectors)}\n.endc\n.end\n")
        log(f"pfd bench: running {name} ({tend * 1e9:.0f} ns, largest step {tmax}, xmu {xmu})")
        with open(logf, "w") as lf:
            r = subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=lf,
                               stderr=subprocess.STDOUT)
        text = open(logf).read()
        bad = [w for w in ("Error", "error:", "aborted", "too small", "interrupted") if w in text]
        arr = np.loadtxt(data, skiprows=1) if os.path.exists(data) else None
        if r.returncode == 0 and not bad and arr is not None and arr.ndim == 2 \
                and arr[-1, 0] >= tend * 0.999:
            return arr
        log(f"pfd bench: deck {name} failed at largest step {tmax}, xmu {xmu} ({bad})")
    raise BenchError(f"deck {name} failed; see {logf}")


def crossings(t, v, rising):
    """Times where v crosses vdd/2 (linear interpolation)."""
    s = v >= HALF
    idx = np.nonzero(s[1:] != s[:-1])[0]
    idx = idx[s[idx + 1] == rising]
    return t[idx] + (HALF - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def level(t, v, when):
    return int(np.interp(when, t, v) > HALF)


def first_in(times, a, b):
    sel = times[(times >= a) & (times < b)]
    return sel[0] if len(sel) else None


def dut(kick_en="vdd"):
    return (
        "Vdd vdd 0 {vdd}\n"
        "Xpfd vdd 0 en ref fb up dn pfd\n"
        "Xgf vdd 0 up uo gfilt\n"
        f"Xlat vdd 0 uo ref {kick_en} dec kick uo_latch\n"
        f"Cdec dec 0 {C_DEC:.3e}\nCkick kick 0 {C_KICK:.3e}\n"
    )


def chain_deck(name, plan):
    ref, fb, en = stimuli(plan)
    body = dut() + f"Vref ref 0 PWL({ref})\nVfb fb 0 PWL({fb})\nVen en 0 PWL({en})\n"
    starts, per = cycles(plan)
    a = run_deck(name, body, starts[-1], ["v(ref)", "v(fb)", "v(en)", "v(up)", "v(dn)", "v(uo)",
                                          "v(dec)", "v(kick)", "i(vdd)"])
    return dict(t=a[:, 0], ref=a[:, 1], fb=a[:, 2], en=a[:, 3], up=a[:, 4], dn=a[:, 5],
                uo=a[:, 6], dec=a[:, 7], kick=a[:, 8], idd=a[:, 9], starts=starts, per=per)


def dec_after_fall(w, k):
    return level(w["t"], w["dec"], w["starts"][k] + w["per"][k] / 2 + 100e-12)


def up_width(w, k):
    """Width of cycle k's up pulse (rising within a quarter period before .. half a period after
    the ref rise, 0.5 ns .. 1.5 ns at most), or None."""
    tk, tp = w["starts"][k], w["per"][k]
    r = first_in(crossings(w["t"], w["up"], True), tk - min(0.5e-9, tp / 4),
                 tk + min(1.5e-9, tp / 2))
    if r is None:
        return None
    f = first_in(crossings(w["t"], w["up"], False), r, tk + min(2e-9, tp))
    if f is None:
        raise BenchError(f"up pulse of cycle {k} has no end")
    return f - r


def mismatch_netlist(seed):
    """A copy of the netlist with delvtrand on every FinFET line: a normal draw of sigma
    sigvt1 / sqrt(nfin * l / 20n) (the device's own area), seeded by numpy. Returns the path."""
    text, _ = mismatch.with_delvtrand(open(NETLIST).read(), np.random.default_rng(1000 + seed), SIGVT1)
    path = os.path.join(RUN, f"mc{seed:02d}_cells.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def mc_decision(tag, step, netlist, e_ps):
    """One short deck: en released while ref is low, one ref rise with fb at e (ref and fb high
    for MC_HIGH), dec read 300 ps after the ref fall. Returns dec (0/1)."""
    t0 = 0.6e-9
    ref = clock_pwl([(t0, VDD), (t0 + MC_HIGH, 0.0)])
    fb = clock_pwl([(t0 + e_ps * 1e-12, VDD), (t0 + e_ps * 1e-12 + MC_HIGH, 0.0)])
    en = clock_pwl([(0.3e-9, VDD)])
    body = dut() + f"Vref ref 0 PWL({ref})\nVfb fb 0 PWL({fb})\nVen en 0 PWL({en})\n"
    tend = t0 + MC_HIGH + 300e-12
    a = run_deck(f"mc{tag:02d}_{step}", body, tend, ["v(dec)"], netlist=netlist, reltol="1e-3")
    return int(a[-1, 1] > HALF)


def mc_threshold(seed, m_nom):
    """Least e (0.1 ps grid) at which dec captures 1, for one mismatch seed (None: the netlist as
    it is), by bisection. The bracket ends are assumed (0 at m - MC_SPAN, 1 at m + MC_SPAN) until
    the search reaches them; then they are tested and the bracket widened when that fails."""
    netlist = NETLIST if seed is None else mismatch_netlist(seed)
    tag = 99 if seed is None else seed
    lo, hi = round(m_nom - MC_SPAN, 1), round(m_nom + MC_SPAN, 1)
    lo_known, hi_known = False, False
    step = 0
    while True:
        if hi - lo > 0.1 + 1e-9:
            mid = round(0.5 * (lo + hi), 1)
            d = mc_decision(tag, step, netlist, mid)
            step += 1
            if d:
                hi, hi_known = mid, True
            else:
                lo, lo_known = mid, True
        elif not hi_known:
            d = mc_decision(tag, step, netlist, hi)
            step += 1
            if d:
                hi_known = True
            else:
                lo, lo_known, hi = hi, True, round(hi + MC_SPAN, 1)
        elif not lo_known:
            d = mc_decision(tag, step, netlist, lo)
            step += 1
            if d:
                hi, hi_known, lo = lo, True, round(lo - MC_SPAN, 1)
            else:
                lo_known = True
        else:
            return hi
        if step > 40:
            raise BenchError(f"mismatch seed {tag}: no threshold within 40 decks")


def reset_sim(seed):
    """One reset run at the loop deck's numerics (model/numerics.py), run once: a restart (en rises
    5 ps after the first ref rise, that edge ignored), then RESET_CYCLES ref cycles with fb - ref
    drawn from RESET_E_PS. Returns the offsets, the ref rises, the data and whether it stalled."""
    rng = np.random.default_rng(seed)
    es = rng.uniform(RESET_E_PS[0], RESET_E_PS[1], RESET_CYCLES) * 1e-12
    rises = [RESET_T0 + k * T for k in range(RESET_CYCLES + 1)]
    ref_e, fb_e = [], []
    for k, tk in enumerate(rises):
        ref_e += [(tk, VDD), (tk + T / 2, 0.0)]
        if k > 0:
            fb_e += [(tk + es[k - 1], VDD), (tk + es[k - 1] + T / 2, 0.0)]
    en_e = [(RESET_T0 + 5e-12, VDD)]
    # the run ends just after the last capture is read (ref fall + 200 ps)
    tend = rises[-1] + T / 2 + 250e-12
    name = f"reset{seed}"
    deck = os.path.join(RUN, f"{name}.sp")
    data = os.path.join(RUN, f"{name}.dat")
    logf = os.path.join(RUN, f"{name}.log")
    if os.path.exists(data):
        os.remove(data)
    lines = [f"* pfd bench, reset run, seed {seed}: {RESET_CYCLES} resets at the loop deck's numerics",
             f".include {HEADER}", f".include {NETLIST}",
             dut().rstrip("\n"),
             f"Vref ref 0 PWL({clock_pwl(ref_e)})",
             f"Vfb fb 0 PWL({clock_pwl(fb_e)})",
             f"Ven en 0 PWL({clock_pwl(en_e)})",
             "* the loop deck's numerics (model/numerics.py) and their breakpoints at the reference edges",
             *numerics.breakpoints(rises, tend),
             f".options {numerics.OPTIONS}",
             f".tran {numerics.MAXSTEP / 4:.3e} {tend:.6e} 0 {numerics.MAXSTEP:.3e}",
             ".save v(ref) v(dec)",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {data} v(ref) v(dec)", ".endc", ".end"]
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log(f"pfd bench: running {name} ({tend * 1e9:.0f} ns, one try at model/numerics.py)")
    with open(logf, "w") as lf:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=RUN, stdout=lf, stderr=subprocess.STDOUT)
        RESET_PROCS.append(proc)
        rc = proc.wait()
    text = open(logf).read()
    # the operating point may pass through gmin stepping with "singular matrix" warnings and still
    # converge; from the transient's start on, any singular matrix is a stall
    tran = text[text.find("Initial Transient Solution"):] if "Initial Transient Solution" in text else ""
    bad = [w for w in ("Error", "error:", "aborted", "too small", "interrupted") if w in text]
    bad += ["singular matrix in the transient"] if "singular" in tran else []
    bad += ["no transient"] if not tran else []
    arr = None
    if os.path.exists(data):
        try:
            arr = np.loadtxt(data, skiprows=1, ndmin=2)
        except ValueError:
            arr = None
    ok = arr is not None and arr.shape[0] > 1 and arr.shape[1] == 3
    t_end = float(arr[-1, 0]) if ok else 0.0
    stalled = rc != 0 or bool(bad) or t_end < tend * 0.999
    if stalled:
        log(f"pfd bench: {name} STALLED at {t_end * 1e9:.3f} ns of {tend * 1e9:.3f} "
            f"(rc {rc}, {bad}); see {logf}")
    return dict(seed=seed, es=es, rises=rises, arr=arr if ok else None, t_end=t_end, stalled=stalled)


def reset_check(res, m_ps):
    """Cycles of one reset run with |e - m| > 1 ps whose captured dec is not the sign of e - m, read
    at ref fall + 200 ps and just before the next ref fall. Returns (wrong, checked, not reached)."""
    errors, checked, unreached = 0, 0, 0
    es, rises, arr = res["es"], res["rises"], res["arr"]
    for k in range(1, RESET_CYCLES + 1):
        e_ps = es[k - 1] * 1e12
        if abs(e_ps - m_ps) <= 1.0:
            continue
        want = int(e_ps > m_ps)
        tf = rises[k] + T / 2
        samples = [tf + 200e-12] + ([tf + T - 5e-12] if k < RESET_CYCLES else [])
        if arr is None or res["t_end"] < samples[-1]:
            unreached += 1
            continue
        checked += 1
        if any(level(arr[:, 0], arr[:, 2], x) != want for x in samples):
            errors += 1
            log(f"pfd bench: reset{res['seed']} cycle {k}: e = {e_ps:.2f} ps, dec wrong")
    return errors, checked, unreached


def reset_worker(seeds, results):
    """Run the reset seeds of the list in turn, each result (or its exception) into results."""
    while True:
        try:
            seed = seeds.pop(0)
        except IndexError:
            return
        try:
            results[seed] = reset_sim(seed)
        except Exception as exc:                     # reported by main: a crash is never a pass
            results[seed] = exc


def main():
    os.makedirs(RUN, exist_ok=True)
    figures = {}

    # the reset runs need m only for their check; they run after the other decks, one ngspice at a
    # time: in the sign-off, eight runs share eight cores, and a second ngspice here slowed the
    # whole-loop runs beside it
    reset_seeds, reset_res = list(RESET_SEEDS), {}

    # ---- sweep: restart in cycle 0 (no fb edge), then one e per cycle -----------------------
    es = np.round(np.concatenate([np.arange(1.0, 12.0 + 1e-9, 1.0),
                                  np.arange(14.0, 30.0 + 1e-9, 2.0)]), 3)
    plan = [{"e": None, "en": 1, "T": T_SHORT}] + [{"e": e * 1e-12, "en": 1, "T": T_SHORT}
                                                  for e in es]
    w = chain_deck("sweep", plan)
    decs = np.array([dec_after_fall(w, k + 1) for k in range(len(es))])
    ones = np.nonzero(decs == 1)[0]
    if len(ones) == 0:
        raise BenchError("dec never captured 1 in the sweep")
    if ones[0] == 0:
        raise BenchError(f"dec captured 1 at the sweep's first e ({es[0]} ps): threshold below it")
    m_coarse = es[ones[0]]
    nonmono = int(np.sum(decs[ones[0]:] == 0))
    log(f"pfd bench: sweep threshold {m_coarse} ps, {nonmono} zero(s) above it")
    tr = []
    for k, e in enumerate(es):
        if 10.0 <= e <= 30.0:
            wd = up_width(w, k + 1)
            if wd is None:
                raise BenchError(f"no up pulse at e = {e} ps")
            tr.append(wd - e * 1e-12)
    t_rst = float(np.mean(tr))

    # ---- follow: refine, restarts, m -/+ 5 ps, power cycles --------------------------------
    fine = np.round(np.arange(m_coarse - 1.0, m_coarse + 0.3 + 1e-9, 0.1), 3)
    pattern = "+-+-++--+++---+-"
    lo, hi = m_coarse - 5.0, m_coarse + 5.0
    plan, expect = [], {}
    plan.append({"e": None, "en": 1})                      # restart 1: edge ignored
    expect[0] = 0
    plan.append({"e": lo * 1e-12, "en": 1}); expect[1] = 0
    plan.append({"e": hi * 1e-12, "en": 1}); expect[2] = 1
    k_fine = len(plan)
    plan += [{"e": e * 1e-12, "en": 1, "T": T_SHORT} for e in fine]
    k_follow = len(plan)
    plan += [{"e": (hi if s == "+" else lo) * 1e-12, "en": 1} for s in pattern]
    k_r2 = len(plan)
    plan.append({"e": None, "en": 0})                      # restart 2: held for a cycle
    plan.append({"e": None, "en": 1}); expect[k_r2 + 1] = 0
    plan.append({"e": hi * 1e-12, "en": 1}); expect[k_r2 + 2] = 1
    plan.append({"e": lo * 1e-12, "en": 1}); expect[k_r2 + 3] = 0
    k_pow = len(plan)
    pow_es = [0, 5, 10, 15, 20]
    plan += [{"e": e * 1e-12, "en": 1} for e in pow_es]
    w = chain_deck("follow", plan)

    fdec = np.array([dec_after_fall(w, k_fine + i) for i in range(len(fine))])
    f1 = np.nonzero(fdec == 1)[0]
    if len(f1) == 0:
        raise BenchError("dec never captured 1 in the refinement")
    m = float(fine[f1[0]])
    if m_coarse - 1.0 + 1e-9 >= m and f1[0] == 0:
        raise BenchError("threshold below the refinement window")

    t, ref, dec, kick = w["t"], w["ref"], w["dec"], w["kick"]
    ref_fall = crossings(t, ref, False)
    dec_x = np.sort(np.concatenate([crossings(t, dec, True), crossings(t, dec, False)]))
    follow_err, kick_err, tcq = 0, 0, []
    prev = None
    starts, per = w["starts"], w["per"]
    if any(p != T for p in per[k_follow:k_r2 + 1]):
        raise BenchError("the follow cycles and the one after them must be at the ref period")
    for i, s in enumerate(pattern):
        k = k_follow + i
        tk = starts[k]
        want = 1 if s == "+" else 0
        samples = [tk + T / 2 + 100e-12, tk + T / 2 + 1e-9, tk + T + 20e-12, tk + 1.5 * T - 5e-12]
        if any(level(t, dec, x) != want for x in samples):
            follow_err += 1
        # two-sided: kick = dec AND kick_en holds the decision from the capture to the next one
        kick_samples = [tk + T / 2 + 200e-12, tk + T - 20e-12, tk + T + 20e-12,
                        tk + 1.5 * T - 5e-12]
        if any(level(t, kick, x) != want for x in kick_samples):
            kick_err += 1
        if prev is not None and want != prev:
            tf = first_in(ref_fall, tk + T / 2 - 0.1e-9, tk + T / 2 + 0.1e-9)
            td = first_in(dec_x, tf, tf + 1e-9) if tf is not None else None
            if td is None:
                raise BenchError(f"dec did not change in follow cycle {i}")
            tcq.append(td - tf)
        prev = want
    restart_err = sum(int(dec_after_fall(w, k) != v) for k, v in expect.items())

    ta, tb = starts[k_pow], starts[k_pow + len(pow_es)]
    sel = (t >= ta) & (t <= tb)
    power = -VDD * np.trapezoid(w["idd"][sel], t[sel]) / (tb - ta)

    # dtf: the up pulse width at the threshold, from the refinement cycle at e = m
    wd = up_width(w, k_fine + int(f1[0]))
    if wd is None:
        raise BenchError("no up pulse at the threshold")

    # ---- pulse: the latch's least uo pulse ---------------------------------------------------
    widths = np.round(np.arange(0.8, 3.0 + 1e-9, 0.1), 3)
    n = len(widths) + 1
    starts, per = cycles([{"T": T_SHORT}] * n)
    ref_e, uo_pts = [], [(0.0, 0.0)]
    for k in range(n):
        tk = starts[k]
        ref_e += [(tk, VDD), (tk + per[k] / 2, 0.0)]
        if k < len(widths):
            wdt = widths[k] * 1e-12      # 1 ps ramps: plateau wdt - 1 ps
            tc = tk + 200e-12
            uo_pts += [(tc - wdt / 2 - 0.5e-12, 0), (tc - wdt / 2 + 0.5e-12, VDD),
                       (tc + wdt / 2 - 0.5e-12, VDD), (tc + wdt / 2 + 0.5e-12, 0)]
    uo_pwl = " ".join(f"{a:.6e} {b:.4f}" for a, b in uo_pts)
    body = ("Vdd vdd 0 {vdd}\n"
            f"Vref ref 0 PWL({clock_pwl(ref_e)})\nVuo uo 0 PWL({uo_pwl})\n"
            "Xlat vdd 0 uo ref vdd dec kick uo_latch\n"
            f"Cdec dec 0 {C_DEC:.3e}\nCkick kick 0 {C_KICK:.3e}\n")
    a = run_deck("pulse", body, starts[-1], ["v(ref)", "v(uo)", "v(dec)"])
    pw = dict(t=a[:, 0], dec=a[:, 3], starts=starts, per=per)
    caught = np.array([dec_after_fall(pw, k) for k in range(len(widths))])
    c1 = np.nonzero(caught == 1)[0]
    if len(c1) == 0:
        raise BenchError("uo_latch caught no pulse up to 3 ps")
    if c1[0] == 0:
        raise BenchError("uo_latch caught the shortest pulse: widen the pulse list")
    min_pulse = float(widths[c1[0]])

    # ---- mc: the threshold over the mismatch seeds ------------------------------------------
    m_mc = []
    for seed in range(N_SEEDS):
        m_mc.append(mc_threshold(seed, m))
        log(f"pfd bench: mismatch seed {seed}: m = {m_mc[-1]:.1f} ps")
    m_mc = np.array(m_mc)
    m_mc_nom = mc_threshold(None, m)
    m_sigma = float(np.std(m_mc, ddof=1))

    # ---- reset: RESET_CYCLES resets a seed at the loop deck's numerics, one try each -----------
    reset_worker(reset_seeds, reset_res)
    stalls, reset_err = 0, 0
    for seed in RESET_SEEDS:
        res = reset_res.get(seed)
        if not isinstance(res, dict):
            raise BenchError(f"reset run of seed {seed} did not run: {res!r}")
        err, checked, unreached = reset_check(res, m)
        stalls += int(res["stalled"])
        reset_err += err + unreached
        log(f"pfd bench: reset seed {seed}: {'stalled' if res['stalled'] else 'ran through'}, "
            f"{checked} cycles checked, {err} wrong, {unreached} not reached (counted as errors)")

    figures["m_ps"] = m
    figures["follow_errors"] = follow_err
    figures["restart_errors"] = restart_err
    figures["kick_errors"] = kick_err
    figures["sweep_zeros_above_m"] = nonmono
    figures["t_rst_ps"] = t_rst * 1e12
    figures["dtf_ps"] = wd * 1e12
    figures["min_pulse_ps"] = min_pulse
    figures["latch_zeros_above_min"] = int(np.sum(caught[c1[0]:] == 0))
    figures["dec_tcq_ps"] = max(tcq) * 1e12
    figures["power_uw"] = power * 1e6
    figures["m_mc_nom_ps"] = m_mc_nom
    figures["m_mc_mean_ps"] = float(np.mean(m_mc))
    figures["m_min_ps"] = float(np.min(m_mc))
    figures["m_max_ps"] = float(np.max(m_mc))
    figures["m_sigma_ps"] = m_sigma
    figures["m_lo_4sigma_ps"] = m - 4 * m_sigma
    figures["static_hi_ps"] = m + 4 * m_sigma + min_pulse
    figures["reset_runs"] = len(RESET_SEEDS)
    figures["reset_stalls"] = stalls
    figures["reset_dec_errors"] = reset_err
    for k, v in figures.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as exc:
        log(f"pfd bench: FAILED: {exc}")
        for p in RESET_PROCS:          # a reset run still going beside the failed deck
            if p.poll() is None:
                p.kill()
        sys.exit(1)
