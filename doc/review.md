# BEGLO design review: findings and where each is shown

The plan's review ("BEGLO plan: design review", findings D1..D8) named a fault and a run for each
finding; its second round, on the first cut as built, added R1..R5. This table is the project's: the finding, what was built against it, the test or run that
shows it, and its status after the run named in the README. "Later" means a later issue of the
build order (logic complete, model fitted at every corner, layout margin, the logic's flow); those
items stand in `signoff/pending` under keys without a colon.

| # | finding | built | shown by | status |
|---|---|---|---|---|
| D1 | bang-bang loop unstable as planned | decision captured at ref fall in uo_latch, held a period; logic reads it at ref rise and steps f there (one period of integral latency, review case 1); tracking in two gears (R1): gear 1's proportional step P alpha with an integral of P/8 a code, gear 2's two-sided kick with a 2^-4..2^-7 integral | `tests/test_budget.py` (the D1 case: with an integral of 1 code a cycle a 2 alpha step diverges, 3 alpha holds; the two-gear loop's limit cycle and phase step); loop bench `pe_pp_ps` (row phase_pp) on transistors | discrete loop: shown; transistor loop: see README; model at the corners for N = 10 and 20: later (model bench) |
| D2 | decision latch cleared by the edge that reads it | transistor flop on the PFD's ref net captures at ref fall; the latch clears only while ref and a delayed ref are low; dec held a whole period | pfd bench `follow_errors` (row pfd_follow) at every corner: fb - ref at m +- 5 ps for 16 cycles | see README table |
| D3 | filter threshold m leaves its window at the corners | gfilt's delay is a replica of the PFD reset path plus a 0.1 fF increment | pfd bench `m_ps` (rows pfd_m_low, pfd_m_high: 2..10 ps) at every corner; mismatch seeds (review case 2) | see README table |
| D4 | restart latency biases every acquisition decision | en retimed by a transistor flop on ref inside dco_core (enr restarts ring, divider and PFD); divider's first fb edge on clock edge N + 1, so d0 is only the first-edge delays | dco bench `d0_ps` (row dco_restart), div bench `latency_ps` (row div_latency), loop bench `d0_ps` on the whole transistor loop; logic bench runs with d0 = +-15 codes of bias | per block: see README; the restart bench at N = 10 and 20, tt and ff_cold: later |
| D5 | acquisition runs off the band ends | saturating counters; fine acquisition by successive approximation from 128; a rail reading moves c by one; two rail readings count as the hand-off; headroom rows | logic bench (every f in a band, both coarse ends with +-15 codes of bias; row logic_bench); dco bench rows dco_headroom_high, dco_headroom_low | logic bench: see README; model at ss_cold N = 20 and ff_hot N = 10: later |
| D6 | fixed wire loads break the bank's binary weights | bank bit k = 2^k unit cells (capacitor, switch and switch-node wire all scale), written as one cell scaled by 2^k | dco bench: 31 steps of the band holding 5 GHz, both ends and every carry 16k-1 -> 16k, where a binary bank's largest steps are (`fine_step_pct`, `fine_step_ratio`; all 255 before commit e5c6303, cut for CI's time) at every corner and at wlbank = 2 (rows dco_fine_step, dco_fine_step_wl2, dco_fine_ratio) | see README table |
| D7 | drift carry: wrong first step, and a coarse switch while the ring runs | logic: the band step learned in the neighbouring band (first cut), carry in the guard bands, lock and LOL blanked for 64 cycles | logic bench `drift` case (carries, phase excursion) | later: glitch-free band change (Gray-coded c, hazard-free path) and its bench at 16 ring phases; the model's temperature ramp; a transistor run of a carry |
| D8 | effective bandwidth below 10 MHz against stability and fine step | R1's two gears: gear 2's proportional path is a kick of about half an LSB, its integral a fractional accumulator (7 bits below the LSB) through a first-order sigma-delta | `model/budget.py` and `tests/test_budget.py` (gear 2's bandwidth from a reference tone well below the rms phase error; it falls as kick over noise falls) | discrete loop at N = 20, LSB 0.051 ps, kick 0.46 LSB: 19.9 MHz at 0.3 ps of ring noise a period, 7.2 MHz at 0.6 ps; about 0.24 LSB of kick for 8 MHz at 0.3 ps (estimates); row loop_bandwidth waits for the model bench and the pn bench's noise (later) |
| R1 | tracking as built cannot reach 10 MHz (integer f: the phase ramps alpha/2 a cycle) | `rtl/beglo_ctrl.sv`: gear 1 (f = SD(acc) + P d, P = 8, 4, 2, 1 halved at each reversal, integral P/8 a code from the first reversal), gear 2 (kick, integral 2^-4, 2^-5, 2^-6 then 2^-7 a code through a first-order sigma-delta, acc of 7 fractional bits), lock in gear 2 only; `cells/uo_latch.sp` two-sided kick (kick = dec AND kick_en for the whole period); `cells/dco_bank.sp` one small kick capacitor (+-0.21 ps a reference period at N = 20, tt) | `tests/test_budget.py`; logic bench cases gears (bumpless change), sigma_delta (mean of f over 256 cycles), lock2 (lock only in gear 2, no lock while a 40 ps offset slews, no loss of lock on a +10 ps step); loop bench at every corner | logic bench: 0 failures, 0 listed misses since the lock rule reads the last 16 cycles every 8 with 2 reversals (with 4 reversals a block, one warm start of eight locked 48 cycles after gear 2 began, against the 16..32 target); transistor loop in gear 2 at ss_hot, ss_cold, ff_hot (static +3.9..+4.0 ps, p-p 1.8..4.6 ps; signoff run of 4ce7cea); tt and ff_cold unfinished; row loop_bandwidth waits for the model bench: open |
| R2 | the loop bench read pull-in, not lock | `model/loop.py`: figures only from the 32 cycles after the lock flag rises, whose halves agree within 2 ps and in which the flag stays up; no lock, no figures; the +10 ps step timed by the flag itself (the deck's lock clock), settled when the 8-cycle mean stays within 2 ps | `tests/test_loop_deck.py` (no lock, a short run, a ring-down and a falling flag give no figures; a locked run's figures and settling); loop bench prints locked_ns, lock_cycles, halves_ps | built and tested; in the run of 4ce7cea the figures came only in lock (ss_hot, ss_cold, ff_hot) |
| R3 | dco_overlap 31.9 codes at ff_hot: uneven coarse steps | the dco bench prints the coarse step ratio | dco bench `coarse_step_ratio` (1.65..2.51 at wlbank 1, up to 4.3 at wlbank 2, signoff sim runs of the bench of commit e5c6303) | open (pending R3): the fix (even coarse steps) is the margins issue's; dco_overlap reads 33.3 codes at ff_hot with the bench of commit e5c6303 (27.8 with the earlier band run): it passes by 1.3 codes, inside the bench's own read movement |
| R4 | a +-1 band change while the ring runs can glitch | nothing yet | (the logic-complete issue's bench at 16 phases) | later: D7 in signoff/pending |
| R5 | the whole transistor loop stalled and ran 80..90 min a corner | one set of numerics (`model/numerics.py`) for the DCO search, the model and the transistor deck; codes found at those numerics; `set xtrtol=7`; xmu 0.5 after 0.4 stalled at ff_cold; benches cut for CI's time (dco: 48 fine codes; loop: transistor run cut at 88 cycles, 120 at ss_hot, 61 at ff_cold); the warm start from a search with the loop's loads on the ring (gear 1 about 30 cycles instead of 43..54) | pfd bench reset sweep at those numerics and the loop's 4 ns (rows pfd_reset_stalls, pfd_reset_dec); each run's start and wall time in the CI log | partly: one reset run stalls at tt (pending); the CI run on record did not finish in two hours; in the sign-off run of commit daa7fc0 the loop locked at every corner and held its whole lock window at ss_hot and ss_cold (static_phase met there); a tt run to its window and step took 65 minutes here (lock at 306 ns, +4.03 ps), over CI's 70 a corner, so the tt, ff_hot and ff_cold runs stop inside the window (pending R5_time); loop runs 54..65 minutes a corner here; see the README for the sign-off run's times |
