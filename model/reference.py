"""BEGLO reference source."""
from __future__ import annotations

from pathlib import Path

# The reference as the chip's clock tree delivers it (design review U6): an ideal PWL with real edges
# into the tree's last buffer (benches/ref_driver.sp, two kit inverters of one fin, on a supply of its
# own), then 1 fF of route to the ref pin and the reference buffer (cells/refbuf.sp). EDGE is the
# PWL's 10-90 %: 25 ps, the middle of the 20..30 ps a clock tree's maximum transition keeps on 7 nm
# nets; the PWL's linear ramp from 0 to vdd lasts EDGE / 0.8. At the pin the driver gives 23 ps
# falls and 29 ps rises at tt through its own output resistance. (A 300 ohm resistor from the ideal
# source, before, left the PWL's edges unchanged at the pin, a 0.05 ps time constant on refbuf's
# gate, and slowed the loop decks 2..6 times: notes/failures.md.)
EDGE = 25e-12
RAMP = EDGE / 0.8
ROUTE = "1f"

# The delays from the source's mid-swing, measured on the settling run's deck at tt (the tree's
# buffer into the pin's load, then refbuf as in cells/refbuf.sp with its load in cells/beglo.sp):
# DRIVER_DELAY to the ref pin, 18.6 ps; DELAY to the buffered ref, 34.3 ps. DELAY places what a deck
# must place before it runs, the breakpoint windows of model/numerics.py (40 ps before, 120 after),
# so the corners' spread of these delays stays inside them. A deck with the behavioural reference
# buffer drives the pin from the PWL itself, DRIVER_DELAY later.
DRIVER_DELAY = 18.6e-12
DELAY = 34.3e-12
DRIVER = Path(__file__).resolve().parents[1] / "benches" / "ref_driver.sp"


def fall_times(rises, period):
    """Each rise's fall: half a period after it, or half the gap to the next rise where that gap is
    under 0.75 period (a loop deck's fast lead-in before its restart, model/deck.py)."""
    falls = []
    for j, t0 in enumerate(rises):
        gap = rises[j + 1] - t0 if j + 1 < len(rises) else period
        falls.append(t0 + (gap if gap < 0.75 * period else period) / 2)
    return falls


def clock_pwl(rises, period, ramp=RAMP):
    """A 50 % clock from its rises (mid-swing), ramp-long linear edges: the PWL's points."""
    pts = ["0 0"]
    for t0, t1 in zip(rises, fall_times(rises, period)):
        pts += [f"{t0 - ramp / 2:.6e} 0", f"{t0 + ramp / 2:.6e} {{vdd}}",
                f"{t1 - ramp / 2:.6e} {{vdd}}", f"{t1 + ramp / 2:.6e} 0"]
    return " ".join(pts)


def source_lines(source, node):
    """The tree's last buffer: from the ideal PWL at node source to node (the top's ref port or the
    buffer's input), on its own supply vdd_tree, with the route's capacitance at node."""
    return [f".include {DRIVER}", "Vtree vdd_tree 0 {vdd}",
            f"Xtree vdd_tree 0 {source} {node} ref_driver", f"Croute {node} 0 {{{ROUTE}*cspread}}"]


def ideal_lines(source, node):
    """For a deck whose reference buffer is behavioural: node is the PWL at source itself (its rises
    DRIVER_DELAY later, the deck's), with no driver."""
    return [f"Vpin {source} {node} 0"]


def buffer_lines(node, buffered, vdd="vdd", vss="0"):
    """The reference buffer for a deck without the top: node in, buffered out."""
    return [f"Xrefbuf {vdd} {vss} {node} {buffered} refbuf"]
