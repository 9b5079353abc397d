# Design failures

Each failure met while building BEGLO: what failed, its cause, the fix. Newest last.

## Seed loop (model/)
- **Behavioural divider never gave fb.** Cause: an input of a d_cosim (Icarus) instance reaches the
  Verilog only when it changes, so the ratio bits and en that sat at their first value read x.
  Fix: model/div_beh.v takes only a known 1 as 1 (`=== 1'b1`); the logic drives n after reset anyway.
- **Behavioural divider's first fb edge came 1 ns late.** Cause: d_cosim delays its outputs by 1 ns
  unless its `delay` is set. Fix: `delay=1e-12` on the d_cosim model; the clock-to-output is the
  Verilog's own `#tcq`.
- **Behavioural divider counted an edge twice now and then (19 periods between fb edges).** Cause:
  adc_bridge with in_low below in_high outputs the unknown state between them, and a time step that
  lands inside the band makes 0 -> x -> 1, two rising edges for the Verilog. Fix: in_low = in_high =
  vdd/2 on every behavioural input bridge.
- **A fractional integrator (2 bits below f) in tracking broke acquisition's hand-off.** Tried so that a
  phase step settles faster (26 instead of 34 cycles in model/budget.py's loop). Cause: after fine
  acquisition f can sit up to about 15 codes off (the restart bias d0 read as frequency), and a
  quarter-rate integral path needs 60 equal decisions to pull that in, so the logic bench saw 16 equal
  decisions in a row and loss of lock in 282 checks. Fix: reverted to f +-1 a cycle (beta = 4 alpha);
  the loop deck gives the phase step 45 cycles to settle.
- **The seed loop rang for about 60 reference cycles after the 50 ps phase step.** Cause: with one
  period of integral latency and a kick of 8 cells (beta = 4 alpha) the loop is stable but weakly
  damped for large steps: f overshoots by about 10 codes while the phase recovers (the discrete loop
  of model/budget.py shows the same shape). Fix: kick of 12 unit cells (beta = 6 alpha): the seed
  loop settles in about 20 cycles; the limit cycle grows from about 7.5 to 9.5 ps p-p in the budget.
- **The warm start began 180 ps early and took 500 ns to settle.** Cause: the divider's first fb edge
  came on clock edge N after the restart, i.e. one DCO period early (d0 = first-edge delay - T).
  Fix: first fb edge on clock edge N + 1, so d0 is the ring's and divider's first-edge delay (tens of
  ps) at every ratio (D4).
