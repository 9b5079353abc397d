"""Tests of the divider bench's fmax search."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from div import F_GRID, highest_pass  # noqa: E402


def search(fmax_hz):
    """The search over the bench's grid for a divider that passes up to fmax_hz; the points tried."""
    tried = []

    def passes(f):
        tried.append(f)
        return f <= fmax_hz
    return highest_pass(passes, F_GRID), tried


def test_grid_is_the_bench_resolution():
    assert F_GRID[0] == 3.0e9 and F_GRID[-1] == 20.0e9
    assert all(b - a == 0.25e9 for a, b in zip(F_GRID, F_GRID[1:]))


@pytest.mark.parametrize("fmax", [11.75e9, 8.25e9, 10.25e9, 3.0e9, 19.75e9])
def test_finds_the_last_pass_in_seven_tries(fmax):
    found, tried = search(fmax)
    assert found == fmax
    assert len(tried) <= 7
    assert fmax in tried and fmax + 0.25e9 in tried      # both sides of the edge were simulated


def test_between_grid_points_rounds_down():
    found, _ = search(11.9e9)
    assert found == 11.75e9


def test_all_pass_gives_the_top():
    found, tried = search(30e9)
    assert found == 20.0e9 and max(tried) == 20.0e9


def test_none_passes_gives_zero():
    found, tried = search(2e9)
    assert found == 0.0 and min(tried) == 3.0e9


def test_bad_grid_fails():
    with pytest.raises(ValueError):
        highest_pass(lambda f: True, [])
    with pytest.raises(ValueError):
        highest_pass(lambda f: True, [4e9, 3e9])
