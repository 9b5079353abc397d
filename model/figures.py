"""BEGLO loop figures, read in lock."""
from __future__ import annotations

import numpy as np

import waves
from deck import N_RATIO, TREF

# The reference as the detector sees it: every phase error, d0 and reference count is read there
REF = "v(ref_buffered)"
BLOCKS = (("power_dco", "i(v.xtop.vmdco)"), ("power_div", "i(v.xtop.vmdiv)"), ("power_pd", "i(v.xtop.vmpd)"),
          ("power_buf", "i(v.xtop.vmbuf)"), ("power_ref", "i(v.xtop.vmref)"))

class Rules:
    """Reading rules of a run read in lock: the settling run and the model's."""
    window = 64        # reference cycles between the lock flag and the phase step
    pp_cycles = 64     # the least cycles in lock that row phase_pp reads its peak-to-peak over
    halves_ps = 2.0    # the window's two halves agree in mean within this
    settle_ps = 2.0    # settled: the 8-cycle running mean within this of the step's final level, and staying
    final_cycles = 16  # the step's final level: the mean of its last cycles (the phase rests 0.5..2 ps
                       # from the lock window's mean after a step, by the side it comes from)
    step_ps = 10.0     # the reference phase step
    steps = 3          # steps, each after the last has settled: the sigma-delta's toggles move one
                       # settling by a cycle or two, the mean of three much less
    after = 48         # reference cycles after each step: gear 2 slews about 0.25 ps a cycle
    ferr_cycles = 100  # ferr_ppm's span (row lock_tt), the run's last cycles, all in gear 2


class WholeRules(Rules):
    """The whole transistor loop (tloop): a 32-cycle window among 100 cycles in gear 2, no step."""
    window = 32
    pp_cycles = 32     # its own peak-to-peak (a project row) over the 32-cycle window
    steps = 0          # no phase step: its catch-up takes gear 1 for a few cycles, so row lock_tt's
                       # 100 cycles in gear 2 would have to follow it, past CI's time; bench loop's
                       # settling and model runs hold the step at every corner (row settle_agree)
    after = 48


def lock_figures(v, vdd, t_first_cmp, rules):
    """The loop's figures, read only in lock (review R2). Returns (figures, edges, why): why is None
    when the lock figures stand, else the reason there are none (then figures holds only locked_ns,
    d0_ps and what was seen)."""
    time = v["time"]
    half = vdd / 2
    ref = waves.crossings(time, v[REF], half)
    fb = waves.crossings(time, v["v(xtop.fb)"], half)
    r, e = waves.pair_edges(ref, fb, TREF / 2)
    res = {}
    # restart latency d0 (D4): the phase error at the first comparison after the warm restart
    k0 = np.argmin(np.abs(r - t_first_cmp)) if r.size else 0
    if r.size and abs(r[k0] - t_first_cmp) <= TREF / 4:
        res["d0_ps"] = float(e[k0] * 1e12)
    g2 = waves.crossings(time, v["v(gear)"], half)
    if g2.size:
        res["gear2_ns"] = float(g2[0] * 1e9)
    lk = waves.crossings(time, v["v(lock)"], half)
    t_lock = float(lk[0]) if lk.size else None
    res["locked_ns"] = t_lock * 1e9 if t_lock is not None else -1.0
    if t_lock is None:
        return res, (r, e), "no lock in the run"
    # the phase step: where the deck's lock clock reached the window (deck(), Bref)
    st = waves.crossings(time, v["v(tl)"], rules.window * TREF * 1e9)
    t_step = float(st[0]) if st.size else None
    win = (r > t_lock) & (r < (t_step if t_step is not None else time[-1]))
    n_win = int(win.sum())
    res["lock_cycles"] = n_win
    if t_step is None or n_win < rules.window:
        return res, (r, e), f"only {n_win} reference cycles in lock before the run ended (need {rules.window})"
    if (np.interp(r[win], time, v["v(lock)"]) < half).any():
        return res, (r, e), "the lock flag fell inside the window"
    ew = e[win] * 1e12
    h = n_win // 2
    halves = abs(ew[:h].mean() - ew[h:].mean())
    res["halves_ps"] = float(halves)
    if halves > rules.halves_ps:
        return res, (r, e), f"the lock window's halves differ by {halves:.2f} ps in mean (more than {rules.halves_ps})"
    res["spe_ps"] = float(ew.mean())
    # row phase_pp reads the peak-to-peak over at least rules.pp_cycles cycles in lock: a shorter
    # window's peak-to-peak is printed under another name, and the row has no value
    pp = float(ew.max() - ew.min())
    res["pe_pp_ps" if n_win >= rules.pp_cycles else "pe_pp_short_ps"] = pp
    # power over the window, whole reference periods
    res.update(block_power(v, vdd, r[win][0], r[win][-1]))
    # output frequency over the last rules.ferr_cycles reference cycles of the run, all in gear 2
    # with the lock window among them: output cycles between the span's first and last reference
    # rise against N times its reference cycles (the phase step is the reference's own, and a
    # loop in lock follows it)
    out = waves.crossings(time, v["v(xtop.out)"], half)
    span = ref[ref < time[-1] - TREF / 4][-(rules.ferr_cycles + 1):]
    in_g2 = np.interp(span, time, v["v(gear)"]) > half
    if span.size == rules.ferr_cycles + 1 and in_g2.all() and span[0] < t_lock:
        n_out = np.interp(span[-1], out, np.arange(out.size)) - np.interp(span[0], out, np.arange(out.size))
        res["ferr_cycles"] = int(span.size - 1)
        res["ferr_ppm"] = float((n_out / (N_RATIO * (span.size - 1)) - 1) * 1e6)
    # settling after each phase step: the 8-cycle running mean of e within rules.settle_ps of the
    # step's final level (the mean of its last rules.final_cycles cycles), and staying there to the
    # next step or the end of the run; settle_ns the mean
    marks = [waves.crossings(time, v["v(tl)"], (rules.window + j * rules.after) * TREF * 1e9) for j in range(rules.steps)]
    t_steps = [float(m[0]) for m in marks if m.size]
    each = []
    for j, t0 in enumerate(t_steps):
        t1 = t_steps[j + 1] if j + 1 < len(t_steps) else time[-1]
        seg = (r >= t0) & (r < t1)
        ra, ea = r[seg], e[seg] * 1e12
        res["after_cycles"] = int(ra.size)
        if ra.size < max(8, rules.final_cycles):
            break
        run_mean = np.convolve(ea, np.ones(8) / 8, mode="valid")
        ok = np.abs(run_mean - ea[-rules.final_cycles:].mean()) <= rules.settle_ps
        bad = np.flatnonzero(~ok)
        first = 0 if bad.size == 0 else bad[-1] + 1
        if first >= ok.size:
            break
        each.append((float((ra[first + 7] - t0) * 1e9), int(first + 7 + 1)))
        if rules.steps > 1:
            res[f"settle{j + 1}_ns"] = each[-1][0]
    if rules.steps and len(each) == rules.steps:
        res["settle_ns"] = float(np.mean([x[0] for x in each]))
        res["settle_cycles"] = float(np.mean([x[1] for x in each]))
    return res, (r, e), None


