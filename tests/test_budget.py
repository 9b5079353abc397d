"""Tests of model/budget.py's discrete two-gear bang-bang loop (design review D1, D8, R1): every
figure here is an estimate of a discrete-time model, run with fixed seeds."""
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
