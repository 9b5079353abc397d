"""BEGLO loop benches."""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import figures  # noqa: E402
import numerics  # noqa: E402
import phase_model  # noqa: E402
import reference  # noqa: E402
import search  # noqa: E402
from deck import TREF, Timing  # noqa: E402

# The kick's step in fine LSBs that the design gives (cells/dco_bank.sp): 0.65 of a unit cell's
# switched charge. It is the estimate the ten transistor cycles are held against; the model takes
# the step those cycles measure.
KICK_LSB = 0.65

TEN = 10          # transistor cycles resumed in gear 2
TEN_E0_PS = 8.0   # their first comparison at m + 8 ps
TEN_STEP_PS = 16  # the reference 16 ps later after the fifth: e steps to about m - 8 ps
SETTLE_E0_PS = 20.0
WHOLE_E0_PS = 3.0
WHOLE_CYCLES = 100   # tloop: reference cycles in gear 2 at least (row lock_tt's span)
WHOLE_CAP = 116      # tloop's end, in comparisons, where lock comes late: CI's time
WHOLE_FAST_LEAD = True   # tloop writes its registers at the LEAD period (its deck and its halves' read)

SEARCH_SIDE = {"tloop": 2, "loop": 2}   # the DCO search's decks side by side (it runs two at most)
# the transistor decks' largest step and options, for each bench's search and decks
STEP_OPTIONS = {"tloop": (numerics.WHOLE_STEP, numerics.WHOLE_OPTIONS),
                "loop": (numerics.FINE_STEP, numerics.OPTIONS)}
# The reference period before the restart in the decks at the 1 ps step (ten cycles, tloop): the
# writes and the logic's cold start then take 7 ns, not 28 (deck.lead_shifts)
LEAD = 1e-9

PHASE_SWAPS = {"dco": "dco_pd", "div": "div_pd", "outbuf": "outbuf_beh"}
MODEL_SWAPS = {**PHASE_SWAPS, "pfd": "pfd_beh", "gfilt": "gfilt_beh", "uo_latch": "uo_latch_beh"}


def swap_files(swaps, fit_file):
    """Include files for the swapped blocks."""
    files = [fit_file] if {"dco", "div"} & set(swaps) else []
    files += [ROOT / deck.BEHAVIOURAL[b][0] for b in swaps if b in deck.BEHAVIOURAL]
    return files


def model_swaps(delay):
    """The model's blocks, the reference buffer as a delay equal to the transistor buffer's (s)."""
    return {**MODEL_SWAPS, "refbuf": f"refbuf_beh tdly={delay * 1e12:.3f}"}


def deck_text(header, netlist, swaps, fit_file, writes, tstop, **kw):
    """One loop deck's text: the swapped blocks' files and the model's loading lines where needed; the
    breakpoint windows after a behavioural buffer's own delay."""
    pre = phase_model.load_lines() if {"dco", "div"} & set(swaps) else []
    tdly = re.search(r"\btdly=([0-9.]+)", swaps.get("refbuf", ""))
    if tdly:
        kw["ref_delay"] = reference.DRIVER_DELAY + float(tdly.group(1)) * 1e-12
    return deck.deck(header, netlist, swaps, swap_files(swaps, fit_file), writes, tstop, pre=pre, **kw)


def run_deck(folder, swaps, text, minutes):
    """Run one loop deck in its own folder and read it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck.prepare(folder, swaps)
    return deck.run_ngspice(folder, "loop", text, minutes)


def save_edges(folder, v, vdd, r, e):
    """Write the run's edges for the plots: time, phase error, codes, lock, gear."""
    cc, ff = figures.code_at(v, vdd, r)
    lk = (np.interp(r, v["time"], v["v(lock)"]) > vdd / 2).astype(int)
    g2 = (np.interp(r, v["time"], v["v(gear)"]) > vdd / 2).astype(int)
    np.savetxt(folder / "loop_edges.txt", np.c_[r * 1e9, e * 1e12, cc, ff, lk, g2],
               fmt=["%.4f", "%.3f", "%d", "%d", "%d", "%d"],
               header="ref edge (ns), phase error fb - ref (ps), c, f, lock, gear 2 at that edge")


