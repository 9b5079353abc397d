"""Plot of the loop bench's lock transient: the transistor loop beside the model, from the
loop_edges.txt files that model/loop.py leaves in its run folder and in its model/ subfolder.
Phase error e = fb - ref, and the codes f and c, against time; gear 2 shaded, the lock flag's rise and
the +10 ps reference step marked. Writes a small PNG; the title names the run that made it.

    python3 model/plot_loop.py RUN_FOLDER plots/lock_tt.png "title naming the run" [TMIN_NS]

TMIN_NS (default 20; make plots gives 30, after the first comparison) leaves out the edges before the warm restart (the cold start that the register
writes interrupt).
"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402


def panel(ax_e, ax_f, src, label, tmin):
    t, e, c, f, lk, g2 = np.loadtxt(src, unpack=True)
    keep = t >= tmin
    t, e, c, f, lk, g2 = t[keep], e[keep], c[keep], f[keep], lk[keep], g2[keep]
    for ax in (ax_e, ax_f):
        if g2.any():
            ax.axvspan(t[np.argmax(g2 > 0)], t[-1], color="0.92", lw=0)
        if lk.any():
            t_lock = t[np.argmax(lk > 0)]
            ax.axvline(t_lock, color="C2", lw=0.8)
            ax.axvline(t_lock + loop.Rules.window * loop.TREF * 1e9, color="C3", lw=0.8, ls="--")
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
    folder, dst, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    tmin = float(sys.argv[4]) if len(sys.argv) > 4 else 20.0
    fig, axes = plt.subplots(2, 2, figsize=(8.0, 4.6), sharex="col", dpi=100)
    panel(axes[0, 0], axes[1, 0], folder / "model" / "loop_edges.txt", "model (behavioural blocks)", tmin)
    panel(axes[0, 1], axes[1, 1], folder / "loop_edges.txt", "transistors", tmin)
    axes[0, 0].set_ylabel("fb - ref (ps)")
    axes[1, 0].set_ylabel("fine code f")
    fig.suptitle(title + "\ngrey: gear 2; green: lock flag; red dashed: +10 ps reference step", fontsize=8)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    main()
