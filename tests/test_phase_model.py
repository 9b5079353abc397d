"""The phase-domain DCO and divider of model/phase_model.py: fit, include file and ngspice runs."""
import copy
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import phase_model as pm  # noqa: E402
import reference  # noqa: E402

REAL = ROOT / "tests" / "cases" / "dco_points_tt.json"


def real_points():
    return json.loads(REAL.read_text())


def synthetic_points():
    """Bands 20..30 on exact lines (5 ps a band, 0.05 ps a fine code), band 25's fine run on a
    line of its own (0.048 ps a code, 0.1 ps slower than its ends' line at f = 100)."""
    bands = {str(c): [300e-12 - 5e-12 * (c - 20), 300e-12 - 5e-12 * (c - 20) - 255 * 0.05e-12] for c in range(20, 31)}
    codes = [100, 110, 120, 130]
    t25 = 275e-12
    line = lambda f: t25 - 100 * 0.05e-12 + 0.1e-12 - 0.048e-12 * (f - 100)
    return {"source": "synthetic", "f0": 5e9, "vdd": 0.7, "bands": bands,
            "fine": {"c": 25, "codes": codes, "periods": [line(f) for f in codes]},
            "kick": 0.03e-12, "tstart": 28e-12, "tq": 15e-12, "div_latency": 21.5e-12, "fb_edge": 3.5e-12}, line


def test_real_points_source():
    p = real_points()
    assert next(iter(p)) == "source"
    assert p["source"].startswith("dco search of model/search.py at tt")


def test_fit_reproduces_real_band_ends():
    p = real_points()
    f = pm.fit(p)
    lsb = f.lsb_fine
    for c, (t0, t255) in p["bands"].items():
        for code, want in ((0, t0), (255, t255)):
            err = f.period(int(c), code) - want
            print(f"band {c} f = {code}: {err * 1e12:+.2e} ps", file=sys.stderr)
            assert abs(err) < lsb / 10


def test_fit_reproduces_real_fine_points():
    p = real_points()
    f = pm.fit(p)
    lsb = f.lsb_fine
    errs = [f.period(p["fine"]["c"], code) - want for code, want in zip(p["fine"]["codes"], p["fine"]["periods"])]
    for code, err in zip(p["fine"]["codes"], errs):
        print(f"band {p['fine']['c']} f = {code}: {err * 1e12:+.4f} ps ({err / lsb:+.2f} LSB)", file=sys.stderr)
    worst = max(errs, key=abs)
    assert abs(worst) < lsb / 10, (f"a fine point is {worst * 1e12:+.4f} ps ({worst / lsb:+.2f} LSB) off the "
                                   f"band's own line (limit LSB/10 = {lsb / 10 * 1e12:.4f} ps)")


def test_known_answer():
    p, line = synthetic_points()
    f = pm.fit(p)
    eps = 1e-22
    # the fine band: its own line over the fine codes, straight on to its ends
    for code in (100, 105, 117, 130):
        assert abs(f.period(25, code) - line(code)) < eps
    assert abs(f.period(25, 0) - 275e-12) < eps
    assert abs(f.period(25, 255) - (275e-12 - 255 * 0.05e-12)) < eps
    ends = lambda c, code: 300e-12 - 5e-12 * (c - 20) - 0.05e-12 * code
    d100 = line(100) - ends(25, 100)
    assert abs(f.period(25, 50) - (ends(25, 50) + d100 * 50 / 100)) < eps
    d130 = line(130) - ends(25, 130)
    assert abs(f.period(25, 200) - (ends(25, 200) + d130 * 55 / 125)) < eps
    # other bands on the line through their ends, and beyond the table its end slope
    for c in (20, 24, 30, 0, 10, 40, 63):
        for code in (0, 77, 255):
            assert abs(f.period(c, code) - ends(c, code)) < eps, (c, code)
    assert abs(f.period(22, 77, 1) - (ends(22, 77) - 0.03e-12)) < eps
    assert abs(f.lsb_fine - 0.048e-12) < 1e-24
    assert abs(f.code_for(1 / line(123.25)) - 123.25) < 1e-9


@pytest.mark.parametrize("spoil", [
    lambda p: p.pop("kick"),
    lambda p: p.pop("bands"),
    lambda p: p["fine"].pop("periods"),
    lambda p: p.__setitem__("tstart", "28p"),
    lambda p: p.__setitem__("f0", float("nan")),
    lambda p: p.__setitem__("fb_edge", -1e-12),
    lambda p: p["bands"].__setitem__("25", [200e-12]),
    lambda p: p["bands"].__setitem__("25", [200e-12, 210e-12]),
    lambda p: p["bands"].__setitem__("64", [200e-12, 190e-12]),
    lambda p: p["bands"].__setitem__("x", [200e-12, 190e-12]),
    lambda p: p.__setitem__("bands", {"25": p["bands"]["25"]}),
    lambda p: p["fine"].__setitem__("c", 40),
    lambda p: p["fine"].__setitem__("codes", [100, 110, 120]),
    lambda p: p["fine"].__setitem__("codes", [100, 100, 120, 130]),
    lambda p: p["fine"].__setitem__("codes", [100, 110, 120, 300]),
    lambda p: p["fine"].__setitem__("periods", list(reversed(p["fine"]["periods"]))),
    lambda p: p.__setitem__("source", ""),
])
def test_garbled_input_raises(spoil):
    p, _ = synthetic_points()
    spoil(p)
    with pytest.raises(pm.PointSetError):
        pm.fit(p)


