"""BEGLO loop and jitter budget."""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass

import numpy as np

FREF = 250e6                 # reference, Hz
ONE = 128                    # acc's unit: 1/128 code (7 fractional bits)
ACC_MAX = 255 * ONE + 127    # acc saturates at code 255 + 127/128
F_MAX = 255
P_START = 8                  # gear 1's first proportional step, codes
G2_STEPS = (8,) * 4 + (4,) * 4 + (2,) * 8 + (1,)   # gear 2's integral step (1/128 code) in its
                                                    # cycles 0, 1, ...; the last one holds
LOCK_HALF, LOCK_BAL, LOCK_REVS = 8, 4, 2            # lock: 16 cycles read every 8
SLIP_RUN = 48                # before lock: equal decisions in gear 2 back to gear 1 at P = 8
CATCH_RUN = 24               # once locked: equal decisions in gear 2 that start the catch-up
LOL_RUN = 128                # once locked: equal decisions that set loss of lock
SEEDS = (1, 2, 3, 4)         # the fixed seeds every averaged figure uses

# Jitter budget
BAND = (10e3, 100e6)         # integration band, Hz
REF_FLOOR_DBC = -150.0       # the reference's stated floor at 250 MHz, dBc/Hz (referred to the
#                              output through the loop's low-pass, the same time jitter)
GRID = 4000                  # points of the integration grid over the band (log spaced)

