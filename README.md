# BEGLO: fabric clock generator

BEGLO is the clock generator of a switch ASIC's network-on-chip: a counter-locked all-digital PLL that
multiplies a 250 MHz reference by N = 10..20 to 2.5..5.0 GHz in 250 MHz steps, on ASAP7 low-threshold
FinFETs at 0.7 V +-5 %, -40..125 C. It is a pre-layout design: every analog block is a hand-written
SPICE subcircuit on the kit's predictive models, the control logic is synthesisable SystemVerilog, and
the loop is simulated whole, transistors and co-simulated logic together, in ngspice.

## Block diagram

```
 ref ──┬───────────────────────►┌─────┐ up ┌───────┐ uo ┌──────────────┐ dec (held 1 period)
       │            fb ┌───────►│ pfd │───►│ gfilt │───►│   uo_latch   │──────────────┐
       │               │        └─────┘    └───────┘    │ SR latch +   │ kick (ref    │
       │               │                                │ ref-fall flop│  fall to rise)│
       │            ┌──┴──┐ n[4:0]                      └──────────────┘              │
       │            │ div │◄──────────────┐                    │ kick_en              ▼
       │            └──▲──┘               │            ┌───────┴──────────────────────────┐
       │               │ out              └────────────│ beglo_ctrl (SystemVerilog, ref)  │
       │     ┌─────────┴────────────────┐ c[5:0] f[7:0]│ sequencer, coarse/fine counters, │
       └────►│ dco = dco_core + dco_bank│◄─────────────│ hand-off, tracking, lock, regs   │
   (retimes  └─────────┬────────────────┘ en           └──────────────────────────────────┘
    en: enr)           ▼
                   ┌────────┐
                   │ outbuf │──► clk_out (100 fF clock spine)
                   └────────┘
```

| block | file | what it is |
|---|---|---|
| dco_core | cells/dco_core.sp | single-ended ring; the coarse code c picks the delay-path length; en retimed on ref |
| dco_bank | cells/dco_bank.sp | eight binary-weighted gated capacitors at the ring's middle node (bit k = 2^k unit cells) and one small kick capacitor |
| pfd | cells/pfd.sp | tristate NAND phase-frequency detector |
| gfilt | cells/gfilt.sp | buffer-capacitor-AND glitch filter on up; its delay replicates the PFD's reset path |
| uo_latch | cells/uo_latch.sp | SR latch set by uo, captured at ref fall into dec; the two-sided kick (dec AND kick_en) |
| div_tspc, div_cnt | cells/div_tspc.sp, cells/div_cnt.sp | TSPC /2,/3 prescaler and transistor counters: N = n |
| outbuf | cells/outbuf.sp | tapered inverter chain into the clock spine |
| beglo_ctrl | rtl/beglo_ctrl.sv | start-up, coarse search, 63/64 hand-off, fine acquisition, tracking in two gears (sigma-delta on f), drift carry, lock, registers |

Parents `cells/dco.sp`, `cells/div.sp` and the analog top `cells/beglo.sp` are included by the decks.

## Usage

On a fresh machine these two commands do all the set-up (Python packages, the OpenVAF models, the
Verilator co-simulation library) and run:

```
make test     # pytest, the logic bench and the Icarus reset test
make lock     # BEGLO's main job on the model: a cold start at tt, N = 20
```

`make lock` fits the model to the tt measurements held in `tests/cases/`, runs the co-simulated logic
from reset through the coarse search, the 63/64 hand-off, fine acquisition and both gears to the lock
flag (about 20 s, progress on standard error), prints the lock time and the codes found (lock_us =
1.632, c = 54, f = 156 in a run of `make lock` here, 2026-12-23) and draws the lock transient into `plots/lock_model_tt.png`.
`make signoff` then runs the whole sign-off (81 minutes on 8 cores in the clean-clone CI run of
commit 08fea10, against the 75 minutes budgeted for the whole `.ci/run`; see Status).

## Status