def test_not_a_point_set_raises(tmp_path):
    with pytest.raises(pm.PointSetError):
        pm.fit([1, 2])
    (tmp_path / "bad.json").write_text("{ no json")
    with pytest.raises(pm.PointSetError):
        pm.load(tmp_path / "bad.json")
    with pytest.raises(pm.PointSetError):
        pm.load(tmp_path / "missing.json")


def test_writer_checks_f0(tmp_path):
    p, _ = synthetic_points()
    p["f0"] = 5.1e9
    with pytest.raises(pm.PointSetError):
        pm.fit(p).write(tmp_path / "fit.sp")
    p["f0"] = 5e9
    with pytest.raises(pm.PointSetError):
        pm.fit(p).write(tmp_path / "fit.sp", ratio=19)
    pm.fit(p).write(tmp_path / "fit.sp", ratio=20)


def test_include_swaps_for_the_cells(tmp_path):
    """The include file's dco_pd and div_pd have the ports of cells/dco.sp and cells/div.sp."""
    path = pm.fit(real_points()).write(tmp_path / "fit.sp")
    text = path.read_text()

    def ports(src, name):
        m = re.search(rf"(?m)^\.subckt {name} ((?:(?!\S+=)\S+ ?)+)", src)
        assert m, name
        return m.group(1).split()
    assert ports(text, "dco_pd") == ports((ROOT / "cells" / "dco.sp").read_text(), "dco")
    assert ports(text, "div_pd") == ports((ROOT / "cells" / "div.sp").read_text(), "div")
    assert re.search(r"(?m)^\.model dco_pd_fit dco_phase$", text)
    assert re.search(r"(?m)^\.model div_pd_fit div_phase$", text)
    assert f"tq={real_points()['tq']:.6e}" in text


def test_missing_compiled_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pm, "OSDI_DIR", tmp_path / "none")
    with pytest.raises(FileNotFoundError):
        pm.load_lines()
    f = pm.fit(real_points())
    with pytest.raises(FileNotFoundError):
        pm.freerun_check(f, tmp_path / "run")


def test_deck_without_the_models_fails(tmp_path):
    """A deck that includes the fit but does not load the models stops ngspice with an error."""
    f = pm.fit(real_points())
    inc = f.write(tmp_path / "fit.sp")
    text = pm.pair_deck("no models", inc, f, [(0, 54)], [(0, 187)], [(0, 0)], "dc {vdd}", 10e-9)
    text = re.sub(r"(?ms)^\.control\npre_osdi .*?^\.endc\n", "", text, count=1)
    assert "pre_osdi" not in text
    with pytest.raises(RuntimeError):
        pm.run_deck(tmp_path, "noload", text)


def test_free_running_check(tmp_path):
    f = pm.fit(real_points())
    rows, s_per_ns, lsb = pm.freerun_check(f, tmp_path)
    print(f"free running: {s_per_ns:.4f} s a simulated ns", file=sys.stderr)
    assert len(rows) == 4
    for code, kick, model, want, err in rows:
        print(f"f = {code} kick = {kick}: {model * 1e12:.6f} ps against {want * 1e12:.6f} ps "
              f"({err / lsb:+.2e} LSB)", file=sys.stderr)
        assert abs(err) < lsb / 10


def test_restart_lands_fb(tmp_path):
    """200 ns of the pair at 5 GHz with one restart (en low one reference cycle): fb's first rise
    after it at tstart + N T + div_latency, at the loop's numerics."""
    f = pm.fit(real_points())
    got, want, s_per_ns, period = pm.restart_check(f, tmp_path)
    print(f"restart: fb at {got * 1e12:.4f} ps, expected {want * 1e12:.4f} ps (T = {period * 1e12:.4f} ps), "
          f"{s_per_ns:.4f} s a simulated ns", file=sys.stderr)
    assert abs(got - want) < 0.2e-12
    assert s_per_ns < 0.1
    assert "timestep too small" not in (tmp_path / "restart.log").read_text()


def test_reference_buffer_lag():
    # a point set without ref_delay (a deck without the buffer) holds the DCO on the ideal reference;
    # with it, the phase model's reference lags by the tree's buffer and refbuf
    pts = real_points()
    assert "tref_offset=0.000000e+00" in " ".join(pm.fit(pts).model_cards())
    pts["ref_delay"] = 15.4e-12
    cards = " ".join(pm.fit(pts).model_cards())
    assert f"tref_offset={reference.DRIVER_DELAY + 15.4e-12:.6e}" in cards
    pts["ref_delay"] = -1e-12
    with pytest.raises(pm.PointSetError):
        pm.fit(pts)
