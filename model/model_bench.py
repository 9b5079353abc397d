"""BEGLO model bench."""
from __future__ import annotations

import argparse
import json
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import cold  # noqa: E402
import deck  # noqa: E402
import phase_model  # noqa: E402
from blocks import log  # noqa: E402
from deck import FREF  # noqa: E402

COLD_TSTOP = 4.4e-6       # a cold start's end without a lock flag: the row's 4 us from the write, and margin
BIAS_RATIOS = (10, 20)
BW_SEEDS = (1, 2)
# The ramp is compressed: a real one moves the code far slower than gear 2's integral (2^-7 code a
# cycle), but two carries at that slew would take about 60 us of simulation. RAMP_RATE is half the
# catch-up's slew in the architecture (gear 1 at P = 1: 1/8 code a cycle), so the catch-up must
# follow it; at 0.25 code a cycle (twice that slew) the tt run lost lock.
RAMP_RATE = 1 / 16        # codes a reference cycle the ramp moves the locked code by
RAMP_CARRY_CODES = 110    # codes between carries: about the band step (the RTL's default step, 109)
RAMP_LEAD = 64            # cycles in gear 2 before the ramp starts
RAMP_TAIL = 64            # cycles after two carries' worth of codes


class BenchError(Exception):
    pass


def emit(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def table_check(fit, points):
    """The fitted table against the measured points: each band's two ends and the fine codes, in
    LSBs of that band. Returns the largest error."""
    worst = 0.0
    for key, (p0, p255) in points["bands"].items():
        c = int(key)
        for f, p in ((0, p0), (255, p255)):
            worst = max(worst, abs(fit.period(c, f) - p) / fit.lsb[c])
    for f, p in zip(points["fine"]["codes"], points["fine"]["periods"]):
        worst = max(worst, abs(fit.period(fit.fine_band, f) - p) / fit.lsb_fine)
    return worst


def table_code(fit, c, freq):
    """The fine code of band c for freq on the fitted table (not rounded; may lie outside 0..255)."""
    p0, p255 = fit.period(c, 0), fit.period(c, 255)
    lo, hi = 0.0, 255.0
    target = 1 / freq
    if not p255 <= target <= p0:
        return (p0 - target) / (p0 - p255) * 255
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if fit.period(c, mid) > target else (lo, mid)
    return (lo + hi) / 2


def restart_bias(v, vdd, fit, n):
    """The codes the acquisition ends on (at the last rise of en, the restart into tracking) against
    the table's code for n x 250 MHz in that band, in codes (positive: the acquisition's code is
    the faster one)."""
    t = v["time"]
    en = cold.waves.crossings(t, v["v(en)"], vdd / 2)
    if not en.size:
        raise BenchError("en never rose")
    c, f = cold.code_track(v, vdd, np.array([en[-1] + 1e-9]))
    return int(c[0]), int(f[0]), float(f[0] - table_code(fit, int(c[0]), n * FREF))


def cold_starts(folder, header, fit, swaps, vdd, ratios):
    """A cold start at each ratio: lock time, codes; figures lock_us_nXX and restart_bias_nXX. Returns
    the locked runs and what failed."""
    res, failed = {}, []
    for n in ratios:
        sub = folder / f"cold_n{n}"
        sub.mkdir(parents=True, exist_ok=True)
        inc = cold.fit_for(fit, n).write(sub / "phase_fit.sp", ratio=n)
        text, t_zero = cold.cold_deck(header, inc, n, COLD_TSTOP, swaps=swaps)
        v, seconds = cold.run(sub, text, swaps=swaps)
        r = cold.read(v, vdd, t_zero)
        log(f"cold start N = {n}: {'lock at %.3f us' % r['lock_us'] if r['lock_us'] else 'no lock'}, "
            f"c = {r['c']}, f = {r['f']} ({seconds:.0f} s)")
        r["rows"] = cold.edges_table(v, vdd, *r["edges"])
        np.savetxt(sub / "lock_edges.txt", r["rows"], fmt=["%.4f", "%.3f", "%d", "%d", "%d", "%d"],
                   header="ref rise (ns), fb - ref (ps), c, f, lock, gear 2")
        if r["lock_us"] is None:
            failed.append(f"no lock at N = {n} within {(COLD_TSTOP - t_zero) * 1e6:.2f} us")
            continue
        res[n] = r
        emit(f"lock_us_n{n}", r["lock_us"])
        if n in BIAS_RATIOS:
            c, f, bias = restart_bias(v, vdd, fit, n)
            emit(f"restart_bias_n{n}", bias)
        if r["t_lol"] is not None and r["t_lol"] < r["t_lock"]:
            failed.append(f"loss of lock before lock at N = {n}")
    return res, failed


def bandwidth(folder, header, fit, swaps, vdd, d0_ps, m_ps, locked, w_ps, seeds=BW_SEEDS):
    """The effective bandwidth at N = 20: resumed in gear 2 on the codes the cold start locked on
    (f the mean of its last 16 cycles), d0 taken out so that the first comparison sees about m,
    the tones and the ring's noise on the reference (cold.bw_shifts); H at each tone from the
    cross spectrum over the seeds (cold.transfer). Returns (bandwidth in Hz or None, freqs, |H|,
    rms phase error in ps)."""
    rows = locked["rows"]
    c_l, f_real = int(rows[-1, 2]), float(rows[-16:, 3].mean())
    writes = deck.resume_writes(c_l, f_real)
    k0 = deck.Timing(len(writes)).first_cmp
    shift0 = d0_ps - m_ps
    cycles = cold.BW_SETTLE + cold.BW_WINDOW + 4
    tstop = deck.Timing.at(k0 + cycles - 1)
    runs, rms = [], []
    for seed in seeds:
        sub = folder / f"bw_seed{seed}"
        sub.mkdir(parents=True, exist_ok=True)
        inc = cold.fit_for(fit, 20).write(sub / "phase_fit.sp", ratio=20)
        shifts, u = cold.bw_shifts(k0, shift0, w_ps, seed, cycles)
        text, _ = cold.cold_deck(header, inc, 20, tstop, swaps=swaps, writes=writes, shifts=shifts, done_cycles=None)
        log(f"bandwidth: seed {seed}, c = {c_l}, f = {f_real:.2f}, w = {w_ps:g} ps, {cycles} cycles")
        v, seconds = cold.run(sub, text, swaps=swaps)
        r = cold.read(v, vdd, 0.0)
        if r["t_end"] < tstop * (1 - 1e-9):
            raise BenchError(f"the bandwidth run of seed {seed} stopped at {r['t_end']:.4e} s")
        if r["t_lol"] is not None:
            raise BenchError(f"loss of lock in the bandwidth run of seed {seed}")
        freqs, cross, power = cold.spectra(*r["edges"], deck.Timing.at(k0) + shift0 * 1e-12, u)
        runs.append((cross, power))
        e_win = r["edges"][1][-cold.BW_WINDOW:] * 1e12
        rms.append(float(np.sqrt(np.mean((e_win - e_win.mean()) ** 2))))
        log(f"bandwidth: seed {seed}: |H| " + " ".join(f"{x:.3f}" for x in np.abs(cross / power)) +
            f" at {' '.join(f'{x / 1e6:.2f}' for x in freqs)} MHz; rms phase error {rms[-1]:.3f} ps ({seconds:.0f} s)")
    mag = np.abs(cold.transfer(runs))
    return cold.corner_3db(freqs, mag), freqs, mag, float(np.mean(rms))


def temperature_ramp(folder, header, netlist, vdd, temp, fit, swaps, points, d0_ps, m_ps, locked, rate=None):
    """Design review D7: resumed in gear 2 at N = 20 on the cold start's codes, the band table moves
    linearly from this corner's temperature towards the farther end of -40..125 C (at the corner's
    process and supply), fast enough to force two drift carries in a few microseconds. The move is
    the mean over five bands around the locked one, for each end column (f = 0, 255). Returns the
    ramp's figures."""
    rows = locked["rows"]
    c_l, f_real = int(rows[-1, 2]), float(rows[-16:, 3].mean())
    other = 125.0 if abs(125.0 - temp) >= abs(temp + 40.0) else -40.0
    sub = folder / "ramp"
    sub.mkdir(parents=True, exist_ok=True)

    # measure the bands around the locked one at the other end
    bands = list(range(max(c_l - 2, 0), min(c_l + 2, 63) + 1))
    raw = {int(k): v for k, v in points.get("bands_raw", points["bands"]).items()}
    hot = blocks.bands_at(blocks.header_at(header, sub, other), netlist, sub, vdd, bands,
                          lambda c, f, k: 1.3 * raw[c][0 if f == 0 else 1], "ramp_bands")
    a0 = float(np.mean([hot[c][0] / raw[c][0] for c in bands]) - 1)
    a1 = float(np.mean([hot[c][1] / raw[c][1] for c in bands]) - 1)
    emit("ramp_temp_c", other)
    emit("ramp_move_pct", 100 * (a0 + a1) / 2)

    # time the ramp: rate codes a cycle, the run ends once two carries' worth of codes has moved
    rate = rate or RAMP_RATE
    writes = deck.resume_writes(c_l, f_real)
    k0 = deck.Timing(len(writes)).first_cmp
    span_codes = abs(a0 + a1) / 2 * fit.period(c_l, f_real) / fit.lsb[c_l]
    need = (247 - f_real if a0 + a1 > 0 else f_real - 8) + 2 * RAMP_CARRY_CODES
    t0 = deck.Timing.at(k0 + RAMP_LEAD)
    t1 = t0 + span_codes / rate * deck.TREF
    tstop = t0 + min(span_codes, need) / rate * deck.TREF + RAMP_TAIL * deck.TREF
    emit("ramp_span_codes", span_codes)
    emit("ramp_rate_codes", rate)
    if span_codes < need:
        log(f"ramp: the whole span moves {span_codes:.0f} codes, fewer than two carries need ({need:.0f})")
    inc = cold.write_ramp(cold.fit_for(fit, 20), sub / "phase_fit.sp", 20, t0, t1, a0, a1)
    text, _ = cold.cold_deck(header, inc, 20, tstop, swaps=swaps, writes=writes,
                             shifts=[(k0, d0_ps - m_ps)], done_cycles=None)
    log(f"ramp: {temp:g} to {other:g} C, {a0 * 100:+.2f} % at f = 0 and {a1 * 100:+.2f} % at f = 255 "
        f"over {(t1 - t0) * 1e6:.2f} us; run to {tstop * 1e6:.2f} us")
    v, seconds = cold.run(sub, text, swaps=swaps)
    if v["time"][-1] < tstop * (1 - 1e-9):
        raise BenchError(f"the ramp run stopped at {v['time'][-1]:.4e} s")
    res = cold.ramp_figures(v, vdd, t0, t1, m_ps)
    rows = cold.edges_table(v, vdd, *cold.read(v, vdd, 0.0)["edges"])
    np.savetxt(sub / "lock_edges.txt", rows, fmt=["%.4f", "%.3f", "%d", "%d", "%d", "%d"],
               header="ref rise (ns), fb - ref (ps), c, f, lock, gear 2")
    log(f"ramp: {res['ramp_carries']} band changes ({seconds:.0f} s)")
    return res


def ring_w_ps(a, header, netlist, folder, vdd, points):
    """The ring's rms phase a reference period: model/ring_noise.py's short measure at the 5 GHz
    code (BSIM-CMG's default noise parameters: the kit's cards carry none), or the value given."""
    if a.w_ps is not None:
        return a.w_ps, "given"
    import ring_noise
    code = (points["c5"], int(round(points["f5"])))
    try:
        res = ring_noise.measure(header, netlist, folder / "ring_noise", vdd, code=code, split=1,
                                 **ring_noise.SHORT)
    except ring_noise.NoiseError as err:
        raise BenchError(f"the ring's noise run failed: {err}") from None
    return float(res.w_ps), "measured by model/ring_noise.py, short mode"


def main():
    ap = argparse.ArgumentParser(description="BEGLO's model bench")
    ap.add_argument("--dir", default="build/model", help="run folder when not run by signoff")
    ap.add_argument("--points", help="a measured point set (JSON) in place of the DCO runs (runs by hand)")
    ap.add_argument("--ratios", default="10-20", help="divide ratios of the cold starts, e.g. 20 or 10-20")
    ap.add_argument("--w-ps", type=float, help="the ring's rms phase a reference period (ps) in place of its measure")
    ap.add_argument("--ramp", action="store_true", help="run the temperature ramp too (make ramp; not in the sign-off bench)")
    ap.add_argument("--ramp-rate", type=float, default=RAMP_RATE, help="codes a reference cycle the temperature ramp moves")
    a = ap.parse_args()
    t0 = time.time()

    # corner, run folder, models
    c, folder, header, netlist = deck.setup(a.dir)
    phase_model.compile_models()
    vdd = c["vdd"]
    log(f"corner {c['corner']}, run folder {folder}")

    # measure the blocks
    if a.points:
        points = json.loads(Path(a.points).read_text())
    else:
        points = blocks.dco_points(header, netlist, folder, vdd, c["corner"])
    (folder / "points.json").write_text(json.dumps(points, indent=1))

    # start the ring's noise (transistors, its own folder) beside the detector and the cold starts:
    # a second worker
    pool = ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork"))
    noise = pool.submit(ring_w_ps, a, header, netlist, folder, vdd, points)
    det = blocks.detector(folder / "detector", header, netlist, vdd)
    swaps = blocks.swaps(det)
    d0_ps = (points["tstart"] + points["div_latency"]) * 1e12
    for k in ("m_ps", "t_rst_ps", "dec_tcq_ps"):
        emit(k, det[k])
    emit("d0_ps", d0_ps)
    emit("kick_ps", points["kick"] * 1e12)

    # fit the table and check it at its points and free running
    fit = phase_model.fit(points)
    emit("lsb_ps", fit.lsb_fine * 1e12)
    fit_err = table_check(fit, points)
    emit("fit_err_lsb", fit_err)
    rows, _, lsb = phase_model.freerun_check(fit, folder / "freerun")
    run_err = max(abs(r[4]) for r in rows) / lsb
    emit("freerun_err_lsb", run_err)
    if max(fit_err, run_err) >= 0.1:
        raise BenchError(f"the model is off its own table by {max(fit_err, run_err):.3f} LSB (limit 0.1)")

    # cold starts at every ratio
    lo, _, hi = a.ratios.partition("-")
    ratios = range(int(lo), int(hi or lo) + 1)
    res, failed = cold_starts(folder, header, fit, swaps, vdd, ratios)
    if not failed:
        emit("lock_us", max(r["lock_us"] for r in res.values()))
    log("cold starts done; waiting for the ring's noise")
    w_ps, how = noise.result()
    pool.shutdown()
    if 20 not in res:
        raise BenchError("; ".join(failed + ["no locked cold start at N = 20: no bandwidth and no ramp"]))

    # effective bandwidth at N = 20 with the ring's noise on
    emit("w_ps", w_ps)
    log(f"ring noise w = {w_ps:g} ps a reference period ({how})")
    bw, freqs, mag, rms = bandwidth(folder, header, fit, swaps, vdd, d0_ps, det["m_ps"], res[20], w_ps)
    for f_t, h in zip(freqs, mag):
        emit(f"bw_h_{f_t / 1e6:.0f}mhz", float(h))
    emit("bw_pe_rms_ps", rms)
    if bw is None:
        failed.append("the transfer does not fall 3 dB over the tones: no bandwidth")
    else:
        emit("bw_mhz", bw / 1e6)

    # temperature ramp with two carries (D7), by hand only: about 10 minutes a corner
    if not a.ramp:
        log("temperature ramp not run (make ramp runs it)")
    for k, val in temperature_ramp(folder, header, netlist, vdd, c["temp"], fit, swaps, points, d0_ps,
                                   det["m_ps"], res[20], a.ramp_rate).items() if a.ramp else ():
        emit(k, val)
    log(f"done ({time.time() - t0:.0f} s)")
    # report the misses: their rows get no figure, so they fail, while the other figures stand
    emit("misses", len(failed))
    for why in failed:
        log(f"miss: {why} (no figure for its row)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, ValueError, OSError, phase_model.PointSetError) as err:
        print(f"model bench: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
