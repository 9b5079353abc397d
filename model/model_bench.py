"""BEGLO model bench."""
from __future__ import annotations

import argparse
import json
import multiprocessing
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import budget  # noqa: E402
import cold  # noqa: E402
import deck  # noqa: E402
import phase_model  # noqa: E402
from blocks import log  # noqa: E402
from deck import FREF  # noqa: E402

COLD_TSTOP = 4.4e-6       # a cold start's end without a lock flag: the row's 4 us from the write, and margin
BIAS_RATIOS = (10, 20)
BW_SEEDS = (1, 2)
# The temperature ramp (design review D7) runs on tb/tb_ramp.cpp, beglo_ctrl in Verilator against
# the fitted table moving towards its measured other end: a few seconds where ngspice needed about
# 20 minutes a corner for a ramp that gear 2 follows.
RAMP_SIDE = 3             # bands either side of the N = 20 lock measured at the other end
RAMP_RATE_LOG2 = 9        # 2^-9 code a reference cycle: a quarter of gear 2's slew (2^-7)
RAMP_SEED = 1             # the harness's ring noise
RAMP_FIGURES = ("ramp_rate_codes", "ramp_rate_share", "ramp_span_codes", "ramp_full_codes", "ramp_end_share",
                "ramp_carries", "ramp_excursion_ps", "ramp_longest_run", "ramp_lock", "ramp_lol")
HARNESS = ROOT / "build" / "ramp" / "Vtb_ramp"


class BenchError(Exception):
    pass


class RampMiss(BenchError):
    """The ramp harness ran and could not make its figures (no lock, or the loop left the table)."""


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


def build_harness():
    """make ramp-harness: build/ramp/Vtb_ramp."""
    try:
        subprocess.run(["make", "-s", "ramp-harness"], cwd=ROOT, check=True, stdout=sys.stderr)
    except subprocess.CalledProcessError as err:
        raise BenchError(f"the ramp harness did not build (exit {err.returncode})") from None
    return HARNESS


def bare_ends(points):
    """Each band's periods at f = 0 and 255 as the band table read them bare: {c: (T0, T255)}."""
    return {int(k): v for k, v in points.get("bands_raw", points["bands"]).items()}


def other_end(header, netlist, folder, vdd, temp, bands, points):
    """Design review D7, after the cold starts while the ring's noise runs: both ends of the given bands
    at the farther end of -40..125 C (this corner's process and supply), bare as the band table
    reads them; then the ramp harness built. Returns (that temperature, {c: (T at f = 0, at 255)})."""
    other = 125.0 if abs(125.0 - temp) >= abs(temp + 40.0) else -40.0
    sub = folder / "ramp"
    sub.mkdir(parents=True, exist_ok=True)
    raw = bare_ends(points)

    # measure the bands at the other end, windows from the corner's periods
    ends = blocks.bands_at(blocks.header_at(header, sub, other), netlist, sub, vdd, bands,
                           lambda c, f, k: 1.3 * raw[c][0 if f == 0 else 1], "ramp_bands")

    # build the harness
    build_harness()
    return other, ends


