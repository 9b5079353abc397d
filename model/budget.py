"""BEGLO loop budget: the discrete bang-bang tracking loop (D1, D8) and, later, the jitter budget.

The tracking loop, one step a reference period k (times in ps, phase error e = t(fb) - t(ref),
positive = fb late = DCO slow):

    d_k     = 1 if e_k > 0 else 0                         (the decision captured at ref fall)
    e_{k+1} = e_k + alpha * (f* - f_k) - beta * d_k + r_k - r_{k+1} + w_k
    f_{k+1} = f_k + (2 d_k - 1)                           (one reference period of latency)

alpha = N * LSB is the phase moved in one reference period by one fine code; beta is the phase the
kick moves in the half period it lasts, (N / 2) * kick_cells * LSB; f* is the (real) code that would
give N * f_ref exactly; r_k is the reference phase; w_k the DCO's own phase noise per period.
With latency = 'half', f steps at ref fall from the new decision, which moves half a step of phase
in the period of the decision: e_{k+1} = ... - alpha/2 * (2 d_k - 1).

Everything printed from here is an estimate of a discrete-time model, not a simulation of circuits.
"""
from __future__ import annotations

import argparse

import numpy as np


def track(alpha, beta, n=4000, latency="one", fstar=0.37, e0=30.0, noise=0.0, ref=None, seed=1):
    """Phase errors e_k (ps) and codes f_k of the bang-bang loop, from e0 with f starting at 0.

    fstar is the target code's fraction above the start code; ref is an optional reference phase
    sequence r_k (ps) of length n + 1; noise the rms DCO phase noise added per period (ps)."""
    rng = np.random.default_rng(seed)
    r = np.zeros(n + 1) if ref is None else np.asarray(ref, float)
    e, f = e0, 0
    es, fs = np.empty(n), np.empty(n, int)
    for k in range(n):
        d = 1 if e > 0 else 0
        s = 2 * d - 1
        step = alpha * (fstar - f) - beta * d + r[k] - r[k + 1] + noise * rng.standard_normal()
        if latency == "half":
            step -= 0.5 * alpha * s
        e += step
        f += s
        es[k], fs[k] = e, f
    return es, fs


def limit_cycle(alpha, beta, latency="one", n=4000, settle=2000, **kw):
    """Peak-to-peak and mean of the phase error after settling, and the longest run of equal
    decisions (ps, ps, periods)."""
    es, _ = track(alpha, beta, n=n, latency=latency, **kw)
    tail = es[settle:]
    d = (tail > 0).astype(int)
    runs = np.diff(np.flatnonzero(np.diff(np.r_[-1, d, -1]) != 0))
    return float(tail.max() - tail.min()), float(tail.mean()), int(runs.max())


def stable(alpha, beta, latency="one", bound_alphas=40.0, **kw):
    """True where the limit cycle stays within bound_alphas * alpha peak-to-peak."""
    pp, _, _ = limit_cycle(alpha, beta, latency, **kw)
    return pp < bound_alphas * alpha


def phase_transfer(alpha, beta, fmod_hz, amp_ps=1.0, latency="one", fref=250e6, periods=4000,
                   noise=0.3, seed=1):
    """|output phase / reference phase| for a reference phase tone of amp_ps at fmod_hz.

    The output (fb) phase is r_k + e_k; its component at fmod is found by projection on the tone."""
    k = np.arange(periods + 1)
    r = amp_ps * np.sin(2 * np.pi * fmod_hz / fref * k)
    es, _ = track(alpha, beta, n=periods, latency=latency, e0=0.0, fstar=0.37, ref=r,
                  noise=noise, seed=seed)
    out = r[1:] + es
    skip = periods // 4
    kk, oo = k[1:][skip:], out[skip:]
    c = np.exp(-2j * np.pi * fmod_hz / fref * kk)
    return float(abs(2 * np.mean((oo - oo.mean()) * c)) / amp_ps)


def bandwidth(alpha, beta, amp_ps=1.0, latency="one", noise=0.3, fref=250e6):
    """The -3 dB point (Hz) of the reference-to-output phase transfer, for a tone of amp_ps."""
    freqs = np.geomspace(0.3e6, 100e6, 30)
    gains = np.array([phase_transfer(alpha, beta, fm, amp_ps, latency, fref, noise=noise) for fm in freqs])
    below = np.flatnonzero(gains < 1 / np.sqrt(2))
    if below.size == 0:
        return float(freqs[-1])
    i = below[0]
    if i == 0:
        return float(freqs[0])
    # interpolate in log frequency between the last point above and the first below
    g0, g1 = gains[i - 1], gains[i]
    t = (g0 - 1 / np.sqrt(2)) / (g0 - g1)
    return float(np.exp(np.log(freqs[i - 1]) + t * (np.log(freqs[i]) - np.log(freqs[i - 1]))))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=20, help="divide ratio")
    ap.add_argument("--lsb", type=float, default=0.064, help="fine step, ps of DCO period")
    ap.add_argument("--kick", type=int, default=12, help="kick capacitor in unit cells")
    ap.add_argument("--noise", type=float, default=0.3, help="DCO phase noise per reference period, ps rms")
    a = ap.parse_args()
    alpha = a.n * a.lsb
    beta = a.n / 2 * a.kick * a.lsb
    print(f"estimate (discrete model): N = {a.n}, LSB = {a.lsb} ps, kick = {a.kick} cells")
    print(f"alpha: {alpha:.3f} ps a code, beta: {beta:.3f} ps ({beta / alpha:.1f} alpha)")
    for lat in ("half", "one"):
        pp, mean, run = limit_cycle(alpha, beta, lat, noise=a.noise)
        bw = bandwidth(alpha, beta, 1.0, lat, a.noise)
        print(f"latency {lat}: limit cycle {pp:.2f} ps p-p, mean {mean:+.2f} ps, longest run {run}, "
              f"bandwidth for a 1 ps tone {bw / 1e6:.1f} MHz")


if __name__ == "__main__":
    main()
