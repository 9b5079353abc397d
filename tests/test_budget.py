"""Tests of model/budget.py's discrete bang-bang loop (design review D1: stability against the kick
and the integral path's latency)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402

ALPHA = 20 * 0.064  # N = 20, LSB 0.064 ps


def test_one_period_latency_needs_three_alpha():
    # one period of integral latency: beta = 2 alpha grows without bound, 4 alpha settles
    assert not budget.stable(ALPHA, 2 * ALPHA, "one", noise=0.3)
    assert budget.stable(ALPHA, 4 * ALPHA, "one", noise=0.3)


def test_half_period_latency_stable_at_two_alpha():
    assert budget.stable(ALPHA, 2 * ALPHA, "half", noise=0.3)
    assert not budget.stable(ALPHA, 1 * ALPHA, "half", noise=0.3)


def test_chosen_kick_limit_cycle_within_phase_budget():
    # 12 kick cells: beta = 6 alpha; the limit cycle must sit well inside the 15 ps of row phase_pp
    pp, mean, run = budget.limit_cycle(ALPHA, 6 * ALPHA, "one", noise=0.3)
    assert pp < 10.0
    assert abs(mean) < 1.0
    assert run <= 8


def test_without_noise_limit_cycle_is_a_few_alpha():
    pp, _, _ = budget.limit_cycle(ALPHA, 6 * ALPHA, "one", noise=0.0)
    assert 2 * ALPHA <= pp <= 8 * ALPHA


def test_phase_transfer_passes_slow_tones():
    # a slow reference tone is followed (gain near 1) by any stable loop
    g = budget.phase_transfer(ALPHA, 4 * ALPHA, 0.5e6, amp_ps=5.0, noise=0.0)
    assert 0.8 < g < 1.25


def test_bandwidth_depends_on_tone_size():
    # review case 4: a bang-bang loop's bandwidth falls as the tone grows
    small = budget.bandwidth(ALPHA, 4 * ALPHA, amp_ps=1.0)
    large = budget.bandwidth(ALPHA, 4 * ALPHA, amp_ps=50.0)
    assert large < small


def test_kick_of_six_alpha_settles_a_phase_step_faster():
    # the 50 ps reference phase step of the loop bench: 6 alpha settles sooner than 4 alpha
    def settle(beta):
        n, step_at = 1200, 600
        r = [0.0] * (step_at + 1) + [50.0] * (n - step_at)
        es, _ = budget.track(ALPHA, beta, n=n, ref=r, e0=0.0, noise=0.3)
        pre = es[step_at - 200:step_at].mean()
        run = [abs(sum(es[i:i + 8]) / 8 - pre) <= 5.0 for i in range(step_at, n - 8)]
        return next(i for i in range(len(run)) if all(run[i:]))
    assert settle(6 * ALPHA) < settle(4 * ALPHA)
