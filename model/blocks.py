"""BEGLO block measurements for the model."""
from __future__ import annotations

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dcolib  # noqa: E402
import numerics  # noqa: E402
import search  # noqa: E402
from deck import F_TARGET, FREF, TREF  # noqa: E402

BAND_STEP = 3e-12    # the dco bench's band step; the 5 GHz band is read again at FINE_STEP
GUARD_MAX = 90e-12   # the dco bench's settling cap after a running fine change
FINE_SPAN = 12       # fine codes read either side of the 5 GHz code
FINE_PERIODS = 10    # periods a fine code is read over
FINE_LEAD = 2        # periods of the fine run's first code before its reads (a throw-away window)
# The band table reads only the bands a cold start or the ramp can visit: from the start bands to
# the lock bands of the lowest and highest ratio as the calibration run's estimate puts them,
# BAND_MARGIN beyond (the estimate missed the measured lock band by one at most at every corner
# in the clean-clone CI run of commit 7f498fc); the bench checks the bands the runs visited.
BAND_MARGIN = 3
START_PKG = ROOT / "rtl" / "beglo_start_band_pkg.sv"

T_START = time.monotonic()


def log(msg):
    print(f"[model {time.monotonic() - T_START:6.0f} s] {msg}", file=sys.stderr, flush=True)


def _deck(header, netlist, windows, name, maxstep, ref_period=None, loads=True):
    """A DCO deck at the loop deck's options, with its loads in the loop (search.LOADS) and the
    breakpoints at the reference edges, or bare as the dco bench's."""
    t0 = (dcolib.T_RESTART if ref_period else TREF / 2) + dcolib.T_BUFFER
    bps = numerics.breakpoints([t0 + k * TREF for k in range(int(windows[-1][4] / TREF) + 2)], windows[-1][4])
    return dcolib.deck(str(header), str(netlist), windows, maxstep=maxstep, title=f"model bench {name}",
                       options=numerics.OPTIONS, cload=search.CLOAD, ref_period=ref_period,
                       extra=search.LOADS + bps if loads else ())


def start_bands(path=START_PKG):
    """The coarse search's start band at each ratio, from the logic's package: {n: c}."""
    got = {int(n): int(c) for n, c in re.findall(r"5'd(\d+):\s*return\s+6'd(\d+);", Path(path).read_text())}
    if sorted(got) != list(range(10, 21)):
        raise RuntimeError(f"{path}: no start band for every ratio 10..20 (read {sorted(got)})")
    return got


def calibrate(header, netlist, folder, vdd):
    """The calibration run: the range's two ends, bare; returns est(c, f, k), the tt estimate
    scaled to this corner linearly in c."""
    w = dcolib.plan([(63, 255, 0), (63, 255, 0), (0, 0, 0)], lambda c, f, k: 1.6 * dcolib.est_period(c, f, k))
    log("bands: calibration run")
    vec = dcolib.run(_deck(header, netlist, w, "cal", BAND_STEP, loads=False), str(Path(folder) / "dco"), "cal")
    pc = dcolib.periods(vec, w, vdd)[1:]
    k_hi, k_lo = pc[0] / dcolib.est_period(63, 255, 0), pc[1] / dcolib.est_period(0, 0, 0)

    def est(c, f, k):
        return dcolib.est_period(c, f, k) * (k_lo + (k_hi - k_lo) * c / 63)
    return est


def band_span(est, ratios, above, margin=BAND_MARGIN, starts=None):
    """The bands a cold start at the given ratios or the ramp can visit, lowest first: every start
    band, the estimated lock bands at the lowest and highest ratio with margin beyond, and above
    more bands above the highest ratio's lock (the ramp's other end)."""
    starts = start_bands() if starts is None else starts
    table = {c: (est(c, 0, 0), est(c, 255, 0)) for c in range(64)}

    # lock bands on the estimate; a ratio no band holds takes the table's end
    def lock_band(n, end):
        try:
            return band_for(table, n * FREF)[0]
        except RuntimeError:
            return end
    lo = min(min(starts.values()), lock_band(min(ratios), 0) - margin)
    hi = max(max(starts.values()), lock_band(max(ratios), 63) + above + margin)
    return list(range(max(lo, 0), min(hi, 63) + 1))


