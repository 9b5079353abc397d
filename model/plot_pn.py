"""BEGLO phase noise by source."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
import loop  # noqa: E402

SMOOTH = 1.1                 # bins averaged over 10 % of frequency for the plot


def log(msg):
    print(f"[plot_pn] {msg}", file=sys.stderr, flush=True)


def read(path):
    """The pn bench's JSON: (offsets, {source: L}, w_ps, f0, its run, LSB or None, kick or None),
    checked."""
    d = json.loads(Path(path).read_text())
    missing = [k for k in ("offsets_hz", "by_source", "w_ps") if k not in d]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}: not the pn bench's JSON")
    off = np.asarray(d["offsets_hz"], float)
    src = {k: np.asarray(v, float) for k, v in d["by_source"].items()}
    return (off, src, float(d["w_ps"]), float(d.get("f0_hz", 5e9)), d.get("run", str(path)),
            d.get("lsb_ps"), d.get("kick_lsb"))


def smooth(freqs, density):
    """Mean density over bins within SMOOTH of frequency: (centres, means)."""
    groups = np.floor(np.log(freqs / freqs[0]) / np.log(SMOOTH)).astype(int)
    _, groups = np.unique(groups, return_inverse=True)
    count = np.bincount(groups)
    return np.bincount(groups, freqs) / count, np.bincount(groups, density) / count


def to_l(density, f0):
    """L(f) (dBc/Hz) at f0 from a one-sided time density (ps^2/Hz)."""
    return 10 * np.log10(np.maximum(density, 1e-300) * 1e-24 * (2 * np.pi * f0) ** 2 / 2)


def main():
    ap = argparse.ArgumentParser(description="phase noise by source from a pn bench run")
    ap.add_argument("json", help="pn.json in the pn bench's run folder")
    ap.add_argument("png")
    ap.add_argument("--lsb", type=float, help="fine step, ps (default: the run's, else tt's sign-off LSB)")
    ap.add_argument("--kick", type=float, help="kick, LSB (default: the run's, else loop.KICK_LSB)")
    a = ap.parse_args()

    # read the run
    off, src, w, f0, run, lsb, kick = read(a.json)
    lsb = a.lsb or lsb or budget.LSB_PS["tt"][0]
    kick = a.kick or kick or loop.KICK_LSB
    log(f"{a.json}: {len(src)} sources, w = {w:.3f} ps; LSB {lsb} ps, kick {kick} LSB")

    # run the discrete loop with the logic's rules on its ring noise; the held loop beside it
    log("the discrete loop with the logic's rules")
    sp = budget.loop_spectra(off, src, lsb, kick)
    jit = budget.loop_figures(sp)
    held = budget.jitter_estimate(off, src, w, lsb, kick)
    hs = budget.shaped_spectra(off, src, w, lsb, kick)
    f_out = sp["f0"]

    # plot the free ring's sources, the loop's output by source and in all
    fig, ax = plt.subplots(figsize=(10.0, 4.8), dpi=100)
    for k, (name, l) in enumerate(sorted(src.items())):
        ax.semilogx(off, l, color=f"C{k}", lw=0.9, ls="--", label=f"{name} (free ring)")
        fs, d = smooth(sp["freqs"], sp["parts"][name])
        ax.semilogx(fs, to_l(d, f_out), color=f"C{k}", lw=1.0,
                    label=f"{name} in the loop ({jit[name]:.2f} ps rms)")
    k = len(src)
    for name, words in (("reference", f"reference floor {budget.REF_FLOOR_DBC:g} dBc/Hz x N"),
                        ("loop", "the loop's own (sigma-delta, decisions, limit cycle, catch-ups)")):
        if name in sp["parts"]:
            fs, d = smooth(sp["freqs"], np.maximum(sp["parts"][name], 0))
            ax.semilogx(fs, to_l(d, f_out), color=f"C{k}", lw=1.0, label=f"{words} ({jit[name]:.2f} ps rms)")
            k += 1
    fs, d = smooth(sp["freqs"], sp["total"])
    ax.semilogx(fs, to_l(d, f_out), color="k", lw=1.6,
                label=f"output, all sources: {jit['total_ps']:.2f} ps rms (row jitter)")
    power = sum(10 ** (l / 10) for l in hs["shaped"].values())
    ax.semilogx(hs["freqs"], 10 * np.log10(power), color="0.4", lw=0.9, ls=":",
                label=f"gear 2 held, linearised: {held['total_ps']:.2f} ps rms")
    ax.axvspan(*budget.BAND, color="0.95", lw=0)
    ax.set_xlim(off[0], off[-1])
    ax.set_ylim(-180, max(-40, float(np.max([l.max() for l in src.values()])) + 5))
    ax.set_xlabel("offset from 5 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.set_title(f"phase noise by source, the discrete loop with the logic's rules\n{run}", fontsize=8)
    fig.text(0.01, 0.01, f"estimate of a discrete-time model (model/budget.py loop_spectra: catch-up, "
             f"sigma-delta, kick, gear 2's settled step; {len(budget.LOOP_SEEDS)} runs of "
             f"{budget.LOOP_CYCLES} cycles in lock, fb's edges; LSB {lsb:.4f} ps, kick {kick:.2f} LSB)\n"
             f"ring from .noise and the ISF, BSIM-CMG default noise parameters; grey band: "
             f"{budget.BAND[0] / 1e3:g} kHz..{budget.BAND[1] / 1e6:g} MHz, the row's", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(a.png)
    log(f"wrote {a.png}")


if __name__ == "__main__":
    main()
