"""BEGLO reference source."""
from __future__ import annotations

# The reference as the chip's clock tree delivers it (design review U6): a PWL with real edges
# behind the output resistance of the tree's last driver, into the reference buffer (cells/refbuf.sp).
# EDGE is 10-90 %: 25 ps, the middle of the 20..30 ps a clock tree's maximum transition keeps on
# 7 nm nets; the PWL's linear ramp from 0 to vdd lasts EDGE / 0.8. OHMS: a few hundred ohm, the
# order of a small clock buffer's output resistance in this kit.
EDGE = 25e-12
RAMP = EDGE / 0.8
OHMS = 300

# The buffer's delay (source's mid-swing to the buffered ref's) where a deck must place something
# before it runs: the breakpoint windows of model/numerics.py. Measured on the whole transistor
# loop deck at tt (15.8 ps; refbuf as in cells/refbuf.sp, its load in cells/beglo.sp); the windows reach
# 40 ps before and 120 ps after, so the corners' spread of this delay stays inside them.
DELAY = 16e-12


def clock_pwl(rises, period, ramp=RAMP):
    """A 50 % clock from its rises (mid-swing), ramp-long linear edges: the PWL's points."""
    pts = ["0 0"]
    for t0 in rises:
        t1 = t0 + period / 2
        pts += [f"{t0 - ramp / 2:.6e} 0", f"{t0 + ramp / 2:.6e} {{vdd}}",
                f"{t1 - ramp / 2:.6e} {{vdd}}", f"{t1 + ramp / 2:.6e} 0"]
    return " ".join(pts)


def source_lines(source, node):
    """The source's resistance: from the ideal PWL at node source to node (the top's ref port or
    the buffer's input)."""
    return [f"Rref {source} {node} {OHMS}"]


def buffer_lines(node, buffered, vdd="vdd", vss="0"):
    """The reference buffer for a deck without the top: node in, buffered out."""
    return [f"Xrefbuf {vdd} {vss} {node} {buffered} refbuf"]