def band_table(header, netlist, folder, vdd, bands, est, name="bands"):
    """Both ends of the given bands (f = 0 and 255, kick 0) in one run, fastest first, windows from
    est, the ring bare as in the dco bench (with the divider and buffer the run took 10 minutes);
    returns {c: (period at f = 0, at f = 255)}."""
    return bands_at(header, netlist, folder, vdd, sorted(bands, reverse=True), est, name)


def band_for(ends, freq):
    """The band that holds freq nearest its middle code, and its code there."""
    pt = 1 / freq
    held = [(abs((p0 - pt) / (p0 - p255) * 255 - 127.5), c) for c, (p0, p255) in ends.items() if p255 <= pt <= p0]
    if not held:
        raise RuntimeError(f"no band holds {freq / 1e9:.3f} GHz")
    c = min(held)[1]
    p0, p255 = ends[c]
    return c, (p0 - pt) / (p0 - p255) * 255


def fine_run(header, netlist, folder, vdd, ends):
    """The 5 GHz band at the fine step with ref clocking the enable flop and its loads, as in the loop:
    three fine codes around 5 GHz, FINE_SPAN apart, and the middle one with kick = 1, each over
    FINE_PERIODS periods (half a divider cycle: the divider's states load successive periods
    unevenly, and an even count of them evens that out; the search's whole cycle of 20 made this
    run 5.5 minutes at tt), after FINE_LEAD periods of the first code from the restart. Returns
    (band, codes, periods, kick step, tstart, tq, divider latency, fb edge, reference buffer's delay)."""
    c, f_star = band_for(ends, F_TARGET)
    base = int(round(min(max(f_star, FINE_SPAN), 255 - FINE_SPAN)))
    fits = [base - FINE_SPAN, base, base + FINE_SPAN]
    codes = [(c, f, 0) for f in fits] + [(c, base, 1)]
    codes = [(*codes[0], FINE_LEAD)] + codes
    pt = 1 / F_TARGET
    w = dcolib.plan(codes, lambda *_: pt, n_meas=FINE_PERIODS, guard=search.FIT_GUARD)
    log(f"fine line: band {c}, codes {fits} and the kick at {base}, at {numerics.FINE_STEP * 1e12:g} ps")
    vec = dcolib.run(_deck(header, netlist, w, "fine", numerics.FINE_STEP, ref_period=TREF),
                     str(Path(folder) / "dco"), "fine")
    p = dcolib.periods(vec, w[1:], vdd, FINE_PERIODS)
    per = [float(x) for x in p[:3]]
    kick = float(p[1] - p[3])
    tstart = dcolib.first_edge(vec, vdd)
    latency, fb_edge, tq, ref_delay = search.restart_share(vec, vdd)
    return c, fits, per, kick, tstart, tq, latency, fb_edge, ref_delay


def dco_fine(header, netlist, folder, vdd, ratios, above):
    """The calibration run, the bands near 5 GHz and the fine run: what the ring's noise needs
    (the 5 GHz code), before the rest of the band table. Returns the state dco_points takes."""
    est = calibrate(header, netlist, folder, vdd)
    span = band_span(est, ratios, above)
    c5 = band_for({c: (est(c, 0, 0), est(c, 255, 0)) for c in range(64)}, F_TARGET)[0]
    near = [c for c in span if abs(c - c5) <= BAND_MARGIN]
    log(f"bands: {span[0]}..{span[-1]} for the cold starts and the ramp; first {near[0]}..{near[-1]} around 5 GHz")
    ends = band_table(header, netlist, folder, vdd, near, est, "bands_5g")
    fine = fine_run(header, netlist, folder, vdd, ends)
    slope, icpt = np.polyfit(fine[1], fine[2], 1)
    code = (fine[0], int(round((1 / F_TARGET - icpt) / slope)))
    return {"est": est, "span": span, "ends": ends, "fine": fine, "code": code}