Seventh landing (a DCO ring sized for its noise, and CI within the landing's reach). The
figures below and the table under Results are from the sign-off run of commit 08fea10 (clean-clone
`.ci/run` here, 2026-12-26, green), unless a figure names another run.

That run ended SIGNOFF OPEN: every failed row is on `signoff/pending`, and the three planted faults
were caught. The landing's CI run of commit fc8b643 before it had ended SIGNOFF FAIL on the logic's
flow, stopped at its 20 minutes beside the other benches (11.6 minutes by hand on a quiet machine; its
minutes are now 26), and the clean-clone run of commit 241fa6c on duty's time-out at ff_cold, the
ramp at ff_hot and the flow's ODB-1200 stop (notes/failures.md).

- The ring sized for its noise: head, tap chain, c[2:0] loads, tap buffers and tree at three times
  the first cut's fins with their wire grown alike, so the stage delays and the range stay; the
  c[2:0] loads on tp0 with a keeper on each load node and a chain node's share of wire; select lines
  buffered both ways; a 320-fin mid driver. Jitter (bench pn at tt, an estimate on BSIM-CMG's default
  noise parameters): 2.30 ps rms from the discrete loop with the logic's rules (chain 1.55, tree
  1.11, driver 0.90, the loop itself 0.92), 2.30 with gear 2 held, against 5 and the stretch 3.5;
  w = 0.906 ps a reference period (1.49 before the resize).
- The DCO (bench dco, wlbank 1 and 2): f_low 2.391 GHz at ff_cold (headroom 2.43), f_high 6.287 at
  ss_hot (headroom 5.15), overlap 48.7..124.9 codes (40 asked for), fine step
  0.026..0.045 %, DCO 0.695 mW at tt. Still open: the coarse steps' evenness (R3, dco_coarse_ratio
  1.13 at tt, 1.16 at ff_cold, 1.36 at ff_hot, 1.40 at ss_cold and 1.48 at ss_hot against 1.25: the
  step into tap 0), the fine-step ratio at ff_cold and ff_hot (dco_fine_ratio) and the restart share
  (dco_restart), each on `signoff/pending`.
- Duty at clk_out (bench duty, 20 seeds): 47.21..52.51 % at every corner against 45..55 %; the
  means within 49.5..50.6 %, after outbuf's stages 2 and 3 were skewed to take off the 1.3..2.0 %
  that the chain added to the resized ring's duty (duty_high read 55.27 % at ss_cold before).
- The loop (bench loop, every corner): no count or sign error in the ten transistor cycles, static
  phase 3.47..6.05 ps, peak-to-peak 0.95..2.52 ps, settling within 10.4 % of the model's (ss_cold;
  notes/failures.md says how the fast lead-in moved these figures). The model bench: cold starts
  locked at N = 10..20 within 2.73 us, bandwidth 4.77..5.68 MHz; the noisy loop's 95th-percentile
  peak-to-peak 12.5, 18.1, 15.1, 14.7 and 13.7 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot
  (loop_noise_pp, 15 ps: missed at ss_hot and ss_cold, pending). The temperature ramp carries twice
  at tt, ss_hot and ss_cold without loss of lock; at ff_cold and ff_hot it loses lock after its
  first carry (148 codes against 164.5; 160 against 197.2 across the tap wrap 47/48), so ramp_carries
  and ramp_lol are pending: one learned step for every pair of bands (U4, R3).
- Bench tloop: lock_tt +10.7 ppm over 100 cycles in gear 2, power 1.027 mW (DCO 0.719, output buffer
  0.289), static phase 4.29 ps and 1.46 ps peak-to-peak over its lock window.
- The logic's flow (bench flow): setup slack 171.55 ps, hold slack 59.77 ps, no DRC or electrical
  violation, 0.750 mW at the flow's default activity (logic_power_workload pending).
- CI's time: each bench command runs under `/usr/bin/time`, and `.ci/run` prints every run's wall and
  CPU minutes and their sum. The DCO search of benches loop and tloop reads one code for the corner's
  scale, the chosen band's ends once and a secant pair (about 20 500 points a corner against
  80 000..100 700), the dco, model, duty, band, div and pfd benches simulate only what their rows
  read, and the ten transistor cycles and tloop write their registers at a 1 ns reference period
  before the restart (21 ns off each deck). In this run: the whole `.ci/run` 82 minutes, the
  sign-off 81, its CPU 492.9 core-minutes (the bench runs' 480.0); tloop 76.5 (then the faults 5.3),
  loop 22.6..26.4 a corner, model 12.1..20.8, dco 3.9..7.6, duty 7.0..12.3, band 5.9..9.5, pfd
  6.1..6.9, pn 13.3, div 1.8..2.2, flow 13.2. Against CI's budgets (75 minutes for the whole
  run, 480 core-minutes for the sign-off, tloop 65) the run is still over; the same work took 113
  minutes in the landing's run of commit fc8b643 and 124 in the clean-clone run of commit 241fa6c,
  so this machine's speed moves the figure by more than the cuts did (ci_tloop_minutes,
  ci_bench_minutes).

