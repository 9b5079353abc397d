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

## Logic (rtl/, tb/)
- **Loss of lock fired before lock** for targets near c = 0 or 63 with a restart bias. Cause: after the
  last restart the phase starts at d0, and pulling it in drove f to a rail where no carry is possible.
  Fix: loss of lock is armed only once lock has been reached since the restart.
- **The learned band step was off by up to 12 codes.** Cause: an 8-comparison reading biased by d0 can go
  the wrong way by the difference in bias between 8- and 16-comparison readings, and a binary search
  can't undo a wrong step. Fix: 8 comparisons only for the steps of 64 and 32; the step of 8 is taken
  twice.
- **Warm-start writes were lost in the bench.** Cause: the reset synchroniser holds the logic for two
  ref rises after rst_n rises. Fix: the bench (and the loop deck) write from the third rise on.
- **The co-simulation build gave no library.** Cause: vlnggen names its output `.so` for .sv sources
  and exits 0 when the build fails. Fix: rtl/rtl.mk renames it and fails on a missing library; each
  build runs in its own folder, since two builds at once in one checkout collided.

## Divider and output buffer
- **The operating point failed at ss_cold.** Cause: TSPC stack nodes between two off devices are set
  only by leakage at -40 C. Fix: the divider's bench starts from a supply ramp (`uic`) with en = 0
  presetting the divider; no shunt resistors in the cells.
- **outbuf's duty was 46.5 % at ss_hot** with equal last-stage fins. Cause: P is weakest there. Fix:
  last stage 54P/46N: 50.2..51.3 % at the five corners (no mismatch).
- **The first fb edge came one clock period early against ref.** Cause: the first cut preset the
  prescaler to A = 1. Fix: preset A = 0, B = 0, so fb rises on clock edge N counted from the restart's
  own edge (edge N + 1 counted from 1).
- **Caught on paper:** presetting the counter to S = 1 would raise fb the moment en rises. Fix: preset
  S = 0, reload on S <= 1.

## Detector (pfd, gfilt, uo_latch)
- **up never fired after the first cycles of the sweep.** Cause: gates at l=40n with fan-outs of 3..4
  have 15..20 ps edges, so up pulses of 10..25 ps were runts. Fix: the decision path at l=20n, and the
  reset stretched by two inverters so that pulses near the threshold are full swing.
- **m was 10..16 ps at tt.** Cause: the filter's NOR output (two PMOS in series driving the set
  device) was slow, and the reset path had no counterpart in the filter. Fix: NAND + inverter, and the
  filter's chain mirrors the reset path's inverters.
- **ngspice stopped on "timestep too small" at points that moved with every option change, and the
  operating point failed at ff_cold.** Cause: the default chgtol (1e-14 C) is about 100x a node's charge
  here (0.2 fF x 0.7 V). Fix in the detector's bench: chgtol=1e-17, minbreak=1e-14, `uic`.

## DCO, first round
- **The operating point failed** (bistable flop, floating switch nodes). Fix: transient with `uic` from
  a parked ring.
- **The first segments broke the coarse binary weights** (31 -> 32 step of -1.3 ps one way). Cause: the
  multiplexer adds 2.3..2.5 ps on the through path over the bypass. Fix: an l=20n first stage in each
  chain; the first stages of bits 4 and 5 sized.
- **The half step made with an ideal capacitor did not track the gates** (ratio 1.15 at ss_hot, 0.84 at
  ff_cold). Cause: the capacitor follows cspread, not the process. Fix: a MOS gate load through a
  transmission gate.
- **The fixed path was too slow** (5.13 GHz at ss_hot). Cause: 2-fin multiplexer stages of about
  9.5 ps. Fix: 3-fin stages, a larger NAND and an 18-fin taper.
- **The period drifted for many cycles after a bank bit turned off** (0.1..0.5 ps at major carries, up
  to 4 ps after 0 -> 255), so the fine step and overlap figures were wrong. Cause: with the switch at the
  capacitor's foot, the off cell's switch node swings with mid by C/(C+Cx) x vdd (about 0.47 V), past
  the rail by more than |Vt|, so the "off" switch conducts on each swing and the node's level creeps.
  Fix: second round (below).

## Whole loop
- **The transistor loop's warm start was 2 % off frequency.** Cause: at the loop deck's 4 ps largest
  step the simulated ring runs about 2 % slower than at 1 ps (203.9 against 200.0 ps at c = 53,
  f = 153), so codes found by the DCO bench at 1 ps started the loop far from lock and the phase error
  grew to 1.9 ns. Fix: the loop script finds its codes with its own numerics.
- **"Timestep too small" at 268 ns, at a reference fall** (the kick switching with reltol 1e-3 and the
  default chgtol). Fix: the loop script retries with chgtol=1e-15 and a damped trapezoid (xmu 0.4).

## Detector, second round
- **The latch missed 2 ps uo pulses** (it needed 2.6 ps at tt, 3.2 at ss_hot). Cause: the pulse pulls
  sb to ground, but q (a 2/2-fin inverter) rose slowly while the keeper and the set device's coupling
  pulled sb back. Fix: 8-fin set device, q skewed 4P/1N, keeper two 1-fin l=40n PMOS in series: it
  catches 1.1..1.5 ps at the five corners.
- **Mismatch could drive m negative** (m - 4 sigma < 0 at tt with the first cut, sigma 1.3 ps).
  Cause: m is the difference of two ~20 ps paths of 2..3-fin devices, and the filter's slow node
  (4-high stack plus the capacitor) into a 2-fin inverter turned threshold offsets into large delay
  shifts. Fix: the decision path four times larger, the increment 0.4 fF: sigma 0.53..0.86 ps.
- **After the resize the PFD no longer ignored the restart edge.** Cause: the 1-fin l=40n arming gates
  now drove 40 fins, fell late, and let the ref edge that raised en set up. Fix: arming gates 4 fins
  at l=20n (and their copies in the filter 2 fins at l=40n): no restart error at any corner.

## DCO, second round
- **Coarse steps of 4..19 ps with unbuffered taps.** Cause: the multiplexer tree's switched-on branches
  loaded the chain taps, so the tap spacing depended on the code. Fix: a buffer on every tap; to stay
  within 200 devices, 8 taps (c[5:3]) plus three binary gate loads (c[2:0]) on an isolated node.
- **Tap 0's step was 15 % larger than the others.** Cause: the switched loads sat on tap 0 itself. Fix:
  the loads on their own node `na`, isolated by an inverter.
- **Large fine bits lost weight** (127 -> 128 step of -2.7 LSB). Cause: the gates' channel capacitance
  couples mid's swing into the control nodes, and 1..2-fin drivers let them bounce. Fix: each bit's
  gate drivers at a constant ratio of half its gates' fins.
- **The bench read the 127 -> 128 step as 2.6 LSB.** Cause: a settling guard of 0.2 period is shorter
  than the large bits' switching (about 60 ps). Fix: a guard of 0.45 period.
- **The bench read 0.1..0.2 ps off after each restart.** Cause: the first out edge is launched by the
  enable through the NAND's top device, every later one by the ring through its bottom device. Fix: the
  bench measures from half a period after a restart.
- **Open: fine-step precision of the bench.** At a 1 ps step with default options the steps scatter by
  0.015..0.04 LSB but a run sometimes stops on "timestep too small"; the retry with chgtol 1e-17 scatters
  them by 0.07..0.4 LSB (adjacent pairs that cancel), which is what fails dco_fine_ratio where it fails.
- **Open: bench run time** 14..26 minutes against the 10 budgeted (about 5 ms a time point for 236
  devices at about one point a ps).
- **Open: a small drift after a code change** (0.002..0.06 ps, largest at 125 C). Likely cause: the
  switch nodes of off cells float and settle by leakage. Proposed: a keeper holding off nodes at vss,
  gated so that it never overlaps the transmission gate.
- **Open: the DCO's share of the restart latency** is 22..37 ps against the 20 ps share (ref -> flop
  slave -> enable -> NAND -> out).

## Whole loop, sign-off run of commit a1eba0f
- **The whole transistor loop at tt stopped on "timestep too small" at 358 ns**, with chgtol 1e-15 and
  a damped trapezoid (xmu 0.4). Cause not found yet (the kick's and the bank's switching edges at a
  ref fall are the suspects, as at 268 ns before). Open.
- **The loop deck's operating point failed at ss_cold and ff_cold** ("Transient op failed"). Cause:
  as in the divider's bench, TSPC and flop nodes set only by leakage at -40 C. Fix for the next step:
  `uic`, with en = 0 presetting the divider and parking the ring.
- **At ff_hot the model run did not settle within the 40 cycles after the phase step**, and the
  script stopped. Cause: the fine step is smallest at ff (0.035 ps), so alpha and beta are smaller and
  a 50 ps step takes longer to slew out. Fix for the next step: a longer window after the step, and a
  run that does not settle prints the figures it has.
- **The model run's warm start was 17 codes off its own lock point at tt** (f = 58 from the transistor
  DCO's search, lock near 41). Cause: the fitted model takes one mean LSB for every band and the band
  table at f = 0 only. Fix for the next step: fit f per band from the search's own runs.

## Whole loop and tracking, second landing (the two-gear tracking; review R1, R2, R5)
- **The stall at 358 ns ("timestep too small").** Cause (review R5): chgtol 1e-14 and 1e-15 are above a
  node's charge here (0.1..1 fC), so a few-ps PFD reset was crossed in 1..3 steps of 4 ps and Newton
  failed; and the loop met resets at every phase because it never locked. Fix: one set of numerics for
  every run that must agree with the loop deck (model/numerics.py: trap, reltol 1e-3, chgtol 1e-16,
  xmu 0.4, klu, 4 ps, `set xtrtol=7`, breakpoints around each reference rise), proved on the detector
  by the pfd bench's reset sweep (row pfd_reset_stalls), and no retry ladder in the loop script.
- **The warm start was 1.7 % fast in the co-simulated deck.** Cause: ngspice lowers trtol to 1 in a
  deck with XSPICE devices, and the DCO search (no XSPICE) ran at trtol 7. Fix: `set xtrtol=7` in every
  run's .spiceinit ([spice] init of signoff/beglo.toml) and the search at the loop's numerics.