def dco_points(header, netlist, folder, vdd, corner, first):
    """The model's point set at this corner (model/phase_model.py's schema) from dco_fine's state and
    the rest of its bands: each band's ends, scaled by the 5 GHz band's loaded fine-step line
    against its bare band-step line at the middle code (the loads and the step move the ring by up
    to 1 %), the fine line, kick and restart shares."""
    rest = [c for c in first["span"] if c not in first["ends"]]
    ends = dict(first["ends"])
    if rest:
        ends.update(band_table(header, netlist, folder, vdd, rest, first["est"]))
    log("bands done")
    c, fits, per, kick, tstart, tq, latency, fb_edge, ref_delay = first["fine"]
    if band_for(ends, F_TARGET)[0] != c:
        raise RuntimeError(f"5 GHz lies nearest the middle of band {band_for(ends, F_TARGET)[0]}, not of band {c} "
                           f"that the fine run read")
    slope, icpt = np.polyfit(fits, per, 1)
    p0, p255 = ends[c]
    scale = (icpt + slope * fits[1]) / (p0 - (p0 - p255) * fits[1] / 255)
    table = {str(k): [v[0] * scale, v[1] * scale] for k, v in sorted(ends.items())}
    log(f"fine line: LSB {-slope * 1e12:.4f} ps, kick {kick * 1e12:.4f} ps, d0 {(tstart + latency) * 1e12:.1f} ps; "
        f"loaded over bare {scale:.5f}")
    lo, hi = min(ends), max(ends)
    return {"source": f"model bench at {corner} in {folder}: bare bands {lo}..{hi} at {BAND_STEP * 1e12:g} ps scaled "
                      f"by band {c}'s loaded line at {numerics.FINE_STEP * 1e12:g} ps; fine line, kick and restart at "
                      f"{numerics.FINE_STEP * 1e12:g} ps",
            "f0": F_TARGET, "vdd": vdd, "bands": table, "fine": {"c": c, "codes": fits, "periods": per},
            "kick": kick, "tstart": float(tstart), "tq": float(tq), "div_latency": float(latency),
            "fb_edge": float(fb_edge), "ref_delay": float(ref_delay), "c5": c, "f5": float((1 / F_TARGET - icpt) / slope), "bare_scale": float(scale),
            "bands_raw": {str(k): list(v) for k, v in sorted(ends.items())}}


def detector(folder, header, netlist, vdd):
    """pfd -> gfilt -> uo_latch on transistors (benches/pfd.py's chain): one short sweep of e at 1 ns
    cycles, 0.5 ps apart near the threshold (the pfd bench refines m to 0.1 ps; 0.25 ps made this run
    84 s at tt), and a few 4 ns cycles that change dec. Returns the
    behavioural parameters (ps): m, t_rst, dtf = m + t_rst, pfd tcq, latch tcq."""
    # benches/pfd.py reads the corner from the environment when imported
    folder.mkdir(parents=True, exist_ok=True)
    for key, val in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                     ("SIGNOFF_VDD", vdd), ("SIGNOFF_SIGVT1", 0.032)):
        os.environ.setdefault(key, str(val))
    import pfd
    pfd.RUN, pfd.HEADER, pfd.NETLIST = str(folder), str(header), str(netlist)
    es = np.round(np.concatenate([[-10.0, -3.0], np.arange(0.0, 10.0 + 1e-9, 0.5), [15.0, 20.0, 25.0, 30.0]]), 3)
    plan = [{"e": None, "en": 1, "T": pfd.T_SHORT}] + [{"e": e * 1e-12, "en": 1, "T": pfd.T_SHORT} for e in es]
    slow = [-10.0, 20.0, -10.0, 20.0]
    plan += [{"e": e * 1e-12, "en": 1} for e in slow]
    log("detector: sweep of pfd, gfilt and uo_latch")
    w = pfd.chain_deck("detector", plan)
    decs = np.array([pfd.dec_after_fall(w, k + 1) for k in range(len(es))])
    ones = np.nonzero(decs == 1)[0]
    if len(ones) == 0 or ones[0] == 0 or (decs[ones[0]:] == 0).any():
        raise RuntimeError(f"the detector's decisions are not a clean step: {decs.tolist()}")
    m = float(es[ones[0]])
    tr = []
    for k, e in enumerate(es):
        if e >= 10.0:
            wd = pfd.up_width(w, k + 1)
            if wd is None:
                raise RuntimeError(f"no up pulse at e = {e} ps")
            tr.append(wd - e * 1e-12)
    t_rst = float(np.mean(tr)) * 1e12

    # ref rise to up's rise, at fb late by 20 ps
    t, k20 = w["t"], 1 + int(np.nonzero(es == 20.0)[0][0])
    ups = pfd.crossings(t, w["up"], True)
    tk = w["starts"][k20]
    up_r = pfd.first_in(ups, tk - 50e-12, tk + 100e-12)
    if up_r is None:
        raise RuntimeError("no up rise at e = 20 ps")
    tcq_pfd = (up_r - tk) * 1e12

    # ref fall to dec's change over the slow cycles
    falls = pfd.crossings(t, w["ref"], False)
    dx = np.sort(np.concatenate([pfd.crossings(t, w["dec"], True), pfd.crossings(t, w["dec"], False)]))
    tcq = []
    for j in range(len(slow)):
        k = 1 + len(es) + j
        tf = pfd.first_in(falls, w["starts"][k] + w["per"][k] / 2 - 0.1e-9, w["starts"][k] + w["per"][k] / 2 + 0.1e-9)
        td = pfd.first_in(dx, tf, tf + 1e-9) if tf is not None else None
        if td is None:
            raise RuntimeError(f"dec did not change after slow cycle {j}")
        tcq.append((td - tf) * 1e12)
    res = {"m_ps": m, "t_rst_ps": t_rst, "dtf_ps": m + t_rst, "pfd_tcq_ps": tcq_pfd, "dec_tcq_ps": max(tcq)}
    log("detector: " + ", ".join(f"{k} {v:.2f}" for k, v in res.items()))
    return res


