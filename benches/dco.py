#!/usr/bin/env python3
"""DCO bench (`dco`, a signoff command bench): tuning, fine steps, kick, power and restart delay.

Three transients on dco (dco_core + dco_bank), 1 fF on out, codes set by PWL (benches/dcolib.py), each
run once at the loop deck's numerics (model/numerics.py's OPTIONS: trap, reltol 1e-3, chgtol 1e-16, klu;
measured here with xmu 0.4, which stalled at no corner run); a run that stops fails the bench (no retry):
  cal    c=63 f=255 and c=0 f=0, 3 ps cap: the range's two ends and d0; scales the window estimate to
         this corner and reads the delay from a restart's ref rise to the ring's first out edge.
  bands  the two ends (f=0 and f=255, kick 0) of every band that reaches into 2.5..5.0 GHz and of one band
         either side, 3 ps cap: the span of bands that cal's estimate puts within 3 % of the range, one
         more each side; where the span's edge band reaches into the range, BAND_MORE more in a deck of
         their own (the rows read no other band: at tt 35 bands of 64, at ss_hot 27).
  fine   a subset of the fine codes of the band holding 5.0 GHz, where a binary-weighted bank's largest
         steps are: every code of its two ends, 0..8 and 247..255 (one carry of each depth 0..3 at each
         end, where the bank's curvature shows), and every carry of depth >= 4 as an adjacent pair
         16k-1, 16k (k = 1..15, 15 -> 16 .. 239 -> 240, 127 -> 128 among them), 48 codes and 31 steps;
         f = 128 with kick 1 beside its pair; two drift windows (255 -> 0 and 0 -> 255, held 11
         periods each); the power window; the major carries of the band holding 2.5 GHz; 1 ps cap.
A fine code changes while the ring runs; its period is measured after 0.45 period of settling, at most
90 ps (the 5 GHz band's 0.45 period; the same cap in the bands run). After a restart the read starts
at the ring's second out edge: the settling time is a quarter period past the first, whose delay cal
reads at this corner (dcolib.plan's edge_delay), and 0.4 period is held for the second.
Each coarse change parks and restarts the ring (so no coarse change is made while it runs: D7 is not
addressed here). Periods come from cubic-interpolated out crossings at vdd/2 (dcolib.crossings).

Figures (stdout, `name = number`):
  f_low_ghz           c=0, f=0, kick 0 (cal)
  f_high_ghz          c=63, f=255, kick 0 (cal; the honest top for tuning; kick 1 is faster still)
  overlap_codes       least overlap over adjacent band pairs (c, c+1) that reach into 2.5..5.0 GHz.
                      Overlap = fine codes of band c+1 whose frequency lies inside band c's range,
                      counted in band c+1's LSBs: (P(c+1,0) - P(c,255)) / lsb(c+1) + 1, in 0..256,
                      with lsb(c) = (P(c,0) - P(c,255)) / 255; the smaller of that and the same count in
                      band c's LSBs.
  fine_step_pct       largest adjacent-code step as % of the period over the bands holding 2.5..5.0 GHz:
                      in the 5 GHz band the largest over the 31 steps measured (see fine); in every other
                      band, that band's mean LSB (from its two ends) times the 5 GHz band's largest/mean
                      step ratio, and, in the 2.5 GHz band, the measured major carries 63/64, 127/128,
                      191/192 as a check.
  lsb_ps              mean fine step of the 5 GHz band from its two ends, (P(0) - P(255)) / 255, ps of period
  coarse_step_max_ps  largest step P(c, f=128) - P(c+1, f=128) over the bands measured, ps of period,
                      P(c, 128) taken as the mean of the band's two ends
  coarse_step_min_ps  smallest such step (negative = not monotonic)
  band_5g             the band holding 5.0 GHz nearest its middle fine code
  fine_step_ratio     largest over the steps measured / mean step in the 5 GHz band (D6: <= 1.2); fewer
                      steps than all 255 sample less of the bench's read scatter (notes/failures.md)
  kick_codes          kick effect at band_5g, f=128, in that band's LSBs
  kick_lsb            the kick's period step at the 5 GHz code (band_5g, the fine code nearest 5.0 GHz)
                      over the band's mean LSB, each level read over KICK_N periods
  power_mw            supply power of dco at the fine code nearest 5.0 GHz
  d0_ps               ref rise at vdd/2 (en high) to the first rising out edge (cal, c=63, f=255)
  drift_ps            largest |first settled period - the period 10 periods later| after the code
                      changes 255 -> 0 and 0 -> 255 in the 5 GHz band (a bank with memory drifts here;
                      20 periods later before the bench's cut for CI's time: at tt the 21 periods after
                      each change showed no trend above the read scatter)
  coarse_step_ratio   largest / smallest coarse step P(c, f) - P(c+1, f) at a fixed fine code f (kick 0)
                      over the band pairs (c, c+1) of overlap_codes, those that reach into 2.5..5.0 GHz
                      (design review R3: the evenness of the bands); the larger of the ratios at f = 0 and
                      at f = 255, the two codes measured in every band (the fine span moves with c[2:0],
                      so the two differ); zero or negative = a pair not monotonic
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import dcolib as L  # noqa: E402
import numerics  # noqa: E402


BAND_STEP = 3e-12   # band ends: a 3 ps cap (the solver's own control takes about 1 ps near edges); 4 ps read
#                     the slowest band 0.5 % slower and moved overlap_codes by 4 and 8 codes at tt
#                     (wlbank 1 and 2)
FINE_STEP = 1e-12   # fine codes: 1 ps keeps a near-uniform grid (about one point a ps); at tt, codes
#                     0..63, the bit-0 steps scatter 0.026 LSB (sd) at these numerics, 0.018 at the old
#                     default options; 1.5 ps scattered them 0.15 LSB, 2 ps 0.42 LSB
OPTIONS = numerics.OPTIONS   # the loop deck's numerics (chgtol 1e-16, klu), one setting for the project
DRIFT_N = 11        # periods a drift window holds: the first settled period against the 11th
DRIFT_LAG = 10      # periods between the two read (at tt the 21 periods after each change showed no trend
#                     above the read scatter, a few fs at f = 0 and 10..30 fs at f = 255)
N_FINE = 1          # periods a fine code is read over: 2 took the steps' scatter (sd, 45 steps, one run)
#                     at tt from 0.078 to 0.065 LSB and at wlbank 2 from 0.12 to 0.08, for 50 % more time
#                     a code, which the run's time has no room for
FINE_LOW = list(range(0, 9))                                    # steps 0 -> 1 .. 7 -> 8: carry depths 0..3
FINE_PAIRS = [f for k in range(1, 16) for f in (16 * k - 1, 16 * k)]   # carries 15 -> 16 .. 239 -> 240
FINE_HIGH = list(range(247, 256))                               # steps 247 -> 248 .. 254 -> 255: depths 3..0
GUARD_MAX = 90e-12  # the settling after a running code change, at most 0.45 of the 5 GHz band's period
#                     (the fine codes' guard at every corner): the bank's drivers do not slow with the ring;
#                     with it and a 0.3-period wait after each restart the band figures at tt moved by
#                     0.6 code of overlap (wlbank 1); the wait was then dcolib.plan's 0.6, since 0.3 left
#                     2 settled edges at ff_cold (c = 58) once the reference buffer moved the restart;
#                     the restarts are now timed from cal's restart delay (RESTART_WAIT)
BAND_TOL = 1.03     # the bands measured: those estimated to reach into 2.5..5.0 GHz widened by 3 %, and one
#                     either side (at 1.00 the estimate's -5..+1 % left tt, ff_hot and ss_cold wlbank 2 a band
#                     short in the CI run of commit 7f498fc's tables)
BAND_MORE = 3       # bands added on a side where the span's edge band reaches into the range
RESTART_WAIT = 0.4  # periods held after a restart's settling time, a quarter period past the first out edge
#                     (dcolib.plan's edge_delay): that edge's half period was 0.49..0.54 of the period at
#                     every corner in the CI run of commit 7f498fc, and est up to 5 % short
KICK_N = 8          # periods each kick level is read over at the 5 GHz code (one period scatters 0.078 LSB)


def drift_of(vec, w, vdd):
    """(first settled period, the period DRIFT_LAG periods later) of one long window, from out crossings of one
    polarity after the settling time (the same measure as dcolib.periods)."""
    t = vec["time"]
    v = vec["v(out)"]
    e = np.sort(np.concatenate([L.crossings(t, v, vdd / 2, True), L.crossings(t, v, vdd / 2, False)]))
    x = e[(e >= w[5]) & (e < w[4])]
    j = 2 * DRIFT_LAG
    if len(x) < j + 3:
        raise RuntimeError(f"drift window c={w[0]} f={w[1]}: {len(x)} settled edges")
    return x[2] - x[0], x[j + 2] - x[j]


def log(msg):
    print(f"[dco] {msg}", file=sys.stderr, flush=True)


def main():
    env = L.signoff_env(log)
    if env is None:
        return 2
    header, netlist, wd, vdd = env
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    wl = os.environ.get("SIGNOFF_WLBANK", "1")
    t0 = time.time()
    log(f"corner {corner}, wlbank {wl}")

    # --- cal: the range's two ends (f_high, f_low), d0 and the restart delay; scales the tt window
    # estimate to this corner (fast and slow ends separately)
    cal = [(63, 255, 0), (63, 255, 0), (0, 0, 0)]        # the first window settles the bank: not read
    wc = L.plan(cal, lambda c, f, k: 1.6 * L.est_period(c, f, k))
    vc = L.run(L.deck(header, netlist, wc, maxstep=BAND_STEP, options=OPTIONS), wd, "cal")
    pc = L.periods(vc, wc, vdd)[1:]
    d0 = L.first_edge(vc, vdd)
    delay = (L.restart_delay(vc, L.T_RESTART, vdd, pc[0]), L.restart_delay(vc, wc[2][7], vdd, pc[1]))
    k_hi = pc[0] / L.est_period(63, 255, 0)
    k_lo = pc[1] / L.est_period(0, 0, 0)

    def est(c, f, k):
        return L.est_period(c, f, k) * (k_lo + (k_hi - k_lo) * c / 63)

    def edge(c):   # restart to first out edge, c = 0 .. 63
        return delay[1] + (delay[0] - delay[1]) * c / 63
    log(f"cal {pc[0] * 1e12:.2f} / {pc[1] * 1e12:.2f} ps, restart delay {delay[0] * 1e12:.1f} / "
        f"{delay[1] * 1e12:.1f} ps ({time.time() - t0:.0f} s)")

    # --- bands: both ends of every band reaching into 2.5..5.0 GHz and of its neighbours, from the
    # fast end down; f alternates so a restart never changes f as well. A band at the span's edge that
    # reaches into the range widens it by BAND_MORE bands in a deck of their own
    P0 = np.full(64, np.nan)
    P255 = np.full(64, np.nan)

    def bands(lo, hi, name):
        codes = []
        for i, c in enumerate(range(hi, lo - 1, -1)):
            fs = (255, 0) if i % 2 == 0 else (0, 255)
            codes += [(c, fs[0], 0), (c, fs[1], 0)]
        pb, _ = L.measure(header, netlist, codes, wd, vdd, est=est, name=name, maxstep=BAND_STEP,
                          options=OPTIONS, guard_max=GUARD_MAX, edge_delay=edge, wait=RESTART_WAIT)
        for (c, f, _), p in zip(codes, pb):
            (P0 if f == 0 else P255)[c] = p
        log(f"bands {lo}..{hi} done ({time.time() - t0:.0f} s)")
    lo, hi = L.band_span(est, 2.5e9, 5.0e9, BAND_TOL)
    bands(lo, hi, "bands")
    for attempt in range(4):
        reach = L.reaching(P0, P255, 2.5e9, 5.0e9)
        low, high = lo > 0 and lo in reach, hi < 63 and hi in reach
        if not (low or high):
            break
        if attempt == 3:
            raise RuntimeError(f"the bands reaching into 2.5..5.0 GHz pass the span measured, {lo}..{hi}")
        if low:
            bands(max(0, lo - BAND_MORE), lo - 1, f"bands{lo - 1}")
            lo = max(0, lo - BAND_MORE)
        if high:
            bands(hi + 1, min(63, hi + BAND_MORE), f"bands{hi + 1}")
            hi = min(63, hi + BAND_MORE)

    # --- the bands that hold 2.5 and 5.0 GHz (nearest their middle code)
    def holding(fhz):
        pt = 1 / fhz
        best = None
        for c in range(lo, hi + 1):
            if P255[c] <= pt <= P0[c]:
                pos = (P0[c] - pt) / (P0[c] - P255[c]) * 255
                if best is None or abs(pos - 127.5) < abs(best[1] - 127.5):
                    best = (c, pos)
        return best
    h5 = holding(5.0e9)
    h25 = holding(2.5e9)
    if h5 is None or h25 is None:
        print(f"f_low_ghz = {1e-9 / pc[1]:.6g}\nf_high_ghz = {1e-9 / pc[0]:.6g}")
        log("2.5 or 5.0 GHz lies in no band: range not covered")
        return 1
    c5, c25, f5 = h5[0], h25[0], int(round(h5[1]))

    # --- fine: a subset of the 5 GHz band's codes, each read over N_FINE periods: every code of both ends
    # (0..8 and 247..255: one carry of each depth 0..3 at each end, where the bank's curvature shows) and
    # every carry of depth >= 4 as an adjacent pair (16k-1, 16k), k = 1..15, with the kick at f = 128
    # beside its pair;
    # drift after the two largest code changes (255 -> 0 and 0 -> 255, each held DRIFT_N periods); the
    # power window; the 2.5 GHz band's major carries
    n = N_FINE
    fine = [(c5, 0, 0)] + [(c5, f, 0, n) for f in FINE_LOW]  # first window: settling after t = 0
    for f in FINE_PAIRS:
        fine.append((c5, f, 0, n))
        if f == 128:
            fine.append((c5, 128, 1, n))                           # kick 1 beside f = 128 with kick 0
    fine += [(c5, f, 0, n) for f in FINE_HIGH]                     # ends at f = 255
    i_drift = len(fine)
    fine += [(c5, 0, 0, DRIFT_N), (c5, 255, 0, DRIFT_N), (c5, f5, 0)]
    i_kick = len(fine)
    fine += [(c5, f5, 0, KICK_N), (c5, f5, 1, KICK_N)]             # the kick at the 5 GHz code
    carries = [(c25, f, 0) for f in (63, 64, 127, 128, 191, 192)]
    codes2 = fine + carries
    w = L.plan(codes2, lambda c, f, k: P0[c] + (P255[c] - P0[c]) * f / 255 - (0.5e-12 if k else 0), n_meas=1,
               guard_max=GUARD_MAX, edge_delay=edge, wait=RESTART_WAIT)
    t1 = time.time()
    vec = L.run(L.deck(header, netlist, w, maxstep=FINE_STEP, options=OPTIONS), wd, "fine")
    log(f"fine run {time.time() - t1:.0f} s, {len(vec['time'])} points, {w[-1][4] * 1e9:.1f} ns")
    i_n = list(range(1, i_drift))                                   # windows read over N_FINE periods
    p_n = L.periods(vec, [w[i] for i in i_n], vdd, n)
    pf = {(c5, codes2[i][1], codes2[i][2]): p for i, p in zip(i_n, p_n)}
    i_1 = [i_drift + 2] + list(range(len(fine), len(codes2)))      # power window and carries, one period
    p_1 = L.periods(vec, [w[i] for i in i_1], vdd, 1)
    power = L.supply_power(vec, w, vdd, i_drift + 2)
    drift = [drift_of(vec, w[i], vdd) for i in (i_drift, i_drift + 1)]
    p_kick = L.periods(vec, [w[i_kick], w[i_kick + 1]], vdd, KICK_N)
    log(f"fine done ({time.time() - t0:.0f} s); drift first/11th period (ps): "
        + "; ".join(f"{a * 1e12:.4f}/{b * 1e12:.4f}" for a, b in drift))

    fm = np.array(sorted(f for (_, f, k) in pf if k == 0))          # measured fine codes
    P5 = np.array([pf[(c5, f, 0)] for f in fm])
    adj = np.nonzero(np.diff(fm) == 1)[0]                           # measured adjacent pairs (f, f+1)
    steps5 = P5[adj] - P5[adj + 1]                   # positive = faster with larger f
    lsb5 = (pf[(c5, 0, 0)] - pf[(c5, 255, 0)]) / 255
    ratio = np.max(np.abs(steps5)) / lsb5
    kick_codes = (pf[(c5, 128, 0)] - pf[(c5, 128, 1)]) / lsb5
    kick_lsb = (p_kick[0] - p_kick[1]) / lsb5
    log(f"kick at c = {c5}, f = {f5}: {(p_kick[0] - p_kick[1]) * 1e15:.1f} fs, {kick_lsb:.3f} LSB")
    pc25 = p_1[1:]
    carry_steps = np.array([pc25[0] - pc25[1], pc25[2] - pc25[3], pc25[4] - pc25[5]])
    carry_pct = np.max(np.abs(carry_steps) / pc25[[1, 3, 5]]) * 100
    drift_ps = max(abs(a - b) for a, b in drift) * 1e12
    f_big = fm[adj[np.argmax(np.abs(steps5))]]
    log(f"fine steps measured: {len(steps5)}; largest at f = {f_big} -> {f_big + 1}")

    # bands reaching into 2.5..5.0 GHz
    inband = L.reaching(P0, P255, 2.5e9, 5.0e9)
    if not inband:
        raise RuntimeError("no band measured reaches into 2.5..5.0 GHz")
    lsb = (P0 - P255) / 255
    step_pct = [ratio * lsb[c] / P255[c] * 100 for c in inband if c != c5]
    step_pct.append(np.max(np.abs(steps5) / P5[adj + 1]) * 100)
    step_pct.append(carry_pct)
    fine_step_pct = max(step_pct)

    def ov(c):   # overlap of bands c and c+1 (faster), in fine codes: band c+1's periods >= P255[c]
        a = (P0[c + 1] - P255[c]) / lsb[c + 1] + 1
        b = (P0[c + 1] - P255[c]) / lsb[c] + 1
        return max(0.0, min(256.0, a, b))
    pairs = [c for c in range(63) if c in inband or c + 1 in inband]
    overlap = min(ov(c) for c in pairs)
    mid128 = (P0 + P255)[lo:hi + 1] / 2                # the bands measured
    cstep = mid128[:-1] - mid128[1:]
    cratios = []                                 # R3: coarse steps at a fixed fine code, f = 0 and 255
    for P in (P0, P255):
        cs = np.array([P[c] - P[c + 1] for c in pairs])
        cratios.append(np.max(cs) / np.min(cs) if np.min(cs) > 0 else np.min(cs) / np.max(cs))
    cratio = min(cratios) if min(cratios) <= 0 else max(cratios)
    log(f"coarse step ratio over bands {pairs[0]}..{pairs[-1] + 1}: {cratios[0]:.3f} at f = 0, "
        f"{cratios[1]:.3f} at f = 255")

    # write the tuning table for the plot script
    with open(os.path.join(wd, "dco_tuning.csv"), "w") as fh:
        fh.write("# c, period_f0_ps, period_f255_ps\n")
        for c in range(lo, hi + 1):
            fh.write(f"{c},{P0[c] * 1e12:.4f},{P255[c] * 1e12:.4f}\n")
    with open(os.path.join(wd, "dco_fine.csv"), "w") as fh:
        fh.write(f"# band {c5}: f, period_ps (the measured codes, each over {N_FINE} periods)\n")
        for f, p in zip(fm, P5):
            fh.write(f"{f},{p * 1e12:.5f}\n")
    log(f"carry steps in band {c25} (ps): {np.round(carry_steps * 1e12, 4)}; total {time.time() - t0:.0f} s")

    figs = [("f_low_ghz", 1e-9 / pc[1]), ("f_high_ghz", 1e-9 / pc[0]), ("overlap_codes", overlap),
            ("fine_step_pct", fine_step_pct), ("lsb_ps", lsb5 * 1e12),
            ("coarse_step_max_ps", np.max(cstep) * 1e12), ("coarse_step_min_ps", np.min(cstep) * 1e12),
            ("band_5g", c5), ("band_2g5", c25), ("fine_step_ratio", ratio), ("kick_codes", kick_codes),
            ("kick_lsb", kick_lsb),
            ("power_mw", power * 1e3), ("d0_ps", d0 * 1e12), ("drift_ps", drift_ps),
            ("coarse_step_ratio", cratio)]
    bad = [n for n, v in figs if not np.isfinite(v)]
    for n, v in figs:
        print(f"{n} = {v:.6g}")
    if bad:
        log(f"missing or non-finite figures: {bad}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        log(f"FAILED: {e}")
        sys.exit(1)
