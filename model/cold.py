"""BEGLO model cold starts."""
from __future__ import annotations

import dataclasses
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import figures  # noqa: E402
import numerics  # noqa: E402
import phase_model  # noqa: E402
import waves  # noqa: E402
from deck import FREF, TREF, Timing  # noqa: E402

MODEL_SWAPS = {"dco": "dco_pd", "div": "div_pd", "outbuf": "outbuf_beh", "pfd": "pfd_beh", "gfilt": "gfilt_beh",
               "uo_latch": "uo_latch_beh", "refbuf": "refbuf_beh"}

# The cold start's numerics: the whole-loop deck's options, but a larger largest step and fine
# breakpoints only where the behavioural detector reads an edge. Every input of the detector
# passes an adc_bridge, which moves an edge to the next time point: the reference rise and fall
# are resolved by a window of FINE_BP steps, fb's edges by div_pd's own step bound (0.5 ps).
# Against the loop deck's model step (1 ps, 4 ps windows) on a whole cold start at tt, N = 20
# (fit of tests/cases): the phase error at all 383 comparisons within 0.77 ps (rms 0.07 ps), the
# same codes, lock one lock reading (16 cycles, 64 ns) later; 16 s against 119 s. At 5 ps: within
# 0.51 ps, the same lock time, 32 s; at 10 ps as at 20.
# The buffered reference crosses vdd/2 at the window's middle (a linear ramp, a lossless delay
# and a symmetric tanh), so the windows shrank from 8 ps to 2 ps either side. On the 22 cold
# starts of the clean-clone CI run of commit 7f498fc at tt and ff_cold, rerun so: 112 and 150 s of
# ngspice for the eleven (about 2.5 times faster), the codes equal until a comparison within a
# few fs of the threshold parts them near the lock, the phase error within 0.56 ps until then, the
# lock 124 ns earlier to 64 ns later (two lock readings). At some restarts div_pd's fb bump (enr
# low, so the PFD is held clear) now crosses vdd/2 and adds a row to the edge table. A larger
# largest step moved fb's first edges after a restart: at ff_cold, N = 20, by up to 21 ps at 50 ps
# and 44 ps at 100 ps.
COLD_MAXSTEP = 20e-12
FINE_BP = 0.5e-12
BP_BEFORE, BP_AFTER = 2e-12, 2e-12
REF_TR = deck.reference.RAMP   # deck.ref_pwl's edges
OWN_PARTS = ("uo_latch_lvl",)   # the model bench's own behavioural parts, model/<name>.sp
AFTER_LOCK = 4           # reference cycles run on after the lock flag rises
SAVES = ["ref", "xtop.fb", "en", "lock", "lol", "gear", "dec", "tl", "done",
         *[f"c{k}" for k in range(6)], *[f"f{k}" for k in range(8)]]


def fit_for(fit, n):
    """The fit at ratio n: the reference's phase rate in DCO cycles is n x 250 MHz."""
    return dataclasses.replace(fit, f0=n * FREF)


def breakpoints(rises, tstop, step=FINE_BP):
    """The dummy source's lines at step around each reference edge (numerics.breakpoints)."""
    return numerics.breakpoints(rises, tstop, step, name="bpc", digits=7, before=BP_BEFORE, after=BP_AFTER)


def cold_deck(header, fit_file, n, tstop, maxstep=COLD_MAXSTEP, bp_step=FINE_BP, writes=None, extra=(), shifts=(),
              swaps=None, done_cycles=AFTER_LOCK):
    """A cold start at ratio n on the all-behavioural model: reset, then a RATIO write (which restarts
    acquisition). The run stops AFTER_LOCK cycles after the lock flag rises, or at tstop. Returns
    the text and the time of the write's reference rise (the cold start's zero)."""
    writes = writes or [(deck.REG_RATIO, n)]
    swaps = swaps or MODEL_SWAPS
    # the fine windows where the detector reads the reference: after the buffer's delay
    tdly = re.search(r"\btdly=([0-9.]+)", swaps["refbuf"])
    delay = deck.reference.DRIVER_DELAY + float(tdly.group(1)) * 1e-12 if tdly else deck.reference.DELAY
    pre = phase_model.load_lines()
    files = [fit_file] + [ROOT / deck.BEHAVIOURAL[b][0] for b in swaps if b in deck.BEHAVIOURAL]
    files += [ROOT / "model" / f"{sub.split()[0]}.sp" for sub in swaps.values() if sub.split()[0] in OWN_PARTS]
    text = deck.deck(header, None, swaps, files, writes, tstop, maxstep=maxstep, pre=pre,
                     done_cycles=done_cycles, title=f"BEGLO model cold start, N = {n}", shifts=shifts,
                     extra=[*breakpoints([t + delay for t in deck.ref_rises(tstop, shifts)], tstop, bp_step), *extra])

    # drop the loop deck's 4 ps breakpoint windows and keep only the vectors read here
    text = "\n".join(ln for ln in text.split("\n") if not re.match(r"^[VR]bp ", ln)) + "\n"
    text = re.sub(r"(?m)^\.save .*$", ".save " + " ".join(f"v({s})" for s in SAVES), text)
    text = text.replace("write loop.raw all", "write loop.raw")
    return text, Timing.at(Timing.first_write + len(writes) - 1)


