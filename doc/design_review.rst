Second review of the plan: cases and what became of them
=========================================================

Five cases came from a second reading of the plan and the specification (no simulation was run by
the reviewers). Each is entered here only where it held for the plan, in the project's words, with
what the project did and how it is shown. The first review's findings D1..D8 are in ``doc/review.md``.

1. Decision captured and used on the same edge
----------------------------------------------
*Held.* The plan had the transistor flop capture ``dec`` on the falling edge of ref and the logic
step ``f`` on the same edge, so which decision the logic saw depended on its clock tree against the
flop's clock-to-output; with the older decision the loop runs a cycle late and, at beta = 2 alpha,
diverges.

*Fixed.* ``rtl/beglo_ctrl.sv`` reads ``dec`` on the rising edge of ref, half a period after the
capture, and steps ``f`` on that edge: one period of integral latency, always. The kick was resized
for that latency: 12 unit cells, beta = 6 alpha (``model/budget.py``; ``tests/test_budget.py`` shows
beta = 2 alpha unstable and 4 and 6 alpha stable at one period, and 6 alpha settling a 50 ps phase
step sooner). The flop in ``cells/uo_latch.sp`` opens late (ref AND delayed ref), so ``dec`` never
moves at the rise where the logic reads it. Still open: constraining ``dec`` in the logic's flow
(the flow is not built; listed in ``signoff/pending``).

2. Mismatch can turn the filter's margin negative
-------------------------------------------------
*Held* as arithmetic: m is a difference of two gate-chain delays and a few mV of threshold offset
per device moves it by about a ps. The ``pfd`` bench measures m over a fixed list of mismatch seeds
(``delvtrand`` on each device, sigma from ``sigvt1``) at every corner; see the bench's figures
``m_min_ps`` and ``m_sigma_ps`` in the datasheet.

3. A band change in lock sends a multi-bit code into the running ring
---------------------------------------------------------------------
*Held.* The first coarse path is six binary-weighted delay segments switched directly by ``c``: a
change such as 31 to 32 moves six selects at once, with no timing relation to the ring. *Still
open* and listed (``D7`` in ``signoff/pending``): Gray-coded ``c`` with a hazard-free path, and the
bench that steps ``c`` at 16 ring phases.

4. The bandwidth figure depends on the test tone's size
-------------------------------------------------------
*Held.* ``model/budget.py`` measures the reference-to-output transfer of the discrete bang-bang loop
with a stated tone, and ``tests/test_budget.py`` shows the -3 dB point falling as the tone grows.
The model bench, which holds row ``loop_bandwidth``, is not built; its tone is to be about 1 ps.
Fractional bits below ``f`` were tried and taken out again (``notes/failures.md``): with them the
pull-in after acquisition was too slow. *Still open* and listed.

5. A drift carry can move the phase far more than the 15 ps limit while lock stays set
----------------------------------------------------------------------------------------
*Held* for the plan's fallback to the typical band step. The logic learns the band step in the
neighbouring band during acquisition (first cut, checked by the logic bench to within 4 codes) and
its bench reports the phase excursion of each carry. *Still open* and listed: learning the step at
another ratio when no neighbour holds the target, and a transistor run of a carry at every corner.
