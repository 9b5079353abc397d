"""Ring noise tests."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import ring_noise as rn  # noqa: E402

T = 200e-12


def synthetic_edges(kicks, shifts, guard, n=120, a_rise=13e-12, a_fall=111e-12):
    """Out's edges of a ring of period T whose phase steps by shifts[k] at kicks[k]; the edges
    inside each guard carry a transient of their own."""
    rise, fall = [], []
    for a, dst in ((a_rise, rise), (a_fall, fall)):
        for m in range(n):
            t = a + m * T
            t += sum(s for k, s in zip(kicks, shifts) if k < t)
            if any(k < t < k + guard - 5e-12 for k in kicks):
                t += 3e-12
            dst.append(t)
    return np.array(rise), np.array(fall)


def test_kick_shifts_recovers_known_steps():
    kicks = 3e-9 + np.arange(30) * 3 * T + np.linspace(0.5, 1.5, 30) * T
    shifts = 1e-13 * np.sin(np.arange(30))
    rise, fall = synthetic_edges(kicks, shifts, 1.2 * T)
    got = rn.kick_shifts(rise, fall, kicks, T * (1 + 1e-6), 1.2 * T)
    assert np.max(np.abs(got - shifts)) < 1e-17


def test_isf_from_kicks_against_kick_time():
    # a known ISF (a triangle of 4e4 s/C about the edge at 60 ps): each kick's shift is q times it
    gamma = lambda d: 4e4 * np.maximum(0, 1 - np.abs(d) / 12e-12)
    q = 3e-18
    offsets = np.linspace(-9e-12, 9e-12, 7)
    kicks = 3e-9 + np.arange(7) * 3 * T + 60e-12 + offsets
    rise, fall = synthetic_edges(kicks, q * gamma(offsets), 1.2 * T)
    g = rn.kick_shifts(rise, fall, kicks, T, 1.2 * T) / q
    samples = [(0, d, x) for d, x in zip(offsets, g)] + [(1, d, 0.0) for d in offsets]
    t = np.linspace(0, T, 401)
    isf = rn.isf_on(t, samples, [60e-12, 160e-12], T)
    inside = np.abs(t - 60e-12) <= 9e-12
    assert np.allclose(isf[inside], gamma(t[inside] - 60e-12), rtol=1e-6)
    assert np.all(isf[np.abs(t - 60e-12) > 12e-12] == 0)


def test_white_noise_on_known_isf_gives_known_level():
    # white current noise S on a net whose ISF is G over a quarter of the period
    n, S, G = 40, 2e-24, 5e4
    gain = np.where(np.arange(n) < n // 4, G, 0.0)
    s = np.repeat((gain ** 2 * S)[:, None, None], len(rn.NOISE_FREQS), axis=2)
    W, F = rn.combine(s, np.sign(gain)[:, None], ["chain"])
    assert W["chain"] == pytest.approx(G ** 2 * S / 4, rel=1e-9)
    assert F["chain"] == pytest.approx(0.0, abs=1e-30)
    f0 = 5e9
    level = rn.phase_noise(f0, np.array([1e6]), W["chain"], F["chain"])[0]
    assert level == pytest.approx(10 * np.log10(f0 ** 2 * G ** 2 * S / 4 / 2 / 1e12), abs=1e-9)
    # the rms timing error over 4 ns: W T / 2
    assert rn.increment_rms(W["chain"], 0.0, 4e-9) == pytest.approx(np.sqrt(G ** 2 * S / 4 * 2e-9), rel=1e-9)


def test_flicker_through_isf_of_both_signs():
    # flicker K / f on a net with ISF +G for half the period and -G for the other half: the means
    # cancel, so no flicker reaches the phase; on +G throughout, all of it does
    n, K, G = 20, 1e-18, 3e4
    fr = np.asarray(rn.NOISE_FREQS)
    for gain, want in ((np.where(np.arange(n) < n // 2, G, -G), 0.0), (np.full(n, G), G ** 2 * K)):
        s = (gain ** 2)[:, None, None] * (K / fr)[None, None, :]
        W, F = rn.combine(s, np.sign(gain)[:, None], ["tree"])
        assert F["tree"] == pytest.approx(want, rel=1e-6, abs=1e-12)
        assert W["tree"] == pytest.approx(0.0, abs=1e-30)


def noise_file(path, n_bias, devs, value=1e-10):
    rows = [f"{f:.8e} {value:.8e}" for _ in range(n_bias * (len(devs) + 1)) for f in rn.NOISE_FREQS]
    path.write_text("\n".join(rows) + "\n")
    return rows


def test_noise_file_read_and_garbled(tmp_path):
    devs = ["na", "nb"]
    p = tmp_path / "noise.data"
    rows = noise_file(p, 3, devs)
    s, total = rn.read_noise(p, 3, devs)
    assert s.shape == (3, 2, len(rn.NOISE_FREQS)) and total.shape == (3, len(rn.NOISE_FREQS))
    p.write_text("\n".join(rows[:-1]) + "\n")                       # a row short
    with pytest.raises(rn.NoiseError):
        rn.read_noise(p, 3, devs)
    p.write_text("\n".join(rows[:-1] + ["1e9 nan"]) + "\n")          # not a number
    with pytest.raises(rn.NoiseError):
        rn.read_noise(p, 3, devs)
    p.write_text("\n".join(rows[:-1] + ["1e9 1e-10 x"]) + "\n")      # garbled
    with pytest.raises(rn.NoiseError):
        rn.read_noise(p, 3, devs)
    with pytest.raises(rn.NoiseError):
        rn.read_noise(tmp_path / "missing.data", 3, devs)


def test_kick_without_edges_fails():
    kicks = 3e-9 + np.arange(5) * 3 * T
    rise, fall = synthetic_edges(kicks, np.zeros(5), 1.2 * T)
    with pytest.raises(rn.NoiseError):
        rn.kick_shifts(rise, fall, kicks, T, 2.9 * T)                # every edge inside a guard


def test_flatten_names_and_unknown_element(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt inv vdd vss a y\nNn y a vss vss nmos_lvt nfin=2 l=40n\n"
                   "Cw y vss {0.15f*cspread}\n.ends\n"
                   ".subckt two vdd vss a z\nX1 vdd vss a m inv\nX2 vdd vss m z inv\n.ends\n")
    subs = rn.read_subckts(net)
    lines = rn.flatten(subs, "two", ["vdd", "vss", "in", "out"], "xd.")
    assert lines[0].split()[:5] == ["Nxd_x1_n", "xd.m", "in", "vss", "vss"]
    assert lines[2].split()[1:3] == ["out", "xd.m"]
    net.write_text(".subckt bad a b\nL1 a b 1n\n.ends\n")
    with pytest.raises(rn.NoiseError):
        rn.flatten(rn.read_subckts(net), "bad", ["p", "q"], "xd.")


def test_device_groups():
    assert rn.device_group("Nxd_xcore_ne1a") == "chain"
    assert rn.device_group("Nxd_xcore_pA") == "chain"
    assert rn.device_group("Nxd_xcore_nt1_0e") == "tree"
    assert rn.device_group("Nxd_xcore_niso3") == "tree"
    assert rn.device_group("Nxd_xcore_ntp2") == "driver"
    assert rn.device_group("Nxd_xcore_ndrv") == "driver"
    assert rn.device_group("Nxd_xcore_ng2") == "driver"
    assert rn.device_group("Nxd_xbank_ns3") == "bank"
    assert rn.device_group("Nxd_xcore_nfm2") == "other"


def test_switches_that_stay_on_join_nets():
    # a transmission gate on (n gate at a code bit of 1, p gate at a static low net), one off
    # (its n gate moving with the ring), and an inverter (gate moving): only the first joins
    lines = ["Nxd_n1 xd.a c0 xd.b vss nmos_lvt nfin=2 l=20n",
             "Nxd_p1 xd.a xd.lo xd.b vdd pmos_lvt nfin=2 l=20n",
             "Nxd_n2 xd.b xd.osc xd.c vss nmos_lvt nfin=2 l=20n",
             "Nxd_n3 xd.d xd.a vss vss nmos_lvt nfin=2 l=20n"]
    t = np.linspace(0, 3e-9, 301)
    vec = {"time": t, "v(xd.lo)": np.zeros_like(t), "v(xd.osc)": 0.35 + 0.35 * np.sin(2e10 * t)}
    reach = rn.switched(lines, vec, 0.7, c=1, f=0)
    assert reach("xd.a") == {"xd.a", "xd.b"}
    assert reach("xd.c") == {"xd.c"}