def run(folder, text, minutes=10, swaps=None):
    """Run a cold-start deck in its own folder; returns (vectors, seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck.prepare(folder, swaps or MODEL_SWAPS)
    t0 = time.time()
    v = deck.run_ngspice(folder, "cold", text, minutes)
    return v, time.time() - t0


def read(v, vdd, t_zero):
    """A cold start's figures: lock time from t_zero (None without a lock flag), the codes at lock,
    the phase error at every comparison and the first rise of the loss-of-lock flag."""
    t = v["time"]
    half = vdd / 2
    lk = waves.crossings(t, v["v(lock)"], half)
    lol = waves.crossings(t, v["v(lol)"], half)
    ref = waves.crossings(t, v["v(ref)"], half)
    fb = waves.crossings(t, v["v(xtop.fb)"], half)
    r, e = waves.pair_edges(ref, fb, TREF / 2)
    res = {"t_lock": float(lk[0]) if lk.size else None, "t_end": float(t[-1]),
           "t_lol": float(lol[0]) if lol.size else None, "edges": (r, e)}
    at = res["t_lock"] if res["t_lock"] is not None else t[-1]
    c, f = figures.code_at(v, vdd, np.array([at]))
    res["c"], res["f"] = int(c[0]), int(f[0])
    res["lock_us"] = (res["t_lock"] - t_zero) * 1e6 if res["t_lock"] is not None else None
    return res


def code_track(v, vdd, times):
    """c and f at the given times."""
    return figures.code_at(v, vdd, times)


def edges_table(v, vdd, r, e):
    """Rows (ref rise ns, fb - ref ps, c, f, lock, gear 2) at every paired reference rise."""
    c, f = figures.code_at(v, vdd, r + 1e-9)
    lk = (np.interp(r, v["time"], v["v(lock)"]) > vdd / 2).astype(int)
    g2 = (np.interp(r, v["time"], v["v(gear)"]) > vdd / 2).astype(int)
    return np.c_[r * 1e9, e * 1e12, c, f, lk, g2]


def plot(rows, png, title, t_zero):
    """The lock transient: phase error, then f and c, against time from the cold start's zero."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = rows[:, 0] / 1e3 - t_zero * 1e6
    fig, (ax_e, ax_f) = plt.subplots(2, 1, figsize=(8.0, 5.0), sharex=True, dpi=100)
    for ax in (ax_e, ax_f):
        if rows[:, 5].any():
            ax.axvspan(t[np.argmax(rows[:, 5] > 0)], t[-1], color="0.92", lw=0)
        if rows[:, 4].any():
            ax.axvline(t[np.argmax(rows[:, 4] > 0)], color="C2", lw=0.8)
        ax.grid(alpha=0.3)
    ax_e.plot(t, rows[:, 1], ".", ms=1.5)
    ax_e.set_ylim(-300, 300)
    ax_e.set_ylabel("fb - ref (ps)")
    ax_f.step(t, rows[:, 3], where="post", lw=0.8)
    ax_f.set_ylabel("fine code f")
    ax_c = ax_f.twinx()
    ax_c.step(t, rows[:, 2], where="post", color="C1", lw=0.8)
    ax_c.set_ylabel("band c", color="C1")
    ax_f.set_xlabel("time from the RATIO write (us)")
    fig.suptitle(title + "\ngrey: gear 2; green: lock flag", fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def detector_swaps(det):
    """The behavioural blocks with a detector's figures (model/blocks.py's swaps)."""
    import blocks
    return blocks.swaps(det)


def main():
    import argparse
    import json
    ap = argparse.ArgumentParser(description="a cold start on the model")
    ap.add_argument("--points", default=str(ROOT / "tests" / "cases" / "dco_points_tt.json"))
    ap.add_argument("--detector", default=str(ROOT / "tests" / "cases" / "detector_tt.json"))
    ap.add_argument("--ratio", type=int, default=20)
    ap.add_argument("--dir", default=str(ROOT / "build" / "lock"))
    ap.add_argument("--plot", help="the lock transient's PNG")
    ap.add_argument("--name", default="", help="names the run on the plot")
    a = ap.parse_args()

    # fit and detector from the point sets
    folder = Path(a.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _, _, header, _ = deck.setup(folder)
    phase_model.compile_models()
    fit = fit_for(phase_model.load(a.points), a.ratio)
    swaps = detector_swaps(json.loads(Path(a.detector).read_text()))
    inc = fit.write(folder / "phase_fit.sp", ratio=a.ratio)
    print(f"lock: N = {a.ratio}, fit of {a.points}, detector of {a.detector}", file=sys.stderr, flush=True)

    # run the cold start
    text, t_zero = cold_deck(header, inc, a.ratio, 4.4e-6, swaps=swaps)
    v, seconds = run(folder, text, swaps=swaps)
    r = read(v, float(deck.corner_env()["vdd"]), t_zero)
    rows = edges_table(v, float(deck.corner_env()["vdd"]), *r["edges"])
    np.savetxt(folder / "lock_edges.txt", rows, fmt=["%.4f", "%.3f", "%d", "%d", "%d", "%d"],
               header="ref rise (ns), fb - ref (ps), c, f, lock, gear 2")
    print(f"lock: run {seconds:.0f} s", file=sys.stderr, flush=True)
    if r["lock_us"] is None:
        print(f"no lock within {(r['t_end'] - t_zero) * 1e6:.2f} us", file=sys.stderr)
    else:
        print(f"lock_us = {r['lock_us']:.4f}\nc = {r['c']}\nf = {r['f']}")
    if a.plot:
        plot(rows, a.plot, a.name or f"model cold start, N = {a.ratio}, {folder}", t_zero)
        print(f"lock: wrote {a.plot}", file=sys.stderr)
    if r["lock_us"] is None:
        sys.exit(1)


if __name__ == "__main__":
    main()


# ---------------------------------------------------------------------------------------------
# bandwidth

TONE_BINS = (5, 9, 17, 33, 65, 131)     # tones in bins of the window, about 1.2..32 MHz; no one a harmonic of another
TONE_PS = 0.1          # each tone's amplitude
BW_WINDOW = 1024       # reference cycles read (4.1 us)
BW_SETTLE = 128        # cycles of gear 2 before the window
BW_BINS = 2            # bins either side of a tone that its transfer is averaged over


def bw_shifts(k0, shift0, w_ps, seed, cycles):
    """The reference's phase from rise k0 on, in ps: the tones less the ring's noise (a random walk
    of w_ps a reference period from numpy default_rng(seed)). The detector sees only ref less fb, so
    the ring's noise enters as the reference's with the sign turned. Returns the shifts (deck's
    form, each rise's increment) and the input u (ps) at every rise from k0."""
    k = np.arange(cycles)
    w_noise = np.cumsum(np.random.default_rng(seed).normal(0.0, w_ps, cycles))
    tone = sum(TONE_PS * np.sin(2 * np.pi * b * (k - BW_SETTLE) / BW_WINDOW) for b in TONE_BINS)
    u = tone - w_noise
    inc = np.diff(np.r_[0.0, u])
    shifts = [(k0, shift0 + inc[0])] + [(k0 + j, float(inc[j])) for j in range(1, cycles)]
    return shifts, u


def spectra(r, e, k0_time, u):
    """fb's phase and the reference's whole input u (tones and noise) over the window, each through
    a Hann window after a straight line is taken out: at each tone, the cross spectrum FB U* and the
    input's |U|^2 summed over the tone's bin and BW_BINS either side. Returns (freqs, cross, power)."""
    k = np.rint((r - k0_time) / TREF).astype(int)
    sel = (k >= BW_SETTLE) & (k < BW_SETTLE + BW_WINDOW)
    if sel.sum() != BW_WINDOW:
        raise RuntimeError(f"{sel.sum()} of {BW_WINDOW} reference rises in the window hold an fb edge")
    uk = u[k[sel]]
    fb = e[sel] * 1e12 + uk       # fb's phase against the ideal grid less the fixed shift
    j = np.arange(BW_WINDOW)
    win = np.hanning(BW_WINDOW)
    spec = {}
    for name, x in (("fb", fb), ("u", uk)):
        spec[name] = np.fft.rfft(win * (x - np.polyval(np.polyfit(j, x, 1), j)))
    cross, power = [], []
    for b in TONE_BINS:
        band = slice(b - BW_BINS, b + BW_BINS + 1)
        cross.append(np.sum(spec["fb"][band] * np.conj(spec["u"][band])))
        power.append(np.sum(np.abs(spec["u"][band]) ** 2))
    return np.array(TONE_BINS) / (BW_WINDOW * TREF), np.array(cross), np.array(power)


def transfer(runs):
    """The reference-to-output phase transfer at each tone over runs [(cross, power), ...]: the
    cross spectrum over the input's power (output noise that the input does not drive averages
    out of it)."""
    cross = sum(c for c, _ in runs)
    power = sum(p for _, p in runs)
    return cross / power


def corner_3db(freqs, mag):
    """The first frequency where |H| falls below 1/sqrt(2), log-linear between tones; None when it
    never does."""
    lim = 1 / np.sqrt(2)
    below = np.nonzero(mag < lim)[0]
    if not below.size or below[0] == 0:
        return None
    i = below[0]
    a, b = np.log(freqs[i - 1]), np.log(freqs[i])
    return float(np.exp(a + (b - a) * (mag[i - 1] - lim) / (mag[i - 1] - mag[i])))

