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


def log(msg):
    print(f"[plot_pn] {msg}", file=sys.stderr, flush=True)


def read(path):
    """The pn bench's JSON: (offsets, {source: L}, w_ps, f0, its run), checked."""
    d = json.loads(Path(path).read_text())
    missing = [k for k in ("offsets_hz", "by_source", "w_ps") if k not in d]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}: not the pn bench's JSON")
    off = np.asarray(d["offsets_hz"], float)
    src = {k: np.asarray(v, float) for k, v in d["by_source"].items()}
    return off, src, float(d["w_ps"]), float(d.get("f0_hz", 5e9)), d.get("run", str(path))


def main():
    ap = argparse.ArgumentParser(description="phase noise by source from a pn bench run")
    ap.add_argument("json", help="pn.json in the pn bench's run folder")
    ap.add_argument("png")
    ap.add_argument("--lsb", type=float, default=budget.LSB_PS["tt"][0], help="fine step, ps")
    ap.add_argument("--kick", type=float, default=loop.KICK_LSB, help="kick, LSB")
    a = ap.parse_args()

    # read the run and shape its ring noise by the loop
    off, src, w, f0, run = read(a.json)
    log(f"{a.json}: {len(src)} sources, w = {w:.3f} ps; LSB {a.lsb} ps, kick {a.kick} LSB")
    sp = budget.shaped_spectra(off, src, w, a.lsb, a.kick)
    jit = budget.jitter_estimate(off, src, w, a.lsb, a.kick)
    freqs = sp["freqs"]

    # plot the free ring's sources, the shaped total and the reference
    fig, ax = plt.subplots(figsize=(7.0, 4.4), dpi=100)
    for k, (name, l) in enumerate(src.items()):
        ax.semilogx(off, l, color=f"C{k}", lw=0.9, ls="--", label=f"{name} (free ring)")
    power = sum(10 ** (l / 10) for name, l in sp["shaped"].items())
    ax.semilogx(freqs, 10 * np.log10(power), color="k", lw=1.6,
                label=f"in the loop, all sources ({jit['total_ps']:.2f} ps rms)")
    ax.semilogx(freqs, sp["shaped"]["reference"], color="0.5", lw=1.0,
                label=f"reference floor {budget.REF_FLOOR_DBC:g} dBc/Hz x N, through the loop")
    ax.axvspan(*budget.BAND, color="0.95", lw=0)
    ax.set_xlim(off[0], off[-1])
    ax.set_ylim(-180, max(-40, float(np.max([l.max() for l in src.values()])) + 5))
    ax.set_xlabel("offset from 5 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"phase noise by source: {run}", fontsize=8)
    fig.text(0.01, 0.01, f"estimate (.noise and ISF, BSIM-CMG default noise parameters; loop from "
             f"model/budget.py at w = {w:.2f} ps, LSB {a.lsb:.4f} ps, kick {a.kick:.2f} LSB); "
             f"grey band: {budget.BAND[0] / 1e3:g} kHz..{budget.BAND[1] / 1e6:g} MHz",
             fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(a.png)
    log(f"wrote {a.png}")


if __name__ == "__main__":
    main()
