"""The loop decks: the transistor decks hold no behavioural block, the sources say what the logic
expects, and the figures read only in lock."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import deck  # noqa: E402
import figures  # noqa: E402
import loop  # noqa: E402
import numerics  # noqa: E402
import reference  # noqa: E402

POINTS = {"c5": 53, "f5": 150.4, "tstart": 28e-12, "div_latency": 21e-12,
          "fine": {"c": 53, "codes": [138, 142, 146, 150, 154, 158, 162],
                   "periods": [200.5e-12 - 0.041e-12 * (k - 150) for k in [138, 142, 146, 150, 154, 158, 162]]}}
H, N = Path("header.spice"), Path("cells.spice")


BEHAVIOURAL = re.compile(r"\b(dco_pd|div_pd|dco_beh|div_beh|pfd_beh|gfilt_beh|uo_latch_beh|outbuf_beh)\b")


def models_of(text):
    """The subcircuit of each instance, its parameters (name=value) left off."""
    return {[w for w in ln.split() if "=" not in w][-1] for ln in text.splitlines() if re.match(r"X\S+ ", ln)}


def test_transistor_top_has_no_behavioural_block():
    top = deck.top_text({})
    assert not BEHAVIOURAL.search(top)
    assert models_of(top) == {"dco", "div", "pfd", "gfilt", "uo_latch", "outbuf", "refbuf"}


def test_the_buffered_reference_drives_every_ref_load():
    top = deck.top_text({})
    # the top's ref port feeds the buffer alone; the DCO, PFD and latch take the buffered net
    assert [ln.split()[0] for ln in top.splitlines() if re.match(r"^X\S+ .*\bref\b", ln)] == ["Xref"]
    assert re.search(r"(?m)^Xref vdd_ref vss ref ref_buffered refbuf$", top)
    assert re.search(r"(?m)^Vmref vdd vdd_ref 0$", top)
    for name in ("Xdco", "Xpfd", "Xul"):
        assert " ref_buffered " in next(ln for ln in top.splitlines() if ln.startswith(name + " "))
    assert re.search(r"(?m)^\+ dec clk_out ref_buffered$", top)


@pytest.mark.parametrize("which", ["ten", "whole"])
def test_ten_cycle_and_whole_decks_hold_no_behavioural_block(which):
    if which == "ten":
        text, _ = loop.ten_cycle_deck(H, N, POINTS)
    else:
        text, _ = loop.locked_deck(H, N, {}, None, deck.resume_writes(53, 150.4), 49e-12, loop.WHOLE_E0_PS,
                                   figures.WholeRules, min_cycles=loop.WHOLE_CYCLES)
    assert not BEHAVIOURAL.search(text) and "osdi" not in text
    # nothing of model/ but the logic's co-simulation
    assert [x for x in re.findall(r"(?m)^\.include (\S+)", text) if "/model/" in x] == [str(ROOT / "model" / "ctrl.sp")]
    assert ".include cells.spice" in text
    assert f".include {ROOT / 'cells' / 'dco.sp'}" in text and f".include {ROOT / 'cells' / 'div.sp'}" in text
    # the only part that is not a transistor cell is the co-simulated logic
    assert re.search(r"(?m)^\+ .* ctrl$", text)
    assert f".options {numerics.OPTIONS}" in text and "Vbp nbp 0 pwl(" in text
    assert re.search(r"(?m)^\.tran .* uic$", text)
    # the reference: the ideal source through the tree's last buffer (transistors, on a supply of its
    # own) into the top; the logic on the buffered reference, as the DCO's enable flop
    assert re.search(r"(?m)^Xtree vdd_tree 0 ref_source ref ref_driver$", text) and "Vtree vdd_tree 0 {vdd}" in text
    assert f".include {reference.DRIVER}" in text and re.search(r"(?m)^Bref ref_source 0 V = ", text)
    assert "Vpin" not in text
    assert re.search(r"(?m)^Xctl vdd 0 ref_buffered dec ", text)
    assert re.search(r"(?m)^Xtop vdd 0 ref en .* dec clk_out ref_buffered beglo$", text)
    save = next(x for x in text.splitlines() if x.startswith(".save"))
    assert " v(ref_buffered) " in save and "i(v.xtop.vmref)" in save


def test_stop_reads_a_saved_vector():
    text, _ = loop.locked_deck(H, N, {}, None, deck.resume_writes(53, 150.4), 49e-12, loop.WHOLE_E0_PS,
                               figures.WholeRules, min_cycles=loop.WHOLE_CYCLES)
    assert "stop when v(done) > 0.5" in text
    save = next(x for x in text.splitlines() if x.startswith(".save"))
    assert " v(done) " in save and " v(tl) " in save
    assert re.search(r"(?m)^Bdone done 0 V = v\(tl\) > [0-9.]+ && time > [0-9.e-]+ \? 1 : 0$", text)


def test_swapped_blocks():
    top = deck.top_text(loop.PHASE_SWAPS)
    assert models_of(top) == {"dco_pd", "div_pd", "pfd", "gfilt", "uo_latch", "outbuf_beh", "refbuf"}
    top = deck.top_text(loop.model_swaps(15.8e-12))
    assert models_of(top) == {"dco_pd", "div_pd", "pfd_beh", "gfilt_beh", "uo_latch_beh", "outbuf_beh", "refbuf_beh"}
    assert re.search(r"(?m)^Xref vdd_ref vss ref ref_buffered refbuf_beh tdly=15.800$", top)
    with pytest.raises(RuntimeError):
        deck.top_text({"nosuch": "x"})


def test_reference_shifts():
    rises = np.array(deck.ref_rises(100e-9, [(8, 37.0), (13, 16.0)]))
    d = np.diff(rises)
    assert np.allclose(rises[:8], (np.arange(8) + 0.5) * 4e-9)
    assert np.isclose(d[7], 4e-9 + 37e-12) and np.isclose(d[12], 4e-9 + 16e-12)
    assert np.allclose(np.delete(d, [7, 12]), 4e-9)
    # a negative shift brings the rises earlier
    assert np.isclose(deck.ref_rises(20e-9, [(2, -5.0)])[2], 2.5 * 4e-9 - 5e-12)


def test_resume_writes():
    w = deck.resume_writes(53, 150.40)
    assert w == [(1, 0x80 | 53), (2, 150), (8, 51), (3, 0x83)]
    assert deck.resume_writes(53, 150.999)[1:3] == [(2, 151), (8, 0)]
    assert deck.resume_writes(53, 150.4, frac=64)[2] == (8, 64)
    with pytest.raises(ValueError):
        deck.resume_writes(64, 10.0)
    t = deck.Timing(len(w))
    # CTRL over rise 5, restart on rise 7, comparison 1 on rise 8
    assert (t.ctrl, t.restart, t.first_cmp) == (5, 7, 8)


def test_ten_cycle_deck_places_its_comparisons():
    text, t_restart = loop.ten_cycle_deck(H, N, POINTS)
    # the fast lead-in: rises 1..7 one LEAD apart, so the restart (rise 7) is at 2 ns + 7 LEAD
    assert np.isclose(t_restart, 2e-9 + 7 * loop.LEAD)
    # the first comparison sees d0 - shift = m + 8 ps: the reference's rise 8 is later by d0 - m - 8
    d0 = 49.0
    ahead = deck.lead_shifts(deck.Timing(4), loop.LEAD)
    rises = deck.ref_rises(80e-9, [*ahead, (8, d0 - deck.M_PS - 8.0), (13, 16.0)])
    ln = next(x for x in text.splitlines() if x.startswith("Vrefs0"))
    assert f"{rises[8] - reference.RAMP / 2:.6e}" in ln and f"{rises[13] - reference.RAMP / 2:.6e}" in ln


def test_fast_lead_in():
    ahead = deck.lead_shifts(deck.Timing(4), 1e-9)
    rises = np.array(deck.ref_rises(60e-9, ahead))
    d = np.diff(rises)
    # rise 0 where it was, rises 1..7 1 ns apart, TREF from the restart on
    assert np.isclose(rises[0], 2e-9) and np.allclose(d[:7], 1e-9) and np.allclose(d[7:], 4e-9)
    # each fall halfway to the next rise in the lead-in, TREF / 2 after the rise from the restart on
    falls = np.array(reference.fall_times(list(rises), 4e-9))
    assert np.allclose(falls[:7] - rises[:7], 0.5e-9) and np.allclose(falls[7:] - rises[7:], 2e-9)
    # the writes held over rises 2..5 at the lead-in's spacing, set and cleared at its falls
    text, _ = loop.locked_deck(H, N, {}, None, deck.resume_writes(53, 150.4), 49e-12, loop.WHOLE_E0_PS,
                               figures.WholeRules, maxstep=numerics.FINE_STEP, fast_lead=True)
    we = next(x for x in text.splitlines() if x.startswith("Vwe"))
    t_we = [float(x) for x in we[we.index("pwl(") + 4:].rstrip(")").split()[::2]]
    assert np.isclose(t_we[1], rises[2] - 0.5e-9) and np.isclose(t_we[-1], rises[5] + 0.5e-9 + 10e-12)


def test_bus_writes_resume():
    writes = deck.resume_writes(53, 150.4)
    lines = deck.bus_pwl(writes, 10e-9)
    names = [ln.split()[0] for ln in lines]
    assert names == ["Vwe", "Va3", "Va2", "Va1", "Va0"] + [f"Vd{k}" for k in range(7, -1, -1)]

    def level(name, at):
        ln = next(x for x in lines if x.split()[0] == name)
        pts = re.findall(r"(\S+) (\{vdd\}|0)", ln[ln.index("pwl(") + 4:])
        val = 0
        for tt, vv in pts:
            if float(tt) <= at:
                val = 1 if vv == "{vdd}" else 0
        return val

    for j, (addr, data) in enumerate(writes):
        at = 10e-9 + j * 4e-9
        assert level("Vwe", at) == 1
        got_a = sum(level(f"Va{k}", at) << k for k in range(4))
        got_d = sum(level(f"Vd{k}", at) << k for k in range(8))
        assert (got_a, got_d) == (addr, data)
    assert level("Vwe", 10e-9 + 4 * 4e-9) == 0


def synthetic_run(t_lock, e_of_k, n=120, t_gear2=10e-9, vdd=0.7):
    """Vectors of a made-up run: ref rises at (k + 0.5) TREF, fb at e_of_k(k) ps from them, the lock
    flag rising at t_lock (None: never) with the deck's lock clock tl (ns since then), gear 2 from
    t_gear2, an out clock at exactly 20 x the reference."""
    T = deck.TREF
    t = np.arange(0.0, n * T, 2e-12)

    def clock(edges, period):
        # 10 ps linear edges, so the crossing at vdd/2 is the edge time whatever the sample grid
        pts_t, pts_v = [0.0], [0.0]
        for r in edges:
            pts_t += [r - 5e-12, r + 5e-12, r + period / 2 - 5e-12, r + period / 2 + 5e-12]
            pts_v += [0.0, vdd, vdd, 0.0]
        return np.interp(t, pts_t, pts_v)

    ref_r = [(k + 0.5) * T for k in range(n)]
    fb_r = [r + e_of_k(k) * 1e-12 for k, r in enumerate(ref_r)]
    out_r = [j * T / 20 + 0.25 * T / 20 for j in range(n * 20)]
    v = {"time": t, figures.REF: clock(ref_r, T), "v(xtop.fb)": clock(fb_r, T), "v(xtop.out)": clock(out_r, T / 20),
         "v(lock)": np.where(t >= (t_lock if t_lock is not None else 1e9), vdd, 0.0),
         "v(tl)": np.maximum(t - (t_lock if t_lock is not None else 1e9), 0.0) * 1e9,
         "v(gear)": np.where(t >= t_gear2, vdd, 0.0)}
    for name in ("i(vdd)", "i(v.xtop.vmdco)", "i(v.xtop.vmdiv)", "i(v.xtop.vmpd)", "i(v.xtop.vmbuf)", "i(v.xtop.vmref)"):
        v[name] = np.full_like(t, -1e-3 if name == "i(vdd)" else 2e-4)
    return v


T0 = 2.5 * deck.TREF   # the first comparison after the restart, for d0


class Short(figures.Rules):
    """A 32-cycle window, as the whole loop reads it, with the binding row's 64 for phase_pp."""
    window = 32
    steps = 1
    after = 24