- **Gear 2 could not pull in what the first two-gear cut handed it.** Tried in the discrete loop first:
  gear 1 as planned (P = 4, I += d, a fixed 24..48 cycles) then gear 2 (kick, 2^-7 a cycle). At the change
  of gear the phase was still ringing (5..17 ps) and the frequency up to a code off, and gear 2's 2^-7
  needs 128 cycles a code: excursions of 50..400 ps in the 32-cycle window. Averaging f over the last
  8..16 cycles of gear 1 did not help (gear 1's limit cycle is 4 alpha). Fix: gear 1's gains halve at
  each reversal of the decision (P = 8, 4, 2, 1, integral P/8 a code, from the first reversal), and
  gear 2's integral steps down 2^-4, 2^-5, 2^-6, 2^-7: gear 2 begins about 20 cycles after the restart
  and locks about 25 later (discrete loop and the logic bench).
- **Gear 1's integral was half its size in the first RTL of it** (P/16 a code). Cause: a shift by
  plev + 1. Fix: P/8 (logic bench, case gears).
- **A drift carry gave 100..400 ps excursions and loss of lock.** Cause: the learned band step is a few
  codes off at another band pair, and gear 2 slews such an error at 2^-7 a cycle. Fix: a carry returns
  to gear 1 at P = 4 with the integral on (its first 3 reversals ignored): 10..60 ps (logic bench, drift).
- **The model's warm start was 1.4 codes from its own lock at tt, the transistor's a fraction.** Cause:
  the fitted model drew each band as a straight line through its two ends, and the fine steps are not
  all equal. Fix: the band that holds 5 GHz is anchored at the search's own 24 ns reading at the
  warm-start code.
- **8-period readings of the DCO at the loop's numerics scatter by about 0.5 LSB** (0.02 ps), and a
  kick held on reads larger than the kick the loop sees (0.035..0.04 ps against 0.027 at Ck = 0.08 fF,
  the off cell's switch node settling slowly): a kick read from 32 periods held on came out at 1.9 LSB.
  A toggled reading made in the loop bench's search, 24 ns after a cold start, read 3.8 LSB: the off
  cells' switch nodes were still settling from 0 V. Fix: the model takes the kick measured by hand
  at tt with the kick toggled as the loop drives it, 40 ns after a 4 ns start (0.65 LSB,
  model/loop.py KICK_LSB), at every corner; the bench no longer reads it.
- **The kick at Ck = 0.20 fF was above the plan's +-0.3 ps** (about +-0.55 ps a reference period at
  N = 20, toggled). Fix: Ck = 0.08 fF, +-0.27 ps at tt.

## DCO bench at the loop deck's numerics (model/numerics.py)
- **The default options stop the fine run** ("timestep too small" at 11.3 ns, at the kick source's
  edge, tt, with the one-capacitor kick). Fix: every run of the bench at model/numerics.py's options
  (measured below with chgtol 1e-16, xmu 0.4, klu; numerics.py has since moved to xmu 0.5, not rerun);
  one run each, no chgtol 1e-17 retry (a stall fails the bench). None stalled at tt or ff_cold (1 and 2
  wlbank). At these options the ring reads 0.34 % faster than at the default ones (tt, 1 ps).
- **Over its 15 minutes: 22 minutes a run at tt, 27 at ff_cold** (old bench: cal 15 s, bands 480 s
  for 115 ns at a 3 ps cap, fine 820 s for 120 ns at a 1 ps cap, 6.7 ms a time point; two runs side by
  side, machine loaded 4..11 on 8 cores; 27..33 minutes a run on CI). Cause: 256 fine codes at a 1 ps
  cap, two periods of window each, and 64 parks and restarts in the band run. Fix (commit e5c6303): the
  fine run reads 48 codes of the 5 GHz band (0..8, 247..255 and every carry 16k-1 -> 16k: 31 steps,
  where a binary-weighted bank's largest steps are) and holds the drift windows 11 periods (the period
  10 later; at tt the 21 periods after each change showed no trend above the read scatter); the
  settling after a running code change is capped at 90 ps and 0.3 period is held after a restart.
  Measured with signoff sim on a loaded machine: 8.7 minutes at tt, 9.1 at tt wlbank 2, 10.7 at ff_cold
  (bands 401 s, fine 218 s), against 17.8 for the old bench at tt in the same conditions. A 4 ps band
  cap read the slowest band 0.5 % slower and moved overlap_codes by 4 and 8 codes: not kept. Open: the
  band run (64 parks, two reads a band) is now the floor, over the 10 minutes aimed at here at ff_cold;
  next candidates are a shorter park or windows timed from the ring's known phase after each restart.
- **At these options the 1 ps grid does not read the fine steps to a few hundredths of an LSB** except
  at low codes at tt. Bit-0 steps sd 0.015 LSB at f < 32 rising to 0.14 at f >= 224 at tt (0.009 to
  0.085 at wlbank 2), 0.19..0.56 at ff_cold; fine_step_ratio reads 1.29 at tt and 2.21 at ff_cold while
  every carry level's mean step is 0.97..1.02 LSB at tt. It is read noise tied to the codes, not to time
  in the run nor to the bank's weights: f = 192..255 swept up and down in short runs at tt gave the same sd
  (0.12) with steps uncorrelated between runs (r = 0.06). dco_fine_ratio misses on the bench's precision
  (fine_step_pct, which scales by that ratio, is inflated by it too: 0.030 % at tt, 0.034 at ff_cold). Open: needs a finer or better-controlled step for the
  fine run (not found in this round).
- **Coarse steps at f = 0 are uneven** (R3): the fine span P(c, 0) - P(c, 255) falls from 12.6 ps at
  c[2:0] = 0 to 9.8 ps at c[2:0] = 7 (tt), so the steps 31 -> 32, 39 -> 40, 47 -> 48 are about 4 ps
  against 7 at f = 0 (coarse_step_ratio 2.08, 2.79 at wlbank 2) and even at f = 255 (1.11); ff_cold the
  same (2.03, 2.69). Likely cause, not checked: the bank's load on mid and the c[2:0] loads on na do not
  add (A's input slope). Open (cells).

## Detector, reset runs at the loop deck's numerics (pfd bench, signoff sim at tt, ss_hot, ff_cold)
- **At ff_cold all three runs of 120 PFD resets stalled** ("timestep too small", trouble with node
  xpfd.ri) at model/numerics.py's setting (chgtol 1e-16, xmu 0.4, klu, reltol 1e-3, 4 ps, xtrtol 7,
  breakpoints around the ref rises): seed 1 at 446.2 ns (18 ps after a ref fall, fb falling 15 ps
  before), seed 2 at 302.2 ns (48 ps after a ref fall, during fb's fall), seed 3 at 28.26 ns (58 ps
  after a ref rise, fb 32 ps late: just after the reset). tt and ss_hot ran all 360 resets through, dec
  right in every cycle. Cause not found: seed 3's first 30 ns alone stall at the same instant with a
  2 ps largest step too, and run through with chgtol 1e-17; two of the three stalls are at the ref
  fall, outside the breakpoint windows. Fix: the plain trapezoid rule (xmu 0.5) in model/numerics.py:
  seed 3's first 30 ns and all three whole ff_cold runs (360 resets) then ran through (runs by hand on
  the bench's decks); chgtol 3e-17 also ran the first 30 ns through. A supply ramp from zero (uic) did
  not help. The pfd bench at every corner (the sign-off run) is the proof at the other corners.
- **With xmu 0.5 the reset run of seed 1 at tt stalled** at 90.2 ns of 482 (the sign-off run of commit
  4ce7cea), where xmu 0.4 had run all three through; ss_hot, ss_cold and ff_cold ran all three through
  at 0.5. Neither damping is robust at every corner with chgtol 1e-16. Open: chgtol 3e-17 ran the
  stalling ff_cold stretch through and is the next setting to prove on all five corners (it costs
  time on the whole loop, which CI's two hours may not have).

## Sign-off run of commit 4ce7cea (2026-12-22), the whole loop uncut at every corner
- **The transistor loop settles one or two 16-cycle blocks before its lock flag rises** (ss_hot: phase
  within 2..6 ps from about 180 ns, flag at 334 ns). Cause: the lock rule asks 4 reversals of the
  decision in a block, and without noise the locked phase wanders by a few ps over several cycles
  around the threshold, so blocks of 2..3 reversals fail. Effect: runs of 68..110+ minutes a corner;
  tt and ff_cold passed their 110-minute limit; the sign-off took 134 minutes. Fix for this landing:
  the loop bench's transistor run stops at 280 ns (no lock figure from CI). Open: a lock rule that
  passes a settled loop sooner (2 reversals a block, or blocks that slide by 8) and still fails a
  ring-down (the logic bench's lock2 case); attempt 1 of 3 of the loop rows at every corner.
- **settle_agree 25 % at ss_hot** (transistors 72 ns, model 96 ns): open, attempt 1 of 3.
- **At ff_hot neither the model nor the transistor loop settled within 28 cycles of the +10 ps step.**
  Cause: the LSB, and so the kick in ps, is smallest at ff. Open (the kick's final size was left for
  later work).
- **The dco bench at the loop deck's numerics lost rows it had met** (dco_fine_step 0.0666 % at
  ss_cold; ff_hot overlap 27.8 codes). Cause: read scatter of the fine run, and the uneven coarse
  steps of R3. Open (left for the margins work).

## Lock rule, after the sign-off run of commit 4ce7cea
- **The lock flag came one or two 16-cycle blocks after the loop settled** (above). Fix: the lock
  rule reads the last 16 cycles at the end of every half of 8 and asks 2 reversals (acc within +-4
  codes as before): with no ring noise the settled phase wanders a few ps over several cycles, which
  4 reversals in a fixed block often missed; a slew (the logic bench's 40 ps ring-down) has no
  reversal and still does not lock. Logic bench: 0 failures and 0
  listed misses (the warm start that locked 48 cycles after gear 2 now locks within 32); pytest 20
  passed. Not yet run: the transistor loop with this rule, so the landed loop bench still stops at
  280 ns and the loop rows stay pending (attempt 2 of 3 not yet made at any corner).

## CI run on record (the work up to commit adf1210): past CI's 7200 s
- **The sign-off did not finish within CI's two hours** (its spec check alone 6992 s; pfd timed out at
  ss_hot against its 37 minutes, so every pfd row had no value). Causes: (1) CI ran each bench about
  1.5..1.6 times the wall time of a signoff sim run here (dco 28.2 minutes at tt against 17.8, pfd
  31.1 against 20.5, loop 71.1 against 46.6); (2) signoff starts runs in the order of the
  rows that need them, the limits file's first, so the ten dco runs filled the first wave and the
  loop's corners started after them (the configuration's comment had assumed the loop first); (3) the
  loop at ff_cold is the slowest corner: its DCO search takes 6.5 minutes and its deck 12.9 s a
  simulated ns here (tt 9.1, ff_hot 9.8), more than 86 minutes on CI at 280 ns. Fix: the dco bench
  cut (above), the loop's transistor run cut to 40 cycles (160 ns, about 42 minutes at ff_cold here
  and 29 at tt),
  each bench's `minutes` from its CI time plus 30 %, and `.ci/run` prints each run's start and wall
  time (command start to the last write in its run folder: the log alone stops at the last message,
  9.3 minutes into the ff_cold loop run on record).
- **Loop rows, attempt 2 of 3 at tt, ff_hot and ff_cold** (signoff sim here, commit df90fe7, the lock
  rule of 2 reversals over the last 16 cycles read every 8, transistor run cut at 280 ns): gear 2
  began at 202, 174 and 218 ns; the lock flag rose at 266 ns (tt) and 238 ns (ff_hot), none by 280 ns
  at ff_cold; the model's run locked at every one of the three (206 and 202 ns at tt and ff_hot). No run reached its 32-cycle
  window. Cause: gear 1 takes 43..54 cycles from the warm start, and the window and the +10 ps step
  need 56 cycles after the flag: about 490 ns at tt, 80..115 minutes a corner here, 120..170 on CI.
  Open (R5_time): the loop must lock sooner from the warm start, or the deck run faster.

## Detector bench time (pfd bench, signoff sim at tt, ss_hot, ff_cold)
- **The reset runs are most of the pfd bench** (at tt: sweep 134 s, follow 138, pulse 21, mismatch
  search 216, the three reset runs about 330 s each). Cause: 120 cycles of 4 ns at the 4 ps largest
  step, some 950 of a cycle's 1300 steps idle. Cut (commit a45a1c2): the sweep, refinement and pulse
  cycles at a 1 ns period (they read dec 100 ps after the ref fall), mismatch decks with ref high
  400 ps and a +-1.6 ps first bracket (widened when the threshold lies outside): every figure at tt
  as before but dtf_ps (17.94 -> 17.93), and m reads 0.1 ps higher at ss_hot and ff_hot (5.3, 3.4 ps:
  the refinement's 1 ns cycles, the sign-off run of commit 7b53e55); the whole bench 19.9 minutes at tt here (signoff sim, commit
  d775b75, lightly loaded), about 30 on CI. Still over its 10 minutes.