The paragraphs below are from the sign-off run of commit 18193c5, before the resize.

Sixth landing (duty over mismatch, the logic's flow with its layout fault, wire-load margins and
power by block, within CI's time). Built in it: bench duty (rows duty_low, duty_high) at every
corner over 20 mismatch seeds; the logic's OpenROAD flow (bench flow, rows flow_setup, flow_hold,
flow_drc, flow_electrical) with a planted layout fault; the reference driven in every deck through
the clock tree's last buffer and a reference input buffer of kit inverters (cells/refbuf.sp, design
review U6); the datasheet's wire-load margin table and power by block, generated by doc/results.py
from the sign-off run. The table under Results is from the sign-off run of commit 18193c5 on a clean
clone (`.ci/run` here, 2026-12-25, green): SIGNOFF OPEN (every failed row on signoff/pending), the
three planted faults caught, the sign-off 82 minutes on 8 cores. Its figures are those of the run of
commit ec470ca an hour before, to the printed digit (the same design; that run ended SIGNOFF FAIL on
the layout fault's missing figure, mended in commit 00c3974).

- CI's time (design review U5): the sign-off took 82 minutes in that run against 100 (90 in the run
  of commit ec470ca, 102 in that of efca474): the DCO search runs its decks side by side (tloop's
  search 3.6 minutes against 10), and the flow stops a design more than 100 ps short of setup
  after global routing, so the layout fault ends in about 4 minutes; the faults took 475 s. tloop
  took 74.1 minutes against its own 75, 80.7 in the run of commit ec470ca (pending
  ci_tloop_minutes: held in one run of three, with under a minute to spare; its whole deck at the
  1 ps step that its phase figures need). The clean-clone run of commit 00c3974 ran on a machine
  about 1.5 times slower: see notes/failures.md for how it ended. Over their own budgets in the
  18193c5 run: bench model 15.8..20.2 minutes a corner against 15 and loop 32.7..37.9 against 35
  (ff_cold the 37.9; pending ci_bench_minutes); duty 5.9..9.0 within its 10 (7.8..12.8 in the
  ec470ca run).
- Duty at clk_out (bench duty, that run): 47.0..52.5 % over 20 seeds at every corner against 45..55 %
  (rows duty_low, duty_high met); the DCO's own duty at out 46.6..50.7 %.
- The logic's flow (bench flow, that run): setup slack 176.94 ps, hold slack 59.56 ps, no DRC,
  slew, capacitance or fanout violation (rows flow_*). Its power at the flow's default activity,
  0.81 mW, is no workload's (logic_power_workload pending); no LVS (the flow's `make lvs` fails
  as installed). The planted layout fault (the flow left on regular-threshold cells) reads
  -127.89 ps after global routing, where the flow stops it.
- Bench tloop (that run): lock_tt +10.0 ppm over 100 cycles in gear 2, power 0.788 mW (DCO
  0.480, output buffer 0.289, reference buffer 0.0005), static phase +4.37 ps and 1.24 ps
  peak-to-peak over its lock window; no phase step, so tloop_settle_agree is pending (bench loop
  holds settle_agree at every corner).
- Model bench (that run): every cold start locked at N = 10..20 at every corner, the worst in
  2.24 us against 4 (row lock_time); bandwidth 3.4..5.0 MHz (row loop_bandwidth). The temperature
  ramp carries twice at ss_hot, ss_cold and ff_hot; it loses lock at tt and ff_cold on the logic's
  default band step and at ss_hot after its second carry, on the step learned at the first (ramp
  rows and band_step_default pending; design review U4).