def test_no_lock_no_figures():
    v = synthetic_run(None, lambda k: 3.0)
    res, _, why = figures.lock_figures(v, 0.7, T0, figures.Rules)
    assert why and res["locked_ns"] == -1
    assert "spe_ps" not in res and "pe_pp_ps" not in res and "power_mw" not in res and "ferr_ppm" not in res


def test_run_ending_before_the_window_gives_no_figures():
    # lock rises 20 cycles before the run ends: fewer than Rules.window cycles in lock
    v = synthetic_run(99.5 * deck.TREF + 25e-12, lambda k: 3.0)
    res, _, why = figures.lock_figures(v, 0.7, T0, figures.Rules)
    assert why and "spe_ps" not in res and res["lock_cycles"] < figures.Rules.window


def test_ring_down_in_the_window_gives_no_figures():
    # a phase still moving 6 ps across the window: its halves disagree by more than 2 ps
    v = synthetic_run(40.5 * deck.TREF + 25e-12, lambda k: 10.0 - 0.2 * k)
    res, _, why = figures.lock_figures(v, 0.7, T0, figures.Rules)
    assert why and "halves" in why and "spe_ps" not in res


def test_lock_figures_and_settling():
    # lock rises 25 ps after rise 40; the window is rises 41..72 at +3 +- 1 ps; the +10 ps reference
    # step (Rules.window rises after the lock flag) pulls e to -7 ps from rise 73, recovering 1 ps a
    # cycle; gear 2 from 10 ns, so the last 100 cycles are all in gear 2
    def e(k):
        if k < 73:
            return 3.0 + (1.0 if k % 2 else -1.0)
        return 3.0 + min(0.0, -10.0 + (k - 73))
    v = synthetic_run(40.5 * deck.TREF + 25e-12, e, n=120)
    res, _, why = figures.lock_figures(v, 0.7, T0, Short)
    assert why is None
    assert res["lock_cycles"] == Short.window
    # a 32-cycle window is shorter than the 64 cycles in lock that row phase_pp asks for
    assert abs(res["spe_ps"] - 3.0) < 0.1 and abs(res["pe_pp_short_ps"] - 2.0) < 0.1 and "pe_pp_ps" not in res
    assert res["ferr_cycles"] == Short.ferr_cycles and abs(res["ferr_ppm"]) < 1.0
    assert abs(res["power_mw"] - 0.7) < 1e-6
    assert abs(res["power_ref_mw"] - 0.14) < 1e-6 and abs(res["power_rest_mw"]) < 1e-6
    # the 8-cycle mean is within 2 ps of 3 ps once the recovery has gone 8 cycles past -1 ps
    assert 10 <= res["settle_cycles"] <= 20