def write_ramp_table(path, here, there, ratio, kick_ps, d0_ps, m_ps, w_ps, seed=RAMP_SEED, note=""):
    """The harness's table file (tb/tb_ramp.cpp): here {c: 256 periods in ps} for every band, there
    the same for the bands at the other end, the kick, the restart latency d0, the detector's
    threshold m and the ring's noise w (ps), the noise's seed."""
    lines = [f"# BEGLO temperature ramp table{': ' + note if note else ''}", f"ratio {ratio}",
             f"kick_ps {kick_ps:.6f}", f"d0_ps {d0_ps:.4f}", f"m_ps {m_ps:.4f}", f"w_ps {w_ps:.6f}",
             f"seed {seed}"]
    for key, table in (("here", here), ("there", there)):
        lines += [f"{key} {c} " + " ".join(f"{p:.6f}" for p in table[c]) for c in sorted(table)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def ramp_table(path, fit, points, ends, d0_ps, m_ps, w_ps, note=""):
    """The table of the fit at this corner (every band, f = 0..255) and at the other end for the
    measured bands: the fit's periods times each band's own move measured bare at f = 0 and 255,
    linear in f between (the kick is the corner's at both ends). Returns the file and the moves."""
    raw = bare_ends(points)
    here = {c: [fit.period(c, f) * 1e12 for f in range(phase_model.FINE_MAX + 1)] for c in range(phase_model.BANDS)}
    there, moves = {}, {}
    for c, (p0, p255) in sorted(ends.items()):
        a0, a1 = p0 / raw[c][0] - 1, p255 / raw[c][1] - 1
        moves[c] = (a0, a1)
        there[c] = [here[c][f] * (1 + a0 + (a1 - a0) * f / 255) for f in range(phase_model.FINE_MAX + 1)]
    return write_ramp_table(path, here, there, 20, points["kick"] * 1e12, d0_ps, m_ps, w_ps, note=note), moves


def run_harness(table, rate_log2=RAMP_RATE_LOG2, harness=HARNESS):
    """The ramp on the harness, its progress passed on to standard error as it runs; returns its
    figures. A run that can't make its figures (exit 1) raises RampMiss with its reason; a wrong
    table (exit 2), a crash or a figure left out raises BenchError."""
    proc = subprocess.Popen([str(harness), str(table), str(rate_log2)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)
    why = ""
    for line in proc.stderr:
        print(line, end="", file=sys.stderr, flush=True)
        if "FAILED:" in line:
            why = line.split("FAILED:", 1)[1].strip()
    out = proc.stdout.read()
    rc = proc.wait()
    if rc == 1:
        raise RampMiss(f"the ramp harness made no figures: {why}")
    if rc != 0:
        raise BenchError(f"the ramp harness failed (exit {rc}) on {table}{': ' + why if why else ''}")
    got = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    missing = [k for k in RAMP_FIGURES if k not in got]
    if missing:
        raise BenchError(f"the ramp harness printed no {', '.join(missing)}")
    return {k: (int(v) if re.fullmatch(r"-?\d+", v) else float(v)) for k, v in got.items()}


def temperature_ramp(folder, fit, points, temp, other, ends, d0_ps, m_ps, w_ps):
    """Design review D7 on the harness: a cold start at N = 20 on this corner's table, lock, then
    the table moves linearly towards the other end at 2^-RAMP_RATE_LOG2 code a cycle until two
    carries' guards are passed (or the other end is reached), then holds. Returns its figures."""
    # write the table
    sub = folder / "ramp"
    sub.mkdir(parents=True, exist_ok=True)
    table, moves = ramp_table(sub / "ramp_table.txt", fit, points, ends, d0_ps, m_ps, w_ps,
                              note=f"{temp:g} C here, {other:g} C there ({folder})")
    log(f"ramp: {temp:g} to {other:g} C; moves of the period at f = 0 and 255: " +
        ", ".join(f"band {c} {a0 * 100:+.2f} %, {a1 * 100:+.2f} %" for c, (a0, a1) in moves.items()))

    # run the harness
    t0 = time.time()
    res = run_harness(table)
    log(f"ramp: {res['ramp_carries']} band changes, largest |e - m| {res['ramp_excursion_ps']:.1f} ps "
        f"({time.time() - t0:.1f} s)")
    res["ramp_temp_c"] = other
    res["ramp_end_temp_c"] = temp + res["ramp_end_share"] * (other - temp)
    return res


def ring_w_ps(a, header, netlist, folder, vdd, code):
    """The ring's rms phase a reference period: model/ring_noise.py's short measure at the 5 GHz
    code (c, f) (BSIM-CMG's default noise parameters: the kit's cards carry none), or the value given."""
    if a.w_ps is not None:
        return a.w_ps, "given"
    import ring_noise
    try:
        res = ring_noise.measure(header, netlist, folder / "ring_noise", vdd, code=code, split=1,
                                 **ring_noise.SHORT)
    except ring_noise.NoiseError as err:
        raise BenchError(f"the ring's noise run failed: {err}") from None
    return float(res.w_ps), "measured by model/ring_noise.py, short mode"


def unmeasured(res, measured, side=RAMP_SIDE):
    """Bands that a cold start visited, or that the ramp reads around the N = 20 lock, and that the
    band table did not measure (the fit holds them as lines through their neighbours)."""
    need = set()
    for r in res.values():
        need |= {int(c) for c in r["rows"][:, 2]}
    if 20 in res:
        c_l = int(res[20]["rows"][-1, 2])
        need |= set(range(max(c_l - side, 0), min(c_l + side, 63) + 1))
    return sorted(need - {int(c) for c in measured})


def noisy_loop(lsb_ps, kick_ps, w_ps):
    """Design review U2: the discrete loop with the logic's rules (model/budget.py) at this corner's
    LSB, kick and ring noise, resumed in lock at N = 20, its fixed seeds: the peak-to-peak phase
    error over 64-cycle windows (95th percentile, median), its mean and rms, and loss of lock,
    read only once each run's lock flag is set. An estimate of a discrete-time model, white ring
    noise of rms w a period. Returns {figure name: value}."""
    t0 = time.time()
    res = budget.noisy_loop(lsb_ps, kick_ps, w_ps)
    log(f"noisy loop: LSB {lsb_ps:.4f} ps, kick {kick_ps:.4f} ps, w = {w_ps:.3f} ps, seeds {budget.SEEDS} x "
        f"{budget.NOISY_CYCLES} cycles, {res['windows']} windows of {budget.PP_WINDOW} in lock "
        f"({time.time() - t0:.1f} s)")
    return {"loop_pp95_ps": res["pp95_ps"], "loop_pp50_ps": res["pp50_ps"], "loop_pe_mean_ps": res["pe_mean_ps"],
            "loop_pe_rms_ps": res["pe_rms_ps"], "loop_lol": res["lol"]}


def main():
    ap = argparse.ArgumentParser(description="BEGLO's model bench")
    ap.add_argument("--dir", default="build/model", help="run folder when not run by signoff")
    ap.add_argument("--points", help="a measured point set (JSON) in place of the DCO runs (runs by hand)")
    ap.add_argument("--ratios", default="10-20", help="divide ratios of the cold starts, e.g. 20 or 10-20")
    ap.add_argument("--w-ps", type=float, help="the ring's rms phase a reference period (ps) in place of its measure")
    a = ap.parse_args()
    t0 = time.time()

    # corner, run folder, models
    c, folder, header, netlist = deck.setup(a.dir)
    phase_model.compile_models()
    vdd = c["vdd"]
    log(f"corner {c['corner']}, run folder {folder}")

    lo, _, hi = a.ratios.partition("-")
    ratios = range(int(lo), int(hi or lo) + 1)

    # measure the DCO's 5 GHz band, then start the ring's noise (transistors, its own folder) at
    # its code in a second worker, beside the rest of the band table, the detector and the cold starts
    pool = ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork"))
    if a.points:
        points = json.loads(Path(a.points).read_text())
        noise = pool.submit(ring_w_ps, a, header, netlist, folder, vdd, (points["c5"], int(round(points["f5"]))))
    else:
        first = blocks.dco_fine(header, netlist, folder, vdd, ratios, RAMP_SIDE)
        noise = pool.submit(ring_w_ps, a, header, netlist, folder, vdd, first["code"])
        points = blocks.dco_points(header, netlist, folder, vdd, c["corner"], first)
    (folder / "points.json").write_text(json.dumps(points, indent=1))

    # measure the detector
    det = blocks.detector(folder / "detector", header, netlist, vdd)
    # take the reference buffer's delay from the DCO's fine run at this corner (ref through refbuf);
    # the detector's deck drives the PFD without the buffer
    if "ref_delay" not in points:
        raise BenchError("the point set holds no reference buffer delay (ref_delay): measure the DCO again")
    det["ref_delay_ps"] = points["ref_delay"] * 1e12
    emit("ref_delay_ps", det["ref_delay_ps"])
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
        pool.shutdown(cancel_futures=True)
        raise BenchError(f"the model is off its own table by {max(fit_err, run_err):.3f} LSB (limit 0.1)")

    # cold starts at every ratio, on measured bands only
    res, failed = cold_starts(folder, header, fit, swaps, vdd, ratios)
    missing = unmeasured(res, bare_ends(points))
    if missing:
        pool.shutdown(cancel_futures=True)
        raise BenchError(f"the cold starts or the ramp need bands {missing}, which the band table did not measure")
    if not failed:
        emit("lock_us", max(r["lock_us"] for r in res.values()))
    if 20 not in res:
        pool.shutdown(cancel_futures=True)
        raise BenchError("; ".join(failed + ["no locked cold start at N = 20: no bandwidth and no ramp"]))

    # measure the other end's bands around the N = 20 lock while the ring's noise runs
    c_l = int(res[20]["rows"][-1, 2])
    other, ends = other_end(header, netlist, folder, vdd, c["temp"],
                            list(range(max(c_l - RAMP_SIDE, 0), min(c_l + RAMP_SIDE, 63) + 1)), points)
    log("cold starts and the other end done; waiting for the ring's noise")
    w_ps, how = noise.result()
    pool.shutdown()

    # report the ring's noise
    emit("w_ps", w_ps)
    log(f"ring noise w = {w_ps:g} ps a reference period ({how})")

    # run the noisy discrete loop in lock (U2)
    try:
        for k, val in noisy_loop(fit.lsb_fine * 1e12, points["kick"] * 1e12, w_ps).items():
            emit(k, val)
    except RuntimeError as err:
        failed.append(f"the noisy loop: {err}")

    # effective bandwidth at N = 20 with the ring's noise on
    bw, freqs, mag, rms = bandwidth(folder, header, fit, swaps, vdd, d0_ps, det["m_ps"], res[20], w_ps)
    for f_t, h in zip(freqs, mag):
        emit(f"bw_h_{f_t / 1e6:.0f}mhz", float(h))
    emit("bw_pe_rms_ps", rms)
    if bw is None:
        failed.append("the transfer does not fall 3 dB over the tones: no bandwidth")
    else:
        emit("bw_mhz", bw / 1e6)

    # temperature ramp with two carries (D7) on the harness, with the other end measured above
    try:
        for k, val in temperature_ramp(folder, fit, points, c["temp"], other, ends, d0_ps, det["m_ps"], w_ps).items():
            emit(k, val)
    except RampMiss as err:
        failed.append(str(err))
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