def swaps(det):
    """The behavioural blocks with the measured figures, for deck.top_text. The latch is set by uo's
    level (model/uo_latch_lvl.sp), as the transistor latch is: in acquisition up can last over a
    whole period, which uo_latch_beh reads as fast (ss_cold, N = 11: the coarse search stepped the
    wrong way and never locked). The reference buffer is a delay equal to the transistor buffer's in
    the detector's deck (model/refbuf_beh.sp): the decks hold no transistor, and the phase errors
    that the detector reads do not hang on it (fb and the detector both follow the buffered ref)."""
    return {"dco": "dco_pd", "div": "div_pd", "outbuf": "outbuf_beh",
            "pfd": f"pfd_beh trst={det['t_rst_ps']:.3f} tcq={min(det['pfd_tcq_ps'], det['t_rst_ps'] - 1):.3f}",
            "gfilt": f"gfilt_beh dtf={det['dtf_ps']:.3f}",
            "uo_latch": f"uo_latch_lvl tcq={det['dec_tcq_ps']:.3f}",
            "refbuf": f"refbuf_beh tdly={det['ref_delay_ps']:.3f}"}


def bands_at(header, netlist, folder, vdd, bands, est, name):
    """Both ends of the given bands, bare as band_table reads them, windows from est(c, f, k)."""
    codes = []
    for i, c in enumerate(bands):
        fs = (255, 0) if i % 2 == 0 else (0, 255)
        codes += [(c, fs[0], 0), (c, fs[1], 0)]
    codes = [codes[0]] + codes
    w = dcolib.plan(codes, est, guard_max=GUARD_MAX)
    log(f"{name}: {len(bands)} bands, {min(bands)}..{max(bands)}, both ends")
    vec = dcolib.run(_deck(header, netlist, w, name, BAND_STEP, loads=False), str(Path(folder) / "dco"), name)
    p = dcolib.periods(vec, w, vdd)[1:]
    ends = {c: [0.0, 0.0] for c in bands}
    for (c, f, _), x in zip(codes[1:], p):
        ends[c][0 if f == 0 else 1] = float(x)
    return {c: tuple(v) for c, v in ends.items()}


def header_at(header, folder, temp):
    """A copy of the corner's header at another temperature (its process and supply kept)."""
    text = Path(header).read_text()
    new, k = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    if k != 1:
        raise RuntimeError(f"{header}: no single .temp line to change")
    path = Path(folder) / f"header_{temp:g}C.spice"
    path.write_text(new)
    return path
