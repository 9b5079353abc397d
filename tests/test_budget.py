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


def test_reference_phase_step_settles_in_gear2():
    # +10 ps reference phase step after 1024 cycles of gear 2, no noise: the 8-cycle running mean of
    # e comes back within 2 ps of its pre-step mean, and stays, within 40 cycles
    n, at = 1536, 1024
    r = np.r_[np.zeros(at + 1), np.full(n - at, 10.0)]
    run = budget.track(ALPHA, GAMMA, FSTAR, n, ref=r, flags=False)
    assert np.all(run.gear[256:] == 2)
    pre = run.e[at - 256:at + 1].mean()
    mean8 = np.convolve(run.e[at + 1:], np.ones(8) / 8, mode="valid")
    ok = np.abs(mean8 - pre) <= 2.0
    bad = np.flatnonzero(~ok)
    settle = 0 if bad.size == 0 else int(bad[-1]) + 1
    assert settle <= 40, f"settles in {settle} cycles"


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