def test_no_ferr_where_its_span_leaves_gear_2():
    v = synthetic_run(40.5 * deck.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0), t_gear2=120e-9)
    res, _, why = figures.lock_figures(v, 0.7, T0, figures.Rules)
    assert why is None and "spe_ps" in res and "ferr_ppm" not in res


def test_lock_flag_falling_in_the_window_gives_no_figures():
    v = synthetic_run(40.5 * deck.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0))
    t = v["time"]
    v["v(lock)"] = np.where((t > 60 * deck.TREF) & (t < 62 * deck.TREF), 0.0, v["v(lock)"])
    res, _, why = figures.lock_figures(v, 0.7, T0, figures.Rules)
    assert why and "fell" in why and "spe_ps" not in res


def test_phase_pp_over_64_cycles_in_lock():
    class Long(figures.Rules):
        window = 64
    v = synthetic_run(40.5 * deck.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0), n=140)
    res, _, why = figures.lock_figures(v, 0.7, T0, Long)
    assert why is None and res["lock_cycles"] == 64
    assert abs(res["pe_pp_ps"] - 2.0) < 0.1 and "pe_pp_short_ps" not in res


def ten_cycle_run(kick_sign=1.0, drop_fb=None, extra_out=None, toggle=True, vdd=0.7):
    """Vectors of a made-up ten-cycle run: a ring whose period is a - lsb f - kick_sign K kick, f
    toggling 150/151 each cycle (20 ps after a rise), kick = the decision captured at each fall
    (fb late against m: 1), fb on every 20th out edge, the reference 16 ps later from comparison 6."""
    T, lsb, K, m = deck.TREF, 0.041e-12, 0.027e-12, deck.M_PS
    a = 200e-12 + lsb * 150.5 + K / 2
    t_restart = 7.5 * T
    ref = [(k + 0.5) * T for k in range(8)] + [(k + 0.5) * T + 39e-12 + (16e-12 if k >= 13 else 0) for k in range(8, 20)]
    falls = [r + T / 2 for r in ref]
    out, fb, kick_at = [t_restart + 30e-12], [], []    # kick_at: (time, level)

    def level(t, changes, default):
        val = default
        for tc, lv in changes:
            if t >= tc:
                val = lv
        return val

    f_changes = [(r + 20e-12, 150 + (k % 2 if toggle else 0)) for k, r in enumerate(ref)]
    while out[-1] < ref[19]:
        n = len(out)
        if n % 20 == 1 and n > 1:
            fb.append(out[-1] + 21e-12)
            # capture at the next fall: slow (fb late against m) kicks fast
            k = int(np.argmin([abs(fb[-1] - r) for r in ref]))
            e = (fb[-1] - ref[k]) * 1e12
            kick_at.append((falls[k] + 15e-12, 1 if e > m else 0))
        t = out[-1]
        per = a - lsb * level(t, f_changes, 150) - kick_sign * K * level(t, kick_at, 0)
        out.append(t + per)
    if drop_fb is not None:
        del fb[drop_fb]
    if extra_out is not None:
        out = sorted(out + [fb[extra_out] + 1e-9])
    t = np.arange(0.0, ref[19] + 1e-9, 1e-12)

    def clock(edges, high):
        pts_t, pts_v = [0.0], [0.0]
        for r in edges:
            pts_t += [r - 3e-12, r + 3e-12, r + high - 3e-12, r + high + 3e-12]
            pts_v += [0.0, vdd, vdd, 0.0]
        return np.interp(t, pts_t, pts_v)

    v = {"time": t, figures.REF: clock(ref, T / 2), "v(xtop.fb)": clock(fb, 200e-12), "v(xtop.out)": clock(out, 95e-12)}
    kt = [0.0] + [x for tc, lv in kick_at for x in (tc, tc + 1e-12)]
    kv = [0.0] + [x for i, (tc, lv) in enumerate(kick_at) for x in ((kick_at[i - 1][1] if i else 0) * vdd, lv * vdd)]
    v["v(xtop.kick)"] = np.interp(t, kt, kv)
    fcode = np.array([level(x, f_changes, 150) for x in t[::1000]])
    fgrid = np.repeat(fcode, 1000)[: t.size]
    for b in range(8):
        v[f"v(f{b})"] = ((fgrid >> b) & 1) * vdd
    for b in range(6):
        v[f"v(c{b})"] = np.full_like(t, vdd * ((53 >> b) & 1))
    for name in ("i(vdd)", "i(v.xtop.vmdco)", "i(v.xtop.vmdiv)", "i(v.xtop.vmpd)", "i(v.xtop.vmbuf)", "i(v.xtop.vmref)"):
        v[name] = np.full_like(t, -1e-3 if name == "i(vdd)" else 2e-4)
    return v, t_restart, lsb, K


