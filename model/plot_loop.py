"""BEGLO lock transient plot."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import figures  # noqa: E402


def panel(ax_e, ax_f, src, label, tmin, window):
    t, e, c, f, lk, g2 = np.loadtxt(src, unpack=True)
    keep = t >= tmin
    t, e, c, f, lk, g2 = t[keep], e[keep], c[keep], f[keep], lk[keep], g2[keep]
    for ax in (ax_e, ax_f):
        if g2.any():
            ax.axvspan(t[np.argmax(g2 > 0)], t[-1], color="0.92", lw=0)
        if lk.any():
            t_lock = t[np.argmax(lk > 0)]
            ax.axvline(t_lock, color="C2", lw=0.8)
            ax.axvline(t_lock + window * deck.TREF * 1e9, color="C3", lw=0.8, ls="--")
        ax.grid(alpha=0.3)
    ax_e.plot(t, e, ".-", ms=2, lw=0.6)
    ax_e.set_title(label, fontsize=9)
    ax_f.step(t, f, where="post", lw=0.8)
    ax_c = ax_f.twinx()
    ax_c.step(t, c, where="post", color="C1", lw=0.8)
    ax_c.set_ylim(c.min() - 3, c.max() + 3)
    ax_c.set_ylabel("c", color="C1")
    ax_f.set_xlabel("time (ns)")


def main():
    ap = argparse.ArgumentParser(description="the lock transient of a loop run beside the model's")
    ap.add_argument("run", help="a tloop or loop bench run folder")
    ap.add_argument("png")
    ap.add_argument("title", help="names the run that made the plot")
    ap.add_argument("--bench", choices=["tloop", "loop"], default="tloop")
    ap.add_argument("--tmin", type=float, default=30.0, help="ns: edges before this are left out")
    a = ap.parse_args()

    # take the run and its model, each with its own window
    folder = Path(a.run)
    if a.bench == "tloop":
        run, label, window = folder / "loop_edges.txt", "whole transistor loop", figures.WholeRules.window
    else:
        run, label, window = folder / "settle" / "loop_edges.txt", "settling run", figures.Rules.window
    print(f"plot: {run}", file=sys.stderr)

    # draw the model's run beside the run where the bench made one (tloop without a step has none)
    model = folder / "model" / "loop_edges.txt"
    cols = 2 if model.exists() else 1
    fig, axes = plt.subplots(2, cols, figsize=(max(6.0, 4.0 * cols), 4.6), sharex="col", dpi=100, squeeze=False)
    if cols == 2:
        panel(axes[0, 0], axes[1, 0], model, "model (behavioural blocks)", a.tmin, window)
    panel(axes[0, -1], axes[1, -1], run, label, a.tmin, window)
    axes[0, 0].set_ylabel("fb - ref (ps)")
    axes[1, 0].set_ylabel("fine code f")
    dashed = "first +10 ps reference step" if a.bench == "loop" else f"end of the {window}-cycle lock window"
    fig.suptitle(a.title + f"\ngrey: gear 2; green: lock flag; red dashed: {dashed}", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.png)
    print(f"plot: wrote {a.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
