"""Temperature ramp harness tests."""
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

TARGET_BAND = 52     # the synthetic table puts 5 GHz at f = 128 of this band
KICK_PS = 0.03


@pytest.fixture(scope="module")
def harness():
    return model_bench.build_harness()


def synthetic(path, move, bands=range(64), w_ps=0.3):
    """A smooth band line (the first band model's seed line, band steps of about 105 codes here),
    5 GHz at f = 128 of TARGET_BAND, every period at the other end times 1 + move."""
    t0 = [570 - c * 440 / 63 for c in range(64)]
    lsb = [0.064 * math.sqrt(t / 200) for t in t0]
    off = 200.0 + 0.5 * KICK_PS - (t0[TARGET_BAND] - lsb[TARGET_BAND] * 128)
    here = {c: [off + t0[c] - lsb[c] * f for f in range(256)] for c in range(64)}
    there = {c: [p * (1 + move) for p in here[c]] for c in bands}
    return model_bench.write_ramp_table(path, here, there, 20, KICK_PS, 20.0, 4.0, w_ps)


# +13 % moves band 52's code about 350 codes: two carries' guards (119 codes up, then about 105 more)
# and the ramp stops 24 codes past the second; +6 % moves it about 170: one carry, the ramp ends at
# the other end; -13 % the same two carries downwards
@pytest.mark.parametrize("move, carries, end", [(0.13, 2, None), (0.06, 1, 1.0), (-0.13, 2, None)])
def test_known_move_gives_its_carries_in_lock(harness, tmp_path, move, carries, end):
    res = model_bench.run_harness(synthetic(tmp_path / "table.txt", move), harness=harness)
    assert res["ramp_carries"] == carries
    assert res["ramp_lol"] == 0 and res["ramp_lock"] == 1
    assert res["ramp_rate_codes"] == 2 ** -9 and res["ramp_rate_share"] == 0.25
    assert res["ramp_excursion_ps"] < 100
    if end is not None:
        assert res["ramp_end_share"] == end
    else:
        assert res["ramp_end_share"] < 1 and res["ramp_span_codes"] == pytest.approx(res["ramp_need_codes"], abs=0.01)


def test_missing_table_fails(harness, tmp_path):
    with pytest.raises(model_bench.BenchError) as err:
        model_bench.run_harness(tmp_path / "none.txt", harness=harness)
    assert not isinstance(err.value, model_bench.RampMiss)


@pytest.mark.parametrize("edit", ["short_band", "rising", "no_kick", "twice", "unknown", "nan"])
def test_malformed_table_fails(harness, tmp_path, edit):
    path = synthetic(tmp_path / "table.txt", 0.13)
    lines = path.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("here 52 "))
    vals = lines[i].split()
    if edit == "short_band":
        lines[i] = " ".join(vals[:-1])
    elif edit == "rising":
        vals[100], vals[101] = vals[101], vals[100]
        lines[i] = " ".join(vals)
    elif edit == "no_kick":
        lines = [ln for ln in lines if not ln.startswith("kick_ps")]
    elif edit == "twice":
        lines.append(lines[i])
    elif edit == "unknown":
        lines.append("temp 125")
    else:
        vals[7] = "nan"
        lines[i] = " ".join(vals)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError) as err:
        model_bench.run_harness(path, harness=harness)
    assert not isinstance(err.value, model_bench.RampMiss)


def test_table_short_of_the_carry_band_fails(harness, tmp_path):
    path = synthetic(tmp_path / "table.txt", 0.13, bands=[TARGET_BAND])
    with pytest.raises(model_bench.BenchError, match="exit 2"):
        model_bench.run_harness(path, harness=harness)


