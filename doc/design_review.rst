Design review
=============

Reviews were held on the plan and later on the built design, by readers who had no part in it. Their
findings are folded into the design, and this table is the project's record of them: D1..D8 and
C1..C5 from the plan (C1..C5 are the cases of a second reading, named "review case 1".."review case
5" elsewhere in the project), R1..R5 from the first cut as built, T1..T5 from the two-gear tracking, U1..U6 from a reading of the
built design with the discrete loop run at every corner's measured noise, V1..V5 from the fifth
review of the landed duty bench, logic flow and reference buffer.

Severity is high where the loop fails a binding row or never locks, medium where a margin or a figure
is at risk, low for a record or a run-time issue. Closed means the fix is built and its test or run
passed; figures with no run named are from the sign-off run of commit daa7fc0 (.ci/run on a clean
clone, 2026-12-23), and "runs here" are the signoff sim and hand runs of the benches recorded in
``notes/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 23 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status

   * - D1
     - The bang-bang loop as planned is unstable: with half a cycle to a cycle of integral latency the
       swing grows without bound for beta below 2..3 alpha (tt, N = 20, alpha 1.54 ps a code), and
       lock never holds.
     - high
     - Decision captured at ref fall and held a period; the logic reads it at ref rise and steps
       f there (one period of latency, C1); tracking in two gears (R1).
     - ``tests/test_budget.py`` (2 alpha diverges, 3 alpha holds); the transistor loop locked in
       gear 2 at every corner, row phase_pp has no value yet (R5); the model at every corner for
       N = 10 and 20 needs the model bench.
     - open (next work: model bench)

   * - D2
     - The decision latch cleared about 10 ps after ref fell, but the synthesised flop read it 20..60
       ps after: dec read 0 every time and the coarse search ran to c = 0.
     - high
     - A transistor flop on the PFD's own ref net captures dec at ref fall; the latch clears only
       while ref and a delayed ref are low. The SDC constraint on dec is the flow's (C1).
     - pfd bench ``follow_errors`` (row pfd_follow, fb - ref at m +- 5 ps for 16 cycles): 0 at every
       corner.
     - closed

   * - D3
     - The filter threshold m = dt_f - t_rst, with dt_f set by an ideal capacitor, goes to about 0 at
       ff (glitches pass, no lock) and about 15 ps at ss.
     - high
     - dt_f is a replica of the PFD's reset path plus a 0.1 fF increment, so m tracks the gates.
     - pfd bench ``m_ps`` (rows pfd_m_low, pfd_m_high, 2..10 ps): 2.9..5.3 ps at the five corners.
     - closed

   * - D4
     - Each restart's latency d0 (an estimated 100..250 ps) reads as slow: 9..46 fine codes of bias
       over a 7-cycle reading, enough to end the coarse search a band fast.
     - medium
     - en retimed by a transistor flop on ref inside the DCO; the divider's first fb edge on clock
       edge N + 1, so d0 is only the first-edge delays.
     - Row div_latency met (16.7..28.7 ps); row dco_restart missed at every corner (22..37 ps against
       20); logic bench with +-15 codes of bias; the model bench's cold starts with d0 measured at the
       corner print the bias they end on (restart_bias_n10 +7.3 codes, restart_bias_n20 +4.1 at tt,
       signoff sim of bench model here, commit 46bd5b4), all locked; in the sign-off run of commit
       735d072 5.9 / 4.4 codes at tt and up to 9.1 at ff_cold N = 10, every start locked; the
       transistor restart bench at N = 10 and 20 is not built.
     - open (dco_restart, restart bench)

   * - D5
     - Fine acquisition from 255 in steps of 64 wraps past 0 for targets at codes 32..62, and the
       coarse ends wrap or never reverse twice: those targets never lock.
     - high
     - Saturating counters; fine search by successive approximation from 128; a rail reading moves c
       by one, two rail readings are the hand-off; headroom rows.
     - Logic bench (every f of a band, both coarse ends, +-15 codes of bias, and targets beyond
       either end, which end in the error state with no lock): 0 failures; rows dco_headroom_high and
       dco_headroom_low met; the model bench's cold starts at N = 10..20 at every corner (row
       lock_time), ss_cold N = 20 and ff_hot N = 10 among them: every ratio locked at every corner
       in the sign-off run of commit 735d072, the worst 2.26 us (ff_cold), ss_cold N = 20 and ff_hot
       N = 10 among them.
     - closed

   * - D6
     - The same 0.15 fF of wire on every bit's switch node, against a 0.05..0.1 fF LSB capacitor,
       takes weight from the small bits: the 127 -> 128 step is 3..5 LSB (0.2..0.3 %) against 0.06 %.
     - high
     - Bit k is 2^k unit cells: capacitor, switch and switch-node wire all scale.
     - dco bench, 31 steps of the 5 GHz band: rows dco_fine_step and dco_fine_step_wl2 met at every
       corner (largest 0.056 %); dco_fine_ratio misses at four corners (1.21..2.83 against 1.2), read
       scatter of the bench, not the bank.
     - open (dco_fine_ratio)

   * - D7
     - A drift carry moved f by the tt band step, 25..33 codes wrong at ss or ff (0.5..0.75 ns of
       phase, loss of lock), and switching the coarse multiplexer of a running ring can make a runt
       or a second circulating edge.
     - high
     - Built: the band step learned in the neighbouring band, one step for each direction, learned
       again from the settled integral after each carry; lock and loss of lock ignore the carry's
       cycles. Not built: a glitch-free band change (R4).
     - Logic bench cases ``drift`` and ``carry2`` (phase excursion 21.7 ps at most, no loss of lock);
       bench ``band`` (R4); the model bench's temperature ramp at every corner (rows ramp_carries,
       ramp_lol; beglo_ctrl in Verilator against the fitted table moving to its measured far end,
       2^-9 code a cycle): on the resized ring, two carries and no loss of lock at tt, ss_hot and
       ss_cold (15.9, 23.7 and 139.4 ps of excursion), loss of lock at ff_cold after its first carry
       (148 codes against the 164.5 of that pair), and at ff_hot no figures: its first carry crossed
       the tap wrap 47/48 on a learned step of 160 codes against the 197.2 that pair measures (the
       clean-clone CI runs of commits 241fa6c and 08fea10, 2026-12-26, alike). Before the resize:
       loss of lock at tt and ff_cold, where the default 109 codes met 184.4 and 187.3 (2026-12-24).
     - open

   * - D8
     - The stable loop of D1 limit-cycles at about 4 alpha peak-to-peak with alpha >= 1.3 ps, and its
       effective bandwidth is 30..50 MHz against the row's 10.
     - high
     - None in the plan; R1's two gears are the fix taken, the kick's size is T3's.
     - Row loop_bandwidth in the model bench with the ring's noise measured at the corner: 4.28 MHz
       at tt (signoff sim here, commit 46bd5b4); the ring's noise is about five times the plan's
       (1.5 ps a reference period), which lowers the bandwidth.
     - closed

   * - C1
     - The plan captured dec at ref fall and stepped f on the same edge, so the decision the logic
       saw hung on its clock tree; with the older one the loop runs a cycle late and diverges at beta
       = 2 alpha.
     - high
     - The logic reads dec at ref rise, half a period after the capture, and steps f there; the flop
       opens late, so dec never moves at that rise. To build: the SDC constraint on dec's
       clock-to-output in the logic's flow.
     - ``tests/test_budget.py`` and row pfd_follow (as D1, D2); the flow is not built.
     - open (next work: flow)

   * - C2
     - Mismatch can turn m negative: with 2..3-fin devices sigma(m) was 1.3 ps at tt against m = 4.8
       ps, so m - 4 sigma < 0 and reset glitches pass.
     - medium
     - The PFD's decision path and the filter at four times the first cut's fins.
     - pfd bench over 20 delvtrand seeds (rows pfd_m_mismatch_low >= 0, pfd_m_mismatch_high <= 12
       ps): 0.79..2.01 and 6.1..10.2 ps at the five corners.
     - closed

   * - C3
     - A band change in lock sends a multi-bit code into the running ring: 31 -> 32 moves every
       select at once, with no timing relation to the ring.
     - high
     - As R4.
     - As R4.
     - open (next work)

   * - C4
     - The bandwidth figure depends on the test tone's size: the discrete loop's -3 dB point falls as
       the tone grows.
     - medium
     - A stated tone: ``model/budget.py`` takes 0.2 of the rms phase error; the model bench puts six
       tones of 0.1 ps each against an rms phase error of about 4 ps.
     - Row loop_bandwidth in the model bench.
     - closed

   * - C5
     - Falling back to the typical band step, a drift carry can move the phase far past the 15 ps
       limit while lock stays set.
     - high
     - The band step learned in the neighbouring band (within 4 codes in the logic bench) and a carry
       back to gear 1; the logic bench still shows 10..60 ps a carry. To build with D7: the step at
       another ratio when no neighbour holds the target.
     - Logic bench case ``drift``; a transistor run of a carry at every corner (not built).
     - open (next work)

   * - R1
     - Tracking as first built (f +- 1 a cycle, beta = 6 alpha) keeps a reference-to-output gain of
       1..1.4 to 30 MHz; with an integer f the phase ramps alpha/2 a cycle, so no kick gives 10 MHz.
     - high
     - Two gears: gear 1 (f = SD(acc) + P d, P halved at each reversal from 8 to 1) pulls in; gear 2
       is a two-sided kick (+-0.27 ps a reference period at tt) and a 7-bit fractional integral
       through a first-order sigma-delta.
     - ``tests/test_budget.py``; logic bench cases ``gears``, ``sigma_delta``, ``lock2``; the
       transistor loop locked in gear 2 at every corner; bandwidth as D8.
     - open (next work: model bench, pn bench)

   * - R2
     - The loop bench opened its window a fixed 100 ns after tracking began and never read the lock
       flag: at ss_hot the transistor loop rang +-500 ps and still gave figures.
     - medium
     - Figures only from the 32 cycles after the lock flag rises, whose halves agree within 2 ps and
       in which the flag stays up; no lock, no figures; the +10 ps step timed by the flag.
     - ``tests/test_loop_deck.py`` (no lock, a short run, a ring-down or a falling flag give no
       figures); the loop bench gave figures only in lock at every corner.
     - closed

   * - R3
     - dco_overlap read 31.9 codes at ff_hot against 32: the coarse steps are uneven (7.7 ps largest,
       5.0 smallest at tt), since the c[2:0] loads do not match the tap step at the tap wraps.
     - medium
     - Even coarse steps (the c[2:0] loads trimmed to the tap step, ratio <= 1.25 at every corner)
       rather than a larger bank; not built.
     - Row dco_coarse_ratio (dco bench): on the resized ring the steps inside each tap are even, and
       it reads 1.13 at ff_cold and tt wlbank 2, 1.34 at ff_hot and 1.39 at ss_cold (the sign-off run
       of commit cd6c662 on a clone, stopped after its dco runs); the step into tap 0 is left.
     - open in part (pending R3, dco_coarse_ratio)

   * - R4
     - A drift carry changes c by a plain binary +-1 with the ring running: at 31 -> 32 every select
       flips and the tap tree switches at any phase, and a runt can drop an edge or start a second
       circulating edge. A carry comes every 40..50 C of drift.
     - high
     - A glitch-free band change: the select retimed to a ring edge where adjacent taps agree, or a
       Gray- or thermometer-ordered tree. Attempt 1 (a Gray tree, selects retimed in two latch
       stages, 267 devices) was not kept: 77.5 LSB of period deviation at tt, 1131 at ss_hot.
       Attempt 2 (the loads moved after a Gray tree, latches opened by a pulse only while a change
       is pending, 259 devices) read 1.9 LSB at tt and 2.6 at ff_cold but 27.7 at ss_hot, cut
       dco_overlap to 4.7 (ss_hot) and 0 (ff_hot) and slowed the whole-loop deck by 41 %: not kept.
       Attempt 3 (loads on nb, a pulse that holds itself, 261 devices) read 0.87..2.15 LSB off the
       top band but 6.5 at ss_hot 61/62 (partial raws) and overlap 0 at ff_hot: not kept.
     - Bench ``band`` at every corner (c stepped +-1 at 16 phases, edges counted, rows band_edges and
       band_period_dev): at tt, ss_hot and ff_cold no edge lost or extra and no runt, but a period
       moved up to 740, 1160 and 1211 LSB at the wraps and 12..115 LSB off them (signoff sim runs
       here, 2026-12-24).
     - open

   * - R5
     - The whole transistor loop at tt stopped on "timestep too small" at 358 ns, and a corner took
       80..90 minutes: chgtol above a node's charge let a PFD reset pass in 1..3 steps, and codes
       searched at other numerics left the warm start 1.7 % fast, so the loop never locked.
     - medium
     - One set of options for the DCO search, the model and the decks, codes found at them with the
       loop's own loads; breakpoint windows at the reference falls as well as the rises; the
       transistor loop decks at a 1 ps largest step; the whole loop at every corner replaced by the
       two runs, and run whole once at tt resumed in gear 2 (T2, T4).
     - pfd bench reset runs (rows pfd_reset_stalls, pfd_reset_dec): 120 resets over three seeds ran
       through at every corner in signoff sim runs here (commit f363bff); the reset sweep with the
       model's fb (``make reset-sweep``) at every corner; each bench's wall time in the CI log.
     - closed (stalls); run times in the README

   * - T1
     - settle_agree compares the model with itself (the settling run shares its fitted DCO and
       divider), and the fit's kick is one tt reading (0.65 LSB) used at every corner: both
       comparisons on record at ss_hot missed 20 %.
     - medium
     - The loop bench's ten transistor cycles at every corner, held against the model on the same
       start and step, give the fit's LSB and kick errors; the corner's kick is taken from that run.
     - Project rows loop_fit_lsb (15 %) and loop_fit_kick (25 %) of bench loop at every corner: met at
       every corner in runs here (the design's 0.65 LSB 6..18 % over the kick read). A scratch run with the
       kick capacitor halved read +18 % at tt, inside 25 %: the capacitor is a third of the kick's
       switched charge, the rest its wire and diffusion (T3).
     - open in part: the halved capacitor is not caught

   * - T2
     - Every restart enters gear 1, so the ten cycles "started in lock" are a pull-in; the sign tests
       as planned pass a kick switch with its gates swapped, a loop that never locks (26 ps
       peak-to-peak over 400 cycles).
     - high
     - A resume straight into gear 2 (CTRL[1]) on the written BAND, FINE and FRAC (the accumulator's
       fraction), with d0 taken out by the reference shift; lock_sign reads the ring's response to
       each decision.
     - Logic bench case ``resume``; rows lock_count and lock_sign (0 at every corner in runs here); a
       scratch run with the kick switch's gates swapped gave sign_errors 10 of 10 at tt, failing
       lock_sign.
     - closed

   * - T3
     - The kick is a fixed capacitor, so its phase scales with the LSB (+-0.27 ps at tt, +-0.43 at
       ss_hot, +-0.23 at ff_hot); a kick small enough for 10 MHz at ss leaves a +10 ps step 60..72
       equal decisions at ff_hot, past the 48 that mean loss of lock.
     - high
     - Once locked, 24 equal decisions drop to a catch-up state (gear 1 at P = 1, the integral at
       2^-7 code a cycle) until the next reversal; loss of lock only at 128 equal decisions or a
       pinned rail; the kick sized at every corner's LSB and the pn bench's ring noise, with less of
       its charge in wire.
     - ``model/budget.py`` at each corner with the pn bench's ring noise (1.49 ps) and a kick of
       0.88 LSB: 2.1..7.1 MHz at wlbank 1, the +10 ps step settled in 18..30 cycles, no loss of lock.
       That kick (Ck 0.27 fF, 36 % wire) ran in the sign-off run of commit 36b57f7 and met the loop
       rows, but the dco bench read dco_overlap at ff_hot at 25.7 codes (32), so the 0.08 fF kick is
       back; the logic bench's ``ffhot`` case at 0.65 LSB settles in 30 cycles (52 with 0.3 ps of
       noise). Attempts 2 and 3 (the wire cut to a 0.03 fF strap, Ck 0.38 and 0.42 fF: 0.84 and 0.90
       LSB) gave 4.71 and 4.40 ps in the pn bench and read 29.9 and 30.6 codes of overlap at ff_hot;
       the wrap pairs read over 16 periods at 1 ps gave 32.9..34.5 codes with and without the larger
       kick, so the overlap's margin there is R3's. With the kick as built, bench loop's settling run
       at ff_hot settled the +10 ps step in 30..32 cycles (signoff sim here, read to each step's final
       level).
     - open (jitter pending after three attempts; the kick waits for R3's overlap margin)

   * - T4
     - tloop through gear 1 needs 125..135 cycles, 79..86 minutes on CI against its 75, and the
       settling run's time rests on one run that stalled at 77.6 ns, outside what the reset runs
       prove.
     - low
     - tloop (about 105 cycles) and the ten-cycle run start in gear 2 (T2); the settling run uses the
       phase-domain OpenVAF DCO and divider, with no 5 GHz node, and its numerics are proved on their
       own.
     - Each bench run's wall time in the CI log; a signoff sim run of tloop at tt and a run of bench
       loop at ff_cold through their whole span, here; ``make reset-sweep`` (the settling deck's
       numerics at every corner: a finer walk near lock stalled at tt and ff_cold until the
       breakpoint windows covered the reference falls).
     - closed: tloop resumes on the 5 GHz code less half the kick, locks 25 cycles into gear 2 and
       runs 102 comparisons without the phase step: 73.2 minutes on CI against its 75 (the sign-off
       run of commit 735d072, 78 minutes in all); tloop_settle_agree pending (the step is bench
       loop's)

   * - T5
     - The lock rule's +-4-code window on acc cannot trip in gear 2 (acc moves at most 0.5 code in 16
       cycles), so lock can rise on two reversals while a frequency error held only by the kick
       remains.
     - medium
     - The lock rule also asks a decision balance, ``|sum d| <= 4``, over the last 16 cycles.
     - Logic bench case ``held`` (0.2 ps a cycle held by the kick does not lock, at 0 and 0.05 ps of
       ring noise); the settling run's halves within 2 ps at every corner. In model/budget.py's loop
       the rule still locks on a held 0.2 ps in 1..3 of 64 runs at 0.1 ps of ring noise and about half
       at 0.15 ps, so at the design's 0.3 ps it bounds a held error only loosely.
     - closed at low ring noise; open above 0.1 ps

   * - U1
     - Jitter 6.16 ps at tt against 5 after three kick attempts, while the DCO draws 0.45 mW of its
       2.5 mW; the 2-fin chain and tree carry 4.31 and 3.93 ps of it. The estimate linearises gear 2
       held, while the logic's catch-up fires every 72..94 cycles in lock at that noise.
     - high
     - The ring sized for its noise, with the stage delays kept for the range; the estimate taken from
       the discrete loop with the logic's rules on.
     - Row jitter (bench pn): 2.33 ps on the discrete loop, 2.42 held (pn at tt, scratch ring v7 of
       the same sizes); the jitter fault is not built (pending jitter_fault).
     - met (row jitter); fault open

   * - U2
     - phase_pp (0.86..2.1 ps) is read on silent transistors; the discrete loop with the measured ring
       noise reads 64-cycle peak-to-peak medians of 15.4, 21.9, 17.3, 10.5 and 14.4 ps at tt, ss_hot,
       ss_cold, ff_cold and ff_hot.
     - high
     - The ring's noise cut (U1); the model bench prints the noisy loop's peak-to-peak and rms error at
       every corner, held to 15 and 20 ps.
     - Rows loop_noise_pp and loop_noise_mean (model bench); budget.noisy_loop on the resized ring
       reads 12.3 ps at tt and 17.8 at ss_hot.
     - open (pending loop_noise_pp)

   * - U3
     - An up carry at a tap wrap moves the tap a whole step at once and its c[2:0] loads a traversal
       later, so one period is short by up to 740.5 LSB at tt and 1160 at ss_hot while lock stays high.
     - high
     - Bench band steps c and f together at every wrap a carry can cross and prints the signed
       extremes; a row holds the shortest period; a fourth core design.
     - Bench band (rows band_edges, band_period_dev). Next work: a carry that never shortens a period.
     - open

   * - U4
     - One learned band step serves every pair of bands, while the measured steps run 111..201 codes;
       the tt ramp lost lock from a 75-code error.
     - medium
     - Even coarse steps (R3), or a step learned for each kind of boundary; the default step from the
       measured table.
     - The model bench's temperature ramp (rows ramp_carries, ramp_lol) at every corner: on the
       resized ring the ramp at ff_hot lost lock at a tap wrap whose pair measures 197.2 codes against
       the learned 160 (see D7), and ff_cold lost lock after its first carry, whose 148 codes met a
       pair of 164.5 (the clean-clone CI run of commit 08fea10, 2026-12-26).
       Next work: even steps at the tap wraps (R3) or a step learned for each kind of boundary.
     - open

   * - U5
     - The clean-clone CI run of commit d587d1c took 95 minutes for the sign-off, tloop 89.4 on a
       machine loaded near 10 by the second workers, bench band past its minutes at all five corners.
     - medium
     - tloop keeps a core of its own (fewer runs side by side, the second workers counted); each
       bench's minutes from a CI-loaded run plus 30 %; the layout fault on the short flow bench.
     - Each bench run's wall time and the whole run's minutes in the CI log. The clean-clone CI run
       of commit efca474 (2026-12-25): the sign-off 102 minutes, tloop 89.4 (its whole deck
       about 11 s a simulated ns under CI's load), loop up to 44.4 a corner, then the three
       planted faults 13.1 minutes after tloop; bench band inside its minutes at every corner.
       The reference buffer and its driver (U6) slowed every transistor deck; the benches that ran
       out of their minutes or came near them in the CI run of commit 61299a6 now have their times
       there plus 30 % (notes/failures.md).
       The clean-clone CI run of commit ec470ca (2026-12-25): the sign-off 90 minutes, tloop 80.7
       (the DCO search's decks side by side: 2.8 minutes against 10), loop 27.8..33.7 a corner, the
       faults 9.3 minutes (the flow stops the layout fault after global routing); SIGNOFF FAIL on
       that fault alone (no figure printed; fixed in commit 00c3974).
       The clean-clone CI run of commit 18193c5 (2026-12-25, green, SIGNOFF OPEN): the sign-off 82
       minutes, tloop 74.1, loop 32.7..37.9 a corner, model 15.8..20.2, duty 5.9..9.0, the three
       planted faults caught in 475 s.
       The clean-clone CI run of commit 241fa6c (2026-12-26, on the resized ring, every bench's CPU
       printed): the sign-off about 121 minutes, tloop 113.5 (its search 2.4), loop 37.9..45.8 a
       corner, the bench runs' CPU 700 core-minutes; SIGNOFF FAIL on duty's time-out at ff_cold, the
       ramp at ff_hot and the flow's ODB-1200 stop (each mended after it, notes/failures.md).
       The landing's CI run of commit fc8b643 (2026-12-26): 113 minutes in all, tloop 104.5, loop
       35.1..39.9 a corner, the bench runs' CPU 664 core-minutes; SIGNOFF FAIL on the flow, stopped
       at its 20 minutes beside the other benches (11.6 by hand on a quiet machine; now 26). The ten
       transistor cycles and tloop now write their registers at a 1 ns reference period before the
       restart (notes/failures.md). The clean-clone CI run of commit 08fea10 (2026-12-26, green,
       SIGNOFF OPEN): the whole ``.ci/run`` 82 minutes, the sign-off's CPU 492.9 core-minutes (the
       bench runs' 480.0), tloop 76.5 and the faults 5.3 after it, loop 22.6..26.4 a corner, every
       bench inside its minutes.
     - open: CI's budgets of 75 minutes and 480 core-minutes are not yet met on the resized ring
       (ci_tloop_minutes, ci_bench_minutes in signoff/pending); the whole deck of tloop, run beside
       the other benches, is the critical path

   * - U6
     - Every deck drove ref from an ideal source with 10 ps edges and no source impedance, though ref
       clocks the DCO's enable flop and the decision capture directly; the dco bench loads out with
       1 fF instead of the divider and the output buffer; the DCO's own duty at out was never measured.
     - medium
     - A reference input buffer of kit inverters (cells/refbuf.sp) inside the top, driven in every
       deck by a source with real edges through the clock tree's last buffer (two kit inverters of
       one fin, benches/ref_driver.sp) and 1 fF of route; the duty bench loads out as the
       top deck does and reads the DCO's duty beside the output's.
     - Every re-measured row of the sign-off; bench duty (out_duty_*). The dco bench's load on out
       comes with the ring's resize.
     - closed for the reference in the loop decks by the sign-off run of commit efca474 (every row
       re-measured with the buffer, notes/failures.md), open for the pfd bench, the model's
       detector deck and flow/dec_tcq.py, which still drive ref and fb from ideal sources (V2),
       and for the dco and pn benches' load on out (signoff/pending U6_dco_pn_load)

   * - V1
     - The SDC gives the logic's outputs -max 1000 ps and -min 0, so f, c and kick_en may settle
       anywhere in 3 ns with no bound on their skew, and no flop retimes f or c at the DCO; at a
       major fine carry 25 ps of skew is 0.66 ps of phase at tt (1.05 at ss_hot).
     - high
     - The SDC bounds the code bus's arrival window at both flow corners; a project row holds its
       skew to 25 ps; model/budget.py counts the major-carry glitch as a jitter source.
     - Not built (signoff/pending V1).
     - open

   * - V2
     - The pfd bench, the model's detector measurement and flow/dec_tcq.py drive ref and fb from
       ideal 10 ps edges; ref_buffered in the DCO and duty decks carries only the DCO's flop and
       1 fF, not the top's PFD, latch and clock root.
     - medium
     - Drive ref through the driver and refbuf and fb through the divider's output stage in those
       decks; ref_buffered carries the top's loads everywhere.
     - Not built (signoff/pending V2).
     - open

   * - V3
     - Rows duty_low and duty_high hold the worst of 20 seeds (about 1.9 sigma); at ss_hot of the
       run of commit 54aa8ec 3 sigma reached 45.7..54.7 %.
     - medium
     - The duty bench prints mean -/+ 3 sigma at every corner as project rows within 45..55 %.
     - Not built (signoff/pending V3). In the run of commit 08fea10 the largest sigma is 1.25 % at
       ss_hot (mean 49.51 %); no 3-sigma row exists yet.
     - open

   * - V4
     - The logic's power in the power table is the flow's fast corner at default activity (0.809
       mW then), and the figure of merit leaves the logic out.
     - medium
     - The logic's power at the typical Liberty on a simulated workload in lock; the figure of
       merit with the logic included.
     - Not built (signoff/pending logic_power_workload); the power table gives 0.750 mW at the fast
       corner's default activity (the run of commit 08fea10).
     - open

   * - V5
     - The specification's fourth planted fault (a circuit slip that moves a model row) is neither
       built nor listed.
     - medium
     - Built as a fault failing spec:jitter; until then listed under a key with no colon.
     - Listed (signoff/pending jitter_fault); not built.
     - open (listed)