def block_power(v, vdd, t0, t1):
    """Supply power of the whole top and of each block between t0 and t1, mW; power_rest_mw is the
    whole less the blocks' sum (0 while every block has its ammeter)."""
    time = v["time"]
    sel = (time >= t0) & (time <= t1)
    tt = time[sel]
    res = {}
    for key, vec in (("power", "i(vdd)"), *BLOCKS):
        i_mean = np.trapezoid(v[vec][sel], tt) / (tt[-1] - tt[0])
        sign = -1 if key == "power" else 1   # i(vdd) flows into the source's + node
        res[f"{key}_mw"] = float(sign * i_mean * vdd * 1e3)
    res["power_rest_mw"] = res["power_mw"] - sum(res[f"{key}_mw"] for key, _ in BLOCKS)
    return res


def ref_delay(v, vdd):
    """The reference buffer's delay in a run: the mean from each rise of ref (the top's input) to the
    buffered reference's next rise, both at vdd/2."""
    a = waves.crossings(v["time"], v["v(ref)"], vdd / 2)
    b = waves.crossings(v["time"], v[REF], vdd / 2)
    d = [b[b >= t][0] - t for t in a if (b >= t).any() and b[b >= t][0] - t < TREF / 4]
    if len(d) < max(1, a.size - 1):
        raise RuntimeError(f"{len(d)} of {a.size} reference rises have a buffered rise after them")
    return float(np.mean(d))


def code_at(v, vdd, times):
    """c and f at the given times, from the saved code bits."""
    f = sum((np.interp(times, v["time"], v[f"v(f{k})"]) > vdd / 2).astype(int) << k for k in range(8))
    c = sum((np.interp(times, v["time"], v[f"v(c{k})"]) > vdd / 2).astype(int) << k for k in range(6))
    return c, f