- pn bench at tt (that run): 6.15 ps rms estimated jitter against 5 (row jitter, pending after three
  recorded attempts); the ring's own noise sets nearly all of it, and the ring was resized for it
  afterwards.
- A band change while the ring runs is not yet glitch-free (design review D7, R4): bench band runs
  inside its minutes at every corner and reads no lost edge but periods off by 700..1196 LSB at the tap
  wraps and its phases unevenly covered, so rows band_edges and band_period_dev take no value.
- Still open, each with its reason in `signoff/pending`: tloop_settle_agree, glitch-free
  band changes (D7, R4), even coarse steps (R3), the DCO's fine-step ratio and restart share, the
  transistor restart bench (D4), the logic's default band step and the ramp rows, the logic's
  power on a workload, and a floating load node in the DCO (dco_floating_load: its fix and the cause
  of the uneven steps were found on a later branch, not yet on main).

Plots (each made by a committed script, from the run named in its title):
`plots/dco_tuning_tt.png` (benches/dco_plot.py, the dco bench at tt in the sign-off run of commit
241fa6c, whose figures the run of commit 08fea10 repeated: the bands that reach into 2.5..5.0 GHz
and one either side, the ones that bench measures),
`plots/lock_tloop_tt.png` (the whole transistor loop at tt) and `plots/lock_settle_ss_hot.png` (the
settling run at ss_hot beside the model's), both by model/plot_loop.py from the sign-off run of
commit 08fea10;
`plots/lock_model_tt.png` (`make lock`, model/cold.py) and `plots/pn_sources_tt.png`
(model/plot_pn.py, from the pn bench at tt in the sign-off run of commit 241fa6c);
`doc/flow_routed.png` (flow/routed_png.py, the routed logic of bench flow in the sign-off run of
commit 08fea10).

## Results

<!-- results: generated by doc/results.py -->
Figures from the sign-off run of commit 08fea10 (clean-clone .ci/run here, 2026-12-26; SIGNOFF OPEN); a corner with two values holds the row at two settings (wlbank = 1 / 2 where the row is the layout margin). Empty cells: the row is not held at that corner.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| lock_tt | -50 .. 50 | ppm | 10.74 |  |  |  |  | met |
| power | <= 12 | mW | 1.027 |  |  |  |  | met |
| power_stretch | <= 6 | mW | 1.027 |  |  |  |  | met (stretch) |
| lock_count | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| lock_sign | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| dco_f_low | <= 2.5 | GHz | 1.774 | 1.257 | 1.536 | 2.391 | 1.94 | met |
| dco_f_high | >= 5 | GHz | 8.593 | 6.287 | 7.318 | 11.26 | 9.556 | met |
| dco_overlap | >= 32 | codes | 100.8 | 91.93 | 110.8 | 83.91 | 48.7 | met |
| dco_fine_step | <= 0.06 | % | 0.02572 | 0.03883 | 0.03655 | 0.03671 | 0.02661 | met |
| dco_overlap_wl2 | >= 32 | codes | 115.5 | 110.2 | 124.9 | 104.5 | 76.22 | met |
| dco_fine_step_wl2 | <= 0.06 | % | 0.03053 | 0.04512 | 0.04224 | 0.03056 | 0.02575 | met |
| lock_time | <= 4 | us | 1.624 | 1.94 | 1.872 | 2.288 | 2.728 | met |
| loop_bandwidth | <= 10 | MHz | 5.345 | 4.865 | 5.675 | 4.77 | 5.182 | met |
| static_phase | -20 .. 20 | ps | 4.376 | 6.049 | 5.817 | 3.473 | 3.942 | met |
| phase_pp | <= 15 | ps | 1.531 | 2.517 | 2.185 | 0.9509 | 1.23 | met |
| jitter | <= 5 | ps rms | 2.301 |  |  |  |  | met |
| jitter_stretch | <= 3.5 | ps rms | 2.301 |  |  |  |  | met (stretch) |
| duty_low | >= 45 | % | 48.73 | 47.21 | 48.36 | 48.68 | 49.13 | met |
| duty_high | <= 55 | % | 51.15 | 51.56 | 52.51 | 50.63 | 51.7 | met |
| settle_agree | <= 20 | % | 6.25 | 3.448 | 10.35 | 3.571 | 2.439 | met |
| logic_bench | <= 0 | failures | 0 |  |  |  |  | met |
| flow_setup | >= 0 | ps | 171.6 |  |  |  |  | met |
| flow_hold | >= 0 | ps | 59.77 |  |  |  |  | met |
| flow_drc | <= 0 | violations | 0 |  |  |  |  | met |
| flow_electrical | <= 0 | violations | 0 |  |  |  |  | met |
| dco_headroom_high | >= 5.15 | GHz | 8.593 | 6.287 | 7.318 | 11.26 | 9.556 | met |
| dco_headroom_low | <= 2.43 | GHz | 1.774 | 1.257 | 1.536 | 2.391 | 1.94 | met |
| dco_fine_ratio | <= 1.2 | x | 1.115 | 1.068 | 1.174 | 2.251 (miss) | 1.363 (miss) | unmet, pending |
| dco_power | <= 2.5 | mW | 0.6947 |  |  |  |  | met |
| dco_restart | <= 20 | ps | 28.57 (miss) | 38.37 (miss) | 33.69 (miss) | 22.11 (miss) | 25.52 (miss) | unmet, pending |
| dco_coarse_ratio | <= 1.25 | x | 1.132 | 1.477 (miss) | 1.4 (miss) | 1.159 | 1.359 (miss) | unmet, pending |
| band_edges | <= 0 | edges | 1 (miss) | 0 | 0 | 0 | 0 | no sign-off value; its log reads unmet, pending |
| band_period_dev | <= 1 | LSB | 1395 (miss) | 440.4 (miss) | 567.3 (miss) | 1061 (miss) | 1256 (miss) | no sign-off value; its log reads unmet, pending |
| pfd_m_low | >= 2 | ps | 3.9 | 5.3 | 5.1 | 2.9 | 3.4 | met |
| pfd_m_high | <= 10 | ps | 3.9 | 5.3 | 5.1 | 2.9 | 3.4 | met |
| pfd_follow | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| pfd_restart | <= 0 | cases | 0 | 0 | 0 | 0 | 0 | met |
| pfd_kick | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| pfd_min_pulse | <= 2 | ps | 1.3 | 1.5 | 1.5 | 1.1 | 1.1 | met |
| pfd_power | <= 100 | uW | 5.932 | 5.523 | 4.718 | 7.269 | 8.882 | met |
| pfd_m_mismatch_low | >= 0 | ps | 1.242 | 1.878 | 2.011 | 0.7919 | 1.152 | met |
| pfd_m_mismatch_high | <= 12 | ps | 7.858 | 10.22 | 9.689 | 6.108 | 6.748 | met |
| pfd_reset_stalls | <= 0 | runs | 0 | 0 | 0 | 0 | 0 | met |
| pfd_reset_dec | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| div_fmax | >= 6.5 | GHz | 11.75 | 8.25 | 10.25 | 15.5 | 12.5 | met |
| div_count | <= 0 | cases | 0 | 0 | 0 | 0 | 0 | met |
| div_power | <= 500 | uW | 12.89 |  |  |  |  | met |
| div_latency | 0 .. 30 | ps | 21.53 | 28.66 | 25.32 | 16.67 | 18.91 | met |
| loop_fit_lsb | -15 .. 15 | % | 0.08667 | -0.003579 | 0.3387 | -3.036 | -0.1346 | met |
| loop_fit_kick | -25 .. 25 | % | 4.894 | 4.482 | -1.237 | -12.02 | -3.826 | met |
| tloop_static_phase | -20 .. 20 | ps | 4.291 |  |  |  |  | met |
| tloop_phase_pp | <= 15 | ps | 1.464 |  |  |  |  | met |
| tloop_settle_agree | <= 20 | % |  |  |  |  |  | no value at tt, pending |
| model_fit | <= 0.1 | LSB | 0.05897 | 0.02623 | 0.08026 | 0.05459 | 0.03232 | met |
| model_freerun | <= 0.1 | LSB | 1.686e-05 | 1.138e-05 | 9.627e-06 | 1.592e-05 | 2.227e-05 | met |
| ramp_carries | >= 2 | carries | 2 | 2 | 2 | 2 |  | no value at ff_hot, pending |
| ramp_lol | <= 0 | flags | 0 | 0 | 0 | 1 (miss) |  | no value at ff_hot, pending |
| loop_noise_pp | <= 15 | ps | 12.48 | 18.15 (miss) | 15.09 (miss) | 14.66 | 13.71 | unmet, pending |
| loop_noise_mean | -20 .. 20 | ps | -0.003997 | -8.123e-05 | -0.001785 | -0.008243 | -0.006125 | met |
<!-- /results -->

## How it is built and checked

- `make test` is the test command: the Python tests (`pytest`: the loop budget, the loop decks and
  their reading rules, the phase-domain model and its fit, the co-simulated logic) and the logic
  bench (Verilator, `failures = N`, and `listed_misses = N` for design targets missed, each named on
  standard error). It compiles the OpenVAF models (`make va`) and installs the Python packages of
  `requirements.txt` where one is missing. A pytest case that fails on a known cause stays in as
  an expected failure (xfail) with its reason: a listed miss.
- `make signoff` runs `signoff run -j 8 signoff/beglo.toml`, the project's sign-off. signoff is a tool
  this project needs (it is on this kind of machine; the project does not ship it). Its last line is
  the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
  pending list `signoff/pending`, which `.ci/run` prints.
- `.ci/run` installs what the project uses, runs `make test`, then the whole sign-off run, and prints
  each bench run's start, wall time and CPU time (every bench command runs under `/usr/bin/time`,
  which prints `bench cpu:` with the user and system seconds of the command and its children), the
  bench runs' CPU summed, the sign-off's own CPU (faults included) and the whole run's minutes.