def test_ramp_table_moves_the_fit_by_each_measured_band(tmp_path):
    import json
    points = json.loads((ROOT / "tests" / "cases" / "dco_points_tt.json").read_text())
    fit = model_bench.phase_model.fit(points)
    raw = {int(k): v for k, v in points["bands"].items()}
    ends = {53: (raw[53][0] * 1.08, raw[53][1] * 1.06), 54: (raw[54][0] * 1.07, raw[54][1] * 1.07)}
    path, moves = model_bench.ramp_table(tmp_path / "t.txt", fit, points, ends, 52.0, 4.0, 1.5)
    rows = {tuple(ln.split()[:2]): [float(x) for x in ln.split()[2:]]
            for ln in path.read_text().splitlines() if ln.startswith(("here", "there"))}
    assert sum(k[0] == "here" for k in rows) == 64 and sorted(k[1] for k in rows if k[0] == "there") == ["53", "54"]
    assert moves[53] == pytest.approx((0.08, 0.06))
    here, there = rows[("here", "53")], rows[("there", "53")]
    assert here[0] == pytest.approx(fit.period(53, 0) * 1e12, abs=1e-6)
    assert there[0] / here[0] == pytest.approx(1.08) and there[255] / here[255] == pytest.approx(1.06)
    assert there[128] / here[128] == pytest.approx(1.08 - 0.02 * 128 / 255)


# ---- the measured tt table (tests/cases/model_points_tt.json, each band a straight line through its
# ---- periods at f = 0 and 255, as the logic bench's tb/bands_tt.h), across the tap wrap above 5 GHz
sys.path.insert(0, str(ROOT / "rtl"))
import start_band  # noqa: E402

POINTS = ROOT / "tests" / "cases" / "model_points_tt.json"
WRAP_PAST = 40.0     # codes the ramp runs the wrap's lower band past its carry guard (247)


def wrap_band(rows):
    """The lower band of the first tap wrap (bands 8k + 7, 8k + 8) at or above the 5 GHz pair."""
    w = start_band.band_step(rows)[1]
    while w % 8 != 7:
        w += 1
    return w


def measured(path, rows, place=None):
    """The table shifted so that band place[0] holds 5 GHz (less half the kick) at code place[1]
    (None: as measured), and at the other end every period times 1 + move, the move that takes band
    w's code WRAP_PAST past the carry guard; the next band's code must stay short of its guard (one
    carry across the wrap, and none after it). Returns the file and w."""
    kick = json.loads(POINTS.read_text())["kick"] * 1e12
    lines = {c: [t0 - start_band.lsb(rows, c) * f for f in range(256)] for c, (t0, _) in rows.items()}
    target = 200.0 + 0.5 * kick
    off = 0.0 if place is None else target - lines[place[0]][0] + start_band.lsb(rows, place[0]) * place[1]
    here = {c: [p + off for p in v] for c, v in lines.items()}
    w = wrap_band(rows)
    scale = target / (here[w][0] - (247 + WRAP_PAST) * start_band.lsb(rows, w))
    assert (here[w + 1][0] * scale - target) / (start_band.lsb(rows, w + 1) * scale) < 247 - 24
    there = {c: [p * scale for p in v] for c, v in here.items()}
    return model_bench.write_ramp_table(path, here, there, 20, kick, 20.0, 4.0, 0.3), w


# The 5 GHz lock as measured (the step learned in the cold start, or the default), and band w at
# f = 128, where no neighbour pass runs (the default step STEP_DEF): the carry w -> w + 1 across the
# tap wrap keeps lock, no loss of lock, the phase within D7's 100 ps
@pytest.mark.parametrize("place", [
    pytest.param(None, marks=pytest.mark.xfail(reason=(
        "listed miss: on the resized ring's tt table 5 GHz lies in band 52, three bands below the "
        "tap wrap 55/56, so the ramp from the measured lock makes no carry across the wrap"))),
    pytest.param("wrap", marks=pytest.mark.xfail(reason=(
        "listed miss: the step into tap 0 (55 -> 56) is not even with the others (design review R3), "
        "so the carry on the default step loses lock (pending logic_bench_carries)")))])
def test_carry_across_the_tap_wrap_keeps_lock(harness, tmp_path, capsys, place):
    rows = start_band.read_points(POINTS)
    w = wrap_band(rows)
    path, w = measured(tmp_path / "table.txt", rows, None if place is None else (w, 128.0))
    res = model_bench.run_harness(path, harness=harness)
    log = capsys.readouterr().err
    assert f"c {w} -> {w + 1}, step" in log, f"no carry across the wrap {w}/{w + 1}"
    assert res["ramp_lol"] == 0 and res["ramp_lock"] == 1
    assert res["ramp_excursion_ps"] < 100
