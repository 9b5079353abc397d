"""BEGLO loop budget: the discrete bang-bang tracking loop in two gears (D1, D8, R1).

One step a reference period k (times in ps; phase error e = t(fb) - t(ref), positive = fb late =
DCO slow), as rtl/beglo_ctrl.sv ("Tracking in two gears") and cells/uo_latch.sp make it:

    d_k     = 1 if e_k > 0 else 0,  s_k = 2 d_k - 1       compared at ref rise k, captured at fall
                                                           k + 1/2, read by the logic at rise k + 1
    e_{k+1} = e_k + alpha (f* - f_k) - (gamma / 2) (d_{k-1} + d_k - 1) + w_k - (r_{k+1} - r_k)

    the logic at rise k + 1 (one reference period of integral latency):
    rev     = d_k != d_{k-1}                               (not at the first read after the restart)
    gear 1: P = 8, 4, 2, 1, halved at each rev; the rev at P = 1 changes to gear 2 (P = 0)
    slip:   in gear 2, a run of 48 equal decisions goes back to gear 1 at P = 8, integral on
    acc    += i_k s_k,  i_k = P / 8 code in gear 1 from the first rev (0 before it); in gear 2
                        2^-4 code for its first 4 cycles, 2^-5 for 4, 2^-6 for 8, then 2^-7
    f_{k+1} = SD(acc) + P s_k                              (saturating at codes 0 and 255)
    SD:  sum = sd + frac(acc);  carry = sum >= 1;  sd = sum - carry;  SD(acc) = floor(acc) + carry

alpha = N x LSB is the phase one fine code moves in a reference period; gamma = N x kick x LSB is
the phase a kick of 1 (the faster DCO, after a slow decision) moves in a whole period. The kick follows
each capture until the next, so period k carries d_{k-1} in its first half and d_k in its second.
f* is the real code that gives N f_ref with the kick's mean (gamma / 2 a period) included, so the
kick enters as +-gamma / 2 a period about its mean (+-gamma / 4 each half); d_{-1} is the latch's
state before the first capture (0 unless given). acc is held as the RTL holds it: 8.7 fixed point
(1/128 code), saturating at 0 and 255 + 127/128; sd is the sigma-delta's residue in [0, 1), starting
at 1/2. w_k is the ring's own phase noise a period (rms w, from a seeded numpy Generator); r_k an
optional reference phase. Lock (gear 2): the last 16 cycles, read every 8, with at least 2
reversals and a decision balance |sum of s| <= 4 over them (design review T5: the balance bounds a
frequency error that only the kick holds); loss of lock after 48 equal decisions in a row once lock
has been reached (the RTL then restarts acquisition, which this model does not: its cycles after a
loss of lock are not the RTL's).

Resume (design review T2, the RTL's CTRL[1]): gear 2 from the first read after the restart, at the
settled integral step 2^-7 throughout, on a stored acc with its fraction (f_0 its integer part).
A held error (a test of the lock rule): f* put back every period to acc + held / alpha, so the
integral can never remove the error and only the kick holds the phase.

Not modelled: the drift carry (acc is assumed to stay inside codes 9..246), the band override and a
rail with no carry (the RTL's `stuck`), the restart windows of acquisition. The first comparison
after the last aligned restart is e_0 = d0 (the restart latency, D4), on the code f_0 = acc's start.

The gear-2 figures below (limit cycle, rms error, bandwidth) hold the loop in gear 2 (slip off);
long_runs() counts the runs of equal decisions that would have slipped it back to gear 1 (and, once
locked, set loss of lock and restarted acquisition).

Everything printed from here is an estimate of a discrete-time model, not a simulation of circuits.
"""
from __future__ import annotations

import argparse
from dataclasses import dataclass

import numpy as np

FREF = 250e6                 # reference, Hz
ONE = 128                    # acc's unit: 1/128 code (7 fractional bits)
ACC_MAX = 255 * ONE + 127    # acc saturates at code 255 + 127/128
F_MAX = 255
P_START = 8                  # gear 1's first proportional step, codes
G2_STEPS = (8,) * 4 + (4,) * 4 + (2,) * 8 + (1,)   # gear 2's integral step (1/128 code) in its
                                                    # cycles 0, 1, ...; the last one holds
