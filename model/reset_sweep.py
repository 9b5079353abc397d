"""Detector reset sweep with the model's fb."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import numerics  # noqa: E402
import phase_model  # noqa: E402
import waves  # noqa: E402
from deck import TREF, Timing  # noqa: E402

# Corners for runs by hand: process, vdd, temperature, cspread
CORNERS = {"tt": ("tt", 0.70, 25, 1.0), "ss_hot": ("ss", 0.665, 125, 1.15), "ss_cold": ("ss", 0.665, -40, 1.15),
           "ff_cold": ("ff", 0.735, -40, 0.85), "ff_hot": ("ff", 0.735, 125, 0.85)}
POINTS = ROOT / "tests" / "cases" / "dco_points_tt.json"

RESETS = 120          # comparisons a run, one PFD reset each
E_FIRST_PS = -30.0    # fb - ref at the first comparison
WALK_PS = 1.1         # e's step a comparison: -30 .. +100.9 ps over 120
RESTART = 0           # the ref rise that raises enr (en is high from the start)
READ_AFTER = 1e-9     # dec read this long after each ref fall
M_BAND_PS = 1.0       # decisions this near m are not judged
TAIL = 0.2e-9         # run on past the last read
PROGRESS = 60         # seconds between progress lines while ngspice runs
WIRE = "{1f*cspread}"  # cells/beglo.sp's wires between blocks

T_START = time.monotonic()


def log(msg):
    print(f"[{time.monotonic() - T_START:7.1f} s] reset_sweep: {msg}", file=sys.stderr, flush=True)


def set_corner(name):
    """The corner's SIGNOFF_* values in the environment, as signoff would give them."""
    process, vdd, temp, cspread = CORNERS[name]
    os.environ.update(SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process, SIGNOFF_VDD=f"{vdd:g}",
                      SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_CSPREAD=f"{cspread:g}")


def choose_code(fit_, walk):
    """The fine band's fine code whose period walks fb nearest walk later a comparison, and that
    walk (N T - TREF), in s."""
    c = fit_.fine_band
    walks = [(fit_.ratio * fit_.period(c, f) - TREF, f) for f in range(phase_model.FINE_MAX + 1)]
    w, f = min(walks, key=lambda x: abs(x[0] - walk))
    return f, w


class Plan:
    """The run's time line: the restart on rise RESTART, comparisons on the rises after it. The
    reference's rises from the first comparison on come late by a one-time shift, so that the first
    sees e_first, and by a trim each rise after it, so that e steps by walk (the DCO alone walks
    w_dco)."""

    def __init__(self, fit_, w_dco, resets, e_first, walk):
        self.resets = resets
        self.first = RESTART + 1
        self.d0 = fit_.tstart + fit_.latency + w_dco
        self.trim = w_dco - walk
        shifts = [(self.first, (self.d0 - e_first) * 1e12)]
        shifts += [(self.first + j, self.trim * 1e12) for j in range(1, resets)]
        self.last = self.first + resets - 1
        # round the end as the deck writes it
        tstop = Timing.at(self.last) + sum(ps for _, ps in shifts) * 1e-12 + TREF / 2 + READ_AFTER + TAIL
        self.tstop = float(f"{tstop:.6e}")
        self.rises = deck.ref_rises(self.tstop, shifts)
        if len(self.rises) != self.last + 1:
            raise RuntimeError(f"the plan has {len(self.rises)} ref rises, expected {self.last + 1}")

    def edges(self):
        """Every ref edge planned: (time, 'rise' or 'fall', rise index)."""
        out = []
        for k, t0 in enumerate(self.rises):
            out += [(t0, "rise", k), (t0 + TREF / 2, "fall", k)]
        return out


