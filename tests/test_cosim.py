"""beglo_ctrl through d_cosim: model/ctrl.sp in the tiny deck tests/cases/cosim_smoke.sp.

Builds build/cosim/beglo_cosim.so (make cosim), runs the deck in a temporary folder and checks
the register writes of a warm start at N = 20 (c = 45, f = 100), the restart's en, kick_en, the
first tracking steps of f, a refused ratio write, and a resume (FRAC at address 8 through a3, then
CTRL = 0x83) into gear 2 with the fraction in f's first steps. Every measure must be printed."""
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VDD = 0.7

# measure: expected value (logic levels in volts, codes as numbers)
EXPECTED = {
    "c_reset": 51, "f_reset": 255, "en_reset": 0.0, "en_coarse": VDD,   # start band of N = 20
    "en_restart": 0.0, "c_warm": 45, "f_warm": 100, "en_run": VDD,       # warm start
    "kick_before": 0.0, "kick_track": VDD,
    "f_45": 100, "f_49": 108, "f_61": 108, "f_69": 95, "gear_69": 0.0,  # gear 1: P = 8, then 4
    "n_reset": 20, "n_end": 20, "c_end": 45,                            # refused ratio 25
    "lock_end": 0.0, "lol_end": 0.0,
    "en_resume": 0.0, "c_resume": 45, "f_resume": 100, "en_resumed": VDD,  # resume, CTRL = 0x83
    "kick_89": 0.0, "gear_89": 0.0, "kick_91": VDD, "gear_91": VDD,      # gear 2 from 90 ns
    "f_95": 101, "f_99": 100, "n_resume": 20,                            # acc = 100 + 80/128
}


def run_deck(tmp_path):
    print("cosim: make cosim", file=sys.stderr)
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    shutil.copy(ROOT / "build" / "cosim" / "beglo_cosim.so", tmp_path / "beglo_cosim.so")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    print(f"cosim: ngspice {DECK.name} in {tmp_path}", file=sys.stderr)
    out = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    (tmp_path / "ngspice.log").write_text(out.stdout + out.stderr)
    assert out.returncode == 0, out.stderr[-2000:]
    assert "d_cosim failed" not in out.stdout + out.stderr
    meas = {}
    for line in out.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if m:
            meas[m.group(1)] = float(m.group(2))
    return meas


def test_cosim_warm_start(tmp_path):
    meas = run_deck(tmp_path)
    missing = [k for k in EXPECTED if k not in meas]
    assert not missing, "measures not printed: %s" % missing
    wrong = {k: (meas[k], v) for k, v in EXPECTED.items() if abs(meas[k] - v) > 0.01}
    assert not wrong, "measure: (got, expected) %s" % wrong
    # the first tracking step leaves the ref rise at 46 ns after tcq (20 ps) and the bridges
    assert 46.015e-9 < meas["t_f3"] < 46.060e-9, meas["t_f3"]