def lead(writes, fast):
    """The fast lead-in's shifts where the deck takes one, else none."""
    return deck.lead_shifts(Timing(len(writes)), LEAD) if fast else []


def locked_deck(header, netlist, swaps, fit_file, writes, d0, e0_ps, rules, min_cycles=0, cap_cycles=360,
                maxstep=numerics.MAXSTEP, fast_lead=False, options=numerics.OPTIONS):
    """A deck read in lock: d0 taken out by a one-time reference shift after the restart, so that the
    first comparison sees m + e0_ps, and the lock-timed step. The run ends once the step has been
    followed for rules.after cycles and min_cycles comparisons have been made, or after cap_cycles
    comparisons. fast_lead: the writes at the LEAD period. options: the deck's .options line. Returns
    the text and the first comparison's time."""
    t = Timing(len(writes))
    ahead = lead(writes, fast_lead)
    shift = d0 * 1e12 - (deck.M_PS + e0_ps)
    stop_after = deck.rise_time(t.first_cmp + min_cycles + 1, ahead) if min_cycles else None
    text = deck_text(header, netlist, swaps, fit_file, writes, deck.rise_time(t.first_cmp + cap_cycles, ahead),
                     shifts=[*ahead, (t.first_cmp, shift)],
                     lock_step=(rules.window, rules.step_ps, rules.steps, rules.after),
                     done_cycles=rules.window + rules.steps * rules.after, stop_after=stop_after, maxstep=maxstep,
                     options=options)
    return text, deck.rise_time(t.first_cmp, ahead) + shift * 1e-12


def locked_run(folder, header, netlist, swaps, fit_file, writes, d0, e0_ps, rules, minutes, **kw):
    """Run a deck read in lock; figures by figures.lock_figures."""
    text, t_first = locked_deck(header, netlist, swaps, fit_file, writes, d0, e0_ps, rules, **kw)
    v = run_deck(folder, swaps, text, minutes)
    vdd = float(deck.corner_env()["vdd"])
    res, (r, e), why = figures.lock_figures(v, vdd, t_first, rules)
    save_edges(folder, v, vdd, r, e)
    return res, why, v


