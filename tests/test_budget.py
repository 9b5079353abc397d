"""Tests of model/budget.py's discrete two-gear bang-bang loop (design review D1, D8, R1, T2, T5):
every figure here is an estimate of a discrete-time model, run with fixed seeds."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402

N, LSB = 20, 0.051
ALPHA = N * LSB                 # ps a code a reference period
GAMMA = N * 0.46 * LSB          # the kick of 0.46 LSB, ps a period
FSTAR = 128.37                  # the target code: a fractional residual of 0.37 above the restart's


def test_one_period_latency_needs_three_alpha():
    # D1: an integral of 1 code a cycle through f (one period of latency) against the two-sided
    # kick: 2 alpha grows past 40 alpha p-p (and keeps growing), 3 alpha holds well inside it
    pp2 = budget.one_period_latency_pp(ALPHA, 2 * ALPHA)
    pp3 = budget.one_period_latency_pp(ALPHA, 3 * ALPHA)
    assert pp2 > 40 * ALPHA
    assert pp3 < 40 * ALPHA


def test_bandwidth_falls_as_kick_over_noise_falls():
    bw = {(k, w): budget.bandwidth(ALPHA, N * k * LSB, w, window=8192)[0]
          for k, w in ((0.46, 0.3), (0.46, 0.6), (0.23, 0.3))}
    assert bw[(0.46, 0.6)] < bw[(0.46, 0.3)]      # more noise
    assert bw[(0.23, 0.3)] < bw[(0.46, 0.3)]      # less kick


def test_gear2_limit_cycle_without_noise():
    pp, mean = budget.limit_cycle(ALPHA, GAMMA, FSTAR)
    assert pp <= 5.0
    assert abs(mean) <= 12.0
    run = budget.track(ALPHA, GAMMA, FSTAR, 4096, flags=False)
    assert np.mean(np.abs(run.e[2048:])) <= 12.0


def test_sigma_delta_mean_equals_accumulator():
    for acc in (100 * 128, 100 * 128 + 1, 100 * 128 + 37, 100 * 128 + 64, 100 * 128 + 127,
                17 * 128 + 91):
        sd, codes = np.int64(64), []
        for _ in range(256):
            code, sd = budget.sigma_delta(np.int64(acc), sd)
            codes.append(int(code))
        assert abs(np.mean(codes) - acc / 128) <= 1 / 128
        assert set(codes) <= {acc // 128, acc // 128 + 1}    # adjacent codes only


def test_gear1_pulls_in_restart_offset_and_fraction():
    # d0 = +50 ps after the restart, the target 0.37 code above the restart's code, no noise
    run = budget.track(ALPHA, GAMMA, FSTAR, 512, d0=50.0, code0=128)
    g2 = int(np.argmax(run.gear == 2))
    assert run.gear[g2] == 2 and g2 <= 64
    assert np.all(run.gear[g2:] == 2)                 # no way back to gear 1
    assert np.max(np.abs(run.e[256:])) <= 5.0         # pulled in
    assert abs(np.mean(run.acc[256:]) - FSTAR) <= 0.1  # the fraction is in the integral
    assert run.lock[-1] and not run.lol.any()


def test_reference_phase_step_settles_with_catch_up():
    # +10 ps reference phase step after 1024 cycles in lock, no noise: the 8-cycle running mean of
    # e comes back within 2 ps of its pre-step mean, and stays, within 40 cycles; a catch-up may
    # take it (gear 1 at P = 1, review T3), lock stays set and loss of lock never comes
    n, at = 1536, 1024
    r = np.r_[np.zeros(at + 1), np.full(n - at, 10.0)]
    run = budget.track(ALPHA, GAMMA, FSTAR, n, ref=r)
    assert np.all(run.gear[256:at] == 2) and run.lock[at]
    assert run.lock[at:].all() and not run.lol.any()
    pre = run.e[at - 256:at + 1].mean()
    mean8 = np.convolve(run.e[at + 1:], np.ones(8) / 8, mode="valid")
    ok = np.abs(mean8 - pre) <= 2.0
    bad = np.flatnonzero(~ok)
    settle = 0 if bad.size == 0 else int(bad[-1]) + 1
    assert settle <= 40, f"settles in {settle} cycles"


def test_catch_up_only_once_locked_and_back_at_the_reversal():
    # a run of CATCH_RUN equal decisions in lock drops to gear 1 at P = 1 and the next reversal
    # returns to gear 2; before lock a run slips back to gear 1 only at SLIP_RUN
    n, at = 1400, 1024
    r = np.r_[np.zeros(at + 1), np.full(n - at, 30.0)]
    run = budget.track(ALPHA, GAMMA / 4, FSTAR, n, ref=r)
    assert run.lock[at]
    drop = at + int(np.argmax(run.gear[at:] == 1))
    assert drop > at and run.lock[drop]
    d = run.d[drop - budget.CATCH_RUN - 1:drop]                      # the run that dropped it
    assert np.all(d[1:] == d[-1]) and d[0] != d[-1]
    back = drop + int(np.argmax(run.gear[drop:] == 2))
    assert run.d[back - 1] != run.d[back - 2]                        # the reversal read at back
    assert np.all(run.gear[drop:back] == 1)
    held = budget.track(ALPHA, GAMMA / 4, FSTAR, 300, d0=40.0, code0=FSTAR, resume=True)
    first = int(np.argmax(held.gear == 1))
    assert not held.lock[:first + 1].any() and first >= budget.SLIP_RUN


KICK_TT = 0.54                  # ps a kick period: +-0.27 ps about its mean, the kick at tt


def test_settled_resume_locks_in_gear2_within_16_to_32_cycles():
    # T2, T5: a resume on a settled acc (the target's code with its fraction) reads every decision
    # in gear 2 and locks 16..32 cycles after gear 2's first read, without noise and at 0.3 ps a
    # period
    for w in (0.0, 0.3):
        for seed in budget.SEEDS:
            run = budget.track(ALPHA, GAMMA, FSTAR, 200, code0=FSTAR, resume=True, w=w, seed=seed)
            assert np.all(run.gear == 2)
            assert run.acc[0] == round(FSTAR * 128) / 128     # the fraction kept
            t = budget.gear2_lock_time(run)
            assert t is not None and 16 <= t <= 32, f"w = {w}, seed {seed}: lock after {t} cycles"


def test_error_held_by_the_kick_does_not_lock():
    # T5: 0.2 ps a period of frequency error put back every period (the integral can't remove it),
    # held by a +-0.27 ps kick alone: the phase stays within a few ps and the decisions reverse,
    # but their balance keeps lock down for 2000 cycles; with no error the same runs lock
    for w in (0.0, 0.05):
        for held in (-0.2, 0.2):
            run = budget.track(ALPHA, KICK_TT, FSTAR, 2000, code0=FSTAR, resume=True, held=held,
                               w=w, seed=budget.SEEDS)
            assert np.all(run.gear == 2)
            assert np.max(np.abs(run.e[:, 32:])) <= 5.0
            revs = np.diff(run.d, axis=1) != 0
            assert np.all(revs[:, 32:].sum(axis=1) >= 2 * 2000 // 16)   # reversals throughout
            assert not run.lock.any(), f"w = {w}, held {held}: lock"
        run = budget.track(ALPHA, KICK_TT, FSTAR, 200, code0=FSTAR, resume=True, held=0.0, w=w,
                           seed=budget.SEEDS)
        assert run.lock[:, -1].all()


def test_ring_down_does_not_lock():
    # a 40 ps phase offset at a resume slews back in gear 2 with no reversal: no lock until it is in
    for d0 in (-40.0, 40.0):
        run = budget.track(ALPHA, GAMMA, FSTAR, 400, d0=d0, code0=FSTAR, resume=True)
        back = int(np.argmax(np.abs(run.e) <= 5.0))
        assert back > 16 and not run.lock[:back].any()
        assert run.lock[-1]


# ---- jitter budget

def test_integration_of_a_power_law_is_exact():
    # L = A / f^2 (white FM) integrates to sigma_t^2 = 2 A (1/f1 - 1/f2) / (2 pi f0)^2
    f0, a = 5e9, 1e3
    off = np.logspace(3, 9, 61)
    dens = budget._time_density(10 * np.log10(a / off ** 2), f0)
    got = budget.integrate(off, dens)
    f1, f2 = budget.BAND
    want = 2 * a * (1 / f1 - 1 / f2) / (2 * np.pi * f0) ** 2 * 1e24
    assert abs(got / want - 1) < 1e-9
    # a flat density (power law of exponent 0) and 1/f (exponent -1) too
    assert abs(budget.integrate(off, np.full(off.size, 3.0)) / (3.0 * (f2 - f1)) - 1) < 1e-9
    assert abs(budget.integrate(off, 2.0 / off) / (2.0 * np.log(f2 / f1)) - 1) < 1e-9


def test_white_fm_stand_in_has_rms_w_over_a_reference_period():
    # the phase gathered over T = 4 ns: integral of S_t(f) 4 sin^2(pi f T) from 1 Hz up
    w = 0.7
    off = np.logspace(0, 13, 13001)
    _, l = budget.white_fm(w, offsets=off)
    s = budget._time_density(l, 20 * budget.FREF)
    got = np.sqrt(np.trapezoid(s * 4 * np.sin(np.pi * off / budget.FREF) ** 2, off))
    assert abs(got / w - 1) < 0.01


def test_noise_transfer_agrees_with_the_discrete_loop():
    # reference tones through the simulated loop (H, and 1 - H for the ring) against the
    # linearised transfer jitter_estimate uses, at the loop's own rms error; sigma_e off by a
    # factor 2 or a kick of the wrong sign falls outside the same tolerance
    lsb, kick, w = 0.0416, 0.9, 1.5
    alpha, gamma = N * lsb, N * kick * lsb
    rms = budget.rms_error(alpha, gamma, w)
    bins = np.array([128, 256, 512, 1024, 2048])
    freqs = bins * budget.FREF / 16384
    h_sim = budget.transfer(alpha, gamma, w, bins, 0.2 * rms)
    h, ntf = budget.noise_transfer(alpha, gamma, rms, freqs)
    assert np.all(np.abs(h_sim - h) <= 0.18)
    assert np.all(np.abs((1 - h_sim) - ntf) <= 0.18)
    assert np.allclose(h + ntf, 1)
    for wrong in (budget.noise_transfer(alpha, gamma, 2 * rms, freqs)[0],
                  budget.noise_transfer(alpha, gamma, rms / 2, freqs)[0],
                  budget.noise_transfer(alpha, -gamma, rms, freqs)[0]):
        assert np.any(np.abs(h_sim - wrong) > 0.18)


def test_jitter_estimate_parts_and_total():
    w = 1.5
    off, l = budget.white_fm(w)
    res = budget.jitter_estimate(off, {"chain": l + 10 * np.log10(0.5), "tree": l + 10 * np.log10(0.5)}, w, 0.0416, 0.9)
    parts = {k: v for k, v in res.items() if k != "total_ps"}
    assert set(parts) == {"chain", "tree", "sigma_delta", "fine_step", "limit_cycle", "reference"}
    assert all(v > 0 for v in parts.values())
    assert abs(res["total_ps"] - np.sqrt(sum(v ** 2 for v in parts.values()))) < 1e-9
    # the loop only takes ring noise away (in band) and two halves of one source add in power
    f1, f2 = budget.BAND
    free = np.sqrt(budget.integrate(off, budget._time_density(l, 20 * budget.FREF)))
    both = np.hypot(res["chain"], res["tree"])
    assert both < free
    one = budget.jitter_estimate(off, {"ring": l}, w, 0.0416, 0.9)
    assert abs(one["ring"] / both - 1) < 1e-9
    # the reference floor referred to 5 GHz (x N) through |H| <= about 1: under the flat floor's
    ref_flat = np.sqrt(2 * 10 ** ((budget.REF_FLOOR_DBC + 20 * np.log10(20)) / 10) * (f2 - f1)) \
        / (2 * np.pi * 20 * budget.FREF) * 1e12
    assert 0.05 * ref_flat < res["reference"] < 1.2 * ref_flat


def test_garbled_input_fails():
    off, l = budget.white_fm(0.3)
    good = dict(offsets_hz=off, l_ring_dbc_hz={"ring": l}, w_ps=0.3, lsb_ps=0.0416, kick_lsb=0.9)
    bad = [
        dict(l_ring_dbc_hz={"ring": np.where(off > 1e6, np.nan, l)}),     # a NaN
        dict(l_ring_dbc_hz={"ring": l[:-1]}),                              # one short
        dict(offsets_hz=off[::-1]),                                        # not increasing
        dict(offsets_hz=off * 100, ),                                      # band not covered
        dict(l_ring_dbc_hz={}),                                            # no source
        dict(l_ring_dbc_hz=l),                                             # not a dict
        dict(w_ps=0.0), dict(w_ps=float("nan")), dict(lsb_ps=-0.04), dict(kick_lsb=0.0),
    ]
    for change in bad:
        args = {**good, **change}
        try:
            budget.jitter_estimate(**args)
        except ValueError:
            continue
        raise AssertionError(f"accepted {list(change)}")


# ---- the discrete loop's jitter (design review U1) and its noisy phase error (U2)

def test_white_fm_synthesis_has_rms_w_and_no_colour():
    # white FM of w a reference period: increments white, rms w (a factor 2 in power is 41 %)
    w = 0.9
    off, l = budget.white_fm(w)
    inc = budget.ring_increments(off, {"ring": l}, 20 * budget.FREF, 8192, seeds=(1, 2, 3, 4))["ring"]
    assert abs(np.sqrt(np.mean(inc ** 2)) / w - 1) < 0.03
    lag1 = np.mean(inc[:, 1:] * inc[:, :-1]) / np.mean(inc ** 2)
    assert abs(lag1) < 0.03


def test_flicker_keeps_its_colour():
    # S_y = W + F / f with the corner at 1 MHz: the increments' power at 20..60 kHz over that at
    # 20..60 MHz follows increment_density (about 1 + F / W f), not a flat line
    f0, t = 20 * budget.FREF, 1 / budget.FREF
    off = np.logspace(3, 9, 61)
    wl, fl = 2 * (1.0e-12) ** 2 / t, 2 * (1.0e-12) ** 2 / t * 1e6
    l = 10 * np.log10(f0 ** 2 * (wl + fl / off) / (2 * off ** 2))
    cycles = 2 ** 15
    inc = budget.ring_increments(off, {"ring": l}, f0, cycles, seeds=(1, 2, 3, 4))["ring"]
    p = np.mean(np.abs(np.fft.rfft(inc, axis=1)) ** 2, axis=0)[1:]
    f = np.arange(1, cycles // 2 + 1) * budget.FREF / cycles
    want = budget.increment_density(off, l, f0, f)
    lo, hi = (f > 20e3) & (f < 60e3), (f > 20e6) & (f < 60e6)
    got_ratio = p[lo].mean() / p[hi].mean()
    want_ratio = want[lo].mean() / want[hi].mean()
    assert want_ratio > 10
    assert abs(got_ratio / want_ratio - 1) < 0.2


def test_band_rms_of_a_white_sequence():
    # white of variance s^2 sampled at f_ref: flat density s^2 / (f_ref / 2) over the band
    s = 2.0
    x = s * np.random.default_rng(7).standard_normal((8, 2 ** 14))
    spec, scale = budget._segments(x)
    f = np.arange(spec.shape[1]) * budget.FREF / x.shape[1]
    dens = scale * np.mean(np.abs(spec) ** 2, axis=0)
    got = budget.band_rms(f[1:-1], dens[1:-1])
    f1, f2 = budget.BAND
    want = s * np.sqrt((f2 - f1) / (budget.FREF / 2))
    assert abs(got / want - 1) < 0.03
    with pytest.raises(ValueError):
        budget.band_rms(f[100:-1], dens[100:-1])          # starts above 10 kHz


def test_held_discrete_loop_on_white_noise_meets_the_closed_form():
    # white ring noise of w through gear 2 held (no catch-up): the discrete loop's integrated
    # jitter against the linearised loop at the same rms error (jitter_estimate), within 10 %
    # (a factor 2 in power is 41 %)
    w, lsb, kick = 1.5, 0.0416, 0.9
    off, l = budget.white_fm(w)
    sp = budget.loop_spectra(off, {"ring": l}, lsb, kick, seeds=(1, 2, 3, 4), cycles=2 ** 14,
                             slip=False)
    got = budget.loop_figures(sp)
    closed = budget.jitter_estimate(off, {"ring": l}, w, lsb, kick)
    assert abs(got["total_ps"] / closed["total_ps"] - 1) < 0.1, (got, closed)
    assert abs(got["ring"] / closed["ring"] - 1) < 0.1, (got, closed)


def test_loop_parts_add_to_the_total_and_split_by_density():
    w, lsb, kick = 1.5, 0.0416, 0.9
    off, l = budget.white_fm(w)
    src = {"chain": l + 10 * np.log10(0.75), "tree": l + 10 * np.log10(0.25)}
    sp = budget.loop_spectra(off, src, lsb, kick, seeds=(1, 2, 3, 4), cycles=2 ** 14)
    res = budget.loop_figures(sp)
    assert set(res) == {"total_ps", "chain", "tree", "reference", "loop"}
    parts = sum(v ** 2 for k, v in res.items() if k != "total_ps")
    assert abs(parts / res["total_ps"] ** 2 - 1) < 1e-9
    assert abs(res["chain"] / res["tree"] - np.sqrt(3)) < 1e-6      # 3 : 1 in power
    assert 0 < res["reference"] < 0.3 and res["loop"] > 0
    assert sp["lock_falls"] == 0


def test_loop_spectra_refuse_a_garbled_ring():
    off, l = budget.white_fm(0.3)
    for bad in ({"ring": np.where(off > 1e6, np.nan, l)}, {"ring": l[:-1]}, {},
                {"ring": np.full(off.size, -100.0)}):          # flat L: its aliases don't sum
        with pytest.raises(ValueError):
            budget.loop_spectra(off, bad, 0.0416, 0.9, seeds=(1,), cycles=2 ** 14)
    with pytest.raises(ValueError):
        budget.loop_spectra(off, {"ring": l}, 0.0416, float("nan"), seeds=(1,), cycles=2 ** 14)


def test_read_pn_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        budget.read_pn(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"offsets_hz": [1, 2], "by_source": ')
    with pytest.raises(ValueError):
        budget.read_pn(bad)
    bad.write_text('{"offsets_hz": [1, 2], "w_ps": 1.0}')
    with pytest.raises(ValueError):
        budget.read_pn(bad)


def test_window_pp_picks_the_worst_in_both_orders():
    # twenty windows of 64 whose peak-to-peak are 1..20 ps, read forwards and backwards
    e = np.concatenate([np.r_[0.0, k, np.zeros(62)] for k in range(1, 21)])
    for x in (e, e[::-1].copy()):
        pp = budget.window_pp(x, 0)
        assert sorted(pp) == list(range(1, 21))
        lock = np.ones(x.size, bool)
        res = budget.locked_figures(x, lock)
        assert res["pp95_ps"] == pytest.approx(np.percentile(np.arange(1, 21), 95))
        assert res["pp50_ps"] == pytest.approx(10.5)
    with pytest.raises(ValueError):
        budget.window_pp(e[:63], 0)


def test_locked_figures_read_only_after_the_lock_flag():
    # a 100 ps excursion before lock is not read; the flag's fall is a loss of lock
    e = np.zeros((2, 640))
    e[:, 10] = 100.0
    e[1, 300] = 3.0
    lock = np.zeros((2, 640), bool)
    lock[:, 64:] = True
    lock[1, 400:500] = False
    res = budget.locked_figures(e, lock)
    assert res["windows"] == 2 * 9
    assert res["pp95_ps"] < 3.0 + 1e-9 and res["lol"] == 1
    assert abs(res["pe_mean_ps"] - 3.0 / (2 * 576)) < 1e-12
    with pytest.raises(RuntimeError):
        budget.locked_figures(e, np.zeros((2, 640), bool))


def test_noisy_loop_more_noise_more_error_and_garbled_input():
    lsb, kick = 0.0416, 0.9 * 0.0416
    quiet = budget.noisy_loop(lsb, kick, 0.3, cycles=4000)
    loud = budget.noisy_loop(lsb, kick, 1.5, cycles=4000)
    assert quiet["pp50_ps"] < loud["pp50_ps"] <= loud["pp95_ps"]
    assert loud["pe_rms_ps"] > quiet["pe_rms_ps"] and loud["lol"] == 0
    for bad in ((0.0, kick, 1.0), (lsb, float("nan"), 1.0), (lsb, kick, -1.0)):
        with pytest.raises(ValueError):
            budget.noisy_loop(*bad, cycles=4000)
