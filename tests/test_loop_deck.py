"""The loop deck of model/loop.py: the transistor deck holds no behavioural block, the seed deck
swaps each block, and the reference and bus sources say what the logic expects."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

ALL = set(loop.BLOCKS)


def deck_text(blocks):
    return loop.deck(Path("header.spice"), Path("cells.spice"), blocks, 53, 128, loop.Timing(),
                     800e-9, done_cycles=60)


def test_transistor_top_has_no_behavioural_block():
    top = loop.top_text(ALL)
    assert "_beh" not in top
    deck = deck_text(ALL)
    assert "_beh" not in deck
    # the leaf cells come from the netlist, the parents from cells/
    assert ".include cells.spice" in deck
    assert f".include {ROOT / 'cells' / 'dco.sp'}" in deck
    assert f".include {ROOT / 'cells' / 'div.sp'}" in deck
    # the only behavioural part left is the co-simulated logic
    assert re.search(r"(?m)^Xctl .* ctrl$", deck, re.S) or "lock lol ctrl" in deck


def test_every_block_instance_is_a_transistor_cell():
    top = loop.top_text(ALL)
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert models == {"dco", "div", "pfd", "gfilt", "uo_latch", "outbuf"}


def test_seed_deck_swaps_every_block():
    top = loop.top_text(set())
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert models == {b[2] for b in loop.BLOCKS.values()}
    deck = deck_text(set())
    assert ".include cells.spice" not in deck


def test_one_block_swapped():
    top = loop.top_text({"pfd"})
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert "pfd" in models and "pfd_beh" not in models and "dco_beh" in models


def test_reference_step():
    pwl = loop.ref_pwl(100e-9, 50e-9, 50.0)
    pts = np.array([[float(a.replace("{vdd}", "0.7")) for a in p.split()]
                    for p in re.findall(r"(\S+ \S+)(?= |\))", pwl[4:])])
    t, v = pts[:, 0], pts[:, 1]
    rises = t[1:][(v[1:] > 0.35) & (v[:-1] < 0.35)]
    d = np.diff(rises)
    assert np.allclose(d[rises[1:] < 50e-9], 4e-9)
    # one period 50 ps longer at the step, then 4 ns again
    assert np.isclose(d.max(), 4e-9 + 50e-12)
    assert np.allclose(d[rises[1:] > 56e-9], 4e-9)


def test_bus_writes_warm_start():
    lines = loop.bus_pwl([(1, 0x80 | 53), (2, 128), (3, 0x81)], 18e-9)
    names = [ln.split()[0] for ln in lines]
    assert names == ["Vwe", "Va2", "Va1", "Va0"] + [f"Vd{k}" for k in range(7, -1, -1)]

    def level(name, at):
        ln = next(x for x in lines if x.split()[0] == name)
        pts = re.findall(r"(\S+) (\{vdd\}|0)", ln[ln.index("pwl(") + 4:])
        val = 0
        for tt, vv in pts:
            if float(tt) <= at:
                val = 1 if vv == "{vdd}" else 0
        return val

    # each write is held over its reference rise: 18, 22, 26 ns (the deck's warm start: BAND, FINE,
    # then CTRL = 0x81, preset enable and restart)
    for j, (addr, data) in enumerate([(1, 0x80 | 53), (2, 128), (3, 0x81)]):
        at = 18e-9 + j * 4e-9
        assert level("Vwe", at) == 1
        got_a = level("Va2", at) << 2 | level("Va1", at) << 1 | level("Va0", at)
        got_d = sum(level(f"Vd{k}", at) << k for k in range(8))
        assert (got_a, got_d) == (addr, data)
    assert level("Vwe", 30e-9) == 0


def test_deck_runs_at_the_loop_numerics():
    import numerics
    deck = deck_text(ALL)
    assert f".options {numerics.OPTIONS}" in deck
    assert "Vbp nbp 0 pwl(" in deck
    # the supply ramps from a zero start, as the block benches start (uic)
    assert re.search(r"(?m)^\.tran .* uic$", deck)


def synthetic_run(t_lock, e_of_k, n=120, t_gear2=10e-9, vdd=0.7):
    """Vectors of a made-up run: ref rises at (k + 0.5) TREF, fb at e_of_k(k) ps from them, the lock
    flag rising at t_lock (None: never) with the deck's lock clock tl (ns since then), gear 2 from
    t_gear2, an out clock at exactly 20 x the reference."""
    T = loop.TREF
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
    v = {"time": t, "v(ref)": clock(ref_r, T), "v(xtop.fb)": clock(fb_r, T), "v(xtop.out)": clock(out_r, T / 20),
         "v(lock)": np.where(t >= (t_lock if t_lock is not None else 1e9), vdd, 0.0),
         "v(tl)": np.maximum(t - (t_lock if t_lock is not None else 1e9), 0.0) * 1e9,
         "v(gear)": np.where(t >= t_gear2, vdd, 0.0)}
    for name in ("i(vdd)", "i(v.xtop.vmdco)", "i(v.xtop.vmdiv)", "i(v.xtop.vmpd)", "i(v.xtop.vmbuf)"):
        v[name] = np.full_like(t, -1e-3 if name == "i(vdd)" else 2.5e-4)
    return v


T0 = 2.5 * loop.TREF   # the first comparison after the restart, for d0


def test_no_lock_no_figures():
    v = synthetic_run(None, lambda k: 3.0)
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why and res["locked_ns"] == -1
    assert "spe_ps" not in res and "pe_pp_ps" not in res and "power_mw" not in res and "ferr_ppm" not in res


def test_run_ending_before_the_window_gives_no_figures():
    # lock rises 20 cycles before the run ends: fewer than Rules.window cycles in lock
    v = synthetic_run(99.5 * loop.TREF + 25e-12, lambda k: 3.0)
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why and "spe_ps" not in res and res["lock_cycles"] < loop.Rules.window


def test_ring_down_in_the_window_gives_no_figures():
    # a phase still moving 6 ps across the window: its halves disagree by more than 2 ps
    v = synthetic_run(40.5 * loop.TREF + 25e-12, lambda k: 10.0 - 0.2 * k)
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why and "halves" in why and "spe_ps" not in res


def test_lock_figures_and_settling():
    # lock rises 25 ps after rise 40; the window is rises 41..72 at +3 +- 1 ps; the +10 ps reference
    # step (Rules.window rises after the lock flag) pulls e to -7 ps from rise 73, recovering 1 ps a
    # cycle; gear 2 from 10 ns, so the last 100 cycles are all in gear 2
    def e(k):
        if k < 73:
            return 3.0 + (1.0 if k % 2 else -1.0)
        return 3.0 + min(0.0, -10.0 + (k - 73))
    v = synthetic_run(40.5 * loop.TREF + 25e-12, e, n=120)
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why is None
    assert res["lock_cycles"] == loop.Rules.window
    # a 32-cycle window is shorter than the 64 cycles in lock that row phase_pp asks for
    assert abs(res["spe_ps"] - 3.0) < 0.1 and abs(res["pe_pp_short_ps"] - 2.0) < 0.1 and "pe_pp_ps" not in res
    assert res["ferr_cycles"] == loop.Rules.ferr_cycles and abs(res["ferr_ppm"]) < 1.0
    assert abs(res["power_mw"] - 0.7) < 1e-6
    # the 8-cycle mean is within 2 ps of 3 ps once the recovery has gone 8 cycles past -1 ps
    assert 10 <= res["settle_cycles"] <= 20


def test_no_ferr_where_its_span_leaves_gear_2():
    v = synthetic_run(40.5 * loop.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0), t_gear2=120e-9)
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why is None and "spe_ps" in res and "ferr_ppm" not in res


def test_lock_flag_falling_in_the_window_gives_no_figures():
    v = synthetic_run(40.5 * loop.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0))
    t = v["time"]
    v["v(lock)"] = np.where((t > 60 * loop.TREF) & (t < 62 * loop.TREF), 0.0, v["v(lock)"])
    res, _, why = loop.lock_figures(v, 0.7, T0, loop.Rules)
    assert why and "fell" in why and "spe_ps" not in res


def test_phase_pp_over_64_cycles_in_lock():
    class Long(loop.Rules):
        window = 64
    v = synthetic_run(40.5 * loop.TREF + 25e-12, lambda k: 3.0 + (1.0 if k % 2 else -1.0), n=140)
    res, _, why = loop.lock_figures(v, 0.7, T0, Long)
    assert why is None and res["lock_cycles"] == 64
    assert abs(res["pe_pp_ps"] - 2.0) < 0.1 and "pe_pp_short_ps" not in res