def deck_text(header, netlist, fit_file, fit_, f_code, plan, options, maxstep, title):
    """The sweep's deck: dco_pd and div_pd with held codes, the transistor detector wired as in
    cells/beglo.sp, the loop deck's supply ramp, reference, numerics and breakpoints."""
    c_code = fit_.fine_band
    level = lambda v, k: "{vdd}" if (v >> k) & 1 else "0"
    codes = [f"Vc{k} c{k} 0 {level(c_code, k)}" for k in range(6)]
    codes += [f"Vf{k} f{k} 0 {level(f_code, k)}" for k in range(8)]
    codes += [f"Vn{k} n{k} 0 {level(fit_.ratio, k)}" for k in range(5)]
    lines = [f"* {title}", *phase_model.load_lines(),
             f".include {header}", f".include {netlist}", f".include {fit_file}",
             "* supply, en and kick_en ramp up with it from a zero start (uic), as in the loop deck",
             "Vdd vdd 0 pwl(0 0 100p {vdd})",
             "Vmpd vdd vdd_pd 0",
             "Ven en 0 pwl(0 0 100p {vdd})",
             "Vke kick_en 0 pwl(0 0 100p {vdd})",
             "* the reference through 10 ps edges",
             f"Vref ref 0 {deck.ref_pwl(plan.rises)}",
             f"* codes held: c = {c_code}, f = {f_code}, N = {fit_.ratio}; the DCO's kick held low, so fb walks a set step",
             *codes,
             "Vkick kick0 0 0",
             "* phase-domain DCO and divider",
             "Xdco vdd 0 en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick0 out enr dco_pd",
             "Xdiv vdd 0 out enr n4 n3 n2 n1 n0 fb div_pd",
             "* the transistor detector",
             "Xpfd vdd_pd 0 enr ref fb up dn pfd",
             "Xgf vdd_pd 0 up uo gfilt",
             "Xul vdd_pd 0 uo ref kick_en dec kick uo_latch",
             "* wires between blocks",
             f"Cwout out 0 {WIRE}", f"Cwref ref 0 {WIRE}", f"Cwfb fb 0 {WIRE}",
             f"Cwkick kick 0 {WIRE}", f"Cwenr enr 0 {WIRE}", f"Cwdec dec 0 {WIRE}",
             "* the loop deck's numerics and their breakpoints at the reference edges",
             *numerics.breakpoints(plan.rises, plan.tstop),
             f".options {options}",
             f".tran {maxstep / 4:.3e} {plan.tstop:.6e} 0 {maxstep:.3e} uic",
             ".save v(ref) v(fb) v(enr) v(up) v(dn) v(uo) v(dec)",
             ".control", "set filetype=binary", "run", "write sweep.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text, minutes):
    """Run the deck once. Returns (vectors or None, log text, seconds, return code)."""
    deck_path, log_path, raw = folder / "sweep.sp", folder / "sweep.log", folder / "sweep.raw"
    deck_path.write_text(text)
    if raw.exists():
        raw.unlink()
    t0 = time.monotonic()
    rc = "time-out"
    with open(log_path, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=fh, stderr=subprocess.STDOUT)
        # wait in slices of PROGRESS, with a line of progress after each
        for _ in range(int(minutes * 60 / PROGRESS) + 1):
            try:
                rc = proc.wait(timeout=PROGRESS)
                break
            except subprocess.TimeoutExpired:
                reached = re.findall(r"Reference value :\s*([0-9.eE+-]+)", log_path.read_text(errors="replace"))
                log(f"ngspice at {float(reached[-1]) * 1e9 if reached else 0:.1f} ns"
                    f" after {time.monotonic() - t0:.0f} s")
        if proc.poll() is None:
            proc.kill()
            proc.wait()
    seconds = time.monotonic() - t0
    out = log_path.read_text(errors="replace")
    v = None
    if raw.exists():
        try:
            v = waves.read_raw(raw)
        except (ValueError, OSError) as exc:
            log(f"raw file unreadable: {exc}")
    return v, out, seconds, rc


# the log's lines that fail a run (ngspice can abort and still exit 0)
BAD = re.compile(r"(?im)^.*(timestep too small|singular matrix|simulation\(s\) aborted|error|"
                 r"unknown subckt|unknown model|could not find|fatal|can't find|cannot open).*$")


def stall_point(text):
    """Where ngspice gave up: (time in s or None, node or None)."""
    t = re.search(r"(?i)timestep too small;\s*time\s*=\s*([0-9.eE+-]+)", text)
    n = re.search(r'(?i)trouble with node\s+"?([^"\s]+)"?', text)
    return (float(t.group(1)) if t else None), (n.group(1) if n else None)


def nearest_edge(plan, t):
    """The planned ref edge nearest t: a line of text."""
    tt, kind, k = min(plan.edges(), key=lambda x: abs(x[0] - t))
    where = f"comparison {k - plan.first + 1}" if k >= plan.first else "the restart" if k == RESTART else "before the restart"
    return f"{(t - tt) * 1e12:+.1f} ps from ref {kind} {k} at {tt * 1e9:.4f} ns ({where})"


def read_decisions(v, vdd, plan):
    """Each comparison the run reached: (e in s, dec 0/1). Also the restart's check: enr must rise
    just after rise RESTART."""
    t = v["time"]
    half = vdd / 2
    enr = waves.crossings(t, v["v(enr)"], half)
    if enr.size == 0 or not 0 < enr[0] - plan.rises[RESTART] < 100e-12:
        raise RuntimeError(f"enr did not rise within 100 ps after ref rise {RESTART} "
                           f"({plan.rises[RESTART] * 1e9:.4f} ns): enr rises at {enr * 1e9} ns")
    ref = waves.crossings(t, v["v(ref)"], half)
    fb = waves.crossings(t, v["v(fb)"], half)
    out = []
    for j in range(plan.resets):
        k = plan.first + j
        t_read = plan.rises[k] + TREF / 2 + READ_AFTER
        if t[-1] < t_read:
            break
        r = ref[np.abs(ref - plan.rises[k]) < 20e-12]
        if r.size != 1:
            raise RuntimeError(f"comparison {j + 1}: {r.size} ref rises near {plan.rises[k] * 1e9:.4f} ns")
        near = fb[np.abs(fb - r[0]) < TREF / 4]
        if near.size != 1:
            raise RuntimeError(f"comparison {j + 1}: {near.size} fb rises within a quarter period of ref")
        out.append((near[0] - r[0], int(np.interp(t_read, t, v["v(dec)"]) > half)))
    return np.array(out).reshape(-1, 2)


def threshold(e_ps, dec):
    """m from the run: the e at which dec flips from 0 to 1, midway between the two comparisons
    either side; where dec flips more than once, the flip that leaves the fewest wrong decisions.
    Returns (m or None, flips, wrong decisions)."""
    order = np.argsort(e_ps)
    es, ds = e_ps[order], dec[order]
    flips = int(np.sum(ds[1:] != ds[:-1]))
    best = None
    for i in np.flatnonzero((ds[:-1] == 0) & (ds[1:] == 1)):
        m = 0.5 * (es[i] + es[i + 1])
        judged = np.abs(es - m) > M_BAND_PS
        wrong = int(np.sum(judged & (ds != (es > m))))
        if best is None or wrong < best[1]:
            best = (m, wrong)
    if best is None:
        return None, flips, None
    return best[0], flips, best[1]


def main():
    ap = argparse.ArgumentParser(description="the detector's reset sweep with the model's fb")
    ap.add_argument("--corner", choices=sorted(CORNERS), help="run by hand at this corner (else signoff's or tt)")
    ap.add_argument("--points", default=str(POINTS), help="the DCO's measured point set (JSON) for the fit")
    ap.add_argument("--dir", default=None, help="run folder (default build/reset_sweep/CORNER)")
    ap.add_argument("--resets", type=int, default=RESETS, help="comparisons in the run")
    ap.add_argument("--walk", type=float, default=WALK_PS, help="e's step a comparison, ps")
    ap.add_argument("--e-first", type=float, default=E_FIRST_PS, help="e at the first comparison, ps")
    ap.add_argument("--minutes", type=float, default=60, help="time-out of the ngspice run")
    ap.add_argument("--options", help="a trial's .options in place of the loop deck's (not a proof)")
    ap.add_argument("--maxstep", type=float, help="a trial's largest step in ps in place of the loop deck's")
    a = ap.parse_args()

    # set up the corner, run folder, header and start-up file
    if a.corner:
        set_corner(a.corner)
    name = deck.corner_env()["corner"]
    c, folder, header, netlist = deck.setup(a.dir or ROOT / "build" / "reset_sweep" / name)
    vdd = float(c["vdd"])
    log(f"corner {name} ({c['process']}, {vdd:g} V, {c['temp']:g} C, cspread {c['cspread']:g}), run folder {folder}")
    options = a.options or numerics.OPTIONS
    maxstep = a.maxstep * 1e-12 if a.maxstep else numerics.MAXSTEP
    trial = options != numerics.OPTIONS or maxstep != numerics.MAXSTEP
    if trial:
        log(f"TRIAL settings, not the loop deck's: .options {options}, largest step {maxstep * 1e12:g} ps")

    # fit the model and choose the walk
    phase_model.compile_models()
    fit_ = phase_model.load(a.points)
    fit_file = fit_.write(folder / "phase_fit.sp")
    f_code, w_dco = choose_code(fit_, a.walk * 1e-12)
    plan = Plan(fit_, w_dco, a.resets, a.e_first * 1e-12, a.walk * 1e-12)
    log(f"fit of {a.points}: band {fit_.fine_band}, f = {f_code}: fb {w_dco * 1e12:+.3f} ps a cycle, "
        f"ref trimmed {plan.trim * 1e12:+.3f} ps a rise; e from {a.e_first:g} ps in {a.walk:g} ps steps, "
        f"{a.resets} comparisons, {plan.tstop * 1e9:.2f} ns")

    # run once, no retry
    title = f"BEGLO detector reset sweep with the model's fb, corner {name}" + (" (trial settings)" if trial else "")
    text = deck_text(header, netlist, fit_file, fit_, f_code, plan, options, maxstep, title)
    log("ngspice running")
    v, out, seconds, rc = run(folder, text, a.minutes)
    t_end = float(v["time"][-1]) if v is not None and v["time"].size else 0.0
    log(f"ngspice done: rc {rc}, {seconds:.0f} s, reached {t_end * 1e9:.3f} of {plan.tstop * 1e9:.3f} ns")

    # judge the run: a stall is an early end or a failed step
    bad = BAD.search(out)
    stalled = rc != 0 or bad is not None or v is None or t_end < plan.tstop * (1 - 1e-9)
    if stalled:
        t_stall, node = stall_point(out)
        t_stall = t_stall if t_stall is not None else t_end
        log(f"STALL at {t_stall * 1e9:.4f} ns, {nearest_edge(plan, t_stall)}"
            f"{', node ' + node if node else ''} (rc {rc}{': ' + bad.group(0).strip() if bad else ''}); "
            f"see {folder / 'sweep.log'}")

    # read the decisions and find m
    rows = read_decisions(v, vdd, plan) if v is not None else np.zeros((0, 2))
    e_ps, dec = rows[:, 0] * 1e12, rows[:, 1].astype(int)
    m, flips, wrong = threshold(e_ps, dec) if len(e_ps) > 1 else (None, 0, None)
    np.savetxt(folder / "decisions.txt", np.c_[np.arange(1, len(e_ps) + 1), e_ps, dec], fmt=["%d", "%.3f", "%d"],
               header="comparison, fb - ref (ps), dec read 1 ns after the ref fall")
    if m is not None:
        judged = np.abs(e_ps - m) > M_BAND_PS
        for j in np.flatnonzero(judged & (dec != (e_ps > m))):
            log(f"comparison {j + 1}: e = {e_ps[j]:.2f} ps, m = {m:.2f} ps, dec = {dec[j]}: wrong")
    s_per_ns = seconds / (t_end * 1e9) if t_end > 0 else float("nan")

    # print the figures
    figures = {"resets_run": len(e_ps), "resets_planned": a.resets, "stalls": int(stalled),
               "wrong_decisions": wrong if wrong is not None else -1, "dec_flips": flips,
               "m_ps": m if m is not None else float("nan"),
               "e_first_ps": e_ps[0] if len(e_ps) else float("nan"),
               "e_last_ps": e_ps[-1] if len(e_ps) else float("nan"),
               "walk_ps": float(np.mean(np.diff(e_ps))) if len(e_ps) > 1 else float("nan"),
               "f_code": f_code, "s_per_ns": s_per_ns}
    if stalled:
        figures["stall_ns"] = t_stall * 1e9
    for k, val in figures.items():
        print(f"{k} = {val:.4f}" if isinstance(val, float) else f"{k} = {val}", flush=True)

    # fail on a stall, a missing figure or a wrong decision
    why = []
    if stalled:
        why.append("the run stalled")
    if m is None:
        why.append("no flip of dec from 0 to 1: m not found")
    elif wrong:
        why.append(f"{wrong} wrong decision(s)")
    if len(e_ps) < a.resets:
        why.append(f"{len(e_ps)} of {a.resets} comparisons read")
    if why:
        log("FAILED: " + "; ".join(why))
        sys.exit(1)
    log(f"passed: {len(e_ps)} resets, m = {m:.2f} ps, {s_per_ns:.2f} s a simulated ns")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, subprocess.CalledProcessError) as exc:
        log(f"FAILED: {exc}")
        sys.exit(1)