def test_ten_cycles_right_loop():
    v, t0, lsb, K = ten_cycle_run()
    res, rows, e = figures.ten_cycles(v, 0.7, t0, 10, deck.M_PS, 1.1 * lsb, 0.8 * K)
    assert res["count_errors"] == 0 and res["sign_errors"] == 0 and res["sign_judged"] >= 8
    assert abs(res["run_lsb_ps"] / (lsb * 1e12) - 1) < 0.03 and abs(res["run_kick_ps"] / (K * 1e12) - 1) < 0.05
    # the estimates' errors come out with their sign: 10 % over, 20 % under
    assert abs(res["fit_lsb_err_pct"] - 10) < 3.5 and abs(res["fit_kick_err_pct"] + 20) < 5
    # both decisions occur: slow before the step, fast after it
    assert e[0] > deck.M_PS + 2 and e[-1] < deck.M_PS - 2


def test_ten_cycles_kick_of_the_wrong_sign():
    v, t0, lsb, K = ten_cycle_run(kick_sign=-1.0)
    res, _, _ = figures.ten_cycles(v, 0.7, t0, 10, deck.M_PS, lsb, K)
    assert res["sign_errors"] >= res["sign_judged"] - 1 and res["sign_judged"] >= 8
    assert res["run_kick_ps"] < 0 and abs(res["fit_kick_err_pct"]) > 100


