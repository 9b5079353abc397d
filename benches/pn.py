#!/usr/bin/env python3
"""Ring phase noise bench."""
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import ring_noise  # noqa: E402


def log(msg):
    print(f"[pn] {msg}", file=sys.stderr, flush=True)


def at(offsets, l_dbc, f):
    """L at offset f, log-interpolated."""
    return float(np.interp(np.log10(f), np.log10(offsets), l_dbc))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        log(f"missing environment variable {e}: run through signoff")
        return 2
    t0 = time.time()
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: flicker and thermal noise are BSIM-CMG's defaults "
        "(the kit's cards carry no noise parameters)")

    # find the 5 GHz code and its fine and kick steps
    c, f, lsb_ps, kick_lsb = ring_noise.fine_steps(header, netlist, folder, vdd, log)
    log(f"c = {c}, f = {f}, LSB {lsb_ps:.4f} ps, kick {kick_lsb:.3f} LSB ({time.time() - t0:.0f} s)")

    # measure the free ring's phase noise
    res = ring_noise.measure(header, netlist, folder, vdd, code=(c, f), **ring_noise.FULL)
    log(f"ring noise measured ({time.time() - t0:.0f} s)")

    # write L(f) by source for the plot
    (folder / "pn.json").write_text(json.dumps({
        "note": "estimate: .noise at the cycle's bias points and the ISF from charge kicks; "
                "BSIM-CMG's default noise parameters",
        "run": f"pn bench at {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}",
        "c": c, "f": f, "lsb_ps": lsb_ps, "kick_lsb": kick_lsb, "f0_hz": res.f0_hz, "w_ps": res.w_ps,
        "offsets_hz": res.offsets_hz.tolist(),
        "total": res.l_dbc_hz.tolist(), "by_source": {g: v.tolist() for g, v in res.by_source.items()},
        "isf_s_per_c": res.isf,
        "white_by_device_per_hz": dict(sorted(res.by_device.items(), key=lambda x: -x[1])[:20])}, indent=1))

    figs = [("f0_ghz", res.f0_hz / 1e9), ("c", c), ("f", f), ("lsb_ps", lsb_ps), ("kick_lsb", kick_lsb),
            ("w_ps", res.w_ps), ("w_white_ps", res.w_white_ps), ("cycle_jitter_fs", res.cycle_jitter_fs),
            ("corner_mhz", res.corner_hz / 1e6), ("ring_l1m_dbc", at(res.offsets_hz, res.l_dbc_hz, 1e6))]
    figs += [(f"ring_l1m_{g}_dbc", at(res.offsets_hz, v, 1e6)) for g, v in res.by_source.items()]

    # add the jitter estimates: the discrete loop with the logic's rules (row jitter), gear 2 held
    log("jitter: the discrete loop with the logic's rules on the ring's noise by source "
        f"({len(budget.LOOP_SEEDS)} runs of {budget.LOOP_CYCLES} cycles after lock, N = 20)")
    spectra = budget.loop_spectra(res.offsets_hz, res.by_source, lsb_ps, kick_lsb, n=20)
    est = budget.loop_figures(spectra)
    log(f"jitter: {est['total_ps']:.3f} ps rms; catch-ups {spectra['catch_per_kcycle']:.1f} a "
        f"thousand cycles, lock falls {spectra['lock_falls']} ({time.time() - t0:.0f} s)")
    figs += [("jitter_ps", est["total_ps"])]
    figs += [(f"jitter_{k}_ps", v) for k, v in est.items() if k != "total_ps"]
    held = budget.jitter_estimate(res.offsets_hz, res.by_source, res.w_ps, lsb_ps, kick_lsb, n=20)
    figs += [("held_jitter_ps", held["total_ps"])]
    figs += [(f"held_jitter_{k}_ps", v) for k, v in held.items() if k != "total_ps"]
    figs += [("loop_catch_per_kcycle", spectra["catch_per_kcycle"]),
             ("loop_lock_falls", spectra["lock_falls"])]

    bad = [n for n, v in figs if not np.isfinite(v)]
    if bad:
        log(f"figures not finite: {bad}")
        return 1
    for n, v in figs:
        print(f"{n} = {v:.6g}")
    log(f"done ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