def halves(v, vdd, rises):
    """The ring's mean period over each half reference period from rises[0] to rises[-1], with the
    fine code and the kick level in force: rows (t_start, f, kick, period, cycle, which), which 0 for
    the half after the rise and 1 after the fall; a cycle without one fb rise gives no rows. A half is counted on the
    divider's cycle, 8 periods from the first out edge after the one that fb follows (A, after f's
    step at the rise) and from the eleventh (B, after the kick's at the fall): the divider loads the
    ring differently in each of its states (successive periods alternate by about 0.9 ps at tt), so
    only the same edges of every cycle compare."""
    time = v["time"]
    half = vdd / 2
    out = waves.crossings(time, v["v(xtop.out)"], half)
    fb = waves.crossings(time, v["v(xtop.fb)"], half)
    n_half = N_RATIO // 2
    rows = []
    for k, r0 in enumerate(rises[:-1]):
        mine = fb[(fb >= r0 - TREF / 2) & (fb < r0 + TREF / 2)]
        if mine.size != 1:
            continue
        o = np.searchsorted(out, mine[0]) - 1
        if o < 0 or o + 2 * n_half > out.size:
            raise RuntimeError(f"the out edges do not cover the cycle of the rise at {r0 * 1e9:.3f} ns")
        for which, j0 in enumerate((1, n_half + 1)):
            a, b = out[o + j0], out[o + j0 + n_half - 2]
            mid = (a + b) / 2
            _, f = code_at(v, vdd, np.array([mid]))
            kick = int(np.interp(mid, time, v["v(xtop.kick)"]) > half)
            rows.append((a, int(f[0]), kick, (b - a) / (n_half - 2), k, which))
    if not rows:
        raise RuntimeError("no cycle of the run holds one fb rise")
    return np.array(rows)


def period_fit(rows):
    """Least squares of the halves' periods on (f, kick), one intercept for each kind of half:
    period = a[which] - lsb f - kick_step kick. Returns (a, lsb, kick_step, residual sd). Both codes
    and both kick levels must occur, else the fit can't separate them."""
    f, kick, per, which = rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 5].astype(int)
    if np.unique(f).size < 2 or np.unique(kick).size < 2:
        raise RuntimeError(f"the halves hold codes {sorted(set(f.astype(int)))} and kick levels "
                           f"{sorted(set(kick.astype(int)))}: the period fit needs two of each")
    x = np.c_[which == 0, which == 1, -f, -kick].astype(float)
    sol = np.linalg.lstsq(x, per, rcond=None)[0]
    resid = per - x @ sol
    return sol[:2], float(sol[2]), float(sol[3]), float(resid.std())


def ten_cycles(v, vdd, t_restart, cycles, m_ps, lsb_est, kick_est):
    """The ten transistor cycles resumed in gear 2. count_errors: comparisons whose reference cycle
    holds other than one fb rise, or whose fb period holds other than N out rises. The period fit
    over the halves gives the run's LSB and kick step, against the search's estimates (fit_*_err_pct).
    sign_errors: decisions with |e - m| > 2 ps after which the ring's mean period over the half
    reference period that follows the capture is not at least half the estimated kick step beyond the
    level of the other decision (the kick-off line after a slow decision, the kick-on line after a
    fast one), on the fit's lines."""
    time = v["time"]
    half = vdd / 2
    ref = waves.crossings(time, v[REF], half)
    fb = waves.crossings(time, v["v(xtop.fb)"], half)
    out = waves.crossings(time, v["v(xtop.out)"], half)
    r = ref[ref > t_restart + TREF / 2][:cycles + 1]
    if r.size < cycles + 1:
        raise RuntimeError(f"the run holds {r.size} of {cycles + 1} reference rises after the restart")
    res = {}

    # count fb and out edges a cycle
    bad = 0
    e = np.full(cycles, np.nan)
    for k in range(cycles):
        mine = fb[(fb >= r[k] - TREF / 2) & (fb < r[k] + TREF / 2)]
        nxt = fb[(fb >= r[k + 1] - TREF / 2) & (fb < r[k + 1] + TREF / 2)]
        if mine.size != 1 or nxt.size != 1:
            bad += 1
            continue
        e[k] = (mine[0] - r[k]) * 1e12
        if np.count_nonzero((out > mine[0] - 2e-12) & (out <= nxt[0] - 2e-12)) != N_RATIO:
            bad += 1
    res["count_errors"] = bad
    res["e_first_ps"] = float(e[0])

    # fit the ring's period per half on (f, kick)
    rows = halves(v, vdd, r)
    a, lsb, kstep, sd = period_fit(rows)
    res.update({"run_lsb_ps": lsb * 1e12, "run_kick_ps": kstep * 1e12, "fit_resid_ps": sd * 1e12,
                "fit_lsb_err_pct": (lsb_est / lsb - 1) * 100,
                "fit_kick_err_pct": (kick_est / kstep - 1) * 100 if abs(kstep) > 1e-18 else 1e6})

    # judge each decision by the half after its capture
    errors = judged = 0
    for k in range(cycles):
        if np.isnan(e[k]) or abs(e[k] - m_ps) <= 2.0:
            continue
        after = rows[(rows[:, 4] == k) & (rows[:, 5] == 1)]
        if not after.size:
            continue
        judged += 1
        _, f, _, per = after[0, :4]
        off = a[1] - lsb * f
        if e[k] > m_ps:
            ok = off - per >= kick_est / 2
        else:
            ok = per - (off - kstep) >= kick_est / 2
        errors += not ok
    res["sign_errors"] = errors + (cycles - judged if judged < cycles // 2 else 0)
    res["sign_judged"] = judged
    res.update(block_power(v, vdd, r[0], r[-1]))
    return res, rows, e