- Benches (command benches of `signoff/beglo.toml`, each run once per corner):
  - `tloop` (tt): `model/loop.py --bench tloop`. The DCO searched near 5 GHz at the whole deck's
    own numerics (`model/search.py`: one code read for the corner's scale against the measured tt
    band table, the chosen band's two ends, then a secant pair of fine codes, two decks side by
    side; the search and the deck take a 1.5 ps largest step with vntol 1e-4 and abstol 1e-9, which
    `model/numerics.py` gives with the reasons), then the whole transistor loop resumed straight
    into gear 2 on those codes less half the kick (CTRL = 0x83), the restart latency d0 taken out by
    a one-time reference shift so that the first comparison sees m + 3 ps; 102 comparisons in gear 2
    with the 32-cycle lock window among them, and no phase step (bench loop holds the step). It prints
    `ferr_ppm` (row lock_tt), `power_mw` and the power by block over the lock window (row power), its
    own `spe_ps` and `pe_pp_ps`, and the LSB and kick step fitted from its own half periods.
  - `loop` (every corner): `model/loop.py --bench loop`, the two runs that stand for the whole loop.
    The same search at the 1 ps step and the project's options; ten reference cycles of the whole
    transistor deck resumed in gear 2 (first comparison at m + 8 ps, the reference 16 ps later after
    the fifth): the cycles with a wrong fb or out count (`count_errors`, row lock_count), the
    decisions that the ring's period over the next half period does not follow (`sign_errors`, row
    lock_sign), the period fit on (f, kick) against the search's LSB and the kick cell's design step
    (`fit_lsb_err_pct`, `fit_kick_err_pct`) and the power by block; the settling run (pfd, gfilt and
    uo_latch as transistors, the DCO and divider as the phase-domain OpenVAF model fitted to the
    search with the kick those ten cycles measured, a warm start in gear 1 with +20 ps of phase
    error): `spe_ps` and `pe_pp_ps` over 64 cycles in lock (rows static_phase, phase_pp), then three
    +10 ps steps 48 cycles apart and the mean settling after them (each step read against its own
    final level, the mean of its last 16 cycles); and the model's run (every block behavioural, the
    same protocol): `settle_diff_pct` (row settle_agree).
  - `model` (every corner): `model/model_bench.py`. The blocks measured at the corner (band table
    over the bands a cold start at N = 10..20 or the ramp can visit, the bench failing where one
    reaches a band it did not measure; 5 GHz fine line and kick, detector threshold and delays, restart latency), the phase-domain
    model fitted to the whole table and checked against it (`fit_err_lsb`, `freerun_err_lsb`),
    cold starts from reset at N = 10..20 with the co-simulated logic (`lock_us`, row lock_time;
    `restart_bias_n10`, `_n20`), the ring's noise by `model/ring_noise.py` in its short mode (in a
    second worker beside the detector sweep and the cold starts), and the
    bandwidth at N = 20 from six reference tones with that noise on (`bw_mhz`, row loop_bandwidth).
    The temperature ramp of design review D7 follows (`ramp_carries`, `ramp_lol`): beglo_ctrl in
    Verilator (`tb/tb_ramp.cpp`, built by `make ramp-harness`) cold-started at N = 20 against the
    fitted table, which then moves towards seven bands measured at the far end of -40..125 C at
    2^-9 code a cycle (a quarter of gear 2's slew) until two carries' guards are passed.
  - `pn` (tt): `benches/pn.py`. .noise at 50 bias points of one ring cycle and the impulse
    sensitivity function from 180 charge kicks, by source, and `model/budget.py`'s estimate
    `jitter_ps` (row jitter); it writes `pn.json` for `model/plot_pn.py`.
  - `dco` (benches/dco.py: f_low, f_high and the restart from its calibration deck, the two ends
    of every band that reaches into 2.5..5.0 GHz and one band either side, the 5 GHz band's fine
    codes), `pfd` (benches/pfd.py, with the reset runs that prove the loop deck's numerics), `div`
    (benches/div.py: fmax by bisection on a 0.25 GHz grid), `logic` (tb/, no corners).
  - `band` (every corner): `benches/band.py` steps the coarse code by +-1 at 16 phases of the
    running ring at the 5.0 and 2.5 GHz bands and the tap wraps 7/8, 15/16, 31/32, and prints the
    edges lost, extra or runt (`edge_errors`, row band_edges) and the worst period outside the two
    bands' periods (`period_dev_lsb`, row band_period_dev), design review R4 and D7.
  - `duty` (every corner): `benches/duty.py` finds the 5 GHz code at the corner, then runs the DCO,
    the divider and outbuf into the 100 fF spine, ref through refbuf as in the top, over 20 fixed
    seeds of threshold mismatch (delvtrand on dco_core, dco_bank and outbuf), two ngspice side by
    side; it prints the worst `duty_min_pct` and `duty_max_pct` at clk_out (rows duty_low,
    duty_high), their mean and sigma, and the DCO's own duty at out.
  - `flow` (no corners): `flow/run.sh` runs the kit's OpenROAD-flow-scripts (asap7, low-threshold
    cells) on beglo_ctrl at 250 MHz, slow and fast Liberty corners with a 5 % derate, dec's arrival
    from the transistor flop (`flow/dec_tcq.py`); `flow/read_reports.py` prints the worst setup and
    hold slack, the routed DRC count, the slew, capacitance and fanout violations (rows flow_setup,
    flow_hold, flow_drc, flow_electrical) and the logic's power. A design whose worst setup slack
    after global routing is below -100 ps is not detail-routed: the bench prints that slack as its
    only figure (the planted layout fault stops there). No LVS: the flow's `make lvs` fails as installed.
- `model/numerics.py` holds the transient settings that every run agreeing with the loop deck uses.
- `model/phase_model.py` fits the phase-domain DCO and divider (`model/dco_pd.va`, `model/div_pd.va`)
  to a measured point set; `python3 model/phase_model.py --check POINTS.json` is its free-running check.
- `make reset-sweep` drives the transistor detector with the phase-domain model's fb over 120 resets
  at each corner (the settling run's numerics, proved on their own).
- `model/budget.py` is the discrete loop of both gears with the catch-up, and the jitter estimate
  (`python3 model/budget.py --pn PN.json --kick 0.88 --kick-wl2 1.04` prints every corner's bandwidth,
  the +10 ps step's settling and longest run, and the jitter by source); both are estimates, and it
  says so.
- `make plots BENCH=tloop LOOP_RUN=... RUN_NAME=...` draws the lock transient of a tloop (or loop: the
  settling run) bench run beside the model's run on the same protocol.

Design notes: `doc/conventions.md` (ports, wire loads, codes), `doc/design_review.rst` (the design
review table: D1..D8, the review cases C1..C5, R1..R5, T1..T5), `notes/failures.md` (each design
failure), `doc/datasheet.md`.