def test_ten_cycles_missing_fb_edge_and_extra_out_edge():
    v, t0, lsb, K = ten_cycle_run(drop_fb=4)
    assert figures.ten_cycles(v, 0.7, t0, 10, deck.M_PS, lsb, K)[0]["count_errors"] >= 1
    v, t0, lsb, K = ten_cycle_run(extra_out=3)
    assert figures.ten_cycles(v, 0.7, t0, 10, deck.M_PS, lsb, K)[0]["count_errors"] >= 1


def test_ten_cycles_need_two_codes_and_a_whole_run():
    v, t0, lsb, K = ten_cycle_run(toggle=False)
    with pytest.raises(RuntimeError, match="two of each"):
        figures.ten_cycles(v, 0.7, t0, 10, deck.M_PS, lsb, K)
    v, t0, lsb, K = ten_cycle_run()
    cut = v["time"] < 60e-9
    with pytest.raises(RuntimeError, match="reference rises"):
        figures.ten_cycles({k: x[cut] for k, x in v.items()}, 0.7, t0, 10, deck.M_PS, lsb, K)


def test_three_lock_timed_steps():
    text, _ = loop.locked_deck(H, N, loop.model_swaps(15.8e-12), Path("fit.sp"), deck.resume_writes(53, 150.4), 49e-12,
                               loop.SETTLE_E0_PS, figures.Rules)
    # the model's deck holds no transistor: no netlist, no tree buffer (the pin takes the PWL, its
    # rises the tree's delay later), and the tree's and the buffer's delays behind the breakpoints
    assert ".include cells.spice" not in text and "Xtree" not in text
    assert re.search(r"(?m)^Vpin ref_source ref 0$", text)
    assert f"{4e-9 / 2 + reference.DRIVER_DELAY + 15.8e-12 - numerics.BP_BEFORE:.6e}" in next(x for x in text.splitlines() if x.startswith("Vbp "))
    w, a = figures.Rules.window * 4, figures.Rules.after * 4
    bref = next(x for x in text.splitlines() if x.startswith("Bref"))
    assert bref == (f"Bref ref_source 0 V = (v(tl) > {w + 2 * a:g} ? v(refs3) : (v(tl) > {w + a:g} ? v(refs2) : "
                    f"(v(tl) > {w:g} ? v(refs1) : v(refs0))))")
    assert f"v(tl) > {w + 3 * a:g}" in next(x for x in text.splitlines() if x.startswith("Bdone"))


