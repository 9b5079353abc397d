# BEGLO design review: findings and where each is shown

The plan's review ("BEGLO plan: design review", findings D1..D8) named a fault and a run for each
finding. This table is the project's: the finding, what was built against it, the test or run that
shows it, and its status after the run named in the README. "Later" means a later issue of the
build order (logic complete, model fitted at every corner, layout margin, the logic's flow); those
items stand in `signoff/pending` under keys without a colon.

| # | finding | built | shown by | status |
|---|---|---|---|---|
| D1 | bang-bang loop unstable as planned | decision captured at ref fall in uo_latch, held a period; logic reads it at ref rise and steps f there (one period of integral latency, review case 1); kick 12 unit cells, a pulse from ref fall to ref rise: beta = 6 alpha | `tests/test_budget.py` (discrete loop over beta/alpha and latency: 2 alpha diverges, 4 and 6 alpha hold, 6 alpha settles a 50 ps step sooner); loop bench `pe_pp_ps` (row phase_pp) on transistors | discrete loop: shown; transistor loop at tt: see README; model at the corners for N = 10 and 20: later (model bench) |
| D2 | decision latch cleared by the edge that reads it | transistor flop on the PFD's ref net captures at ref fall; the latch clears only while ref and a delayed ref are low; dec held a whole period | pfd bench `follow_errors` (row pfd_follow) at every corner: fb - ref at m +- 5 ps for 16 cycles | see README table |
| D3 | filter threshold m leaves its window at the corners | gfilt's delay is a replica of the PFD reset path plus a 0.1 fF increment | pfd bench `m_ps` (rows pfd_m_low, pfd_m_high: 2..10 ps) at every corner; mismatch seeds (review case 2) | see README table |
| D4 | restart latency biases every acquisition decision | en retimed by a transistor flop on ref inside dco_core (enr restarts ring, divider and PFD); divider's first fb edge on clock edge N + 1, so d0 is only the first-edge delays | dco bench `d0_ps` (row dco_restart), div bench `latency_ps` (row div_latency), loop bench `d0_ps` on the whole transistor loop; logic bench runs with d0 = +-15 codes of bias | per block: see README; the restart bench at N = 10 and 20, tt and ff_cold: later |
| D5 | acquisition runs off the band ends | saturating counters; fine acquisition by successive approximation from 128; a rail reading moves c by one; two rail readings count as the hand-off; headroom rows | logic bench (every f in a band, both coarse ends with +-15 codes of bias; row logic_bench); dco bench rows dco_headroom_high, dco_headroom_low | logic bench: see README; model at ss_cold N = 20 and ff_hot N = 10: later |
| D6 | fixed wire loads break the bank's binary weights | bank bit k = 2^k unit cells (capacitor, switch and switch-node wire all scale), written as one cell scaled by 2^k | dco bench: all 255 steps of the band holding 5 GHz (`fine_step_pct`, `fine_step_ratio`) at every corner and at wlbank = 2 (rows dco_fine_step, dco_fine_step_wl2, dco_fine_ratio) | see README table |
| D7 | drift carry: wrong first step, and a coarse switch while the ring runs | logic: the band step learned in the neighbouring band (first cut), carry in the guard bands, lock and LOL blanked for 64 cycles | logic bench `drift` case (carries, phase excursion) | later: glitch-free band change (Gray-coded c, hazard-free path) and its bench at 16 ring phases; the model's temperature ramp; a transistor run of a carry |
| D8 | effective bandwidth below 10 MHz against stability and fine step | nothing in the plan meets it | `model/budget.py` (the discrete loop's transfer for a stated tone; the figure depends on the tone, review case 4) | unmet by analysis (about 100 MHz for a 1 ps tone); row loop_bandwidth pending; the model bench that prints it: later |
