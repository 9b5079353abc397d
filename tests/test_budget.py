"""Tests of model/budget.py's discrete two-gear bang-bang loop (design review D1, D8, R1, T2, T5):
every figure here is an estimate of a discrete-time model, run with fixed seeds."""
import sys
from pathlib import Path

import numpy as np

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