# Sign-off run's dco bench (lsb_ps in the 5 GHz band, mean of 255 codes), by corner and wlbank
LSB_PS = {
    "tt": (0.0415779, 0.0472464),
    "ss_cold": (0.0641753, 0.0751962),
    "ss_hot": (0.0661574, 0.0753221),
    "ff_cold": (0.0299162, 0.0340731),
    "ff_hot": (0.0350765, 0.0408997),
}
BW_MAX = 8e6                 # the kick's sizing: gear 2's bandwidth at the quietest corner, Hz
STEP_PS = 10.0               # the reference step of the settling check, ps
SETTLE_MAX = 40              # cycles it may take to settle
SETTLE_PS = 2.0              # settled: the 8-cycle running mean within this of the pre-step mean
def sigma_delta(acc, sd):
    """One step of the first-order sigma-delta: (code, residue) from acc and the residue sd, both in
    1/128 code (the code before gear 1's proportional step, saturating at 255)."""
    total = sd + acc % ONE
    carry = total >= ONE
    return np.minimum(acc // ONE + carry, F_MAX), total - ONE * carry


@dataclass
class Run:
    """Per cycle k (arrays of n, or rows x n for a batch): e_k, the code f_k of period k, the
    decision d_k, acc (codes) and gear (1, 2) as set by the rise that set f_k, the lock and loss of
    lock flags after that rise."""
    e: np.ndarray
    f: np.ndarray
    d: np.ndarray
    acc: np.ndarray
    gear: np.ndarray
    lock: np.ndarray
    lol: np.ndarray




def track(alpha, gamma, fstar, n, *, d0=0.0, code0=128, w=0.0, seed=1, ref=None, d_prev=0,
          gear0=1, g2_steps=G2_STEPS, resume=False, held=None, slip=True, flags=True,
          catch_step=1, noise=None):
    """The two-gear loop from the last aligned restart, n reference periods (design review D1, D8,
    R1, T2, T3, T5); an estimate of a discrete-time model, not a simulation of circuits.

    One step a reference period k (times in ps; e = t(fb) - t(ref), positive = fb late = DCO slow),
    as rtl/beglo_ctrl.sv ("Tracking in two gears") and cells/uo_latch.sp make it:

        d_k     = 1 if e_k > 0 else 0,  s_k = 2 d_k - 1     compared at ref rise k, captured at
                                                             fall k + 1/2, read at rise k + 1
        e_{k+1} = e_k + alpha (f* - f_k) - (gamma / 2) (d_{k-1} + d_k - 1) + w_k - (r_{k+1} - r_k)

        the logic at rise k + 1 (one reference period of integral latency):
        rev     = d_k != d_{k-1}                             (not at the first read)
        run     = equal decisions in a row with d_k
        gear 1: P = 8, 4, 2, 1, halved at each rev; the rev at P = 1 changes to gear 2 (P = 0)
        slip:   before lock, SLIP_RUN equal decisions in gear 2 go back to gear 1 at P = 8
        catch-up: once locked, CATCH_RUN equal decisions in gear 2 go to gear 1 at P = 1 with the
                integral on; its next rev returns to gear 2 (review T3); lock stays set
        loss of lock: once locked, LOL_RUN equal decisions; gear 1 at P = 8, lock and its arming
                cleared (the RTL keeps tracking and may lock again; lol is sticky)
        acc    += i_k s_k,  i_k = P / 8 code in gear 1 from the first rev (0 before it), on in
                  a catch-up; in gear 2 2^-4 code for its first 4 cycles, 2^-5 for 4, 2^-6 for 8,
                  then 2^-7 (each entry into gear 2 starts the count again)
        f_{k+1} = SD(acc) + P s_k                            (saturating at codes 0 and 255)
        SD:  sum = sd + frac(acc);  carry = sum >= 1;  sd = sum - carry;  SD(acc) = floor(acc) + carry
        lock:   gear 2, the last 16 cycles read every 8: >= 2 reversals and |sum of s| <= 4 (T5)

    alpha = N x LSB is the phase one fine code moves in a reference period; gamma = N x kick x LSB
    the phase a kick of 1 (the faster DCO, after a slow decision) moves in a whole period. The kick
    follows each capture until the next, so period k carries d_{k-1} in its first half and d_k in
    its second. f* is the real code that gives N f_ref with the kick's mean included. acc is 8.7
    fixed point, saturating at 0 and 255 + 127/128; sd starts at 1/2. w_k is the ring's own phase
    noise a period (rms w, a seeded numpy Generator); r_k an optional reference phase. Not
    modelled: the drift carry (acc stays inside codes 9..246), a rail with no carry, acquisition.

    Arguments: d0 is e_0 (ps); code0 the restart's real code (acc starts at it to 1/128, f_0 at its
    integer part); seed an int, or one a row for a batch; ref r_0..r_n (ps), one row or one a run;
    d_prev the latch's state before the first capture. gear0 = 2 starts in gear 2; g2_steps gear
    2's integral steps in 1/128 code. resume=True is the RTL's resume (T2): gear 2 from the first
    read at the settled step, on acc with its fraction. held (ps a period): f* put back every
    period to acc + held / alpha, so only the kick holds the phase. slip=False keeps gear 2 whatever
    the runs (no slip, catch-up or return to gear 1). flags=False leaves lock and lol None.
    catch_step: the catch-up's integral step in 1/128 code (1, gear 2's settled step, as the RTL
    makes it; None: gear 1's P / 8 at P = 1; 0 holds the integral through a catch-up).
    noise: the ring's phase a period w_0..w_{n-1} (ps), one row or one a run, in place of w and
    seed (a coloured ring, ring_increments()).
    Returns a Run (1-D arrays for one run, rows x n for a batch)."""
    seeds = np.atleast_1d(seed)
    r = np.zeros((1, n + 1)) if ref is None else np.atleast_2d(np.asarray(ref, float))
    if noise is not None:
        given = np.atleast_2d(np.asarray(noise, float))
        seeds = np.arange(given.shape[0])
    rows = max(len(seeds), r.shape[0])
    if len(seeds) not in (1, rows) or r.shape[0] not in (1, rows) or r.shape[1] != n + 1:
        raise ValueError("seed or noise: 1 or one a row; ref: r_0..r_n, 1 row or one a run")
    if noise is None:
        noise = np.stack([w * np.random.default_rng(int(s)).standard_normal(n) for s in seeds],
                         axis=1)
    else:
        if given.shape[1] != n or not np.all(np.isfinite(given)):
            raise ValueError(f"noise: {n} finite values a row expected")
        noise = np.broadcast_to(given, (rows, n)).T
    dr = np.diff(r, axis=1).T
    g2_steps = np.asarray(g2_steps, np.int64)
    settled = len(g2_steps) - 1

    def state(v, dtype):
        return np.full(rows, v, dtype)

    e = state(d0, float)
    acc = state(int(round(code0 * ONE)), np.int64)
    f = acc // ONE
    sd = state(ONE // 2, np.int64)          # the sigma-delta starts half way
    gear = state(2 if resume else gear0, np.int64)
    plev = state(0, np.int64)               # P = 8 >> plev
    integ = state(gear[0] == 2, bool)       # gear 1's integral runs from the first reversal
    g2cnt = state(settled if resume else 0, np.int64)
    run = state(0, np.int64)                # equal decisions in a row
    have = state(False, bool)               # a decision has been read since the restart
    last = state(0, np.int64)               # d_{k-1}, as the logic holds it
    dk1 = state(d_prev, np.int64)           # d_{k-1}, as the latch holds it (the kick)
    # lock window: cycle in the half, its reversals and slow decisions, the last half's
    blk, revs, slow = state(0, np.int64), state(0, np.int64), state(0, np.int64)
    revs_p, slow_p, ok_p = state(0, np.int64), state(0, np.int64), state(False, bool)
    lock, armed, lol = state(False, bool), state(False, bool), state(False, bool)
    catching = state(False, bool)           # in a catch-up

    out = {k: np.empty((n, rows), t) for k, t in            # one row a cycle while it runs
           (("e", float), ("f", np.int64), ("d", np.int64), ("acc", float), ("gear", np.int64),
            ("lock", bool), ("lol", bool))}
    for k in range(n):
        out["e"][k], out["f"][k], out["acc"][k], out["gear"][k] = e, f, acc / ONE, gear
        out["lock"][k], out["lol"][k] = lock, lol
        d = (e > 0).astype(np.int64)
        s = 2 * d - 1
        out["d"][k] = d
        target = fstar if held is None else acc / ONE + held / alpha
        e = e + alpha * (target - f) - gamma / 2 * (dk1 + d - 1) + noise[k] - dr[k]
        dk1 = d

        # read d_k at rise k + 1: runs and the gear
        rev = have & (d != last)
        run_n = np.where(~rev & (run != 0), np.minimum(run + 1, 255), 1)
        g2 = gear == 2
        catch = armed & g2 & (run_n >= CATCH_RUN) & slip
        lol_go = armed & (run_n >= LOL_RUN) & slip
        back = ((~armed & g2 & (run >= SLIP_RUN)) | lol_go) & slip
        integ = integ | rev | back | catch
        g1 = gear == 1
        gear_n = np.where(back | catch, 1, np.where(g1 & rev & (plev == 3), 2, gear))
        plev = np.where(back, 0, np.where(catch, 3,
                                          np.where(g1 & rev & (plev < 3), plev + 1, plev)))
        g2n = gear_n == 2
        p = np.where(g2n, 0, P_START >> plev)
        istep = np.where(g2n, g2_steps[np.minimum(g2cnt, settled)], integ * p * (ONE // 8))
        catching = np.where(catch, True, np.where(g2n | back, False, catching))
        if catch_step is not None:
            istep = np.where(catching & ~g2n, catch_step, istep)

        # keep gear 2's settled step through a catch-up, as the RTL does
        g2cnt = np.where(g2n, np.minimum(g2cnt + 1, settled), np.where(catching, g2cnt, 0))
        acc = np.minimum(np.maximum(acc + istep * s, 0), ACC_MAX)
        f_sd, sd = sigma_delta(acc, sd)
        f = np.minimum(np.maximum(f_sd + p * s, 0), F_MAX)

        # lock, gear 2 only: at the end of each half of 8, the two halves together
        start = g2n & (blk == 0)
        ends = g2n & (blk == LOCK_HALF)
        revs_t, slow_t = revs + rev, slow + d
        balance = 2 * (slow_p + slow_t) - 2 * LOCK_HALF
        set_lock = ends & ok_p & (np.abs(balance) <= LOCK_BAL) & (revs_p + revs_t >= LOCK_REVS) \
            & ~lock
        revs_p = np.where(ends, revs_t, revs_p)
        slow_p = np.where(ends, slow_t, slow_p)
        ok_p = np.where(g2n, ok_p | ends, False)
        revs = np.where(start | ends, 0, np.where(g2n, revs_t, revs))
        slow = np.where(start | ends, 0, np.where(g2n, slow_t, slow))
        blk = np.where(g2n, np.where(start | ends, 1, blk + 1), 0)
        lock, armed = lock | set_lock, armed | set_lock
        lock, armed, lol = lock & ~lol_go, armed & ~lol_go, lol | lol_go

        gear, run = gear_n, run_n
        have[:] = True
        last = d
    out = {k: v.T for k, v in out.items()}
    if not flags:
        out["lock"] = out["lol"] = None
    res = Run(out["e"], out["f"], out["d"], out["acc"], out["gear"], out["lock"], out["lol"])
    if rows == 1:
        res = Run(*(None if v is None else v[0] for v in vars(res).values()))
    return res


def gear2_lock_time(res):
    """Cycles from gear 2's first read to the rise that set lock (as the logic bench counts them),
    or None without lock; one run."""
    g2 = np.flatnonzero(res.gear == 2)
    locked = np.flatnonzero(res.lock)
    if g2.size == 0 or locked.size == 0:
        return None
    return int(locked[0] - max(int(g2[0]), 1))     # a resume's first read is rise 1


def _gear2_tail(res, settle):
    if not np.all(res.gear[..., settle:] == 2):
        raise RuntimeError(f"the loop is not in gear 2 through cycles {settle}.. of the run")
    return res.e[..., settle:]


def limit_cycle(alpha, gamma, fstar=128.37, n=4096, settle=2048):
    """Peak-to-peak and mean of e (ps) in gear 2 without noise, after `settle` cycles from a
    restart with d0 = 0."""
    tail = _gear2_tail(track(alpha, gamma, fstar, n, slip=False, flags=False), settle)
    return float(tail.max() - tail.min()), float(tail.mean())


def rms_error(alpha, gamma, w, fstar=128.37, n=8192, settle=1024, seeds=SEEDS):
    """rms of e (ps) in gear 2 with ring noise w (ps a period), pooled over the fixed seeds."""
    tail = _gear2_tail(track(alpha, gamma, fstar, n, w=w, seed=seeds, slip=False, flags=False),
                       settle)
    return float(np.sqrt(np.mean(tail ** 2)))


def long_runs(alpha, gamma, w, fstar=128.37, n=20480, settle=1024, seeds=SEEDS):
    """Runs of >= SLIP_RUN equal decisions in gear 2 with ring noise w (held in gear 2): (how many,
    in how many cycles, the longest run), over the fixed seeds. Each would slip the RTL back to gear
    1 before lock; once locked a run of CATCH_RUN starts a catch-up."""
    res = track(alpha, gamma, fstar, n, w=w, seed=seeds, slip=False, flags=False)
    d = np.atleast_2d(res.d)[:, settle:]
    count, longest = 0, 0
    for row in d:
        lengths = np.diff(np.flatnonzero(np.diff(np.r_[-1, row, -1]) != 0))
        count += int(np.sum(lengths >= SLIP_RUN))
        longest = max(longest, int(lengths.max()))
    return count, d.size, longest


def transfer(alpha, gamma, w, bins, amp, window=16384, settle=1024, fstar=128.37, seeds=SEEDS):
    """Reference-to-output phase transfer in gear 2 (held) at the tones fm = m f_ref / window (m in bins)
    of amp ps: complex, averaged over the fixed seeds. The output (fb) phase is r_k + e_k; each
    tone is projected over `window` cycles after `settle` (a whole number of its periods)."""
    bins = np.asarray(bins)
    k = np.arange(settle + window + 1)
    r = amp * np.sin(2 * np.pi * np.outer(bins, k) / window)          # one row a tone
    rows = np.repeat(r, len(seeds), axis=0)
    res = track(alpha, gamma, fstar, settle + window, w=w, seed=np.tile(seeds, len(bins)),
                ref=rows, slip=False, flags=False)
    e = _gear2_tail(res, settle)
    kk = k[settle:-1]
    c = np.exp(-2j * np.pi * np.outer(np.repeat(bins, len(seeds)), kk) / window)
    y = rows[:, settle:-1] + e
    h = (y * c).sum(axis=1) / (rows[:, settle:-1] * c).sum(axis=1)
    return h.reshape(len(bins), len(seeds)).mean(axis=1)


def bandwidth(alpha, gamma, w, amp_frac=0.2, window=16384, seeds=SEEDS, fstar=128.37):
    """Effective bandwidth (Hz) of gear 2 (held, slip off): the -3 dB point of the reference-to-output phase transfer
    for a reference phase tone whose amplitude is amp_frac of the rms phase error (well below it,
    so the ring noise linearises the bang-bang detector and the tone does not set its gain),
    averaged over the fixed seeds. A bang-bang loop's bandwidth depends on the tone: a tone larger
    than the noise gives a lower figure. Returns (bandwidth Hz, tone ps, rms error ps)."""
    rms = rms_error(alpha, gamma, w, fstar, seeds=seeds)
    amp = amp_frac * rms
    bins = np.unique(np.round(np.geomspace(24, 4096, 17) * window / 16384).astype(int))
    gains = np.abs(transfer(alpha, gamma, w, bins, amp, window, fstar=fstar, seeds=seeds))
    freqs = bins * FREF / window
    below = np.flatnonzero(gains < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise RuntimeError(f"no -3 dB point inside {freqs[0] / 1e6:.2f}..{freqs[-1] / 1e6:.1f} MHz")
    i = below[0]
    g0, g1 = gains[i - 1], gains[i]
    t = (g0 - 1 / np.sqrt(2)) / (g0 - g1)       # interpolate in log frequency
    bw = np.exp(np.log(freqs[i - 1]) + t * (np.log(freqs[i]) - np.log(freqs[i - 1])))
    return float(bw), amp, rms


def kick_for_bandwidth(target_hz, n_ratio, lsb, w, lo=0.02, hi=2.0, steps=8, **kw):
    """The largest kick (in LSB) whose gear-2 bandwidth is <= target_hz, by bisection in log kick
    over a fixed number of steps (the bandwidth grows with kick over noise)."""
    alpha = n_ratio * lsb
    for _ in range(steps):
        mid = np.sqrt(lo * hi)
        if bandwidth(alpha, n_ratio * mid * lsb, w, **kw)[0] <= target_hz:
            lo = mid
        else:
            hi = mid
    return float(lo)


def one_period_latency_pp(alpha, beta, n=8000, settle=4000, w=0.3, fstar=128.37, e0=30.0):
    """Review D1: peak-to-peak of e (ps) with a two-sided kick beta against an integral of 1 code a
    cycle through f (one period of latency), ring noise w; the loop of gear 2 with its integral
    step raised to 1 code (and no slip back to gear 1)."""
    res = track(alpha, beta, fstar, n, d0=e0, w=w, gear0=2, g2_steps=(ONE,), slip=False,
                flags=False)
    tail = res.e[settle:]
    return float(tail.max() - tail.min())


def step_response(alpha, gamma, w, step=STEP_PS, fstar=128.37, lock_cycles=64, after=200,
                  seeds=SEEDS, catch_step=1):
    """The +step ps reference step of the loop bench (review T3): a resume on the settled code,
    the step lock_cycles after the lock flag rises, then `after` cycles. Settling as the loop bench
    reads it, without noise (the bench's runs have none): the 8-cycle running mean of e from the
    step on stays within SETTLE_PS of the mean of the 64 cycles before it; the count runs from the
    step to the last mean outside, plus 8 (None: not settled within `after`). Runs with ring noise
    w, one a seed, give the longest run of equal decisions after the step and any loss of lock.
    Returns (settle, catch-ups without noise, longest run with noise, loss of lock with noise)."""
    def run(noise, seed):
        probe = track(alpha, gamma, fstar, 400, code0=fstar, resume=True, w=noise, seed=seed,
                      catch_step=catch_step)
        lock = np.atleast_2d(probe.lock)
        if not lock.any(axis=1).all():
            raise RuntimeError(f"no lock within 400 cycles of the resume (w = {noise}, "
                               f"seed {seed})")
        at = int(max(np.argmax(row) for row in lock)) + lock_cycles
        n = at + after
        ref = np.r_[np.zeros(at + 1), np.full(n - at, step)]
        return at, track(alpha, gamma, fstar, n, code0=fstar, resume=True, w=noise, seed=seed,
                         ref=ref, catch_step=catch_step)

    at, res = run(0.0, 1)
    pre = res.e[at - 64:at].mean()
    mean8 = np.convolve(res.e[at:], np.ones(8) / 8, mode="valid")
    bad = np.flatnonzero(np.abs(mean8 - pre) > SETTLE_PS)
    settle = 0 if bad.size == 0 else int(bad[-1]) + 1 + 8
    settle = None if settle > after - 8 else settle
    catch = int(np.sum((res.gear[at:-1] == 2) & (res.gear[at + 1:] == 1)))
    at, res = run(w, seeds)
    longest, lol = 0, False
    for d, lost in zip(res.d, res.lol):
        lengths = np.diff(np.flatnonzero(np.diff(np.r_[-1, d[at:], -1]) != 0))
        longest = max(longest, int(lengths.max()))
        lol = lol or bool(lost[at:].any())
    return settle, catch, longest, lol


# ---- jitter budget ----------------------------------------------------------------------------

def loop_gain(alpha, gamma, sigma_e, freqs):
    """The linearised gear-2 loop at the frequencies (Hz): (K G, the denominator (z - 1) + K G) with
    z = exp(j 2 pi f / f_ref). K = sqrt(2 / pi) / sigma_e is the bang-bang detector's gain (s = +-1
    a ps of e) for a Gaussian e of rms sigma_e; G = alpha 2^-7 / (z - 1) + (gamma / 4)(1 + 1/z) is
    the phase a decision moves: the integral step through the fine code a period later, and the kick
    over the two halves of the periods that hold it (the model of track())."""
    z = np.exp(2j * np.pi * np.asarray(freqs, float) / FREF)
    g = alpha / ONE / (z - 1) + gamma / 4 * (1 + 1 / z)
    kg = np.sqrt(2 / np.pi) / sigma_e * g
    return kg, (z - 1) + kg


def noise_transfer(alpha, gamma, sigma_e, freqs):
    """(reference-to-output H, ring-to-output NTF = 1 - H) of the linearised gear-2 loop."""
    kg, den = loop_gain(alpha, gamma, sigma_e, freqs)
    return kg / den, 1 - kg / den


def integrate(freqs, density, band=BAND):
    """Integral of a one-sided density over the band, piecewise power law between the points
    (exact for a power law); the points must cover the band."""
    f = np.asarray(freqs, float)
    s = np.asarray(density, float)
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"points {f[0]:.3g}..{f[-1]:.3g} Hz do not cover "
                         f"{band[0]:.3g}..{band[1]:.3g} Hz")
    keep = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    f, s = f[keep], s[keep]
    if np.any(s <= 0):
        raise ValueError("a density is not positive")
    r = f[1:] / f[:-1]
    a = np.log(s[1:] / s[:-1]) / np.log(r)
    near = np.abs(a + 1) < 1e-9
    ap1 = np.where(near, 1.0, a + 1)
    seg = np.where(near, s[:-1] * f[:-1] * np.log(r), s[:-1] * f[:-1] / ap1 * (r ** ap1 - 1))
    return float(seg.sum())


def _grid(band=BAND, points=GRID):
    return np.geomspace(band[0], band[1], points)


def _time_density(l_dbc_hz, f0):
    """One-sided density of time error (ps^2/Hz) from L(f) (dBc/Hz, single sideband) at f0."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, float) / 10) / (2 * np.pi * f0) ** 2 * 1e24


def _check_ring(offsets_hz, l_ring_dbc_hz, w_ps, lsb_ps, kick_lsb, n):
    off = np.asarray(offsets_hz, float)
    if off.ndim != 1 or off.size < 2 or not np.all(np.isfinite(off)) or np.any(off <= 0) \
            or np.any(np.diff(off) <= 0):
        raise ValueError("offsets_hz: positive, finite and increasing")
    if not isinstance(l_ring_dbc_hz, dict) or not l_ring_dbc_hz:
        raise ValueError("l_ring_dbc_hz: a dict, source -> L(f) in dBc/Hz")
    for name, v in l_ring_dbc_hz.items():
        v = np.asarray(v, float)
        if v.shape != off.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"l_ring_dbc_hz[{name!r}]: {v.shape} finite values expected, one an "
                             f"offset ({off.size})")
    for name, v in (("w_ps", w_ps), ("lsb_ps", lsb_ps), ("kick_lsb", kick_lsb), ("n", n)):
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{name} = {v}: a positive number expected")
    if off[0] > BAND[0] or off[-1] < BAND[1]:
        raise ValueError(f"offsets {off[0]:.3g}..{off[-1]:.3g} Hz do not cover the band "
                         f"{BAND[0]:.3g}..{BAND[1]:.3g} Hz")


def loop_noise(alpha, gamma, w, seeds=SEEDS):
    """The gear-2 loop (held) with ring noise w: (rms e, the noise-free limit cycle's e after
    settling), from the discrete loop."""
    rms = rms_error(alpha, gamma, w, seeds=seeds)
    lc = _gear2_tail(track(alpha, gamma, 128.37, 4096 + 2048, slip=False, flags=False), 2048)
    return rms, lc


def shaped_spectra(offsets_hz, l_ring_dbc_hz, w_ps, lsb_ps, kick_lsb, n=20, band=BAND):
    """The spectra behind jitter_estimate on its grid over the band: {'freqs': Hz, 'ring': {source:
    free-running L, dBc/Hz}, 'shaped': {source: L at the output, dBc/Hz} (ring sources, sigma_delta,
    fine_step, reference), 'limit_cycle': (Hz, ps^2 a bin), 'sigma_e': ps, 'h': H, 'ntf': NTF}."""
    _check_ring(offsets_hz, l_ring_dbc_hz, w_ps, lsb_ps, kick_lsb, n)
    alpha, gamma = n * lsb_ps, n * kick_lsb * lsb_ps
    f0 = n * FREF
    sigma_e, lc = loop_noise(alpha, gamma, w_ps)
    freqs = _grid(band)
    h, ntf = noise_transfer(alpha, gamma, sigma_e, freqs)
    kg, den = loop_gain(alpha, gamma, sigma_e, freqs)
    g = kg / (np.sqrt(2 / np.pi) / sigma_e)
    to_l = lambda s_ps2: 10 * np.log10(s_ps2 * 1e-24 * (2 * np.pi * f0) ** 2 / 2)
    ring, shaped = {}, {}
    lf = np.log(np.asarray(offsets_hz, float))
    for name, l in l_ring_dbc_hz.items():
        ring[name] = np.interp(np.log(freqs), lf, np.asarray(l, float))
        shaped[name] = ring[name] + 20 * np.log10(np.abs(ntf))
    # sigma-delta: its first-order shaped code error is a white alpha u (u uniform, 1/12) in phase
    shaped["sigma_delta"] = to_l(2 / FREF * alpha ** 2 / 12 * np.abs(ntf) ** 2)
    # fine step: the one-bit decision's own error (variance 1 - 2/pi) through G
    shaped["fine_step"] = to_l(2 / FREF * (1 - 2 / np.pi) * np.abs(g / den) ** 2)
    l_ref = REF_FLOOR_DBC + 20 * np.log10(n)
    shaped["reference"] = l_ref + 20 * np.log10(np.abs(h))
    # limit cycle: the noise-free gear-2 phase's periodogram
    x = lc - lc.mean()
    spec = np.abs(np.fft.rfft(x)) ** 2 / len(x) ** 2
    spec[1:] *= 2
    fl = np.fft.rfftfreq(len(x), 1 / FREF)
    return {"freqs": freqs, "ring": ring, "shaped": shaped, "limit_cycle": (fl, spec),
            "sigma_e": sigma_e, "h": h, "ntf": ntf, "f0": f0}


def jitter_estimate(offsets_hz, l_ring_dbc_hz, w_ps, lsb_ps, kick_lsb, n=20):
    """Integrated jitter (ps rms, 10 kHz..100 MHz at n x 250 MHz) of gear 2 held and linearised
    (the pn bench's held_jitter_ps; loop_jitter runs the logic's rules): an estimate, not a
    simulation.
    offsets_hz, l_ring_dbc_hz {source: L(f) of the free ring at 5 GHz, dBc/Hz}: the pn bench's
    ring noise; w_ps: its rms phase over a 4 ns reference period, which sets the bang-bang
    detector's gain through the discrete loop's own rms phase error; lsb_ps, kick_lsb: the fine
    step and the kick. Returns {'total_ps', one ring source each (the loop's high-pass applied),
    'sigma_delta', 'fine_step' (the detector's one-bit error through the kick and the integral),
    'limit_cycle' (gear 2 without noise, counted on top: with noise it is dithered into the rest),
    'reference' (-150 dBc/Hz at the reference through the loop's low-pass)}, each ps rms."""
    sp = shaped_spectra(offsets_hz, l_ring_dbc_hz, w_ps, lsb_ps, kick_lsb, n)
    res = {}
    for name, l in sp["shaped"].items():
        res[name] = np.sqrt(integrate(sp["freqs"], _time_density(l, sp["f0"])))
    fl, spec = sp["limit_cycle"]
    inband = (fl >= BAND[0]) & (fl <= BAND[1])
    res["limit_cycle"] = np.sqrt(spec[inband].sum())
    res = {k: float(v) for k, v in res.items()}
    res["total_ps"] = float(np.sqrt(sum(v ** 2 for v in res.values())))
    return res


def white_fm(w_ps, f0=20 * FREF, offsets=None):
    """A ring spectrum of white frequency noise only, L = A / f^2, whose phase over a reference
    period has rms w_ps (sigma_t^2 = A T / f0^2): the stand-in when no pn figure is given."""
    off = np.logspace(3, 9, 61) if offsets is None else np.asarray(offsets, float)
    a = (w_ps * 1e-12) ** 2 * f0 ** 2 * FREF
    return off, 10 * np.log10(a / off ** 2)


# ---- jitter of the discrete loop with the logic's rules (design review U1) --------------------

LOOP_SEEDS = tuple(range(1, 17))  # one run a seed
LOOP_SETTLE = 512                 # cycles from the resume to the first read; lock within them
LOOP_CYCLES = 2 ** 15             # cycles read a run: one Hann segment, bins of 7.63 kHz
IMAGES = 64                       # aliases summed either side when the ring's phase is sampled
FSTAR = 128.37                    # the target code: a fraction of 0.37 above the restart's
GROUP_RATIO = 1.05                # bins pooled in 5 % of frequency for the transfers


def _power_law(freqs, offsets, density):
    """density (on offsets) at freqs: straight in log-log between the points, the end slopes
    beyond them."""
    lf, ls = np.log(offsets), np.log(density)
    x = np.log(np.asarray(freqs, float))
    y = np.interp(x, lf, ls)
    lo, hi = x < lf[0], x > lf[-1]
    y[lo] = ls[0] + (x[lo] - lf[0]) * (ls[1] - ls[0]) / (lf[1] - lf[0])
    y[hi] = ls[-1] + (x[hi] - lf[-1]) * (ls[-1] - ls[-2]) / (lf[-1] - lf[-2])
    return np.exp(y)


def increment_density(offsets_hz, l_dbc_hz, f0, freqs):
    """One-sided density (ps^2/Hz, sampled at f_ref) of the ring's phase gathered over each
    reference period, at freqs (0 < f <= f_ref / 2): S_x(f) 4 sin^2(pi f T) summed over the
    aliases f + m f_ref, |m| <= IMAGES, with S_x the time error's density from L(f)."""
    off = np.asarray(offsets_hz, float)
    sx = _time_density(l_dbc_hz, f0)
    top = np.log(sx[-1] / sx[-2]) / np.log(off[-1] / off[-2])
    if top > -1.5:
        raise ValueError(f"L(f) falls as f^{top:.2f} at its top offset: its aliases do not sum "
                         "(f^-2 expected there)")
    f = np.asarray(freqs, float)
    total = np.zeros_like(f)
    for m in range(-IMAGES, IMAGES + 1):
        total += _power_law(np.abs(f + m * FREF), off, sx)
    return total * 4 * np.sin(np.pi * f / FREF) ** 2


def ring_increments(offsets_hz, l_ring_dbc_hz, f0, cycles, seeds=LOOP_SEEDS):
    """The ring's phase gathered over each reference period (ps), one row a seed, synthesised by
    source from L(f): each source's increments are Gaussian with increment_density()'s spectrum
    (random phases and amplitudes over the bins j f_ref / cycles, circular over the run), so flicker
    keeps its colour. Returns {source: rows x cycles}; their sum is the ring's w_k."""
    names = sorted(l_ring_dbc_hz)
    freqs = np.arange(1, cycles // 2 + 1) * FREF / cycles
    dens = np.array([increment_density(offsets_hz, l_ring_dbc_hz[g], f0, freqs) for g in names])
    scale = np.sqrt(cycles * FREF * dens / 2)                     # rms of |X_j|
    out = {g: np.empty((len(seeds), cycles)) for g in names}
    for row, seed in enumerate(seeds):
        z = np.random.default_rng(int(seed)).standard_normal((len(names), freqs.size, 2))
        x = scale * (z[..., 0] + 1j * z[..., 1]) / np.sqrt(2)
        if cycles % 2 == 0:
            x[:, -1] = scale[:, -1] * z[:, -1, 0]                 # the Nyquist bin is real
        x = np.concatenate([np.zeros((len(names), 1)), x], axis=1)
        for g, v in zip(names, np.fft.irfft(x, n=cycles, axis=1)):
            out[g][row] = v
    return out


def reference_phase(cycles, seeds=LOOP_SEEDS):
    """The reference's own phase (ps), white at REF_FLOOR_DBC up to f_ref / 2, r_0..r_cycles one row
    a seed (its own stream, apart from the ring's)."""
    sigma = np.sqrt(_time_density(REF_FLOOR_DBC, FREF) * FREF / 2)
    return np.stack([sigma * np.random.default_rng([int(s), 1]).standard_normal(cycles + 1)
                     for s in seeds])


def _segments(x):
    """Hann-windowed DFTs of the rows (mean taken out) and the one-sided density's scale."""
    win = np.hanning(x.shape[1] + 1)[:-1]
    spec = np.fft.rfft((x - x.mean(axis=1, keepdims=True)) * win, axis=1)
    return spec, 2 / (FREF * np.sum(win ** 2))


def band_weights(freqs, df, band=BAND):
    """Each bin's share of the band: the part of [f - df/2, f + df/2] inside it."""
    lo = np.maximum(freqs - df / 2, band[0])
    hi = np.minimum(freqs + df / 2, band[1])
    return np.clip(hi - lo, 0, None)


def band_rms(freqs, density, band=BAND):
    """rms (ps) of a density (ps^2/Hz) on evenly spaced bins over the band."""
    df = freqs[1] - freqs[0]
    if freqs[0] - df / 2 > band[0] or freqs[-1] + df / 2 < band[1]:
        raise ValueError("the bins do not cover the band")
    return float(np.sqrt(np.sum(density * band_weights(freqs, df, band))))


def _pooled_transfer(y, x, freqs):
    """H from x to y at each bin (complex): cross and auto spectra summed over the rows and over
    the bins within GROUP_RATIO of frequency."""
    groups = np.floor(np.log(freqs / freqs[0]) / np.log(GROUP_RATIO)).astype(int)
    _, groups = np.unique(groups, return_inverse=True)
    xy = (y * x.conj()).sum(axis=0)
    cross = np.bincount(groups, xy.real) + 1j * np.bincount(groups, xy.imag)
    auto = np.bincount(groups, (np.abs(x) ** 2).sum(axis=0))
    return (cross / auto)[groups]


def loop_spectra(offsets_hz, l_ring_dbc_hz, lsb_ps, kick_lsb, n=20, seeds=LOOP_SEEDS,
                 cycles=LOOP_CYCLES, settle=LOOP_SETTLE, slip=True, reference=True):
    """The output phase's spectrum from the discrete loop with the logic's rules (track(): gear 2's
    settled step, the sigma-delta, the kick, the catch-up, lock and loss of lock), resumed on the
    target code at N = n and driven by the ring's noise synthesised from L(f) by source
    (ring_increments) and the reference's floor (reference_phase): an estimate of a discrete-time
    model, not a simulation of circuits. The output is fb's edge time r_k + e_k, sampled at f_ref
    (the ring's phase between the edges is not read; above f_ref / 2 it folds into the band); each
    run is read for `cycles` cycles from `settle` on, by then in lock, one Hann segment a run, the
    densities averaged over the runs. The synthesised ring has nothing below f_ref / (settle +
    cycles), 7.5 kHz. slip=False holds gear 2 (no catch-up: the loop that
    jitter_estimate linearises).

    By source: all ring sources enter at the same point, so each takes the share of the ring's part
    that its own density has at that frequency; the ring's part is the output linear in the ring's
    w_k (|H|^2 S_w, H from their cross spectrum); the reference's is its floor through
    1 - (z - 1) H, as it enters e as -(r_k+1 - r_k) and fb as r_k; the loop's own (the sigma-delta,
    the one-bit decisions, the limit cycle and the catch-ups, with what is not linear in the
    inputs) is the rest, so the parts add in power to the total at every bin.

    Returns {'freqs', 'total' (ps^2/Hz), 'parts' {name: ps^2/Hz}, 'f0', 'catch_per_kcycle',
    'lock_falls', 'rms_e_ps'}."""
    _check_ring(offsets_hz, l_ring_dbc_hz, 1.0, lsb_ps, kick_lsb, n)
    alpha, gamma, f0 = n * lsb_ps, n * kick_lsb * lsb_ps, n * FREF
    total_n = settle + cycles
    ring = ring_increments(offsets_hz, l_ring_dbc_hz, f0, total_n, seeds)
    w = sum(ring.values())
    r = reference_phase(total_n, seeds) if reference else np.zeros((len(seeds), total_n + 1))
    res = track(alpha, gamma, FSTAR, total_n, code0=FSTAR, resume=True, noise=w, ref=r, slip=slip,
                flags=slip)
    if slip and not res.lock[:, settle].all():
        raise RuntimeError(f"a run is not in lock {settle} cycles after its resume")

    # read fb's edges after the settling
    y = r[:, settle:-1] + res.e[:, settle:]
    spec_y, scale = _segments(y)
    freqs = np.arange(spec_y.shape[1]) * FREF / cycles
    keep = slice(1, cycles // 2)
    freqs = freqs[keep]
    spec_y = spec_y[:, keep]
    total = scale * np.mean(np.abs(spec_y) ** 2, axis=0)

    # split it: the ring's part by source, the reference's, the rest
    spec_w = _segments(w[:, settle:])[0][:, keep]
    h_w = _pooled_transfer(spec_y, spec_w, freqs)
    ring_part = np.abs(h_w) ** 2 * scale * np.mean(np.abs(spec_w) ** 2, axis=0)
    dens = {g: increment_density(offsets_hz, l_ring_dbc_hz[g], f0, freqs) for g in sorted(ring)}
    whole = sum(dens.values())
    parts = {g: ring_part * d / whole for g, d in dens.items()}
    if reference:
        # the reference moves e by -(r_k+1 - r_k) where the ring moves it by w_k, and fb by r_k
        z = np.exp(2j * np.pi * freqs / FREF)
        parts["reference"] = np.abs(1 - (z - 1) * h_w) ** 2 * _time_density(REF_FLOOR_DBC, FREF)
    parts["loop"] = total - sum(parts.values())

    # count the catch-ups and the falls of lock
    catch = np.sum((res.gear[:, settle:-1] == 2) & (res.gear[:, settle + 1:] == 1))
    falls = 0 if not slip else int(np.sum(res.lock[:, settle:-1] & ~res.lock[:, settle + 1:]))
    return {"freqs": freqs, "total": total, "parts": parts, "f0": f0,
            "catch_per_kcycle": float(catch / (len(seeds) * cycles) * 1000), "lock_falls": falls,
            "rms_e_ps": float(np.sqrt(np.mean((y - y.mean(axis=1, keepdims=True)) ** 2)))}


def loop_figures(spectra, band=BAND):
    """Integrated jitter (ps rms over the band) from loop_spectra(): {'total_ps', one a part}; the
    parts' squares add to the total's."""
    f = spectra["freqs"]
    res = {"total_ps": band_rms(f, spectra["total"], band)}
    tot2 = res["total_ps"] ** 2
    parts = {k: float(np.sum(v * band_weights(f, f[1] - f[0], band)))
             for k, v in spectra["parts"].items()}
    if parts["loop"] < -0.02 * tot2:
        raise RuntimeError(f"the parts linear in the inputs exceed the total by "
                           f"{-parts['loop'] / tot2 * 100:.1f} % of its power")
    parts["loop"] = max(parts["loop"], 0.0)
    for k, v in parts.items():
        res[k] = float(np.sqrt(v))
    return res


def loop_jitter(offsets_hz, l_ring_dbc_hz, lsb_ps, kick_lsb, n=20, **kw):
    """Integrated jitter (ps rms, 10 kHz..100 MHz at n x 250 MHz) of the discrete loop with the
    logic's rules on the ring's noise by source (loop_spectra): an estimate of a discrete-time
    model. Returns loop_figures()'s {'total_ps', each ring source, 'reference', 'loop'}."""
    return loop_figures(loop_spectra(offsets_hz, l_ring_dbc_hz, lsb_ps, kick_lsb, n, **kw))


# ---- the noisy loop's phase error in lock (design review U2) -----------------------------------

PP_WINDOW = 64                    # cycles a peak-to-peak window
NOISY_CYCLES = 20000              # cycles a run from the resume


def window_pp(e, start, width=PP_WINDOW):
    """Peak-to-peak of e (one run) over consecutive windows of `width` cycles from cycle `start`
    (a last, shorter window dropped)."""
    e = np.asarray(e, float)
    m = (e.size - start) // width
    if start < 0 or m < 1:
        raise ValueError(f"no whole window of {width} cycles from cycle {start} of {e.size}")
    x = e[start:start + m * width].reshape(m, width)
    return x.max(axis=1) - x.min(axis=1)


def noisy_loop(lsb_ps, kick_ps, w_ps, n=20, cycles=NOISY_CYCLES, seeds=SEEDS, width=PP_WINDOW):
    """The discrete loop with the logic's rules (track()) resumed on the target code at N = n, with
    white ring noise of w_ps rms a reference period, one run a seed: its phase error e (fb - ref,
    ps, against the detector's threshold) read only from the rise that sets each run's lock flag
    on. An estimate of a discrete-time model, not a simulation of circuits. kick_ps: the kick's
    change of the DCO's period. Returns {'pp95_ps', 'pp50_ps': the 95th percentile and the median
    of the peak-to-peak over consecutive windows of `width` cycles, pooled over the runs;
    'pe_mean_ps', 'pe_rms_ps' (about the mean) of e over the same cycles; 'lol': loss of lock
    raised (falls of the lock flag), summed over the runs; 'windows'}."""
    for name, v in (("lsb_ps", lsb_ps), ("kick_ps", kick_ps), ("w_ps", w_ps)):
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{name} = {v}: a positive number expected")
    res = track(n * lsb_ps, n * kick_ps, FSTAR, cycles, code0=FSTAR, resume=True, w=w_ps,
                seed=seeds)
    return locked_figures(res.e, res.lock, width)


def locked_figures(e, lock, width=PP_WINDOW):
    """noisy_loop()'s figures from e and the lock flag (rows x cycles, one row a run): each row
    read from the first cycle its flag is set on; a row that never locks fails."""
    pp, tail, falls = [], [], 0
    for row, (x, flag) in enumerate(zip(np.atleast_2d(e), np.atleast_2d(lock))):
        if not flag.any():
            raise RuntimeError(f"run {row}: no lock in its {flag.size} cycles")
        start = int(np.argmax(flag))
        pp.append(window_pp(x, start, width))
        tail.append(x[start:])
        falls += int(np.sum(flag[start:-1] & ~flag[start + 1:]))
    pp, tail = np.concatenate(pp), np.concatenate(tail)
    return {"pp95_ps": float(np.percentile(pp, 95)), "pp50_ps": float(np.median(pp)),
            "pe_mean_ps": float(tail.mean()), "pe_rms_ps": float(tail.std()), "lol": falls,
            "windows": int(pp.size)}


def log(msg):
    print(f"[budget] {msg}", file=sys.stderr, flush=True)


def point(lsb_ps, kick_lsb, pn, n=20, catch_step=1):
    """One DCO's loop figures at N = n: gear 2's bandwidth (Hz) and rms error, the +10 ps step's
    settling (cycles, None if not settled), its catch-ups, longest run and loss of lock, and the
    jitter estimates (ps rms) with the ring noise of pn, read_pn's tuple: jitter_ps from the
    discrete loop with the logic's rules (loop_jitter), held_jitter_ps from gear 2 held and
    linearised (jitter_estimate). Estimates of the discrete-time model, as main() prints them for
    every corner."""
    for name, v in (("lsb_ps", lsb_ps), ("kick_lsb", kick_lsb)):
        if not np.isfinite(v) or v <= 0:
            raise ValueError(f"{name} = {v}: a positive number expected")
    off, by_source, w, _ = pn
    alpha, gamma = n * lsb_ps, n * kick_lsb * lsb_ps
    bw, _, rms = bandwidth(alpha, gamma, w)
    settle, catch, longest, lol = step_response(alpha, gamma, w, catch_step=catch_step)
    held_jit = jitter_estimate(off, by_source, w, lsb_ps, kick_lsb, n)
    jit = loop_jitter(off, by_source, lsb_ps, kick_lsb, n)
    return {"bw_hz": bw, "rms_ps": rms, "settle_cycles": settle, "catch": catch, "longest": longest,
            "lol": lol, "jitter_ps": jit["total_ps"], "held_jitter_ps": held_jit["total_ps"]}


def read_pn(path):
    """(offsets, {source: L}, w_ps, its run) from the pn bench's JSON."""
    with open(path) as fh:
        d = json.load(fh)
    try:
        return (np.asarray(d["offsets_hz"], float),
                {k: np.asarray(v, float) for k, v in d["by_source"].items()},
                float(d["w_ps"]), str(d.get("run", path)))
    except (KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{path}: not the pn bench's JSON ({e})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=20, help="divide ratio N")
    ap.add_argument("--kick", type=float, default=0.0,
                    help="kick in LSB at wlbank 1 (0: size it for <= 8 MHz at the quietest corner)")
    ap.add_argument("--kick-wl2", type=float, default=1.0,
                    help="the kick in LSB at wlbank 2 over that at wlbank 1 (measured at tt)")
    ap.add_argument("--noise", type=float, default=0.3,
                    help="ring noise a reference period, ps rms (every corner; --pn overrides)")
    ap.add_argument("--pn", default="", help="the pn bench's JSON: ring spectrum and w at tt")
    ap.add_argument("--catch-step", type=int, default=1,
                    help="the catch-up's integral step in 1/128 code (default: the RTL's, 1)")
    ap.add_argument("--at", nargs=2, type=float, metavar=("LSB_PS", "KICK_LSB"),
                    help="one DCO only (a bench's LSB and kick): its bandwidth, step and jitter (needs --pn)")
    a = ap.parse_args()
    pn = read_pn(a.pn) if a.pn else None
    if a.at:
        if pn is None:
            ap.error("--at needs --pn")
        log(f"LSB {a.at[0]} ps, kick {a.at[1]} LSB, N = {a.n}")
        res = point(a.at[0], a.at[1], pn, a.n, a.catch_step)
        print(f"estimate of a discrete-time model of the loop (not a simulation of circuits); ring noise "
              f"from pn run {pn[3]}")
        for k, v in res.items():
            print(f"{k} = {v}")
        return 0
    w = pn[2] if pn else a.noise
    print("estimate of a discrete-time model of the loop (not a simulation of circuits); "
          f"N = {a.n}, seeds {SEEDS}")
    print(f"ring noise w = {w:.3f} ps rms a reference period at every corner "
          f"({'pn run ' + pn[3] if pn else 'stated, no pn figure'}); LSB from the sign-off "
          "run's dco bench")

    # size the kick: the largest LSB binds (with one w, the kick over the noise is largest there)
    if a.kick > 0:
        kick = a.kick
    else:
        name = max(LSB_PS, key=lambda c: LSB_PS[c][0])
        log(f"sizing the kick at {name} (LSB {LSB_PS[name][0]} ps)")
        kick = kick_for_bandwidth(BW_MAX, a.n, LSB_PS[name][0], w)
        print(f"kick sized: {kick:.3f} LSB, the largest for <= {BW_MAX / 1e6:g} MHz at {name}")

    # every corner: bandwidth, and the +10 ps step
    print(f"{'corner':17s} {'LSB ps':>7s} {'kick ps':>8s} {'bw MHz':>7s} {'rms ps':>7s} "
          f"{'lc p-p':>7s} {'settle':>7s} {'catch':>6s} {'run':>4s} {'lol':>4s}")
    miss = []
    for wl in (1, 2):
        for name, lsbs in LSB_PS.items():
            lsb = lsbs[wl - 1]
            k = kick * (a.kick_wl2 if wl == 2 else 1.0)
            alpha, gamma = a.n * lsb, a.n * k * lsb
            log(f"{name} wlbank {wl}: bandwidth, limit cycle, step")
            bw, _, rms = bandwidth(alpha, gamma, w)
            pp, _ = limit_cycle(alpha, gamma)
            settle, catch, longest, lol = step_response(alpha, gamma, w, catch_step=a.catch_step)
            tag = name if wl == 1 else f"{name} wlbank 2"
            if bw > BW_MAX or settle is None or settle > SETTLE_MAX or lol:
                miss.append(tag)
            print(f"{tag:17s} {lsb:7.4f} {k * lsb:8.4f} {bw / 1e6:7.2f} {rms:7.2f} {pp:7.2f} "
                  f"{'none' if settle is None else settle:>7} {catch:6d} {longest:4d} "
                  f"{'yes' if lol else 'no':>4s}")
    print(f"(kick ps: of period; bw: gear 2 held, <= {BW_MAX / 1e6:g} MHz wanted; lc p-p: gear 2 "
          f"without noise; settle: cycles after the +{STEP_PS:g} ps step without noise, "
          f"<= {SETTLE_MAX} wanted; catch: catch-ups in it; run, lol: the longest run of equal "
          f"decisions after the step and loss of lock ({LOL_RUN}) with the noise, seeds {SEEDS})")
    print("every corner meets the sizing" if not miss else "missed at: " + ", ".join(miss))

    # jitter at tt
    lsb = LSB_PS["tt"][0]
    off, by_source = (pn[0], pn[1]) if pn else (None, None)
    if pn is None:
        off, l_white = white_fm(w, a.n * FREF)
        by_source = {"ring": l_white}
    log("jitter at tt: the discrete loop with the logic's rules, then gear 2 held")
    jit = loop_jitter(off, by_source, lsb, kick, a.n)
    held_jit = jitter_estimate(off, by_source, w, lsb, kick, a.n)
    print(f"jitter estimate at tt, {BAND[0] / 1e3:g} kHz..{BAND[1] / 1e6:g} MHz at "
          f"{a.n * FREF / 1e9:g} GHz ({'the pn run' if pn else 'ring as white FM from w'}; "
          "BSIM-CMG default noise parameters where measured):")
    for title, res in (("the discrete loop with the logic's rules (row jitter)", jit),
                       ("gear 2 held, linearised", held_jit)):
        print(f" {title}:")
        for k, v in res.items():
            print(f"  {k:12s} {v:7.3f} ps rms")
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main())
