"""The loop deck of model/loop.py: the transistor deck holds no behavioural block, the seed deck
swaps each block, and the reference and bus sources say what the logic expects."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

ALL = set(loop.BLOCKS)


def deck_text(blocks):
    return loop.deck(Path("header.spice"), Path("cells.spice"), blocks, 53, 128, loop.Timing(),
                     800e-9, 600e-9, 4e-12)


def test_transistor_top_has_no_behavioural_block():
    top = loop.top_text(ALL)
    assert "_beh" not in top
    deck = deck_text(ALL)
    assert "_beh" not in deck
    # the leaf cells come from the netlist, the parents from cells/
    assert ".include cells.spice" in deck
    assert f".include {ROOT / 'cells' / 'dco.sp'}" in deck
    assert f".include {ROOT / 'cells' / 'div.sp'}" in deck
    # the only behavioural part left is the co-simulated logic
    assert re.search(r"(?m)^Xctl .* ctrl$", deck, re.S) or "lock lol ctrl" in deck


def test_every_block_instance_is_a_transistor_cell():
    top = loop.top_text(ALL)
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert models == {"dco", "div", "pfd", "gfilt", "uo_latch", "outbuf"}


def test_seed_deck_swaps_every_block():
    top = loop.top_text(set())
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert models == {b[2] for b in loop.BLOCKS.values()}
    deck = deck_text(set())
    assert ".include cells.spice" not in deck


def test_one_block_swapped():
    top = loop.top_text({"pfd"})
    models = set(re.findall(r"(?m)^X\S+ .* (\w+)$", top))
    assert "pfd" in models and "pfd_beh" not in models and "dco_beh" in models


def test_reference_step():
    pwl = loop.ref_pwl(100e-9, 50e-9, 50.0)
    pts = np.array([[float(a.replace("{vdd}", "0.7")) for a in p.split()]
                    for p in re.findall(r"(\S+ \S+)(?= |\))", pwl[4:])])
    t, v = pts[:, 0], pts[:, 1]
    rises = t[1:][(v[1:] > 0.35) & (v[:-1] < 0.35)]
    d = np.diff(rises)
    assert np.allclose(d[rises[1:] < 50e-9], 4e-9)
    # one period 50 ps longer at the step, then 4 ns again
    assert np.isclose(d.max(), 4e-9 + 50e-12)
    assert np.allclose(d[rises[1:] > 56e-9], 4e-9)


def test_bus_writes_warm_start():
    lines = loop.bus_pwl([(1, 0x80 | 53), (2, 128), (3, 1), (0, 20)], 18e-9)
    names = [ln.split()[0] for ln in lines]
    assert names == ["Vwe", "Va2", "Va1", "Va0"] + [f"Vd{k}" for k in range(7, -1, -1)]

    def level(name, at):
        ln = next(x for x in lines if x.split()[0] == name)
        pts = re.findall(r"(\S+) (\{vdd\}|0)", ln[ln.index("pwl(") + 4:])
        val = 0
        for tt, vv in pts:
            if float(tt) <= at:
                val = 1 if vv == "{vdd}" else 0
        return val

    # each write is held over its reference rise: 18, 22, 26, 30 ns
    for j, (addr, data) in enumerate([(1, 0x80 | 53), (2, 128), (3, 1), (0, 20)]):
        at = 18e-9 + j * 4e-9
        assert level("Vwe", at) == 1
        got_a = level("Va2", at) << 2 | level("Va1", at) << 1 | level("Va0", at)
        got_d = sum(level(f"Vd{k}", at) << k for k in range(8))
        assert (got_a, got_d) == (addr, data)
    assert level("Vwe", 34e-9) == 0
