"""Plot of a loop run: phase error and codes against time, from the loop_edges.txt that
model/loop.py leaves in its run folder. Writes a small PNG (committed plots say which run made them).

    python3 model/plot_loop.py RUN_FOLDER/loop_edges.txt plots/lock_tt.png "title naming the run" [TMIN_NS]

TMIN_NS (default 40) leaves out the edges before the warm restart (the coarse search that the
register writes interrupt).
"""
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    src, dst, title = sys.argv[1], sys.argv[2], sys.argv[3]
    tmin = float(sys.argv[4]) if len(sys.argv) > 4 else 40.0
    t, e, c, f = np.loadtxt(src, unpack=True)
    keep = t >= tmin
    t, e, c, f = t[keep], e[keep], c[keep], f[keep]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    a1.plot(t, e, ".-", ms=2, lw=0.6)
    a1.set_ylabel("fb - ref (ps)")
    a1.axhline(0, color="k", lw=0.4)
    a1.grid(alpha=0.3)
    a2.step(t, f, where="post", label="f (fine)")
    a2.set_ylabel("fine code f")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    a3 = a2.twinx()
    a3.step(t, c, where="post", color="C1", lw=0.8)
    a3.set_ylabel("coarse code c", color="C1")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    main()