def ten_cycle_deck(header, netlist, points):
    """Ten reference cycles of the whole transistor deck, resumed in gear 2 on the search's band and
    fine code with the fraction at one half (f toggles between two adjacent codes, which gives the
    period fit its spread); the first comparison at m + 8 ps, the reference 16 ps later after the
    fifth. No step is longer than numerics.FINE_STEP: the run reads the kick's 0.01 % of period,
    which the loop deck's 4 ps steps blur by 0.04 ps in 8 periods (the search reads this band at the
    same step). The writes come at the fast lead-in's period. Returns the text and the restart's
    time."""
    writes = deck.resume_writes(points["c5"], int(points["f5"]), frac=64)
    t = Timing(len(writes))
    ahead = lead(writes, True)
    shift = search.d0_of(points) * 1e12 - (deck.M_PS + TEN_E0_PS)
    shifts = [*ahead, (t.first_cmp, shift), (t.first_cmp + TEN // 2, TEN_STEP_PS)]
    tstop = deck.rise_time(t.first_cmp + TEN, ahead) + 0.3e-9
    text = deck_text(header, netlist, {}, None, writes, tstop, shifts=shifts, maxstep=numerics.FINE_STEP)
    return text, deck.rise_time(t.restart, ahead)


def ten_cycle_run(folder, header, netlist, points, minutes):
    """Run the ten cycles and read them (figures.ten_cycles)."""
    text, t_restart = ten_cycle_deck(header, netlist, points)
    v = run_deck(folder, {}, text, minutes)
    vdd = float(deck.corner_env()["vdd"])
    lsb_est = search.fine_lsb(points)
    res, rows, e = figures.ten_cycles(v, vdd, t_restart, TEN, deck.M_PS, lsb_est, KICK_LSB * lsb_est)
    np.savetxt(folder / "halves.txt", np.c_[rows[:, 0] * 1e9, rows[:, 1:3], rows[:, 3] * 1e12, rows[:, 4:]],
               fmt=["%.4f", "%d", "%d", "%.5f", "%d", "%d"],
               header="half start (ns), f, kick, mean period (ps), cycle, half (0 after the rise, 1 after the fall)")
    np.savetxt(folder / "decisions.txt", e, fmt="%.3f", header="phase error at comparisons 1..10 (ps)")
    return res


def fitted(folder, points, kick_s):
    """The phase-domain DCO and divider fitted to the search, with the given kick step."""
    pts = dict(points, kick=kick_s)
    (folder / "points.json").write_text(json.dumps(pts, indent=1))
    path = folder / "phase_fit.sp"
    phase_model.fit(pts).write(path)
    return path


def emit(res, prefix=""):
    for k, val in res.items():
        print(f"{prefix}{k} = {val:.6g}" if isinstance(val, float) else f"{prefix}{k} = {val}", flush=True)


def settle_diff(a, b):
    """|a - b| / b in %, where both settled."""
    if "settle_ns" in a and "settle_ns" in b and b["settle_ns"] > 0:
        return abs(a["settle_ns"] - b["settle_ns"]) / b["settle_ns"] * 100
    return None


def bench_loop(folder, header, netlist, points, minutes):
    """Bench loop at a corner: ten transistor cycles, the settling run and the model's run."""
    res = {"c_5g": points["c5"], "f_5g": points["f5"], "d0_ps": search.d0_of(points) * 1e12}
    emit(res)

    # ten transistor cycles resumed in gear 2
    print("loop: ten transistor cycles", file=sys.stderr, flush=True)
    ten = ten_cycle_run(folder / "ten", header, netlist, points, minutes)
    emit(ten)
    kick = ten["run_kick_ps"] * 1e-12
    if kick <= 0:
        raise SystemExit(f"the ten cycles measured a kick step of {kick * 1e12:.4f} ps: no model can take it")
    fit_file = fitted(folder, points, kick)

    # settling run: detector as transistors, DCO and divider phase-domain, warm start in gear 1
    print("loop: settling run", file=sys.stderr, flush=True)
    writes = [(deck.REG_BAND, 0x80 | points["c5"]), (deck.REG_FINE, int(round(points["f5"]))),
              (deck.REG_CTRL, deck.CTRL_WARM)]
    d0 = search.d0_of(points)
    sres, swhy, sv = locked_run(folder / "settle", header, netlist, PHASE_SWAPS, fit_file, writes, d0, SETTLE_E0_PS,
                                figures.Rules, minutes)
    emit(sres)
    # the reference buffer's delay in the settling run (the transistor top's buffer), for the model
    delay = figures.ref_delay(sv, float(deck.corner_env()["vdd"]))
    emit({"ref_delay_ps": delay * 1e12})
    if swhy:
        print(f"settling run: no lock figures: {swhy}", file=sys.stderr)

    # model's run: every block behavioural, the same protocol
    print("loop: model's run", file=sys.stderr, flush=True)
    mres, mwhy, _ = locked_run(folder / "model", header, netlist, model_swaps(delay), fit_file, writes, d0,
                               SETTLE_E0_PS, figures.Rules, minutes, maxstep=numerics.MODEL_MAXSTEP)
    emit({k: mres[k] for k in ("locked_ns", "spe_ps", "pe_pp_ps", "settle_ns") if k in mres}, "model_")
    if mwhy:
        print(f"model's run: no lock figures: {mwhy}", file=sys.stderr)
    diff = settle_diff(sres, mres) if not (swhy or mwhy) else None
    if diff is not None:
        emit({"settle_diff_pct": diff})


def bench_tloop(folder, header, netlist, points, minutes):
    """Bench tloop: the whole transistor loop resumed in gear 2; the model on the same protocol where
    the run has a phase step."""
    res = {"c_5g": points["c5"], "f_5g": points["f5"], "d0_ps": search.d0_of(points) * 1e12}
    emit(res)
    # resume on the code whose mean with the kick (on half the time) is the search's 5 GHz code
    writes = deck.resume_writes(points["c5"], points["f5"] - 0.5 * KICK_LSB)
    d0 = search.d0_of(points)

    # the whole transistor loop
    print("tloop: the whole transistor loop", file=sys.stderr, flush=True)
    # two comparisons more than row lock_tt's span: its first rise then falls after gear 2 has begun
    step, options = STEP_OPTIONS["tloop"]
    wres, why, v = locked_run(folder, header, netlist, {}, None, writes, d0, WHOLE_E0_PS, figures.WholeRules,
                              minutes, min_cycles=WHOLE_CYCLES + 2, cap_cycles=WHOLE_CAP, maxstep=step,
                              fast_lead=WHOLE_FAST_LEAD, options=options)
    emit(wres)
    if why:
        print(f"tloop: no lock figures: {why}", file=sys.stderr)

    try:
        tloop_model(folder, header, netlist, points, minutes, writes, d0, v, wres, why)
    except (RuntimeError, ValueError) as err:
        raise SystemExit(f"tloop: the model's run failed: {err}") from None


def tloop_model(folder, header, netlist, points, minutes, writes, d0, v, wres, why):
    """The model on tloop's protocol, its kick step fitted from the whole loop's own halves."""
    vdd = float(deck.corner_env()["vdd"])
    t = Timing(len(writes))
    ref = figures.waves.crossings(v["time"], v[figures.REF], vdd / 2)
    rows = figures.halves(v, vdd, ref[ref > deck.rise_time(t.restart, lead(writes, WHOLE_FAST_LEAD)) + TREF / 2])
    _, lsb, kstep, sd = figures.period_fit(rows)
    delay = figures.ref_delay(v, vdd)
    emit({"run_lsb_ps": lsb * 1e12, "run_kick_ps": kstep * 1e12, "fit_resid_ps": sd * 1e12, "ref_delay_ps": delay * 1e12})
    if not figures.WholeRules.steps:
        print("tloop: no phase step in the run, so no model's run (no settling to compare)", file=sys.stderr)
        return
    if kstep <= 0:
        raise SystemExit(f"the whole loop's halves give a kick step of {kstep * 1e12:.4f} ps: no model can take it")
    fit_file = fitted(folder, points, kstep)

    # the model on the same protocol
    print("tloop: model's run", file=sys.stderr, flush=True)
    mres, mwhy, _ = locked_run(folder / "model", header, netlist, model_swaps(delay), fit_file, writes, d0,
                               WHOLE_E0_PS, figures.WholeRules, minutes, maxstep=numerics.MODEL_MAXSTEP)
    emit({k: mres[k] for k in ("locked_ns", "spe_ps", "pe_pp_ps", "settle_ns") if k in mres}, "model_")
    diff = settle_diff(wres, mres) if not (why or mwhy) else None
    if diff is not None:
        emit({"settle_diff_pct": diff})


def main():
    ap = argparse.ArgumentParser(description="BEGLO's loop benches")
    ap.add_argument("--bench", choices=["loop", "tloop"], required=True)
    ap.add_argument("--dir", default="build/loop", help="run folder when not run by signoff")
    ap.add_argument("--points", help="a measured point set (JSON) in place of the DCO search (runs by hand)")
    ap.add_argument("--minutes", type=float, default=70, help="time-out of each ngspice run")
    a = ap.parse_args()

    c, folder, header, netlist = deck.setup(a.dir)
    phase_model.compile_models()
    print(f"{a.bench}: corner {c['corner']}, run folder {folder}", file=sys.stderr, flush=True)
    if a.points:
        points = json.loads(Path(a.points).read_text())
    else:
        # search the band at the transistor loop deck's own step and options
        step, options = STEP_OPTIONS[a.bench]
        points = search.dco_search(header, netlist, folder, c["vdd"], fine_step=step,
                                   side=SEARCH_SIDE[a.bench], options=options)
    print(f"codes for 5 GHz: c = {points['c5']}, f = {points['f5']:.3f}", file=sys.stderr, flush=True)
    (bench_loop if a.bench == "loop" else bench_tloop)(folder, header, netlist, points, a.minutes)


if __name__ == "__main__":
    main()