def settling_of(e, steps, after):
    """lock_figures of a synthetic run locked at rise 40, with a 32-cycle window and the given steps."""
    class Steps(figures.Rules):
        window = 32
    Steps.steps, Steps.after = steps, after
    v = synthetic_run(40.5 * deck.TREF + 25e-12, e, n=140)
    res, _, why = figures.lock_figures(v, 0.7, T0, Steps)
    assert why is None
    return res


def test_settling_is_the_mean_over_the_steps():
    # lock at rise 40; steps at rises 73 and 103, the first recovering 1 ps a cycle, the second 0.5
    def e(k):
        if 73 <= k < 103:
            return 3.0 + min(0.0, -10.0 + (k - 73))
        if k >= 103:
            return 3.0 + min(0.0, -10.0 + 0.5 * (k - 103))
        return 3.0 + (1.0 if k % 2 else -1.0)
    res = settling_of(e, steps=2, after=30)
    assert res["settle2_ns"] > res["settle1_ns"] + 15
    assert abs(res["settle_ns"] - (res["settle1_ns"] + res["settle2_ns"]) / 2) < 1e-9


def test_settling_is_to_the_steps_own_final_level():
    # lock at rise 40 resting at 3 ps; after the step at rise 73 the phase recovers 1 ps a cycle and
    # rests at 5.5 ps, 2.5 ps from the lock window's mean: settled once the running mean reaches 5.5
    def e(k):
        if k >= 73:
            return 5.5 + min(0.0, -12.5 + (k - 73))
        return 3.0 + (1.0 if k % 2 else -1.0)
    res = settling_of(e, steps=1, after=40)
    assert abs(res["spe_ps"] - 3.0) < 0.2
    # the running mean of 8 enters 5.5 +- 2 about 15 cycles after the step
    assert 12 <= res["settle_cycles"] <= 20


