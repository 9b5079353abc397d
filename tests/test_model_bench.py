"""Model bench tests."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import cold  # noqa: E402
import deck  # noqa: E402
import model_bench  # noqa: E402
import phase_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
POINT_SETS = sorted(CASES.glob("*points_tt.json"))
DETECTOR = json.loads((CASES / "detector_tt.json").read_text())


@pytest.mark.parametrize("path", POINT_SETS, ids=lambda p: p.name)
def test_fit_within_a_tenth_lsb_at_its_points(path):
    points = json.loads(path.read_text())
    fit = phase_model.fit(points)
    assert model_bench.table_check(fit, points) < 0.1


@pytest.mark.parametrize("path", POINT_SETS, ids=lambda p: p.name)
def test_table_code_at_5ghz_is_the_fine_line_code(path):
    points = json.loads(path.read_text())
    fit = phase_model.fit(points)
    f = model_bench.table_code(fit, fit.fine_band, 5e9)
    assert abs(f - fit.code_for(5e9)) < 0.05
    assert abs(fit.period(fit.fine_band, f) - 200e-12) < 1e-16


def test_fit_for_takes_the_ratio():
    fit = cold.fit_for(phase_model.load(POINT_SETS[0]), 12)
    assert fit.ratio == 12
    assert fit.tband == phase_model.load(POINT_SETS[0]).tband


def test_cold_deck_is_all_behavioural_with_the_measured_detector(tmp_path):
    fit = cold.fit_for(phase_model.load(POINT_SETS[0]), 14)
    inc = fit.write(tmp_path / "phase_fit.sp", ratio=14)
    swaps = blocks.swaps(DETECTOR)
    text, t_zero = cold.cold_deck(tmp_path / "header.spice", inc, 14, 1e-6, swaps=swaps)
    assert t_zero == deck.Timing.at(deck.Timing.first_write)
    assert "cells.spice" not in text and "None" not in text
    assert not any(ln.startswith(("Vbp ", "Rbp ")) for ln in text.splitlines())
    assert "Vbpc nbpc 0 pwl(" in text
    save = [ln for ln in text.splitlines() if ln.startswith(".save")]
    assert save == [".save " + " ".join(f"v({s})" for s in cold.SAVES)]
    assert "stop when v(done) > 0.5" in text
    # the RATIO write: address 0, data 14, held over the first write's rise
    assert "Vd1 d1 0 pwl(" in text and "Vd0 d0 0 pwl(0 0)" in text
    top = deck.top_text(swaps)
    assert f"pfd_beh trst={DETECTOR['t_rst_ps']:.3f}" in top
    assert f"gfilt_beh dtf={DETECTOR['dtf_ps']:.3f}" in top
    assert f"uo_latch_lvl tcq={DETECTOR['dec_tcq_ps']:.3f}" in top


def test_breakpoints_fine_around_both_reference_edges():
    rises = [deck.Timing.at(k) for k in range(3)]
    line = cold.breakpoints(rises, 20e-9)[0]
    times = np.array([float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]])
    for t0 in rises + [r + deck.TREF / 2 for r in rises]:
        near = times[np.abs(times - t0) <= cold.BP_BEFORE + 1e-15]
        assert np.any(np.abs(near - t0) < 1e-16)
        assert np.max(np.diff(near)) <= cold.FINE_BP * 1.0001


def test_bw_shifts_add_up_to_the_input():
    shifts, u = cold.bw_shifts(7, 30.0, 0.3, 1, 300)
    rises = deck.ref_rises(deck.Timing.at(7 + 300), shifts)
    got = (np.array(rises[7:7 + 300]) - np.array([deck.Timing.at(k) for k in range(7, 7 + 300)])) * 1e12 - 30.0
    assert np.allclose(got, u, atol=1e-6)
    shifts2, u2 = cold.bw_shifts(7, 30.0, 0.3, 1, 300)
    assert np.array_equal(u, u2)


def test_transfer_reads_a_known_first_order_loop():
    # fb follows u through y[k] = y[k-1] + g (u[k-1] - y[k-1]): |H| falls 3 dB near g / (2 pi T)
    g = 0.1
    n = cold.BW_SETTLE + cold.BW_WINDOW + 4
    _, u = cold.bw_shifts(0, 0.0, 0.3, 2, n)
    y = np.zeros(n)
    for k in range(1, n):
        y[k] = y[k - 1] + g * (u[k - 1] - y[k - 1])
    r = np.array([deck.Timing.at(k) for k in range(n)]) + u * 1e-12
    e = (y - u) * 1e-12
    freqs, cross, power = cold.spectra(r, e, deck.Timing.at(0), u)
    h = cold.transfer([(cross, power)])
    z = np.exp(2j * np.pi * freqs * deck.TREF)
    want = g / (z - 1 + g)
    # a random walk leaks into the lowest bins through the window: a few % there, under 2 % above
    assert np.allclose(np.abs(h), np.abs(want), rtol=0.05)
    assert np.allclose(np.abs(h)[2:], np.abs(want)[2:], rtol=0.02)
    bw = cold.corner_3db(freqs, np.abs(h))

    # output noise the input does not drive averages out of the cross spectrum
    noisy = e + np.random.default_rng(5).normal(0.0, 0.2e-12, n)
    runs = [cold.spectra(r, noisy, deck.Timing.at(0), u)[1:]]
    assert np.allclose(np.abs(cold.transfer(runs))[:4], np.abs(want)[:4], rtol=0.2)
    w = np.logspace(5, 9, 20001)
    zz = np.exp(2j * np.pi * w * deck.TREF)
    exact = w[np.argmax(np.abs(g / (zz - 1 + g)) < 1 / np.sqrt(2))]
    assert bw == pytest.approx(exact, rel=0.1)


def test_corner_3db_none_without_a_fall():
    f = np.array([1e6, 2e6, 4e6])
    assert cold.corner_3db(f, np.array([1.0, 0.9, 0.8])) is None
    assert cold.corner_3db(f, np.array([0.5, 0.4, 0.3])) is None
    assert cold.corner_3db(f, np.array([1.0, 0.8, 0.6])) == pytest.approx(
        np.exp(np.log(2e6) + (np.log(4e6) - np.log(2e6)) * (0.8 - 1 / np.sqrt(2)) / 0.2))


def test_band_for_picks_the_band_nearest_its_middle():
    ends = {0: (210e-12, 195e-12), 1: (203e-12, 190e-12), 2: (199e-12, 185e-12)}
    c, f = blocks.band_for(ends, 5e9)
    assert c == 0 and f == pytest.approx((210 - 200) / 15 * 255)
    with pytest.raises(RuntimeError):
        blocks.band_for(ends, 10e9)


def test_noisy_loop_prints_its_five_figures():
    # U2: the discrete loop at a corner's LSB, kick and w, read in lock; a garbled input fails
    lsb = 0.0416
    res = model_bench.noisy_loop(lsb, 0.9 * lsb, 1.2)
    assert list(res) == ["loop_pp95_ps", "loop_pp50_ps", "loop_pe_mean_ps", "loop_pe_rms_ps", "loop_lol"]
    assert 0 < res["loop_pp50_ps"] < res["loop_pp95_ps"] < 60
    assert abs(res["loop_pe_mean_ps"]) < 1 and 0 < res["loop_pe_rms_ps"] < res["loop_pp95_ps"]
    assert res["loop_lol"] == 0
    with pytest.raises(ValueError):
        model_bench.noisy_loop(lsb, 0.9 * lsb, float("nan"))


def test_start_bands_read_from_the_package(tmp_path):
    got = blocks.start_bands()
    assert sorted(got) == list(range(10, 21))
    assert all(0 <= c <= 63 for c in got.values())
    assert got[10] < got[20]
    # a package without every ratio fails
    pkg = tmp_path / "pkg.sv"
    pkg.write_text("".join(f"      5'd{n}: return 6'd{n + 20};\n" for n in range(10, 20)))
    with pytest.raises(RuntimeError):
        blocks.start_bands(pkg)
    pkg.write_text("garbled")
    with pytest.raises(RuntimeError):
        blocks.start_bands(pkg)


def linear_est(c, f, k=0):
    # 7 ps a band, 0.05 ps a fine code: 2.5 GHz near band 28, 5 GHz near band 56
    return (600 - 7 * c - 0.05 * f) * 1e-12


def test_band_span_from_the_start_bands_to_the_lock_bands():
    starts = {n: 30 + n for n in range(10, 21)}          # 40..50
    table = {c: (linear_est(c, 0), linear_est(c, 255)) for c in range(64)}
    l10, l20 = blocks.band_for(table, 2.5e9)[0], blocks.band_for(table, 5e9)[0]
    assert (l10, l20) == (28, 56)
    span = blocks.band_span(linear_est, range(10, 21), 3, margin=2, starts=starts)
    assert span == list(range(l10 - 2, l20 + 3 + 2 + 1))
    # the ratios' order does not matter; the start bands widen the span
    assert blocks.band_span(linear_est, [20, 15, 10], 3, margin=2, starts=starts) == span
    wide = {n: 5 for n in range(10, 21)}
    assert blocks.band_span(linear_est, range(10, 21), 0, margin=2, starts=wide)[0] == 5
    # a ratio no band holds takes the table's end
    assert blocks.band_span(linear_est, range(10, 31), 0, margin=2, starts=starts)[-1] == 63
    assert blocks.band_span(linear_est, range(5, 21), 0, margin=2, starts=starts)[0] == 0


def test_unmeasured_lists_visited_and_ramp_bands_outside_the_table():
    def run(cs):
        rows = np.zeros((len(cs), 6))
        rows[:, 2] = cs
        return {"rows": rows}
    res = {10: run([22, 21, 20, 21]), 20: run([51, 52, 53, 52])}
    measured = {str(c): None for c in range(20, 56)}
    assert model_bench.unmeasured(res, measured, side=3) == []
    assert model_bench.unmeasured(res, {str(c): None for c in range(21, 55)}, side=3) == [20, 55]
    # without the N = 20 run only the visited bands count
    assert model_bench.unmeasured({10: res[10]}, {str(c): None for c in range(21, 23)}, side=3) == [20]