- **Reset runs at a shorter period are another sample, not the loop's** (tried, not kept). At 1 ns
  the three runs at tt, ss_hot and ff_cold ran through with no wrong decision, and seed 1 at tt, which
  stalls at 4 ns (90.218 ns, at a ref fall; again with the bench of commit d775b75 here, 95 cycles unchecked), ran through; at 0.5 ns all three
  ff_cold runs stalled ("timestep too small" at xpfd.ri, fb's fall 49..51 ps after a ref fall) where
  the 4 ns runs ran through. Whether a reset stalls hangs on the steps before it, so only the loop's
  own 4 ns period proves the loop deck's numerics: the reset runs stay at 4 ns (commit d775b75), and
  the tt stall stays on the pending list.

## Loop from the warm start, third attempt (signoff sim here, the work after commit 0f979da)
- **The warm start was 5..9 fine codes fast in the loop.** In the 280 ns runs of commit df90fe7 the
  transistor loop's phase fell 12 ps a cycle at f = 200 where the model's fell 7: at tt the ring ran at
  5 GHz near f = 186.5 in the loop, against the search's 192, and gear 1 spent 43..54 cycles pulling the
  integral in at half a code a cycle. Cause: the search read the DCO with 1 fF on out; in the loop out
  drives the divider and the output buffer into the 100 fF spine, and ref clocks the enable flop. In
  40 ns runs at tt (c = 54, f = 192, the loop deck's numerics) the period read 200.02 ps alone, 199.85
  ps with the divider, buffer and spine, and 199.98 ps with ref clocking the flop (with 1 fF), against
  199.77 ps in the loop itself (a 4 ns average of the loop run's out edges before kick_en rose). Fix:
  the search runs with the loop's loads (model/loop.py, LOADS), and instead of a successive
  approximation of 8 one-code runs from a cold start (8 periods each, which scatter by about 1 LSB) it
  reads 7 fine codes around the band's straight-line estimate, 16 periods each with ref clocking the
  flop, in one run, and takes the code for 5 GHz from a line through them (centred again when the
  estimate was off: at ff_hot the band's ends put it 12 codes away). Codes found: tt 187.4 (was 192),
  ff_cold 147.5 (was 156). Warm start by one CTRL = 0x81 write (preset enable and restart at the
  reset ratio 20) instead of CTRL = 0x01 then RATIO = 20: one reference cycle less; the logic bench
  has the case (warm81).
- **The deck cannot be run much faster by options outside the proven set.** Measured with `.options
  acct` on the tt loop deck, 80 ns, four runs side by side: 600 s, 32174 accepted and 8812 rejected
  time points, 3.7 Newton iterations a point, 92 % of the time in the device loads (547 BSIM-CMG
  instances through OSDI, no bypass). A 5 ps largest step instead of 4 gave the same points (the local
  truncation error sets the step, 2.5 ps on average); abstol 1e-10 and vntol 1e-5 the same; without
  the breakpoint source 6 % less (564 s). The DCO alone (236 devices) runs at about 3 s a simulated ns.
- **Row phase_pp read its peak-to-peak over 32 cycles**, where the row asks for at least 64 in lock.
  Fix: the bench prints pe_pp_ps only over a window of 64 cycles or more (Rules.pp_cycles), and the
  32-cycle window's peak-to-peak as pe_pp_short_ps; a loop bench run that reaches 64 cycles in lock
  and a +10 ps step costs about 150 reference cycles from the warm start (see R5_time).
- **Loop rows, attempt 3 of 3 at tt and ff_cold** (signoff sim here with the loaded search, runs cut at
  112 and 84 cycles, three loop runs side by side). tt: d0 52.9 ps, gear 2 from 150 ns (30 cycles of
  gear 1, against 43..54 before), lock flag at 306 ns (the phase sat 2 ps above its later mean for 25
  cycles with no reversal: gear 2's integral moves 2^-7 code a cycle), a 32-cycle window with halves
  0.2 ps apart: static phase +4.03 ps, peak-to-peak 4.18 ps over 32 cycles, 0.73 mW; the run ended 3
  cycles after the +10 ps step, at 448 ns, 65 minutes in all. ff_cold: gear 2 from 118 ns, lock flag at
  214 ns, 30 of the window's 32 cycles by the cut at 336 ns, 72 minutes. Both are over CI's 70 minutes
  a corner; the bench's cuts now hold each corner to about 55 minutes of deck (model/loop.py, Timing),
  which ends before the lock window at every corner but perhaps ss_hot. Out of reach with this deck
  (R5_time), the rows stay pending with these figures.
- **The sign-off run of commit daa7fc0** (.ci/run on a clean clone here, 82 minutes, SIGNOFF OPEN):
  with the cuts of 88 cycles (120 at ss_hot, 61 at ff_cold) the loop reached its lock window at ss_hot
  (flag at 202 ns; static phase +3.73 ps, 3.19 ps peak-to-peak over 32 cycles, 0.83 mW) and ss_cold
  (190 ns; +4.25 ps, 4.03 ps, 0.68 mW): row static_phase met there. tt, ff_hot and ff_cold raised the
  flag at 306, 246 and 214 ns and were cut 11, 26 and 7 cycles into the window. Wall times 54..65
  minutes a corner (ff_cold the longest), a few minutes over CI's 70 at CI's 1.1 times for ff_cold,
  ff_hot and tt; left as run, not cut again without a whole run to show it.
- **After the +10 ps step gear 2 does not settle within 24 cycles** (ss_hot in that run: -7.9 to -2.7 ps
  against a lock mean of +3.7 in 24 cycles; the model at tt in the signoff sim run before it, -6.9 to
  +1.1 against +3.9). Cause: in gear 2 the phase slews at the kick and the 2^-7 integral, about 0.25
  ps a cycle here, so a 10 ps step takes about 40 cycles; row settle_agree then has no value. Open: the
  bandwidth and the kick were left for later work (pn bench, row loop_bandwidth); a reading after 24
  cycles needs a larger kick, which the bandwidth row bounds.

## The two runs and the whole loop resumed in gear 2 (review T1, T2, T4, T5)
- **The ten transistor cycles could not read the kick at the loop deck's 4 ps steps.** The first tt
  run (signoff sim work, scratch, codes from the search) fitted the ring's period per half reference
  period on (f, kick) with a residual of 0.045 ps over 8..10 periods, against a kick step of
  0.027..0.04 ps and an LSB of 0.044 ps: the LSB came out -0.01 ps and 4 of 10 decisions read as of
  the wrong sign. Cause: the 4 ps largest step blurs the ring's phase by a few tenths of a ps from
  cycle to cycle; the same deck with no step over 1 ps held the halves within 0.002 ps, and ran the
  ring 1.24 ps a period faster (0.6 %), so the 4 ps search's codes put it 25 ps a cycle off lock.
  Fix: the ten-cycle deck runs at a 1 ps largest step (numerics.FINE_STEP), and the loop bench's
  search reads its fine band (the band's two ends, then 7 codes) at the same step. A PWL with a
  breakpoint every 1 ps from a cycle before the restart, tried first so that the 26 ns before it kept
  4 ps, ran more slowly than the 1 ps step throughout (24 ns of the dense span in 11 minutes, against
  the whole 74 ns in 14 minutes at 1 ps, scratch runs at tt side by side): ngspice cuts the step and
  its integration order at each breakpoint. tloop, whose 105 cycles can't afford it, keeps 4 ps throughout,
  search included.
- **Successive periods of the ring alternate by about 0.9 ps at tt** (in lock, 5 GHz, N = 20): the
  divider's TSPC stages load out differently in their two states. A half read from reference edges
  took 8 or 9 periods as e moved and jumped by the alternation. Fix: each half is read on the
  divider's own cycle, 8 periods from a fixed out edge after the one fb follows.
- **The search's fine points scattered by +-0.8 LSB about their line** (tests/cases/dco_points_tt.json;
  20 and 40 periods a code put 5 GHz 0.7 code apart). Cause: the same 4 ps blur, and a 0.45-period
  guard after a code step that left code 193 2.5 LSB off. Fix: a 3-period guard and 20 periods a code
  (whole divider cycles); the fine run of the loop bench at 1 ps, whose 7 codes lie within 0.03 LSB
  of their line at tt; tests/cases/dco_points_tt.json now holds that search's points, and the fit
  meets LSB/10 on them. At 1 ps the 5 GHz code moved from 186.6 to 156.4 (the ring 0.6 % faster), at
  2 ps to 165.9, with the line's points within 0.27 LSB.
- **The deck's stop condition read a vector it did not save** ("v(done): no such node", 60 000 times
  in the log): the run went on to its 1.2 us cap. Cause: v(done) dropped from .save in the rewrite.
  Fix: saved again; a test checks that the stop reads a saved vector.
- **Review runs on scratch copies of the netlist** (`/tmp` copies of cells.spice with one change,
  ten transistor cycles at tt on the codes of the 1 ps search, run here with model/loop.py's
  ten_cycle_run; not in the product, not a [[fault]]):
  - T2, the kick switch's gates swapped (Nnsk on gbk, Npsk on gk): sign_errors 10 of 10, so row
    lock_sign fails; the period fit gives a kick step of -0.0259 ps (fit_kick_err_pct -205 %);
    count_errors 0.
  - T1, the kick capacitor halved (Ck 0.08 -> 0.04 fF): the kick step read 0.0230 ps against
    0.0256 ps with the design's capacitor (the signoff sim run of bench loop at tt, the same
    codes), 10 % less, and fit_kick_err_pct +18.2 %, inside the row's 25 %: the row does not catch
    it. Cause: Ck is about a third of the kick's switched capacitance; its 0.15 fF wire and the
    switch's diffusion are the rest (review T3 found the wire share). Not fixed here: cutting the
    wire share is the kick sizing of the next work (T3).
- **The settling deck's numerics, proved on the detector with the model's fb** (`make reset-sweep`,
  model/reset_sweep.py: dco_pd and div_pd fitted to tests/cases/dco_points_tt.json driving the
  transistor pfd, gfilt and uo_latch, fb walking 1.1 ps a cycle from -30 to +100 ps, 120 resets, the
  loop deck's options, 4 ps largest step and breakpoints; run here at every corner, scratch folders,
  load about 7 on 8 cores): with the breakpoints at the reference rises only, the brief walk ran
  through at every corner, but a finer walk near lock (e from 1.0 to 8.9 ps in 0.1 ps steps) stalled
  at tt (64.08 ns) and ff_cold (128.08 ns), "timestep too small, trouble with node fb", about 15 ps
  after fb's fall, which near lock comes 2..4 ps after the reference fall. chgtol 1e-17, chgtol 3e-17,
  a 2 ps largest step (1.8 times slower) and breakpoints at the reference falls too each ran both
  through; xmu 0.4 stalled at ff_cold. Fix: model/numerics.py's breakpoints sit at the falls as well
  (the detector's reset runs needed them too, see their entry). With it both walks ran through at
  every corner with no wrong decision: 120 resets each, m from the model's fb 4.19 ps at tt (3.38 at
  ff_cold, 5.50 at ss_hot and ss_cold, 3.76 at ff_hot), 0.43..0.60 s a simulated ns.

## Detector reset runs at every corner (pfd bench, the loop deck's numerics)
- **tt seed 1 stalled at 90.218 ns**, 18 ps after a reference fall with fb 6.45 ps late ("timestep too
  small", the step down to 5e-24 s; the same instant with itl4 = 100 and without klu, so neither the
  iteration limit nor the solver). A stress run at a 0.5 ns reference period stalled 3 of 3 at ff_cold
  at the fb fall (e = 48..51 ps) and passed at the other corners. Cause: the breakpoint windows sat
  at the reference rises only, and the fall (inputs re-arming, the latch capturing) was crossed in a
  few 4 ps steps. Fix: model/numerics.py puts the same window (every 4 ps, 40 ps before to 120 ps
  after) around each fall as well: the reset runs ran 15 of 15 through at 4 ns and the stress 15 of 15,
  seeds 4..9 30 of 30 with no wrong decision. The windows cost 4..8 % on the whole transistor deck at
  tt at 4 ps (3 % at 1 ps) and shorten the ring's period by about 350 ppm at 4 ps (13..23 ppm at 1 ps),
  so the DCO search, which follows the setting, moves by about 2 codes at 4 ps.
- **chgtol 3e-17** (the next setting noted before) ran the tt stretch through but stalled 3 of 3 in the
  ff_cold stress: not used.
- **1 kohm and 1 fF on ref and fb** (a source impedance instead of ideal sources) passed the ff_cold
  stress but stalled tt seed 3 at 70.22 ns at 4 ns: it moves the stall, it does not cure it. Not used.
- **Bench time**: 18..28 minutes a corner before; the reset runs now run 40 cycles a seed (120 resets
  over three seeds; at 120 cycles a seed only tt seed 1 stalled as well), the threshold sweep 28 cycles
  instead of 51, the follow deck 5 power cycles: 6.1..6.9 minutes a corner in signoff sim runs here,
  every pfd row met at every corner, power 0.2..0.3 % lower (5 cycles averaged instead of the same
  10 run twice).
- **settle_agree missed at ss_hot by 20.005 %** with one +10 ps step (settling run 24 cycles, model 20,
  bench loop here, commit 6b5a9c4). Cause: settling is read in whole cycles, and the sigma-delta's
  toggles lift the slewing phase by about 1.6 ps every 5..7 cycles; where they fall against the step
  differs between two runs and moves a settling by a cycle or two (a rerun of the same model deck
  with the step source written differently settled 88 ns instead of 80). Interpolating within the
  cycle gave 24 % (no cure). Fix: three +10 ps steps, 48 cycles apart, each lock-timed, and the mean
  of their settling times: 6.6 % at tt, 1.7 % at ss_hot, 11.9 % at ss_cold, 2.4 % at ff_hot (runs
  here on each corner's search and the kick its ten cycles measured).
- **tloop locked late: 73 cycles into gear 2** (signoff sim of bench tloop at tt here, commit 6b5a9c4:
  resumed on c = 54, f = 156.366 from the 1 ps search, the lock flag at 326 ns; the model's run on
  the same protocol 358 ns). The phase settled near +3 ps within 12 cycles, but the loop held it with
  the kick against a residual frequency error of about 0.17 code (f was 157 in 21 % of the first 80
  cycles against the 37 % written), so the decisions stayed one-sided and the lock rule's balance
  (|sum of d| <= 4, review T5) kept the flag down, as it is meant to, while the 2^-7 integral stepped
  by the net decision only: about 70 cycles. The run's cap at 116 comparisons (CI's time) then left
  10 cycles after the +10 ps step and no settling figure (tloop_settle_agree pending, attempt 1). The
  same run met lock_tt (+17.0 ppm over 100 cycles in gear 2), power (0.774 mW: DCO 0.480, output
  buffer 0.275, divider 0.013, detector 0.006) and its own static phase (+3.55 ps) and peak-to-peak
  (1.40 ps over 32 cycles); the bench took 79 minutes, over its 75 (notes for the next attempt: the
  resume's first cycles at gear 2's faster integral steps, or the search's code read in the loop's
  own dithering).

## Logic complete, model bench, ring noise, kick and band change (the work after commit 95297e2)

- **Catch-up at gear 1's 1/8 integral rang** (logic bench, ff_hot's LSB): the +10 ps step settled in
  43..75 cycles at a 0.65 LSB kick and often never at 0.3 LSB (7..16 catch-ups). Cause: the integral
  wound the phase step up into a frequency error the kick can't hold. Fix: the catch-up integrates at
  2^-7 code a cycle and does not restart gear 2's fast steps.
- **Integral windup at the top rail**: a target at code 254.5 in band 63 never locked, because acc went
  to 255 + 127/128 where f can't follow. Fix: acc tops out at 255.0.
- **Calibration-failed rule at 64 decisions fired on an in-range target** (f = 1, c = 0, a 259 ps
  restart offset). Fix: 192 decisions at a rail pushing outward.
- **Loss of lock on "f at a rail" alone was too eager**: the sigma-delta touches 255 while the loop
  holds a target in range. Fix: acc pinned at the rail plus 8 equal decisions.
- **The behavioural latch read the coarse search wrong** (model bench, ss_cold, N = 11 never locked):
  uo_latch_beh sets on uo's rising edge, and at a 20 % frequency error up stays high across the clear,
  so the period read "fast" where the transistor SR latch sets again when the clear releases; the
  search stepped 28 -> 25 instead of up. Fix: model/uo_latch_lvl.sp, set by uo's level, in the model
  bench (N = 11 then locked at 1.904 us). The loop bench's model run still uses uo_latch_beh, which
  only meets short up pulses in lock.
- **The temperature ramp produced no carry** (model bench, tt, ss_cold, ff_hot, ramps of 1/16 and
  1/4 code a reference cycle): once the ramp outran gear 2 the catch-up held gear 1 at 2^-7 code a
  cycle, f sat at 233/234 while the phase grew, lock fell and loss of lock rose, then acc pinned at
  247..255 with no carry. A ramp that gear 2 can follow (below 2^-7 code a cycle) needs about 150 us of
  model time for two carries, about 20 minutes a corner, so the ramp is out of the sign-off bench
  (`model/model_bench.py --ramp` by hand) and D7 stays open. The RTL's carries are shown in the logic
  bench only (case carry2: excursion 21.7 ps at most, no loss of lock).
- **Model bench time**: about 29 minutes a corner here at a load of 6..7 with the ramp (bands 326 s,
  fine run 116 s, detector 45 s, cold starts 207 s, ring noise 381 s, bandwidth 101 s, ramp 565 s),
  against the 15-minute budget. Without the ramp it is about 20 minutes: over budget, recorded as such.
- **Cold starts at a 1 ps step cost 119 s each**: a 20 ps largest step with 0.5 ps breakpoints around
  the reference edges gave the same codes, every phase reading within 0.77 ps (rms 0.07 ps) and the
  lock one lock reading (64 ns) later, in 16 s.
- **The ring's noise is five times the plan's** (model/ring_noise.py, BSIM-CMG's default noise
  parameters, the kit's cards carrying none): w = 1.49 ps rms a reference period at tt (cycle jitter
  330 fs, L(1 MHz) = -78 dBc/Hz), 2.2 ps at ss_hot, against the 0.3 ps the plan assumed. White noise
  on the ring's small nets dominates: the chain's 0.5 fF nodes and the tree's three series
  transmission gates into m (the last gate is the largest single share). The jitter estimate with the
  kick of 0.625 LSB came to 6.16 ps at tt (chain 4.31, tree 3.93, driver 1.78, fine step 0.81, limit
  cycle 0.34, sigma-delta 0.22 ps). A larger kick raises the bandwidth, which suppresses more of the
  ring's noise; the ring itself needs more fins and node capacitance (the DCO draws 0.45 mW of its
  2.5 mW budget) to take its noise down.
- **Band change while the ring runs, attempt 1 (R4, D7)**: the present binary 8:1 tree, stepped +-1 at
  16 phases (benches/band.py, by hand), lost no edge and made no runt, but a period during the change
  was off by up to about 65 ps (871, 1175 and 1211 LSB at tt, ss_hot, ff_cold) at the wraps. A core
  with a Gray-coded tree and the selects retimed in two latch stages (the first open while na and t1
  are high, the second while t1 is low or the ring is parked; 267 devices against about 200) brought
  tt to 77.5 LSB (a steady 0.3..0.4 ps overshoot on every step, likely the duty-cycle step between the
  two codes, and up to 3 ps where the first latch closes as the code arrives), but ss_hot still lost
  up to 66 ps at 7/8 and 31/32, and f_high fell from 5.59 to 5.46 GHz at ss_hot with 36 % more power at
  tt. Earlier tries in that attempt: select pulses from m and t1, from t2 and t3, and an OAI on t1 and
  mid opened too late (m ramps over about 40 ps); a ratioed keeper lost to two series pass gates (the
  node held at 0.16 V) until it was cut while the latch is open. Not kept: the core stays as it was,
  and D7/R4 stay open.
- **No lock at ff_cold, N = 12 (model bench, signoff sim here, commit 46bd5b4)**: the model's detector
  read "slow" twice in band 19's fine search with fb 111 and 157 ps early (at f = 224 and 232, each the
  last comparison of a window), so the search ended at f = 233 against the target near 198; the
  learned band step (233 - 43 = 190) fell outside the logic's accepted 54..163, so tracking stayed in
  band 19, 12.7 ps a cycle off, and gear 1 rang to +-700 ps. Cause: in model/pfd_beh.sp the reset
  path is t_rst plus 2 ps (the OR gate and the flop's reset_delay = tcq), so the up pulse of an early
  fb is 12.98 ps against the filter's m + t_rst = 13.98 ps, a dead zone of about 1 ps instead of the
  measured m = 3 ps; and up's fall, about 25 ps after the reference rise, lies outside the model's
  0.5 ps breakpoint window (8 ps either side of each edge), so where en falls 23.5 ps after the
  rise the step there moved the pulse to 14.0 ps and a 2 ps uo sliver set the latch. The same hit
  N = 17 and N = 19 at one step of 8 each (they locked). Tried on a scratch copy, one cold start at a
  time: the reset path made equal to t_rst (reset_delay = tcq - 2 ps) locked N = 12 at 2.064 us
  (N = 11 at 2.076, N = 17 at 1.832); a 40 ps breakpoint window after every edge locked it at
  2.056 us at three times the run time. Not yet in the product: it moves the loop bench's model run
  at every corner, which needs its own sign-off run. Found with it: the logic's default band step
  (109 codes, from the first band model) is far from the measured 132..201 (tt) and 161..198
  (ff_cold), so its accepted window rejected the learned step at 9 of 11 ratios at ff_cold, and a
  carry on the default step would leave 55..90 codes of error (inferred, not run).
- **The kick sized from the ring's noise cut the coarse overlap** (the sign-off run of commit 36b57f7
  on a clean clone, `.ci/run` here: SIGNOFF FAIL). With Ck 0.27 fF the loop rows held at every corner,
  the bandwidth read 3.6..4.7 MHz and the jitter estimate 4.50 ps, but dco_overlap at ff_hot fell to
  25.7 codes against 32 (33.3 with the 0.08 fF kick): the larger capacitor is fixed load on mid while
  kick = 0, which lengthens the coarse step in fine codes. Fix for now: the 0.08 fF kick is back
  (jitter 6.16 ps, pending). Next: a kick whose switched charge is larger without more fixed load on
  mid, and the overlap margin of R3. The same run took 92 minutes, tloop 87.7 against its 75 (the
  whole loop ran 60 minutes at a load near 8).