def test_block_power_sums_every_block():
    # the whole top draws 1 mA; the blocks 0.9 mA between them: the rest is what no ammeter holds
    t = np.linspace(0.0, 4e-9, 101)
    v = {"time": t, "i(vdd)": np.full_like(t, -1e-3)}
    for k, (_, name) in enumerate(figures.BLOCKS):
        v[name] = np.full_like(t, (k + 1) * 0.06e-3)
    res = figures.block_power(v, 0.7, 0.0, 4e-9)
    assert abs(res["power_mw"] - 0.7) < 1e-9 and abs(res["power_ref_mw"] - 0.21) < 1e-9
    assert abs(res["power_rest_mw"] - 0.07) < 1e-9
    # a block without its current fails
    del v["i(v.xtop.vmref)"]
    with pytest.raises(KeyError):
        figures.block_power(v, 0.7, 0.0, 4e-9)


def test_a_deck_above_the_largest_step_takes_power_up_points():
    # a 20 ps largest step (5 ps first step), points every 4 ps through the power-up
    text, _ = loop.locked_deck(H, N, loop.PHASE_SWAPS, Path("fit.sp"), deck.resume_writes(53, 150.4), 49e-12,
                               loop.SETTLE_E0_PS, figures.Rules, maxstep=20e-12)
    tran = [ln for ln in text.splitlines() if ln.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[1] == "5.000e-12" and tran[0].split()[4] == "2.000e-11"
    bq = [ln for ln in text.splitlines() if ln.startswith("Vbq")]
    assert len(bq) == 1
    times = [float(x) for x in bq[0].split("pwl(")[1].rstrip(")").split()[::2]]
    assert times[0] == 0 and abs(times[-1] - 400e-12) < 1e-15 and max(np.diff(times)) < 4.01e-12
    # the transistor decks keep their step and take no power-up points
    text, _ = loop.locked_deck(H, N, {}, None, deck.resume_writes(53, 150.4), 49e-12, loop.WHOLE_E0_PS,
                               figures.WholeRules, maxstep=numerics.FINE_STEP)
    assert not any(ln.startswith("Vbq") for ln in text.splitlines())


def test_tloop_numerics():
    # tloop's search and deck share one step and one options line; bench loop keeps the fine ones
    assert loop.STEP_OPTIONS["tloop"] == (numerics.WHOLE_STEP, numerics.WHOLE_OPTIONS)
    assert loop.STEP_OPTIONS["loop"] == (numerics.FINE_STEP, numerics.OPTIONS)
    assert numerics.WHOLE_OPTIONS.startswith(numerics.OPTIONS + " ")
    text, _ = loop.locked_deck(H, N, {}, None, deck.resume_writes(53, 150.4), 49e-12, loop.WHOLE_E0_PS,
                               figures.WholeRules, maxstep=numerics.WHOLE_STEP, fast_lead=True,
                               options=numerics.WHOLE_OPTIONS)
    assert f".options {numerics.WHOLE_OPTIONS}\n" in text
    assert re.search(r"(?m)^\.tran 3\.750e-13 \S+ 0 1\.500e-12 uic$", text)


class _Deck(Exception):
    pass


def test_tloop_search_numerics(monkeypatch, tmp_path):
    # the search's deck carries the step and options that dco_search is given
    def grab(text, *_):
        raise _Deck(text)

    monkeypatch.setattr(loop.search.dcolib, "run", grab)
    reader = loop.search.SpiceReader(H, N, tmp_path, 0.7, numerics.WHOLE_STEP, numerics.WHOLE_OPTIONS)
    with pytest.raises(_Deck) as got:
        reader.one([(52, 0), (52, 255)], 4, "ends", lambda c, f: 200e-12, False)
    text = str(got.value)
    assert f".options {numerics.WHOLE_OPTIONS}" in text and " 1.500e-12" in text
    with pytest.raises(_Deck) as got:
        loop.search.dco_search(H, N, tmp_path, 0.7, fine_step=numerics.WHOLE_STEP, options=numerics.WHOLE_OPTIONS)
    assert f".options {numerics.WHOLE_OPTIONS}" in str(got.value)
