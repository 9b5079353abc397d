"""DCO deck helpers: the park-and-restart reference waveform."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dcolib  # noqa: E402
import reference  # noqa: E402


def pwl_points(text):
    """(time, level) pairs of a PWL source written by dcolib (levels as 0 or 1 of vdd)."""
    body = re.search(r"pwl\((.*)\)", text).group(1)
    tok = body.split()
    pts = []
    for t, v in zip(tok[0::2], tok[1::2]):
        m = re.search(r"vdd\*([01])", v)
        pts.append((float(t), float(m.group(1)) if m else float(v)))
    return pts


def test_park_of_a_fast_band_keeps_ref_in_order():
    # plan two coarse codes at 100 ps (a 10 GHz band, faster than any corner's top band)
    w = dcolib.plan([(63, 0, 0), (62, 0, 0)], lambda *_: 100e-12)
    assert w[1][6] and w[1][7] - w[1][3] >= dcolib.PARK_MIN - 1e-15
    pts = pwl_points(dcolib._restart_pwl(w, "ref"))
    times = [t for t, _ in pts]
    # check that time never runs backwards in the PWL
    assert all(b >= a for a, b in zip(times, times[1:]))
    # check that ref rests low for 50 ps at least between the park pulse's fall and the restart's rise
    t_fall_end = w[1][3] + dcolib.PARK_PULSE + reference.RAMP / 2
    t_rise_start = w[1][7] - reference.RAMP / 2
    assert t_rise_start - t_fall_end >= 50e-12 - 1e-15


def test_park_of_a_slow_band_is_its_own():
    # check that a 400 ps band parks for 0.6 of its period plus 60 ps, as before
    w = dcolib.plan([(10, 0, 0), (9, 0, 0)], lambda *_: 400e-12)
    assert abs((w[1][7] - w[1][3]) - (0.6 * 400e-12 + 60e-12)) < 1e-15