- **settle_agree missed at two corners in the CI run of commit d2b8bea** (27.2 % at ss_cold) **and at
  ff_hot in signoff sim runs of bench loop here** (commit 8b1bfe8, 32.1 %: the settling run's three
  steps 124, 116 and 188 ns against the model's mean of 108). Cause: each step was read as settled
  when the 8-cycle running mean came within 2 ps of the lock window's mean, but after a step the
  phase rests 0.5..2 ps away from that mean (the catch-up's overshoot and the integral's windup; the
  loop comes back from the other side), so the 2 ps band was met or missed by a few tenths of a ps,
  step by step. Fix: each step is read against its own final level (the mean of its last 16
  cycles), the usual settling band; the band (2 ps) and the row's 20 % are as they were. The same
  five runs read again that way: 3.5, 6.2, 4.5, 1.1 and 5.7 % at tt, ss_hot, ss_cold, ff_cold,
  ff_hot, and the three steps of each run within 4..12 ns of each other (figures.py; a test of
  tests/test_loop_deck.py). Tried on the same runs, not kept: the model's detector with the
  corner's measured figures (m, t_rst, the level-set latch), which read 7.9, 17.6 and 2.2 % at tt,
  ss_hot and ff_hot against the nominal behavioural detector's 3.5, 6.2 and 5.7 %.
- **tloop locked 73..81 cycles into gear 2** (the runs in the pending reason). Cause: it resumed on
  the search's 5 GHz code with the kick's mean on top, half a kick (0.33 code) fast, which gear 2's
  integral (2^-7 code a cycle) took 40 cycles and more to take out. Fix: tloop resumes on the 5 GHz
  code less half the kick (the logic bench's resume cases did so already). The model on tloop's
  protocol (scratch runs here, tt points of a loop bench run) locked at 134 ns against 262 ns.
- **A 2 ps largest step for tloop was tried and not kept**: the ten-cycle deck at tt ran 628 s
  against 894 s at 1 ps (side by side here), but read a kick of 0.0068 ps against 0.0259 and 8 of 10
  decisions of the wrong sign, with the 1 ps search's codes.
- **The model bench took 1107..1271 s a corner** (signoff sim runs here at a load near 10; 15.4..19.3
  minutes on CI) against its 15 minutes. Fix: the ring's noise (about 360 s, its own folder) runs in
  a second worker beside the detector sweep and the cold starts: 839 s at tt at the same load.
- **The logic's accepted window for a learned band step (54..163 codes) rejected measured steps**
  (195 at ff_hot, N = 10, in the CI run of commit 36b57f7). Fix: a learned step is accepted from half
  to twice the default step (54..218), which holds the 111..201 codes measured; the model bench then
  locked every ratio at every corner here (lock_us 1.93 tt, 2.22 ss_hot, 1.89 ss_cold, 2.26 ff_cold,
  1.92 ff_hot; signoff sim runs here with the logic of commit f050a44). Tried and not kept: the default step
  and start bands from the measured tt table (147 codes), with the logic bench's DCO on that table:
  411 checks failed, most of them the bench's own expectation of a learned step where no neighbour
  band holds the target, some (drift, held, carry2) cases built around the first band model.
- **Kick attempts 2 and 3 (design review T3) met jitter but not dco_overlap's reading at ff_hot**
  (signoff sim runs of benches pn and dco here, 2026-12-23, run folders of a helper's worktree).
  Attempt 2: the kick's switch-node wire cut to a 0.03 fF strap beside the mid driver and Ck 0.38 fF:
  0.84 LSB, jitter 4.71 ps, bandwidth 2.0..6.7 MHz in model/budget.py, settling in 19..30 cycles;
  dco_overlap read 29.9 codes at ff_hot (67.1, 70.4, 82.6 and 50.6 at tt, ss_hot, ss_cold,
  ff_cold). Attempt 3: Ck 0.42 fF: 0.90 LSB, 4.40 ps, overlap 30.6 at ff_hot, and the bench's wlbank
  2 / 1 kick ratio read 1.0 at tt (0.74..1.02 over eight readings), which puts gear 2 at 9.2 MHz at
  ss with wlbank 2 against the 8 MHz budget. Cause of the overlap reading: not the kick. ff_hot's
  least overlap is at the tap wraps (R3), and the dco bench reads each band end from one period at
  a 3 ps step, which moves a pair by a few codes; the four wrap pairs read over 16 periods at 1 ps
  (a scratch script) gave 32.9, 34.4, 32.9 and 34.2 codes with attempt 2's kick and 32.9, 34.5,
  33.0 and 34.2 with the kick as built (every period moved alike by 0.008 ps). Fix for now: the kick
  as built stays and jitter is pending after three attempts at 6.16 ps; the overlap's one code of
  margin at ff_hot is R3's (even coarse steps), with a finer band-end reading, before attempt 2's
  kick can go in.
- **With the early lock, tloop printed no lock_tt** (signoff sim of bench tloop here on commit
  ba6b9b8's tree: locked 25 cycles into gear 2, power 0.774 mW, static phase +3.51 ps, 1.33 ps
  peak-to-peak, settling 100 ns against the model's 160 ns, 37.5 %). Cause: the +10 ps step, 32 cycles
  after the lock flag, set off the catch-up (gear 1 at P = 1 for 5 cycles), so the run's last 100
  cycles were not all in gear 2 as row lock_tt asks. Fix: tloop runs without the step, 102
  comparisons, and no model's run; the step's settling stays with bench loop at every corner, and
  tloop_settle_agree is pending. The model on that protocol (scratch run, tt) read 100 cycles in gear 2.
- **The temperature ramp (design review D7, `model_bench.py --ramp`, by hand) gave no figures at tt**
  (runs here on the tree of commit 735d072's successors, tt point set of tests/cases, N = 20): at
  1/16 and 1/32 code a cycle (25.8 and 51.1 us of simulation) both runs passed the ramp run's
  10-minute time-out. The bench also found that the whole 25..125 C move (+7.66 % of period, 395
  codes) is short of the 420 codes two carries need on its own estimate (which counts 110 codes a
  carry, against the 111..201 measured): from tt, two carries need the ramp to start near a band's
  top end or the move to the farther corner. Open with D7.

## Band change bench in the sign-off, the glitch-free core and the ramp (the work after commit 5ec16ae)

- **The present core's band changes, as a sign-off bench** (bench `band`, signoff sim here at tt and
  ss_hot): no edge lost or extra and no runt, but a period moved by up to 740.5 LSB at tt and 1160
  at ss_hot at the 31/32 wrap (7/8 and 15/16 alike) and by 11.8..115 LSB in the pairs off the wraps
  (25/26 at tt, 41/42 at ss_hot), against 1. Cause: the tap tree switches while an edge is between
  the two taps (a whole tap step, with the loads' change a traversal later), and a coarse step
  changes the rising and the falling traversal by different amounts. The phases of the 16 steps
  then drift off plan (gap 0.86 of a period at tt against 0.2), so the bench exits without figures.
- **The temperature ramp lost lock at tt at its first carry** (model bench with the ramp on
  tb/tb_ramp.cpp, signoff sim here at tt): the cold start at N = 20 locked in band 54 at f = 156,
  where neither neighbour holds the target (band 55 at -39 codes, band 53 at 319), so no band step
  was learned; the first carry (54 -> 55) moved f by the logic's default 109 codes against the
  table's 184.4, gear 1 from P = 4 could not pull in 75 codes before 128 equal decisions, loss of
  lock rose 192 cycles later (-3565 ps), and the loop then wandered across 11 band changes out of
  the seven bands measured at the other end, so the run has no figures. Cause: the default band
  step is still the first band model's 109 (band_step_default). At ss_cold and ss_hot the cold
  start learned the step (128) and both carries held lock (excursion 36.3 and 179.4 ps). Not fixed
  here: a default from the measured tt table moves the logic bench's synthetic DCO cases (411
  failures when tried with the tb's table changed too); the fix goes with R3's even coarse steps.
- **The ngspice temperature ramp replaced**: a ramp that gear 2 follows (2^-9 code a cycle) needs
  about 140 000 reference cycles for two carries, some 20 minutes a corner in the co-simulated
  deck; the ramp now runs beglo_ctrl in Verilator cycle by cycle against the fitted table moving
  towards its measured other end (tb/tb_ramp.cpp, about a second).
- **Band change while the ring runs, attempt 2 (R4, D7; not kept)**: a core with tap 0 at mid (the
  head inverters A and B gone), a Gray-ordered 8:1 tree (one select moves a +-1 step), the c[2:0]
  loads after the tree on na (between two new inverters LA, LB, so the tap and the loads apply to
  the traversal that next reaches them), off loads clamped to na's parked level, and six static
  latches for c2..c0, the two Gray bits and c5, opened by a pulse from nb and t3 only while a
  change is pending (a latch on c0 clocked by m), held open while parked; 259 devices against 164.
  Bench band (signoff sim here): no edge lost or extra and no runt at tt, ss_hot and ff_cold;
  period_dev_lsb 1.917 at tt, 2.592 at ff_cold (from 740 and 1211), but 27.7 at ss_hot, where at tap
  0 (61/62) the latch-to-load path is slower than the next edge's way round to na. The dco bench
  then read dco_overlap 4.7 at ss_hot and 0 at ff_hot (against 32): LA is driven by the tree's
  slow edge, so the load delay grows unevenly within a tap (9.0 -> 12.7 ps steps at ss_hot), and
  tap 0 at mid widens the 55/56 step. The whole-loop deck at tt ran a 60 ns slice in 596 s against
  423 s with the present core (side by side here): 41 % slower, which would put bench tloop near
  103 minutes against its 75. Tries inside the attempt: loads split on na and nb (u 13 % large,
  +1.2 ps at 31/32); a park that waited for the ring to drain (8 -> 63 never applied); the pulse
  gate on nb itself (+0.12 ps a period while a change was pending); the pending latch clocked from
  t3 (a change could wait 1.5 periods and the next one met an open pulse: a mixed capture, one
  48 ps period); a variant with the loads on nb and out from t3 read 1.01..1.35 LSB at four pairs at
  tt but 1283 at 23/24 (one period with the new loads and the old tap, likely the pulse ending as
  the first latch flips, not traced). Next: end the pulse on t3 alone, loads on a node driven by a
  clean edge, an even tap-0 step, and fewer nodes switching at the ring's rate for the deck's time.
  The core of the runs above and variant F are kept on the branch band-attempt2.
- **Band change while the ring runs, attempt 3 (R4, D7; not kept)**: attempt 2's core with the loads
  on nb (driven by LB, off loads clamped to vdd), out from t3, the pulse G holding itself until a
  delayed t3 falls (so the first latch to flip can't end it), a longer G and a trimmed tap-0 buffer;
  261 devices. Its bench runs (signoff sim here, while the CI run of commit 2a41043 held the cores)
  all passed their 12-minute time-out, so there is no bench figure; reads of the decks' partial raws
  with band.py's own plan and analysis: no edge lost or extra and no runt in every pair read;
  0.87..1.50 LSB at tt (7/8, 31/32, 15/16, 24/25), 1.05..2.15 at ff_cold, 1.34..1.68 at ss_hot off
  the top band but 6.5 at 61/62 (the step there missed in half the phases: the pulse opens late or
  too short when c0 moves as the pending latch closes). The first one or two periods after every
  change sit 0.03..0.05 ps outside the band's steady read and then settle (cause not found). The dco
  bench at ff_hot read overlap 0 at the tap wrap 47/48 (a 7.71 ps step against 6.2..6.8 within a
  tap; the fine bank spans only 7.65 ps there, so the coarse steps must be even to about 2 %), and
  out from t3 adds about 20 ps to the DCO's restart share. Tries inside it: select keepers fed from
  the select lines (the loaded Gray line lagged and the keeper restored the old tap); 0.42 fF of load
  wire (tap wraps 10.2..11.5 ps at ff_hot against 5.9 within a tap); the pending latch sampled on
  t3d (a change could wait 1.5 periods, the phases bunched); G set only until t3 falls (at ss_hot
  61 -> 62 never applied). Kept on the branch band-attempt3. Best figure with every other row held:
  the present core's (three attempts: band_period_dev stays pending with it).
- **CI time: tloop over its budget, and a try that failed CI.** In the clean-clone CI run of commit
  7332f89 (green, SIGNOFF OPEN, the sign-off 87 minutes) tloop ran 80.9 minutes against its 75 and
  loop 35.1 at ff_cold against 35: in minutes 27..45 the five model benches (two processes each),
  pn's two transients and the band runs asked for about 13 cores. Tried in commit 2a41043: every
  bench but tloop and loop under `nice -n 10`, with each `minutes` cut to that run's wall time plus
  30 %. Its clean-clone CI run failed: the niced dco bench at tt passed its new 9-minute limit (rows
  dco_* without a value; SIGNOFF FAIL), the model bench took 15.4..17.2 minutes, and tloop still ran 82.3
  (its loop run alone 73 minutes; other work on the machine at the lowest priority ran beside it,
  so the run is not a clean measure). Reverted: the sign-off is again that of commit 7332f89. Not
  fixed: tloop's 75 and loop's 35 need less work at the peak (the model bench's noise worker, pn's
  second transient) or a shorter tloop.
- **Duty at clk_out fell to 43.5 % at ss_hot over mismatch** (the duty bench's first runs, signoff sim
  here, 20 seeds: tt 48.7..51.9 %, ss_hot 43.5..50.6, ss_cold 45.9..51.1, ff_cold 50.0..51.7, ff_hot
  49.0..51.7, against 45..55 and the budget's 46..54). Cause: outbuf's last stage (P 54 / N 46 into the
  100 fF spine) had edges too long for the 100 ps half period at ss, so it cut a short half further:
  it took 0.7..2.9 % off the duty, more the longer o3 stayed high, on top of the DCO's own out at
  46.8..50.2 % there (mean 48.4; 47.9 at ss_cold). Fix: outbuf's stages 2..4 at 5, 18 and P 84 / N 66
  fins (were 4, 14, 54/46); stage 1, the DCO's load, unchanged. The bench then read 47.0..52.5 % at
  ss_hot, 47.3..51.9 at ss_cold, 50.3..52.1 at ff_cold, 49.4..52.5 at tt and 49.5..52.2 at ff_hot
  (signoff sim runs here); a chain of 6, 24,
  112/88 read 47.3..52.6 at ss_hot, no better for its size.

## Logic flow (flow/, ORFS asap7, by hand with FLOW_CORES=3, 2026-12-24)
- **The logic missed setup at the slow corner by 31.36 ps** (two runs, regular-threshold cells):
  dec's path, ref fall + 60.7 ps to f[6] at the next rise, about 50 cells deep in half a period;
  repair_timing after the tree and after global routing left 8 endpoints short of its margin.
  Cause: the kit's default regular-threshold cells at SS, 0.63 V, 100 C. Fix: the kit's
  low-threshold cells (ASAP7_USE_VT = LVT), as the IP's transistors are; setup then needed no repair.
- **ABC mapped with no delay target.** Cause: ORFS takes ABC's target from a literal `-period` in
  the SDC, and this SDC writes `-period $period`, so clock_period.txt was empty. Fix:
  ABC_CLOCK_PERIOD_IN_PS = 1800 (dec's half-period path); the mapping and the slack did not move
  (the speed script), so it was not the setup miss's cause.
- **Synthesis stopped at STA-0453 with the low-threshold cells.** Cause: the SDC named the driving
  cell BUFx2_ASAP7_75t_R, which the LVT Liberty does not hold. Fix: the SDC takes the BUFx2 of
  whichever library is loaded.
- **Hold repair after the tree ran out of buffers (RSZ-0060)** with the low-threshold cells: one
  endpoint (bov_c[5], a bus input to a register) stayed 0.4 ps short while 576 buffers went in, with
  a hold margin of 70 or 65 ps, in the flow's one call, in a setup call, and in a hold-only call
  without -repair_tns, all in the tree step's session. The same hold call on the tree read back
  from 4_cts.odb met its 65 ps margin with 497 buffers (1 and 3 threads). Cause: not found; some
  state of the tree step's session. Fix: SKIP_CTS_REPAIR_TIMING = 1 and the repair, hold then
  setup, at the start of the global route step (flow/tree_repair.tcl), which loads the tree afresh.
- **The report reader failed on a good report ("corner fast's power has no Total line").** Cause:
  report_checks' paths in 6_finish.rpt carry "Corner:" lines too, which it took for power tables.
  Fix: it reads only the "finish report_power" section. Found on a probe with tight limits:
  report_check_types prints a fanout slack of -1 blank, which the reader now takes (tests/test_flow.py).
- **tloop at a 4 ps largest step ran no faster** (a try for CI's time, not kept): the whole transistor
  deck of bench tloop at tt with maxstep numerics.MAXSTEP (4 ps) and with numerics.FINE_STEP (1 ps),
  signoff sim runs here side by side from 15:39 (2026-12-24, refbuf in, other benches beside them at a
  load of 2..9): both searches took 5.6 minutes and both ngspice runs were still going after 75
  minutes, when they were stopped for the CI run (no figures). Cause: the ring's edges, not the cap,
  set ngspice's step through most of the deck, so the cap barely moves the run's time. tloop keeps
  the 1 ps step; its time on CI goes with the priority it now runs at (nice -5, a core of its own).
- **The model bench stopped at every corner in the clean-clone CI run of commit 3da01f9** (2026-12-24,
  stopped by hand at 35 minutes, no verdict): blocks.swaps named the reference buffer's behavioural
  delay from the detector's figures (ref_delay_ps), which the detector's deck never measures (it drives
  the PFD without the buffer), so each run ended in a KeyError after its detector sweep (7..8 minutes
  in). The branch that put refbuf in every deck had been checked with pytest's fixed detector figures
  (tests/cases/detector_tt.json holds the key) and with no model bench run. Fix: the bench takes the
  delay from the DCO's fine run at the corner (points' ref_delay, ref through refbuf) and prints it;
  a point set without it fails the bench. signoff sim of bench model at tt then ran whole (473 s,
  its one miss the ramp's at tt, pending as before). Until the stop the run's whole benches took: dco
  3.9..4.9 minutes a run (all ten), loop 26.1 at ss_hot and 27.6 at ff_hot (the other three still
  going), pn 4.9, at a load near 8 (the duty runs had just begun).
- **The logic's power is over its 0.2 mW budget at the flow's default activity**: 0.797 mW at the fast
  corner and 0.538 at the slow one (bench flow, signoff sim here, 2026-12-24; report_power with every
  input and register at the flow's default switching activity, the clock tree included). Cause: the
  figure is the default activity's, not a workload's; in lock most of
  the logic holds. Not fixed: the power from a simulated workload (the logic bench's activity in lock
  read into the flow's report_power) is not built; listed in signoff/pending.

## Sign-off time with the reference buffer (CI of 2026-12-24)
- **Bench loop passed its 45 minutes at tt, ff_cold and ss_cold** in the clean-clone CI run of commit
  02467d3 (lost in a machine restart before its verdict; times read from its logs while it ran:
  search about 6.5 minutes, ten cycles about 14, the settling run past 24). The same bench at tt,
  signoff sim here on that tree (load 3 of 8): ten cycles 19 minutes, the settling run still going
  after 35; commit d587d1c, before the reference buffer, at tt beside it: ten cycles 9 minutes, the
  settling run 7, the whole bench 23. Cause: the reference's source, an ideal PWL through 300 ohm
  into refbuf's 4 fins, put a 0.05 ps time constant on the ref pin, a stiff node that cost ngspice
  rejected steps all through the runs: 60 ns of the settling deck at tt ran 148 s with it, 21 s with
  the resistor at 1 milliohm and 419 s with 5 fF on the pin; at the pin the resistor had changed
  nothing (edges 25.0 ps 10-90 % with it and without it, refbuf's delay 15.1 ps in both). Fix: the
  source is the clock tree's last buffer, two kit inverters of one fin on a supply of their own
  (benches/ref_driver.sp), into 1 fF of route: 24 s for the same 60 ns, edges of 23 ps (fall) and
  29 ps (rise) at the pin through the driver's own output resistance, the driver's delay 18.6 ps
  and refbuf's 15.6 (model/reference.py's delays from these). A deck whose refbuf is behavioural
  (the model's runs) drives the pin from the PWL itself, 18.6 ps later.
- **The phase-domain DCO restarted on the ideal reference, not the buffered one** (found in the
  settling run's first comparison at tt: -9.86 ps where the protocol places m + 20 = 24 ps). Cause:
  model/phase_model.py wrote tref_offset = 0, so dco_pd placed its first edge tstart after the
  source's ideal rise while the transistor top restarts on the buffered ref, 34.3 ps later at tt
  (15..16 ps since refbuf went in, with the resistor source). The loop pulled the offset in, so the
  figures stood (settle_agree 0.0002 % at tt, 3.3 % at ff_cold in those runs), but every settling
  and model run began off the protocol's start. Fix: the fit's tref_offset is the tree's buffer delay
  (model/reference.py, tt) plus the point set's ref_delay (refbuf at the corner); at the other
  corners the tree buffer's own delay differs from tt's by a few ps, which stays in the first
  comparison.
- **Bench flow ran out of its 13 minutes** in the clean-clone CI run of commit 777ca2f (2026-12-24,
  started 23:46, stopped by signoff at 23:59 in detail routing, iteration 3 of the router at 80 %;
  the run itself was then lost in a machine restart before its verdict). Cause: signoff gives a
  command bench one thread and sets OMP_NUM_THREADS = 1, which GNU nproc honours, so flow/run.sh ran
  ORFS at NUM_CORES = 1, not the 3 its 5.0 minutes were measured at; at one core detail routing took
  7..9 minutes of the run at 40 % utilisation and density 0.60. Fix: a looser floorplan,
  CORE_UTILIZATION 30 and PLACE_DENSITY 0.45 (by hand at one core, 2026-12-25, load 3..4: 11.8
  minutes in all, detail routing 7:44, one violation left after its first pass; setup 176.94 ps,
  hold 59.56 ps, DRC 0, electrical 0, logic power 809 uW), and the bench's minutes at 20, the
  flow's budget. A try at 25 % and 0.40 did not finish before the restart (84 violations after the
  router's first pass) and was not read.
- **What the same CI run read before it was lost** (not a sign-off: no verdict): loop
  settle_diff_pct 1.25 at tt, 2.25 ff_hot, 7.81 ss_cold, 18.75 ss_hot (limit 20), 2.13 ff_cold, all
  five loop corners done in about 40 minutes; duty at clk_out 49.43..52.51 % at tt, 47.00..52.52 at
  ss_hot, 47.28..51.93 at ss_cold; tloop still running at 70 minutes.
- **The layout fault at the looser floorplan** (tests/faults/flow_regular_vt.patch applied to a copy
  of commit 61299a6, flow/run.sh by hand at one core, 2026-12-25): ORFS ran 802 s, setup -36.01 ps at
  the slow corner (hold 57.13 ps, DRC 0, electrical 0), so the regular-threshold slip still fails
  spec:flow_setup at 30 % and 0.45; the fault's run is about 14 minutes in all at one core, inside the
  bench's 20.
- **Bench loop ran out of its 45 minutes at ff_cold and ss_cold** in the clean-clone CI run of
  commit 61299a6 (2026-12-25, sign-off from 01:11; load 8 on 8 cores). Times from the run folders'
  files: the DCO search 12..17 minutes (ff_cold 17: its 5 GHz band, 45, lies below the first window
  of bands 50..58, so it reads a second window), the ten transistor cycles 14.5..17.6, the settling
  and model runs about 15; tt and ff_hot wrote their last figures at 44.1..44.4 minutes and ss_hot
  at 40.7, while signoff found ss_cold's command unfinished at 45 (its figures written at 44.0) and
  stopped ff_cold in its settling run, about 5 minutes short. The ten cycles' figures were read at
  both (no wrong count or decision); their settling rows had no value. Cause: the reference buffer
  and its driver in every deck and the load of eight runs at once, against the 35 minutes measured
  with the ideal source (CI run of commit 7332f89). Fix: minutes 65 (about 50 at ff_cold, plus
  30 %), over the bench's 35-minute budget, which the loop bench no longer meets (design review U5).
- **The dco and model benches failed at ff_cold: "code c=62 f=0 kick=0: 2 settled edges in its
  window"** (same CI run; a signoff sim of bench dco at ff_cold here then failed at c = 58 with the
  first fix below alone). Two causes, both from the reference buffer's driver in the DCO decks
  (commit 3391d82). (1) A park's ref pulse: high 100 ps, then the restart's rise park(p) = 0.6 p +
  60 ps after its start; with the tree's 31 ps ramps in place of 10 ps, bands faster than about
  115 ps (ff_cold's top two) wrote a PWL whose times ran backwards, and every band under about 200
  ps left ref low for less than one edge. Fix: the park is at least 100 ps + one ramp + 50 ps
  (dcolib.PARK_MIN; tests/test_dcolib.py). (2) After a restart the window's settling time assumes
  the first out edge comes 10 ps or more after tt's buffer delay; at ff_cold the tree and refbuf are
  faster than at tt and that edge came just before the settling time, so the next one followed half
  a period after it, and the 0.3 period the dco bench and the model's band table held for it left two
  edges. Fix: 0.6 period held (dcolib's default; benches/dco.py and model/blocks.py), about 5 % more
  time in the band runs.
- **Benches near their time-outs** in the same run: model 21.4..24.9 minutes against 25 (13..15 in
  the run of commit 7332f89, before the reference buffer), duty 8.2..11.7 against 12, pn 13.5 against
  15, tloop 105.0 against 115 (its ngspice run 93 against its own 100). Fix: each at its time plus 30 %
  (model 33, duty 16, pn 18, tloop 137 with ngspice's 125). The sign-off took 117 minutes (tloop 105,
  then the three faults 12.4 minutes, the flow fault's the longest), over the 100 that CI's 120 allow
  it: tloop, the critical path, runs its whole deck at about 12.6 s a simulated ns under CI's load
  (about 8 alone), and the other benches' runs (583 minutes of wall time summed, the model, pn and
  duty runs with a second process beside them) fill the other seven cores for 85 minutes or more. Not met; it needs less work per bench, not minutes (design review U5).
- **The clean-clone CI run of commit efca474** (2026-12-25, sign-off from 03:26): SIGNOFF OPEN, exit 0, every failing row on the pending list, the
  sign-off 102 minutes against 100 (not met, design review U5): tloop 89.4 minutes (its
  ngspice run 79.6), loop 35.3..44.4 a corner (35 before the reference buffer), model
  17.7..22.3, then the three planted faults 13.1 minutes after tloop. What moved against the
  CI run of commit 7332f89 (ideal reference source): static_phase 3.7..4.8 ps to 3.3..6.3 (ss_hot
  6.29), settle_agree at ss_hot 6.2 % to 18.75 (the model settles in 85.3 ns, the settling run in
  101.3; limit 20), dco_restart 22..37 ps to 22.1..38.4, dec clock-to-output at tt 44 to 42.0 ps,
  the worst cold start 2.26 to 2.24 us, the bandwidth 3.2..4.7 to 3.4..5.0 MHz, tloop's power 0.774
  to 0.788 mW (the output buffer 0.275 to 0.289), lock_tt 9.99 to +10.7 ppm; the band table read
  with the longer wait after each restart moved the ramp at ss_hot from no loss of lock to one
  (see ramp_lol in signoff/pending).
- **tloop over its 75 minutes: what the whole deck costs** (attempt 3 at CI's time, after the
  nice -n 10 try of commit 2a41043 and the 4 ps step above; scratch runs here, 2026-12-25). The
  deck of the efca474 CI run holds 476 997 time points over 446 ns, 0.93 ps apart from start to end:
  the 1 ps largest step, not the ring's edges, sets the step everywhere (the 4 ps try above stopped
  before it could show it). Its ten-cycle deck ran 883 s alone on a pinned core against 909 s in
  that CI run, so CI's load costs tloop little and pinning would not help. The deck costs 2.4..2.8
  Newton iterations a point before tracking and 3.4 in it (slices to 34 and 74 ns: 9.3 and 10.2 s
  a simulated ns), 92 % in the BSIM-CMG loads; vntol 1e-4 with abstol 1e-9 cut the iterations by
  6 % and vntol 1e-5 with abstol 1e-10 by 3.5 % on the 74 ns slice (not kept: a change of the
  numerics that every agreeing run shares, for a few minutes). The step stays at 1 ps (200 steps a
  5 GHz cycle for the phase figures; 2 ps lost the kick, above), and lock_tt needs 100 cycles in
  gear 2, so the ngspice run stays near 80 minutes on CI. Done: the DCO search runs its decks side by
  side (four for tloop: 3.6 minutes by hand against about 10 serial), and the flow stops a design
  that misses setup by more than 100 ps after global routing, so the layout fault (the faults' last,
  13 minutes after the benches) ends after 2.6 minutes (by hand at one core). tloop's 75 stays
  unmet (about 84 expected); the sign-off's 100 is held by the shorter fault.
- **The clean-clone CI run of commit ec470ca failed its layout fault** (2026-12-25, sign-off from
  08:15, SIGNOFF FAIL, the sign-off 90 minutes: tloop 80.7 with its search 2.8, the faults 9.3
  minutes after it, bounded by the divider fault's five corners). The flow stopped the patched copy
  after global routing (-127.89 ps) as designed, but printed no figure, and signoff takes a fault as
  caught only when its row goes from pass to fail, not when the row has no value. Fix: a design
  stopped there prints global routing's worst setup slack as setup_slack_ps, its only figure.
- **The clean-clone CI run of commit 00c3974 ran on a slower machine and was stopped** (2026-12-25,
  sign-off from 09:50, stopped by hand at 10:59 with tloop still in its whole deck): every deck ran
  about 1.5 times as long as in the run of commit ec470ca an hour before (tloop's search 4.4 minutes
  against 2.8, loop 41..47 minutes a corner against 27.8..33.7, the state at 69 minutes that of 52),
  so tloop's ngspice run would have reached its 125-minute time-out (about 78 x 1.55) and the
  sign-off could not have ended within 100 minutes. No figure of that run is used. The layout
  fault's fix was then checked by `signoff run --only faults` on the same clean clone (below).
  `signoff run --only faults` (from 10:59 on that clone) runs a clean copy of the whole spec as its
  baseline besides the patched copies, too long for the time left, so it was stopped at 11:07; by
  then the layout fault's own run had ended: its copy's flow printed setup_slack_ps = -127.89
  (global routing's, exit 0), and that run's report (build/signoff/beglo/faults/flow_regular_vt/
  run/report.json) holds flow_setup as failed by its value, "-127.89 ps (at least 0) at tt", where
  the run of commit ec470ca had an error with no value. The pass on the clean copy (176.94 ps) is
  that of the runs of commits efca474 and ec470ca; the whole fault check is not yet run by signoff.
- **The clean-clone CI run of commit 18193c5 closed CI's time for the whole run** (2026-12-25,
  from 13:01, green, SIGNOFF OPEN): the sign-off 82 minutes, tloop 74.1 (its search 3.6, its
  ngspice run 70.5 minutes), the three planted faults caught in 475 s, the layout fault by
  flow_setup at -127.89 ps (global routing's slack). Every figure equals that of the run of commit
  ec470ca to the printed digit. Still over their own budgets: loop at ff_cold 37.9 minutes against
  35 and model 15.8..20.2 against 15 (ci_bench_minutes); tloop's 75 held here by 0.9 minutes, after
  80.7 and 89.4 in the two runs before (ci_tloop_minutes stays open: no margin).
- **Uneven coarse steps: the cause** (design review R3; exploration on branch even, 2026-12-25, not
  on main): the c[2:0] loads hang on na, the output of the head inverter A, whose input is mid.
  The fine bank slows mid's edge, and a slower input edge makes A's delay more sensitive to its
  load, so u grows with the bank's code: at f = 0 the steps grow inside each tap (7.0 -> 8.1 ps at
  tt in the CI run of commit 18193c5) and the tap wraps shrink to 4.2..5.2 ps, while at f = 255 they
  are even. With the loads moved behind B onto tp0 the steps at f = 0 and f = 255 agree to
  0.1..0.3 ps (dco bench at tt, run e1). What remains is u against the tap step over corners: a
  load unit's wire share moves u at every corner, and a residue of 3..4 % between ss_hot (u short)
  and ff_cold (u long) stays whatever the wire; its cause is not yet found (switches at l = 40n, runs
  r6 and r7, did not close it). On the noise-sized ring (branch ring-even, run r5) coarse_step_ratio
  read 1.09..1.43 at wlbank 1.
- **A floating load node** (found on the same branch, 2026-12-25; open on main as
  dco_floating_load): an off load's node is held by nothing, with a dummy inverter's gate on it. The
  decks that hold the DCO start from uic at 0 V and run at most a few hundred ns, and none reads
  those nodes, so no run shows where leakage takes them or the dummy's crowbar current near vdd/2.
  Fix on branches even and ring-even: an nmos on each
  node, gate c_k, holds it at vss while its load is off.

## The ring sized for its noise and its even coarse steps (2026-12-25, scratch runs v1..v12)
Each run below is a scratch copy of dco_core read over every band's two ends at the loop deck's
numerics (benches/dco.py's cal and bands runs alone, 1 fF on out, wlbank 1 unless said). u is the
step inside a tap, the wrap the step c = 8k + 7 -> 8k + 8, and the spread the change of u against
an eighth of the tap step from ss_hot to ff_cold.
- **v1: wraps of 14 ps against steps of 6 ps** (head, chain, tap buffers and tree at three times
  the first cut's fins with three times the wire, loads on tp0 behind a 9-fin B with 8-fin switches
  per unit, 4-fin dummies, 0.42 fF a unit). Cause: a unit was too light for a tap step of 56 ps at
  tt, so u = 6.0 ps. Fix: heavier units (v2, v3).
- **v2, v3: bit 2 light, tap 0 fast, u long at ff_cold.** u/tap against its mean moved by 3.8 %
  from ss_hot (+1.4 %) to ff_cold (+5.2 %); bit 2 read 3..5 % under four units at every corner, and
  the step into tap 0 (55 -> 56) was 1..2 ps long, because tap 0's buffer reads the loaded tp0
  itself, where every other tap's buffer reads a chain node. Fix: bit 2 at 4.14 units and 0.2 fF on
  tap 0's buffer output (0.7 fF, v6, overcorrected it by 3..5 ps).
- **v4, v5: 16-fin switches a unit.** Their diffusion on tp0 made the loads non-linear (wraps below
  zero at tt and ff_cold); v5, the loads on a node two stages ahead of tp0 so that tap 0 reads an
  unloaded node, topped out at 4.85 GHz at ss_hot against 5.15. Not kept.
- **v7: spread 5.8 %** (a unit's wire cut to 0.35 fF to centre u at tt): u 2.8 % short at ss_hot and
  2.9 % long at ff_cold, coarse_step_ratio 1.10 at tt and up to 1.65 at ss_hot. Cause: a unit with
  less wire than a chain node moves against the chain when cspread moves (1.15 at ss, 0.85 at ff).
- **v8, v9: B at 6 fins** (a lighter unit for the same u, to cut the switch's share): the spread
  grew to 7.4 and 7.9 %. Not kept.
- **v10, v11: more wire than a chain node** (4 and 3 fins with 0.62 and 0.70 fF a unit): the spread
  turned over, -2.9 and -6.1 %. The unit with a chain node's wire share lies between v7 and v10.
- **v12, the ring as built** (5-fin dummies, 0.53 fF a unit, 370-fin mid driver so that the bank
  still spans a coarse step with margin at ff): the spread about 2 %, the steps inside every tap even
  to 0.2..0.4 ps. Left: the step into tap 0 (55 -> 56), which moves with the fine code (at ss_hot
  10.7 ps at f = 0 and 12.4 at f = 255 against u = 9.9), and the tap 0 steps themselves, 8.6..9.3 ps
  at ss_hot. Tap 0's buffer reading tp0 directly is the cause; v5's structure removes it but costs
  the range at ss_hot, so the fix needs a faster fixed path first.
- **The jitter fault's first candidates do not reach the row** (design review's fourth planted
  fault, not built): with the jitter estimated from the discrete loop with the logic's rules, the
  whole first-cut ring reads 4.86 ps (pn bench at tt on the ring before this resize), under the
  5 ps of row jitter, so "the chain left at its first-cut fins" cannot fail it. Two candidates on
  the resized ring (the chain at 2 fins, the chain at l = 20 nm) were started as pn runs at tt and
  stopped unfinished to give the verification sign-off run its cores; no figure of them exists.
  A wrong kick cannot serve either: budget.py at tt's LSB reads 1.38 ps at a kick of 3 LSB and
  3.57 ps at 0.2 LSB (the catch-up bounds the small kick's wander).

## The kick at the smallest LSB (logic bench case step10, design review T3)
- **A +10 ps step at ff_cold's LSB (0.028 ps) with 0.6 ps of ring noise does not settle within 40
  cycles by the bench's rule** (8-cycle mean within 2 ps of the level before the step): 95..290
  cycles over four seeds each way, lock held and no loss of lock. Silent, it settles in 30 and 31
  cycles. Cause: the kick moves the phase by about 0.18 ps a period at that LSB, less than the
  ring's noise, so the 8-cycle mean wanders 2.6..3.7 ps from its level with no step at all (a
  scratch copy of the case run with no step). The figure stays in the bench as a listed miss; the
  step itself is back within 2 ps after 16..38 cycles.

## The logic bench on the measured band table (2026-12-26)
- **A drift carry 5 codes off its pair's step lost lock** (case carry2 at band 45, first carry
  down, second up, on the resized ring's tt table): the first carry used the learned step of 152
  codes against the 146.9 that pair measures, the phase swung 46.8 ps and loss of lock rose. Cause:
  one learned step serves every pair of bands (design review U4), and the pairs' steps on the
  measured table spread by several codes. Not fixed: the lock figure of that case is a listed miss
  (pending logic_bench_carries). On the placeholder line every pair had the same step, so the
  bench could not show it.
- **The ramp tests across the tap wrap** (tests/test_ramp.py) are expected failures on the resized
  ring's table: 5 GHz lies in band 52, three bands below the wrap 55/56, so the measured lock makes
  no carry across it, and a lock placed in band 55 loses lock on the default step, because the step
  into tap 0 is uneven (R3).

## CI within the landing's reach (2026-12-26)
- **The clean-clone CI run of commit 7f498fc passed the landing's 120 minutes** (stopped at 118 with
  bench tloop still in its ngspice run): the resized ring's decks and more processes than cores at
  the sign-off's start (tloop's search four decks wide, each loop corner's two, eight slots) put
  every run 1.4..2.5 times its time alone. An ngspice DCO deck (the loop search's ends_0 at ff_cold,
  10.6 ns at 1 ps) ran 275 s in that CI run, 111 s alone, 127..133 s with four copies side by side
  and 145..168 s with eight (2026-12-26, machine otherwise idle). Cause: the work, not the slots:
  the benches' ngspice time summed to about 705 core-minutes in that run before the loop's
  transistor runs and tloop. Fix: each bench's own work cut (below); the benches print their CPU
  time (/usr/bin/time around each command) and `.ci/run` sums it with the sign-off's own.
- **The whole transistor deck is the floor of the CI run.** Cut to 40 ns, tloop's deck ran 42 791
  points (0.93 ps apart: the 26 ns parked before the restart at the 1 ps cap, the running ring at
  about 0.83 ps set by truncation error) in 570 s of CPU at a load of 9..12, 13.3 ms a point; its
  442 ns are about 475 000 points, 63 minutes at the 8 ms a point of a quiet machine. A 4 ps cap
  ran no faster before (the running ring sets the step). Not fixed: tloop stays near 65..80 minutes
  on CI with its search cut to about 3 (ci_tloop_minutes).
- **The settling run held a 4 ps largest step that its phase-domain blocks do not need.** With the
  DCO and divider phase-domain, nothing moves fast between reference edges, where the breakpoint
  windows already hold 4 ps. A 20 ps cap (the CI run's settling decks at tt and ff_cold rerun here)
  took the points from 371 495 to 179 023 at tt and from 410 834 to 202 959 at ff_cold, with every
  figure within 0.0003 ps (spe_ps 4.46996 against 4.47028 at tt, 3.45665 against 3.45667 at ff_cold;
  pe_pp_ps, settle_ns and locked_ns equal). At ff_cold the 20 ps cap first stopped at 78 ps
  ("timestep too small", inside the supply's 100 ps ramp), so such a deck takes a point every 4 ps
  through its first 400 ps (numerics.power_up_points). In the clean-clone CI run of commit 052d6d8
  the settling run at ss_hot then stalled at 480 ns ("timestep too small", after its ten cycles had
  read no count or sign error); the run was stopped. Cause: not found (the detector's transistors
  between the 4 ps windows, or an edge outside them). Fix: the settling run keeps the 4 ps cap; the
  power-up points serve the model bench's cold decks, which run at 20 ps.
- **The DCO search read 43 decks' codes at ff_cold** (bench loop, 41 CPU-minutes of its 62: two
  rounds of band ends at 4 ps, the chosen band again at 1 ps, 7 fine codes over 20 periods). Fix:
  model/search.py reads one code over 4 periods for the corner's scale against the tt table, the
  chosen band's two ends once at the fine step over 10 periods (half a divider cycle, within
  5..18 fs of a whole cycle's mean in the CI run's raws), then a secant pair 10 codes either side
  over 20 periods each: about 20 500 points a corner against 80 000..100 700, 214 s of CPU at tt
  against 951 s for the old search alone here. The codes against the CI run of commit 7f498fc:
  tt 52/65.407 (65.387), ff_cold 42/96.201 (96.338, inside the old 7-code line's own scatter of
  -7..+5 fs), ss_hot 60/82.475 (82.464), ss_cold 56/100.492 (100.481), d0 within 0.006 ps. At
  ff_hot it picks band 48 where the old search took 49: both hold 5 GHz, and at the loop's 1 ps
  step 5 GHz sits 70 codes from band 48's middle and 89 from band 49's (the old search judged
  "nearest the middle" on its 4 ps reads, which run 0.5 % slow). Failures on the way: a band
  holding 5 GHz at code 250 was rejected (a margin meant for the fine pair; fixed), tests compared
  seconds with pytest's default 1 ps absolute tolerance (fixed with abs=0), a fine pair 6 codes
  either side put ff_cold's LSB 1.3 % off (10 codes: 0.8 %).
- **The dco bench read all 64 bands** (15 of its 20.5 minutes at tt in the CI run), though no row
  reads a band outside 2.5..5.0 GHz beyond f_low (c = 0, f = 0) and f_high (c = 63, f = 255). Fix:
  the bands that reach into 2.5..5.0 GHz and one either side (from the calibration's estimate
  widened by 3 %, with a further deck of three bands on a side whose edge band still reaches the
  range), f_low, f_high and d0 from the calibration deck, and restarts timed from the restart delay
  that deck measures: 88.5 simulated ns at tt against 143.6, 445 s of CPU a run against 711 (load
  about 8). Figures moved within the one-period reads' scatter: overlap +3.0 codes at tt and -2.1 at
  tt wlbank 2, coarse ratio 1.132 (1.155), fine_step_ratio 1.115 (1.078) and 1.171 at tt wlbank 2
  (1.123: the fine schedule shifted by 31 ps alone moved it 1.090 -> 1.115); coarse_step_max_ps and
  _min_ps are now over the measured bands only. Failures on the way: the first restart_delay
  rejected a first edge later than half a period (band 63: 62.9 ps against 58), fixed to one
  period; at ss_hot "code c=53 f=0: 2 settled edges in its window" (restarts timed from the
  measured delay put the next window's settling time on an out edge for 250..300 ps bands), fixed
  by holding 0.65 period for the first edge after a start.
- **The model bench measured all 64 bands and a wide window around every cold start's edge.** Fix:
  the band table covers the start bands to the N = 10 and N = 20 lock bands with 3 bands of margin
  and the ramp's 3 (bands 19..57 at tt, 0..51 at ff_cold; the bench fails where a cold start or the
  ramp reaches a band it did not measure), the ring-noise worker starts after the fine run, the
  cold decks' breakpoint windows are +-2 ps about each reference edge instead of +-8: 12.8 minutes
  at tt against 26.7 in the CI run (load 7.6 falling to 2.7), 18.0 at ff_cold. Figures within the
  bench's read scatter: lock_us 1.624 (1.616), bw_mhz 5.345 (5.642; the CI run's own two seeds read
  5.35 and 6.11), loop_pp95_ps 12.48 (12.72), kick_ps 0.02764 (0.02792: the kick read scatters about
  6 % between neighbouring codes). A 100 ps largest step in the cold decks matched at tt but moved
  fb's edges after restarts at ff_cold by up to 44 ps (21 ps at 50 ps): kept at 20 ps.
- **The band bench held each code 1 + 17/32 periods** and calibrated on every band. Fix: 1 + 1/32
  periods a hold (the same 16 phases each way), a calibration on c = 0 and 63 and the five pairs,
  0.6 period of lead-in after a start: 106.4 simulated ns at tt against 150.4, 693 s of CPU against
  872. The figures moved with the schedule's phase, not its length: on the present core every step
  at a tap wrap shifts the ring's phase, so the steps gather at one phase that the held fraction of
  a period sets (31/32 at tt: up steps at 0.852 and down at 0.408 of a period before, 0.86 and 0.907
  now); at tt a 32 -> 31 step at phase 0.470 now reads a runt (out to 0.224 V and back), and
  period_dev_lsb reads 1395 (1288), 440.4 at ss_hot (688.7). The same pair held 3 + 1/32 periods
  read the same runt and 1395.6 LSB: the hold's length does not move them. A 2 ps largest step ran
  1.76 times faster but scattered a steady period by +-0.035 ps (0.7 LSB) and ran 0.3 % long; 1.5 ps
  scattered 0.15 LSB: kept at 1 ps.
- **The divider's fmax walked the 0.25 GHz grid up from 6 GHz** (20 decks at tt). Fix: a bisection
  on the same grid with N = 10 first and N = 20 only where N = 10 passed (8 decks at tt, 13 at
  ff_cold), the same fmax at tt, ss_hot and ff_cold (11.75, 8.25, 15.5 GHz); 180 s at tt against
  311. The pfd bench's sweep now starts at +1 ps (the cycles below it lie under m at every corner,
  and the reset runs judge fb-early decisions); its three reset runs, 360..391 s a corner, are the
  numerics' proof at the 4 ps step and stay as they are, so bench pfd stays near 11 minutes a corner
  here against its budget of 6. Tried and not kept: the mismatch decks from an operating point
  (2 197 Newton iterations against 1 521) and with shorter spans (10 % fewer).
- **The duty bench searched up to 19 bands in three rounds and read from 0.8 ns** (12..16 minutes a
  corner in the CI run of commit 7f498fc). Fix: the ends of bands 44 and 58 first, then up to four
  bands nearest the line through the ends read (two rounds and six bands at every corner), the read
  from 0.5 ns (20 whole periods as before; a read from the ring's first rise and one from its fifth
  agreed within 0.004 % at tt), the seed decks without the PFD's breakpoint source (9 % fewer steps
  at ff_cold, duty within 0.007 %): 6.1 minutes at tt at a light load, 4.7..11 a corner here. The
  DCO's own duty at out reads as in the CI run (tt 49.74..51.73 % against 49.76..51.74). Failures on
  the way: chgtol 1e-15 in the seed decks halved the time but stopped ff_cold seed 0 ("singular
  matrix", then "timestep too small" at the reference driver's first stage), back to 1e-16; tt seed
  14 read "21 falls between 21 rises" at o2 (the cubic crossing fit on the flat start put a fall at
  0.80 ns, inside the earlier read start), fixed by reading crossings only from the read start on.
- **duty_high failed on the resized ring** (55.27 % at ss_cold and 55.11 at ss_hot over 20 seeds in
  the CI run of commit 7f498fc): the resized ring's out sits at 50.7..51.4 % mean, and outbuf's
  chain added 1.3..2.0 % more. Fix: outbuf's stage 2 N-heavy (P 4 / N 6) and stage 3 P-heavy
  (P 20 / N 16), each stage's fins as before, stage 4 unchanged: alone the chain now moves the
  duty by -0.8..-1.9 %, its edges into the spine and its power as before (19.1/19.2 ps at tt,
  289 uW), out's load 0.325 fF as before. The duty bench then read 48.73..51.15 % at tt,
  48.36..52.51 at ss_cold, 47.21..51.56 at ss_hot, 48.68..50.63 at ff_cold and 49.13..51.70 at
  ff_hot (signoff sim here, 2026-12-26). Stage 4 alone was tried first: 75/75 gave 0.0 % at tt but
  -1.2 % at ss_hot with 36.6/27.4 ps edges, 66/84 -1.8 and -4.3 %; its slow edges into 100 fF make
  it two to three times as sensitive at ss_hot.
- **The clean-clone CI run of commit 241fa6c ended SIGNOFF FAIL on two items that no design change
  caused** (2026-12-26): bench duty at ff_cold ran past its 16 minutes after 18 of its 20 seeds
  (the seeds ran 50 s each beside seven other runs against about 30 s at a light load), so rows
  duty_low and duty_high took no value there; and the temperature ramp at ff_hot lost lock at its
  first carry and printed no figures (row ramp_carries, no longer on the pending list after the
  signoff sim runs at tt and ff_cold had read two carries). Cause: the duty bench's minutes came
  from signoff sim runs at lighter loads; at ff_hot the model bench's cold start locks in band 48,
  one band below the CI run of commit 7f498fc, so the ramp's first carry crosses the tap wrap 47/48
  on the learned step of 160 codes against the 197.2 that pair measures (U4, R3). Fix: duty's
  minutes from this run's times (23), ramp_carries back on the pending list with that reason; no
  clean-clone run has shown the fix yet.
- **The logic's flow stopped in its hold repair** (the clean-clone CI run of commit 241fa6c: "[ERROR
  ODB-1200] InsertBufferBeforeLoads: Load pin '_4634_/SN' is not connected to net '_0627_'" after 110
  iterations of repair_timing -hold at the 65 ps margin), so rows flow_* took no value and the layout
  fault, whose row then failed without it, could catch nothing. Cause: OpenROAD's resizer on the
  netlist that the measured start bands (commit 78b079e) gave; the run of commit 7f498fc most likely
  stopped the same way (its flow ran 5.4 minutes). Tried by hand on that tree: -max_repairs_per_pass
  1 and -max_buffer_percent 40 stopped at the same pin; a first call to a 30 ps hold margin, then
  the 65 ps call, repaired hold and the flow ran through: setup slack 171.55 ps, hold slack 59.77 ps,
  no DRC or electrical violation, 0.750 mW at the default activity (flow/run.sh by hand at one
  core on that tree, 2026-12-26); with tests/faults/flow_regular_vt.patch applied to a copy, the
  flow stopped after global routing at -130.83 ps of setup slack, as the layout fault must. Fix: that
  order in flow/tree_repair.tcl.
- **`.ci/run`'s table of run times stopped at the first run without a CPU line** (duty at ff_cold,
  stopped at its time-out): grep found no line, and pipefail with set -e ended the EXIT trap. Fix:
  the lookups take no line as an empty figure, printed 'none'.
- **The landing's CI run of commit fc8b643 ended SIGNOFF FAIL on the logic's flow** (2026-12-26,
  113 minutes in all, tloop 104.5 of them): bench flow passed its 20 minutes beside the other
  benches (started 56.8 minutes into the sign-off, no CPU line), so rows flow_* took no value and
  the layout fault failed as one that can catch nothing. The same tree's flow ran through by hand in
  11.6 minutes at one core on a quiet machine (setup 171.55 ps, hold 59.77 ps, detail routing 7.6
  minutes in four passes: 638, 73, 74 and 0 violations). Cause: the flow's minutes came from runs at
  a light load; under CI's load a run here takes about 1.7 times its quiet time. Fix: minutes 26
  (signoff/beglo.toml), over the CI budget's 15 (listed in signoff/pending); the printed part of
  that run's log does not name the other spec items that failed.
- **The ten transistor cycles and tloop spent their lead-in at the 1 ps step**: before
  the restart (rise 7, 30 ns) the writes and the logic's cold start ran at the reference's 4 ns, about
  28 ns of 1 ps points of which the ring ran 12. Fix: a fast lead-in (model/deck.py lead_shifts):
  rises 1..7 come 1 ns apart, each fall halfway to the next rise, the writes held over their rises at
  that spacing; the restart resets ring, divider and detector, so the deck from the restart on is as
  before, 21 ns earlier. The ten cycles at tt then ran in 10.3 minutes beside two other runs (signoff
  sim of bench loop here, 2026-12-26) and read fit_lsb_err_pct 0.087 and fit_kick_err_pct 4.89 (0.129
  and 5.16 in the CI run of commit 241fa6c), power 1.027 mW as before. The settling and model runs
  (4 ps and behavioural) keep their lead-in.
- **The fast lead-in moved the loop bench's figures within their limits** (the clean-clone CI run of
  commit 08fea10 against that of 241fa6c, 2026-12-26; the DCO search unchanged): the ten cycles'
  LSB fit moved from -7.07 to -3.04 % at ff_cold and from -1.54 to +0.34 % at ss_cold (limit 15), the
  kick fit from -11.14 to -12.02 % at ff_cold (25), and settle_agree from 5.26 to 10.35 % at ss_cold
  (20: the settling run's three steps settled in 85.3 ns on the mean, the model's in 77.3, two
  reference cycles apart) and from 0.0002 to 3.57 % at ff_cold. Cause: the ring, the bank and the
  divider reach the restart from a different lead-in (the cold start's windows at 1 ns), so the ten
  cycles read another sample of the kick and the LSB, and the settling run's model takes that kick;
  settling is read in whole reference cycles, so one cycle moves settle_agree by 4..5 %. No row moved
  past its limit; tloop's figures moved by its read scatter (lock_tt 12.19 to 10.74 ppm, static phase
  4.28 to 4.29 ps).
- **The clean-clone CI run of commit d49a66d ended SIGNOFF FAIL on tloop's time-out** (2026-12-27,
  138 minutes in all): tloop's whole deck passed its 125 minutes of ngspice (127.8 minutes wall, 129.6
  of CPU), so rows lock_tt, power, tloop_static_phase and tloop_phase_pp took no value; the three
  planted faults were caught (534 s) and every other failed row is on signoff/pending. Cause: the
  machine, not the tree (that commit changed only the datasheet and a comment): every bench ran about
  1.7 times its time in the run of commit 08fea10 (loop 38.3..43.3 minutes a corner against
  22.6..26.4, pfd 12.2..13.6 against 6.1..6.9, div 3.4..4.0 against 1.8..2.2), and bench div at tt
  alone on the quiet machine afterwards took 3.2 minutes (signoff sim here). Not fixed: the time-out
  is kept, since a tloop of over two hours would not fit the landing's 120 minutes either
  (ci_tloop_minutes).
- **The landing's CI run of commit 1a2272f stopped at its 120 minutes** (2026-12-27): every bench
  but tloop had ended (loop 40.2..45.2 minutes a corner, pfd 10.2..11.3, div 2.7..3.4, as slow as the
  clean-clone run of commit d49a66d), and tloop was still in its whole deck, so the sign-off and the
  faults never ended. Cause: at the 1 ps step the deck's 425 ns cost about 16.8 s a simulated ns on
  this machine, 119.5 minutes of the 124.5 that tloop took in the green run of commit 5586e97, and no
  cut of the search or the lead-in reaches the 30 minutes wanted. Measured on a 60 ns slice of that
  deck at tt (scratch runs here, six side by side, 1118 s at 1 ps): reltol 2e-3 -3 %, chgtol 1e-15
  +1 %, vntol 1e-4 with abstol 1e-9 -11 % (phase error within 0.25 ps of the 1 ps run's over 12
  comparisons), both of those -10 %, a 1.5 ps step -21 % (the ring 0.1 % slower, so the codes of a
  1 ps search are off). Fix: tloop's deck and its own search take the 1.5 ps step with vntol 1e-4
  and abstol 1e-9 (numerics.WHOLE_STEP, WHOLE_OPTIONS); the ten-cycle deck at tt with both on a
  search with both read the LSB at 0.0465 ps and the kick at 0.0265 ps against 0.0457 and 0.0283 at
  1 ps, with no sign or count error (signoff sim of bench loop on a scratch copy). Bench loop keeps
  the 1 ps step and the project's options.
  In the clean-clone CI run of commit f2f5b5d (2026-12-27, green, SIGNOFF OPEN, 112 minutes in all)
  tloop took 100.6 minutes: its search 1.8, its deck 98.8 against 119.5, a cut of 17 % where the
  slices gave about 29 % (the 1.5 ps slice had 1883 rejected points against 734). Its figures:
  lock_tt +13.81 ppm, power 1.020 mW, static phase 4.45 ps, 1.42 ps peak-to-peak, LSB 0.0466 ps and
  kick 0.0278 ps from its own halves (10.74, 1.027, 4.29 and 1.46 at 1 ps). The other benches ran as
  slowly as in the runs before (loop 41.8..47.7 minutes a corner) and the last of them ended at 102.4
  minutes, so the run is now as long as the benches' 816.9 core-minutes on eight cores; the faults
  took 494 s after them. Both ci_tloop_minutes and ci_bench_minutes stay open.
  Next, for the faults after the benches (494 s in that run, the divider fault's five div runs the
  longest, about 8 minutes): bench div runs its twelve count cases two side by side, and its figures
  at tt are unchanged (fmax 11.75 GHz, no count error, latency 21.53 ps, 12.89 uW in 1.7 minutes
  against 3.0 by signoff sim here; the patched divider of the fault read 5 count errors).
  In the clean-clone CI run of commit 6209c50 (2026-12-27, green, SIGNOFF OPEN, 100 minutes in all,
  the sign-off 98) the faults took 345 s against 494, tloop 91.4 minutes with the same figures as in
  the run of commit f2f5b5d, and the last bench run ended at 93.0 minutes; every bench ran a little
  faster than in that run (loop 36.0..41.7 minutes a corner against 41.8..47.7).
