"""The numerics of BEGLO's whole-loop deck, shared by every run that must agree with it.

The loop deck, the DCO search that finds its warm-start codes and the detector's reset sweep use
the same transient settings, since the simulated ring's frequency moves with them (about 740 ppm
between chgtol 1e-16 and 1e-17 at tt) and the PFD's reset is where a setting stalls:

  trap, reltol 1e-3      the default tolerance; 2e-3 stalled on the whole deck
  chgtol 1e-16 C         below a node's charge here (0.1..1 fC); the default 1e-14 bounds a step's
                         charge error by a node's whole swing, and a few-ps PFD reset is then
                         crossed in 1..3 steps of 4 ps and Newton fails ("timestep too small")
  xmu 0.5                the plain trapezoid rule: the design review's 0.4 (lightly damped) stalled
                         at ff_cold in all three of the pfd bench's reset runs (at the ref input
                         inverter, near a ref edge); 0.5 ran all three through (notes/failures.md)
  klu                    the sparse solver that cut 10..17 % on the loop deck (never for .noise)
  4 ps largest step      50 steps a 5 GHz period; an 8 ps step stalled
  xtrtol 7               ngspice lowers trtol to 1 in a deck with XSPICE devices (the co-simulated
                         logic) unless `set xtrtol=7` is in .spiceinit; every deck then runs at
                         trtol 7, with or without them
  breakpoints            a dummy PWL source (1 kohm to ground) with a point every 4 ps from 40 ps
                         before to 120 ps after each reference edge: the rise, where the PFD resets
                         near lock, and the fall, where its inputs re-arm and the latch captures.
                         With the rises alone a pfd reset run stalled 18 ps after a ref fall (tt,
                         fb 6.5 ps late), and at a 0.5 ns period all three ff_cold runs stalled at
                         the fb fall. On the whole transistor loop deck at tt the windows at the
                         falls cost 4..8 % and shorten the ring's period by about 350 ppm at a 4 ps
                         largest step, 2..4 % and about 20 ppm at 1 ps (notes/failures.md)

The settling run of bench loop (the DCO and divider phase-domain, the detector as transistors)
keeps the 4 ps largest step: a 20 ps cap with 4 ps windows at the reference's edges halved its
points and moved no figure at tt and ff_cold, but stalled at ss_hot ("timestep too small" at
480 ns, the clean-clone CI run of commit 052d6d8; notes/failures.md). Before that, the same deck
at 20 ps had stopped at 78 ps at ff_cold, inside the supply's ramp, so every deck above the 4 ps step
takes points every 4 ps through its power-up (power_up_points): of the project's decks now only the
model bench's cold starts (every block behavioural, 20 ps), which ran without them before.

The model's run of the loop deck (behavioural blocks) takes MODEL_MAXSTEP as its largest step: its
XSPICE bridges move an edge to the next time point, so at 4 ps its phase detector has a dead band of
a few ps, in which the phase rests wherever a step leaves it (it settled 2.4 ps away from its lock
mean after the +10 ps step); at 1 ps the run costs about a minute more.

Bench tloop's whole deck and its own search take WHOLE_STEP (1.5 ps) and WHOLE_OPTIONS (vntol 1e-4
and abstol 1e-9 on top of OPTIONS), to fit CI's time: at the 1 ps step its 100 cycles in gear 2 ran
124.5 minutes in a clean-clone CI run on an 8-core machine whose CI stops at 120. On a 60 ns slice of
that deck at tt (scratch runs, six side by side), the 1.5 ps step cut the run by 21 % and the two
tolerances by 11 % (3.05 Newton iterations a point against 3.36), and with the tolerances alone the
phase error followed the 1 ps run's within 0.25 ps over 12 comparisons. The ten-cycle deck at tt with
both, on a search with both (signoff sim of bench loop on a scratch copy), read the LSB at 0.0465 ps and
the kick at 0.0265 ps, against 0.0457 and 0.0283 at 1 ps (the clean-clone CI run of commit 5586e97),
with no sign or count error; a 2 ps step had read a quarter of the kick. Bench loop's ten cycles
keep FINE_STEP and OPTIONS.
"""
from __future__ import annotations

import reference

TREF = 4e-9
MAXSTEP = 4e-12
MODEL_MAXSTEP = 1e-12
FINE_STEP = 1e-12     # 200 steps a 5 GHz period, where a run reads period changes of 0.01 %
OPTIONS = "method=trap reltol=1e-3 chgtol=1e-16 xmu=0.5 klu minbreak=1e-14"
WHOLE_STEP = 1.5e-12  # bench tloop's whole deck and its search (133 steps a 5 GHz period)
WHOLE_OPTIONS = f"{OPTIONS} vntol=1e-4 abstol=1e-9"
SPICEINIT = "set xtrtol=7"
BP_BEFORE, BP_AFTER, BP_STEP = 40e-12, 120e-12, 4e-12


def power_up_points(span=400e-12, step=BP_STEP, name="bq"):
    """A dummy source's lines with a point every step through the supply's ramp and the first
    reference edges, for a deck whose largest step is above MAXSTEP."""
    pts = ["0 0"] + [f"{k * step:.4e} {(k & 1) * 1e-3:g}" for k in range(1, int(round(span / step)) + 1)]
    return [f"V{name} n{name} 0 pwl({' '.join(pts)})", f"R{name} n{name} 0 1k"]


def breakpoints(ref_rises, tstop, step=BP_STEP, name="bp", digits=6, before=BP_BEFORE, after=BP_AFTER):
    """The dummy source's lines: a PWL node with points every step around each reference rise and
    each fall (TREF / 2 after it, or reference.fall_times' where the rises are closer)."""
    pts = ["0 0"]
    last = 0.0
    n = int(round((before + after) / step))
    edges = sorted([*ref_rises, *reference.fall_times(list(ref_rises), TREF)])
    for t0 in edges:
        for j in range(n + 1):
            t = t0 - before + j * step
            if last < t < tstop:
                pts.append(f"{t:.{digits}e} {(j & 1) * 1e-3:g}")
                last = t
    body = " ".join(pts)
    return [f"V{name} n{name} 0 pwl({body})", f"R{name} n{name} 0 1k"]

