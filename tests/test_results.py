"""Tests of doc/results.py's datasheet tables."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def log(msg):
    print(f"[test_results] {msg}", file=sys.stderr, flush=True)


def runs(*names):
    return results.Runs([(CASES / n, f"case {n}") for n in names])


def row_of(text, *starts):
    """The table line whose first cells are starts."""
    head = "| " + " | ".join(starts) + " |"
    hits = [line for line in text.splitlines() if line.startswith(head)]
    assert len(hits) == 1, f"{head}: {len(hits)} lines"
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_margin_moves():
    log("margin table from the hand-written dco logs at tt, wlbank 1 and 2")
    text = results.margin_table(runs("run"))
    # overlap 40 -> 50 codes against >= 32: margins +8 and +18, moved by +10
    cells = row_of(text, "least band overlap", "codes", "tt")
    assert cells[3:8] == ["40", "50", "+8", "+18", "+10"]
    assert cells[8] == "dco_overlap (>= 32)"
    # fine step 0.05 -> 0.062 % against <= 0.06: the margin falls through zero
    cells = row_of(text, "largest fine step", "%", "tt")
    assert cells[5:8] == ["+0.01", "-0.002", "-0.012"]
    # f_low against the tighter of its two rows (2.43 GHz, not 2.5)
    cells = row_of(text, "lowest frequency", "GHz", "tt")
    assert cells[5:8] == ["+0.43", "+0.33", "-0.1"]
    assert cells[8] == "dco_headroom_low (<= 2.43)"
    # the kick has no row: its value's move is given
    cells = row_of(text, "kick at the 5 GHz code", "LSB", "tt")
    assert cells[5:8] == ["no row", "no row", "value +0.15"]
    # power is held at tt only; ff_hot's wlbank 2 run is missing
    assert row_of(text, "power at 5 GHz", "mW", "tt")[5] == "+2"
    cells = row_of(text, "power at 5 GHz", "mW", "ff_hot")
    assert cells[3:6] == ["0.8", "not measured", "row held at tt only"]
    cells = row_of(text, "least band overlap", "codes", "ff_hot")
    assert cells[3:8] == ["33", "not measured", "+1", "not measured", "not measured"]
    assert row_of(text, "least band overlap", "codes", "ss_hot")[3:5] == ["not measured", "not measured"]


def test_margin_worst_row_either_order():
    log("the tightest row binds, whichever order the rows come in")
    a = [("wide", None, 2.5, False), ("tight", None, 2.43, False)]
    assert results.margin(2.0, "tt", a) == pytest.approx((0.43, "tight"))
    assert results.margin(2.0, "tt", a[::-1]) == pytest.approx((0.43, "tight"))
    two = [("both", 1.0, 3.0, False)]
    assert results.margin(1.5, "tt", two) == pytest.approx((0.5, "both"))
    assert results.margin(2.8, "tt", two) == pytest.approx((0.2, "both"))


def test_stretch_pair_one_missed_either_order():
    log("a stretch pair is met only where both of its figures hold")
    power_ok = ("power_stretch", None, 6.0, 0.774, "mW")
    jitter_missed = ("jitter", None, 5.0, 6.16, "ps rms")
    s = results.pair_status(power_ok, jitter_missed)
    assert s.startswith("unmet (stretch)") and "jitter 6.16" in s and "power_stretch" not in s
    jitter_ok = ("jitter_stretch", None, 3.5, 3.0, "ps rms")
    power_missed = ("power", None, 12.0, 13.0, "mW")
    s = results.pair_status(jitter_ok, power_missed)
    assert s.startswith("unmet (stretch)") and "power 13" in s and "jitter_stretch" not in s
    s = results.pair_status(("jitter_stretch", None, 3.5, 4.0, "ps rms"), ("power", None, 12.0, 0.7, "mW"))
    assert s.startswith("unmet (stretch)") and "jitter_stretch 4" in s
    assert results.pair_status(jitter_ok, ("power", None, 12.0, 0.7, "mW")) == "met (stretch)"
    s = results.pair_status(power_ok, ("jitter", None, 5.0, None, "ps rms"))
    assert s.startswith("not measured (stretch)") and "jitter" in s


def test_sign_off_table_judges_stretch_by_pair():
    log("the sign-off table: power_stretch at 0.774 mW is unmet while the jitter misses")
    text = results.table(CASES / "sheet" / "figures" / "values.csv")
    status = row_of(text, "power_stretch")[-1]
    assert status.startswith("unmet (stretch)") and "jitter 6.16" in status
    status = row_of(text, "jitter_stretch")[-1]
    assert status.startswith("unmet (stretch)") and "jitter_stretch 6.16" in status
    assert row_of(text, "power")[-1] == "met"


def test_fom_known_answer():
    log("FOM of known sigma and power")
    assert results.fom_db(1.0, 1.0) == pytest.approx(-240.0)
    assert results.fom_db(2.0, 10.0) == pytest.approx(-240.0 + 20 * 0.30103 + 10, abs=1e-3)
    assert results.fom_db(6.16, 0.774) == pytest.approx(-225.32, abs=0.01)
    with pytest.raises(ValueError):
        results.fom_db(0.0, 1.0)


def test_power_table_and_not_measured():
    log("power by block: reference buffer and logic not measured, FOM and stretch pairs")
    text = results.power_table(runs("run"))
    assert row_of(text, "DCO (dco_core, dco_bank)")[1:] == ["0.48", "tloop, tt [1]"]
    assert row_of(text, "reference buffer (refbuf)")[1:] == ["not measured", "-"]
    assert row_of(text, "logic (beglo_ctrl, flow)")[1:] == ["not measured", "-"]
    assert row_of(text, "every transistor block of the loop (row power)")[1] == "0.774"
    assert row_of(text, "sigma delta")[1] == "0.22"
    assert row_of(text, "total (row jitter)")[1] == "6.16"
    assert "= -225.3 dB" in text
    assert row_of(text, "power_stretch")[-1].startswith("unmet (stretch): jitter 6.16")
    assert row_of(text, "jitter_stretch")[-1].startswith("unmet (stretch): jitter_stretch 6.16")


def test_logic_power_from_the_flow_run():
    log("the flow bench's logic_power_uw, in mW")
    text = results.power_table(runs("run", "flow"))
    assert row_of(text, "logic (beglo_ctrl, flow)")[1:] == ["0.025", "flow [2]"]


def test_reference_buffer_power_when_printed(tmp_path):
    log("a tloop log with power_ref_mw")
    d = tmp_path / "tloop" / "tt"
    d.mkdir(parents=True)
    d.joinpath("command.log").write_text("power_mw = 0.8\npower_ref_mw = 0.012\n")
    text = results.power_table(results.Runs([(tmp_path, "scratch")]))
    assert row_of(text, "reference buffer (refbuf)")[1] == "0.012"
    assert "not measured" in "".join(row_of(text, "DCO (dco_core, dco_bank)"))


def test_budget_takes_each_wlbank_figures():
    log("the budget table: each column on its own LSB and kick")
    seen = []

    def point(lsb, kick, pn):
        seen.append((lsb, kick, pn[2]))
        return {"bw_hz": 4.0e6 + 1e6 * len(seen), "rms_ps": 5.0, "settle_cycles": 20 + len(seen), "catch": 0,
                "longest": 30, "lol": False, "jitter_ps": 5.5}
    text = results.budget_table(runs("run"), point)
    assert seen == [(0.04, 0.65, 1.5), (0.05, 0.8, 1.5)]
    assert row_of(text, "bandwidth of gear 2, MHz")[1:3] == ["5", "6"]
    assert row_of(text, "+10 ps step settled, cycles")[1:3] == ["21", "22"]
    assert "--at 0.05 0.8" in text and "not rerun at wlbank 2" in text


def test_garbled_inputs_fail(tmp_path, monkeypatch):
    log("a garbled log and a garbled pn.json fail")
    with pytest.raises(results.Garbled):
        results.power_table(runs("garbled"))
    wrote = []
    monkeypatch.setattr(results, "put", lambda *a: wrote.append(a))
    with pytest.raises(SystemExit) as e:
        results.main(["--run", str(CASES / "garbled"), "case garbled", "--blocks", "power"])
    assert "0.4x8" in str(e.value) and not wrote
    for bad in ("power_mw = nan\n", "power_mw = \n"):
        with pytest.raises(results.Garbled):
            results.read_figures(bad, "case")
    d = tmp_path / "pn" / "tt"
    d.mkdir(parents=True)
    d.joinpath("command.log").write_text("jitter_ps = 6\n")
    d.joinpath("pn.json").write_text('{"w_ps": 1.5}')
    for wl in ("tt", "tt_wlbank_2"):
        (tmp_path / "dco" / wl).mkdir(parents=True)
        (tmp_path / "dco" / wl / "command.log").write_text("lsb_ps = 0.04\nkick_lsb = 0.6\n")
    with pytest.raises(results.Garbled):
        results.budget_table(results.Runs([(tmp_path, "scratch")]), lambda *a: None)


def test_no_run_folder_fails():
    log("a run folder that is not there fails")
    with pytest.raises(SystemExit):
        results.Runs([(CASES / "nokit", "none")])