LOCK_HALF, LOCK_BAL, LOCK_REVS, LOL_RUN = 8, 4, 2, 48   # lock: 16 cycles read every 8
SEEDS = (1, 2, 3, 4)         # the fixed seeds every averaged figure uses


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
          gear0=1, g2_steps=G2_STEPS, resume=False, held=None, slip=True, flags=True):
    """The two-gear loop from the last aligned restart, n reference periods.

    alpha, gamma: ps a code and ps a kick period (see the module); fstar: real code for N f_ref;
    d0: e_0 (ps); code0: the restart's code, real (acc starts at it to 1/128 code, f_0 at its
    integer part); w: ring noise rms a period (ps); seed: an int, or one int a row for a batch of
    independent runs; ref: r_0..r_n (ps), or one row a run; d_prev: the latch's state before the
    first capture (kick in the first half period). gear0 = 2 starts in gear 2; g2_steps: gear 2's
    integral steps in 1/128 code (its cycles 0, 1, ..., the last one holds); resume=True is the
    RTL's resume (gear 2 at the settled step 2^-7 from the first read: gear0 = 2, g2_steps = (1,));
    held: ps a period of frequency error put back every period (fstar then follows acc);
    slip=False keeps gear 2 whatever the run of equal decisions; flags=False leaves lock and
    lol None (here they feed nothing back: the model does not restart acquisition at a loss of
    lock). Returns a Run (1-D arrays for one run, rows x n for a batch)."""
    if resume:
        gear0, g2_steps = 2, (1,)
    seeds = np.atleast_1d(seed)
    r = np.zeros((1, n + 1)) if ref is None else np.atleast_2d(np.asarray(ref, float))
    rows = max(len(seeds), r.shape[0])
    if len(seeds) not in (1, rows) or r.shape[0] not in (1, rows) or r.shape[1] != n + 1:
        raise ValueError("seed: 1 or one a row; ref: r_0..r_n, 1 row or one a run")
    noise = np.stack([w * np.random.default_rng(int(s)).standard_normal(n) for s in seeds], axis=1)
    dr = np.diff(r, axis=1).T

    def state(v, dtype):
        return np.full(rows, v, dtype)

    e = state(d0, float)
    acc = state(int(round(code0 * ONE)), np.int64)
    f = acc // ONE
    sd = state(ONE // 2, np.int64)          # the sigma-delta starts half way
    gear = state(gear0, np.int64)
    plev = state(0, np.int64)               # P = 8 >> plev
    integ = state(gear0 == 2, bool)         # gear 1's integral runs from the first reversal
    g2cnt = state(0, np.int64)
    run = state(0, np.int64)                # equal decisions in a row
    g2_steps = np.asarray(g2_steps, np.int64)
    have = state(False, bool)               # a decision has been read since the restart
    last = state(0, np.int64)               # d_{k-1}, as the logic holds it
    dk1 = state(d_prev, np.int64)           # d_{k-1}, as the latch holds it (the kick)

    out = {k: np.empty((n, rows), t) for k, t in            # one row a cycle while it runs
           (("e", float), ("f", np.int64), ("d", np.int64), ("acc", float), ("gear", np.int64),
            ("rev", bool), ("read", np.int64))}
    out["rev"][0] = False
    out["read"][0] = 0
    for k in range(n):
        out["e"][k], out["f"][k], out["acc"][k], out["gear"][k] = e, f, acc / ONE, gear
        d = (e > 0).astype(np.int64)
        s = 2 * d - 1
        out["d"][k] = d
        target = fstar if held is None else acc / ONE + held / alpha
        e = e + alpha * (target - f) - gamma / 2 * (dk1 + d - 1) + noise[k] - dr[k]
        dk1 = d
        # ---- the logic at rise k + 1 reads d_k
        rev = have & (d != last)
        back = (gear == 2) & (run >= LOL_RUN) & slip          # gear 2 lost the frequency
        integ = integ | rev | back
        g1 = gear == 1
        gear = np.where(back, 1, np.where(g1 & rev & (plev == 3), 2, gear))
        plev = np.where(back, 0, np.where(g1 & rev & (plev < 3), plev + 1, plev))
        g2 = gear == 2
        p = np.where(g2, 0, P_START >> plev)
        istep = np.where(g2, g2_steps[np.minimum(g2cnt, len(g2_steps) - 1)],
                         integ * p * (ONE // 8))
        g2cnt = np.where(g2, np.minimum(g2cnt + 1, len(g2_steps) - 1), 0)
        run = np.where(~rev & (run != 0), np.minimum(run + 1, 63), 1)
        acc = np.minimum(np.maximum(acc + istep * s, 0), ACC_MAX)
        f_sd, sd = sigma_delta(acc, sd)
        f = np.minimum(np.maximum(f_sd + p * s, 0), F_MAX)
        have[:] = True
        last = d
        if k + 1 < n:
            out["rev"][k + 1] = rev
            out["read"][k + 1] = d
    out = {k: v.T for k, v in out.items()}
    lock, lol = lock_flags(out["rev"], out["read"], out["gear"]) if flags else (None, None)
    res = Run(out["e"], out["f"], out["d"], out["acc"], out["gear"], lock, lol)
    if rows == 1:
        res = Run(*(None if v is None else v[0] for v in vars(res).values()))
    return res


def lock_flags(rev, read, gear):
    """Lock and loss of lock after each rise, from the reversals rev, the decisions read (0, 1) and
    gear of the rises (rows x n), as beglo_ctrl's rule makes them (no carry blanking): at the end
    of each half of 8 cycles, the last two halves together hold LOCK_REVS reversals and a decision
    balance |sum of s| <= LOCK_BAL."""
    rows, n = rev.shape
    lock = np.zeros((rows, n), bool)
    lol = np.zeros((rows, n), bool)
    for i in range(rows):
        blk = revs = slow = run = 0
        revs_p = slow_p = 0
        ok_p = locked = lost = armed = False
        for k in range(1, n):
            t = bool(rev[i, k])
            d = int(read[i, k])
            set_lock = False
            if gear[i, k] != 2:
                blk, ok_p = 0, False
            elif blk == 0:
                blk, revs, slow = 1, 0, 0
            elif blk == LOCK_HALF:           # this cycle ends the half and starts the next
                balance = 2 * (slow_p + slow + d) - 2 * LOCK_HALF
                set_lock = (ok_p and abs(balance) <= LOCK_BAL and revs_p + revs + t >= LOCK_REVS
                            and not locked and not lost)
                revs_p, slow_p, ok_p = revs + t, slow + d, True
                blk, revs, slow = 1, 0, 0
            else:
                blk += 1
                revs += t
                slow += d
            lol_now = armed and run >= LOL_RUN
            run = run + 1 if (not t and run != 0) else 1
            if set_lock:
                locked = armed = True
            if lol_now:                      # the RTL restarts acquisition here
                lost, locked, armed = True, False, False
            lock[i, k], lol[i, k] = locked, lost
    return lock, lol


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
    """Runs of >= 48 equal decisions in gear 2 with ring noise w (held in gear 2): (how many, in
    how many cycles, the longest run), over the fixed seeds. Each would slip the RTL back to gear 1,
    and once locked set loss of lock and restart acquisition."""
    res = track(alpha, gamma, fstar, n, w=w, seed=seeds, slip=False, flags=False)
    d = np.atleast_2d(res.d)[:, settle:]
    count, longest = 0, 0
    for row in d:
        lengths = np.diff(np.flatnonzero(np.diff(np.r_[-1, row, -1]) != 0))
        count += int(np.sum(lengths >= LOL_RUN))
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


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=20, help="divide ratio N")
    ap.add_argument("--lsb", type=float, default=0.051, help="fine step, ps of DCO period")
    ap.add_argument("--kick", type=float, default=0.46, help="kick, in LSB")
    ap.add_argument("--noise", type=float, default=0.3,
                    help="ring noise a reference period, ps rms")
    ap.add_argument("--target", type=float, default=0.0,
                    help="also find the largest kick (LSB) giving <= this bandwidth (MHz)")
    a = ap.parse_args()
    alpha, gamma = a.n * a.lsb, a.n * a.kick * a.lsb
    print(f"estimate (discrete-time model): N = {a.n}, LSB = {a.lsb} ps, kick = {a.kick} LSB, "
          f"ring noise {a.noise} ps rms a period, seeds {SEEDS}")
    print(f"alpha = {alpha:.3f} ps a code, gamma = {gamma:.3f} ps a kick period "
          f"({gamma / alpha:.2f} alpha; +-{gamma / 2:.3f} ps a period about its mean)")
    pp, mean = limit_cycle(alpha, gamma)
    print(f"gear 2 without noise: limit cycle {pp:.2f} ps p-p, mean {mean:+.2f} ps")
    bw, amp, rms = bandwidth(alpha, gamma, a.noise)
    print(f"gear 2 with noise: rms phase error {rms:.2f} ps; bandwidth {bw / 1e6:.1f} MHz "
          f"(tone {amp:.3f} ps, 0.2 of the rms error)")
    count, cycles, longest = long_runs(alpha, gamma, a.noise)
    print(f"gear 2 with noise: {count} runs of >= {LOL_RUN} equal decisions in {cycles} cycles "
          f"(each a slip to gear 1, or loss of lock once locked); longest run {longest}")
    if a.target > 0:
        k = kick_for_bandwidth(a.target * 1e6, a.n, a.lsb, a.noise)
        print(f"largest kick for <= {a.target:g} MHz at {a.noise} ps: {k:.3f} LSB "
              f"(gamma {a.n * k * a.lsb:.3f} ps)")


if __name__ == "__main__":
    main()
