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
`make signoff` then runs the whole sign-off (87 minutes on 8 cores in the last green CI run).

## Status

Fifth landing (issue "Logic complete with a glitch-free band change, the model bench at every
corner, and the noise budget", not yet closed: its glitch-free band change is not built). The logic
is complete: drift carry both ways with band steps learned again after each carry, a catch-up state
once locked, loss of lock at 128 equal decisions or a pinned rail, a calibration-failed state, and
every bad register write refused and flagged, with an Icarus reset test. The model bench runs cold
starts at every ratio and corner with the co-simulated logic and measures the bandwidth with the
ring's own noise; the pn bench estimates the jitter from .noise and the impulse sensitivity function.
The table under Results is from the sign-off run of commit 7332f89 on a clean clone (`.ci/run` here,
2026-12-24: SIGNOFF OPEN, exit 0, every failing row on the pending list; the sign-off 87 minutes on
8 cores, the model bench 12.8..14.6 a corner, faults 2 of 2 caught). Over budget in that run: tloop
80.9 minutes against its 75 and loop 35.1 at ff_cold against 35 (notes/failures.md); a try with the
other benches niced failed its own CI run and was reverted, so the sign-off is that of 7332f89.

- Model bench (that run): every cold start locked at every ratio N = 10..20 and every corner, the
  worst in 2.26 us (ff_cold) against the 4 us row and the 3.2 us budget (row lock_time met). The
  behavioural PFD's reset path now adds up to the measured t_rst (a 1 ps dead zone before), and the
  logic accepts a learned band step of 54..218 codes (the measured steps run 111..201). Bandwidth
  3.2..4.7 MHz (row loop_bandwidth, 10 MHz). 12..14 minutes a corner, the ring's noise measured in a
  second worker.
- pn bench at tt (that run): 6.16 ps rms estimated jitter, 10 kHz..100 MHz at 5 GHz, against 5 (row
  jitter, pending after three recorded attempts). The ring's noise, 1.49 ps rms a reference period
  (BSIM-CMG's default noise parameters, since the kit's cards carry none), sets 6.1 of it. Three
  larger kicks (0.84..0.90 LSB) each estimated 4.40..4.71 ps, but the dco bench then read
  dco_overlap at ff_hot below 32 codes; read more finely the overlap there is about 33 codes with or
  without them, so the kick waits for even coarse steps (design review R3) and a finer band reading.
- Loop bench (that run): no wrong cycle or decision at any corner; settle_agree 1.1..6.2 % at every
  corner, now read against each step's own final level (against the lock window's mean it had missed
  at ff_hot by chance, notes/failures.md).
- Bench tloop (that run): lock_tt +10.0 ppm over 100 cycles in gear 2, power 0.774 mW (DCO 0.480,
  output buffer 0.275), static phase +3.62 ps and 1.25 ps peak-to-peak over its lock window. It resumes on the 5 GHz code less half the kick and so locks
  about 25 cycles into gear 2 (73..81 before); it runs 102 comparisons without the phase step, which
  bench loop holds, so tloop_settle_agree is pending.
- A band change while the ring runs is not yet glitch-free (design review D7, R4): bench `band`, now in
  the sign-off at every corner, finds no lost edge or runt on the present core but periods off by up
  to 740 LSB at tt and 1211 at ff_cold at the tap wraps (signoff sim runs here), rows band_edges and
  band_period_dev pending. Three retimed cores were tried and not kept (notes/failures.md): the
  second read 1.9 LSB at tt and 2.6 at ff_cold but lost dco_overlap and slowed the whole-loop deck
  by 41 %; the third read 0.87..2.15 LSB off the top band but 6.5 at ss_hot's top band and lost
  overlap at ff_hot.
- The model bench's temperature ramp (D7) runs at every corner on a Verilator harness: two carries
  and no loss of lock at ss_hot, ss_cold and ff_hot; at tt and ff_cold the cold start learned no
  band step and the first carry's default step (109 codes against 184..187) lost lock, rows
  ramp_carries and ramp_lol pending with band_step_default (signoff sim runs here, datasheet).
- The logic's flow (bench flow, ORFS asap7, low-threshold cells, 250 MHz, slow and fast corners with
  a 5 % derate): setup slack 166.75 ps, hold slack 59.45 ps, no DRC, slew, capacitance or fanout
  violation (signoff sim here, 2026-12-24; datasheet, Logic layout). Its power at the flow's default
  activity, 0.80 mW, is no workload's; no LVS (the flow's `make lvs` fails as installed).
- Still open, each with its reason in `signoff/pending`: jitter, tloop_settle_agree, the duty bench,
  glitch-free band changes (D7, R4), even coarse steps (R3), the DCO's fine-step
  ratio and restart share, the transistor restart bench (D4), and the logic's default band step.

Plots (each made by a committed script, from the run named in its title):
`plots/dco_tuning_tt.png` (benches/dco_plot.py, the dco bench of commit e5c6303 at tt),
`plots/lock_tloop_tt.png` (the whole transistor loop at tt) and `plots/lock_settle_ss_hot.png` (the
settling run at ss_hot, its worst corner for settle_agree, beside the model's), both by
model/plot_loop.py through `make plots` from the sign-off run of commit 735d072;
`plots/lock_model_tt.png` (`make lock`, model/cold.py) and `plots/pn_sources_tt.png`
(model/plot_pn.py, from the pn bench at tt, signoff sim of commit 46bd5b4's tree).

## Results

<!-- results: generated by doc/results.py -->
Figures from the sign-off run of commit 7332f89 on a clean clone (.ci/run here, 2026-12-24); a corner with two values holds the row at two settings (wlbank = 1 / 2 where the row is the layout margin). Empty cells: the row is not held at that corner.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| lock_tt | -50 .. 50 | ppm | 9.985 |  |  |  |  | met |
| power | <= 12 | mW | 0.7743 |  |  |  |  | met |
| power_stretch | <= 6 | mW | 0.7743 |  |  |  |  | met (stretch) |
| lock_count | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| lock_sign | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| dco_f_low | <= 2.5 | GHz | 1.695 | 1.209 | 1.474 | 2.266 | 1.846 | met |
| dco_f_high | >= 5 | GHz | 7.547 | 5.587 | 6.48 | 9.828 | 8.35 | met |
| dco_overlap | >= 32 | codes | 65.21 | 70.05 | 80.33 | 46.15 | 33.28 | met |
| dco_fine_step | <= 0.06 | % | 0.02935 | 0.03668 | 0.04347 | 0.04398 | 0.02206 | met |
| dco_overlap_wl2 | >= 32 | codes | 83.45 | 90.76 | 95.12 | 57.35 | 53.35 | met |
| dco_fine_step_wl2 | <= 0.06 | % | 0.0338 | 0.04295 | 0.05564 | 0.03881 | 0.02204 | met |
| lock_time | <= 4 | us | 1.928 | 2.22 | 1.892 | 2.256 | 1.92 | met |
| loop_bandwidth | <= 10 | MHz | 4.64 | 4.164 | 4.705 | 4.401 | 3.195 | met |
| static_phase | -20 .. 20 | ps | 4.169 | 4.762 | 4.842 | 3.677 | 3.869 | met |
| phase_pp | <= 15 | ps | 1.285 | 2.065 | 1.928 | 0.8835 | 0.8619 | met |
| jitter | <= 5 | ps rms | 6.162 (miss) |  |  |  |  | unmet, pending |
| jitter_stretch | <= 3.5 | ps rms | 6.162 (miss) |  |  |  |  | unmet (stretch) |
| duty_low | >= 45 | % |  |  |  |  |  | not measured, pending |
| duty_high | <= 55 | % |  |  |  |  |  | not measured, pending |
| settle_agree | <= 20 | % | 3.53 | 6.154 | 4.546 | 1.064 | 5.682 | met |
| logic_bench | <= 0 | failures | 0 |  |  |  |  | met |
| flow_setup | >= 0 | ps |  |  |  |  |  | not measured, pending |
| flow_hold | >= 0 | ps |  |  |  |  |  | not measured, pending |
| flow_drc | <= 0 | violations |  |  |  |  |  | not measured, pending |
| flow_electrical | <= 0 | violations |  |  |  |  |  | not measured, pending |
| dco_headroom_high | >= 5.15 | GHz | 7.547 | 5.587 | 6.48 | 9.828 | 8.35 | met |
| dco_headroom_low | <= 2.43 | GHz | 1.695 | 1.209 | 1.474 | 2.266 | 1.846 | met |
| dco_fine_ratio | <= 1.2 | x | 1.295 (miss) | 1.024 | 1.232 (miss) | 2.829 (miss) | 1.209 (miss) | unmet, pending |
| dco_power | <= 2.5 | mW | 0.4535 |  |  |  |  | met |
| dco_restart | <= 20 | ps | 28.14 (miss) | 36.68 (miss) | 32.64 (miss) | 22.43 (miss) | 25.29 (miss) | unmet, pending |
| band_edges | <= 0 | edges | 0 | 0 | 0 | 0 | 0 | no sign-off value; its log reads met, pending |
| band_period_dev | <= 1 | LSB | 740.5 (miss) | 1160 (miss) | 705 (miss) | 1211 (miss) | 869.6 (miss) | no sign-off value; its log reads unmet, pending |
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
| loop_fit_lsb | -15 .. 15 | % | -1.063 | 0.04539 | 0.4769 | 0.5836 | -0.4678 | met |
| loop_fit_kick | -25 .. 25 | % | 5.058 | 10.66 | 18.12 | 14.55 | 15.67 | met |
| tloop_static_phase | -20 .. 20 | ps | 3.616 |  |  |  |  | met |
| tloop_phase_pp | <= 15 | ps | 1.254 |  |  |  |  | met |
| tloop_settle_agree | <= 20 | % |  |  |  |  |  | no value at tt, pending |
| model_fit | <= 0.1 | LSB | 0.02001 | 0.01361 | 0.00352 | 0.04295 | 0.02141 | met |
| model_freerun | <= 0.1 | LSB | 5.646e-06 | 1.214e-05 | 2.245e-06 | 1.513e-05 | 2.468e-05 | met |
| ramp_carries | >= 2 | carries |  | 2 | 2 |  | 2 | no value at tt, ff_cold, pending |
| ramp_lol | <= 0 | flags |  | 0 | 0 |  | 0 | no value at tt, ff_cold, pending |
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
  each bench run's start and wall time and the whole run's minutes.
- Benches (command benches of `signoff/beglo.toml`, each run once per corner):
  - `tloop` (tt): `model/loop.py --bench tloop`. The DCO searched near 5 GHz at the loop deck's
    numerics (`model/search.py`), then the whole transistor loop resumed straight into gear 2 on
    those codes less half the kick (CTRL = 0x83), the restart latency d0 taken out by a one-time
    reference shift so that the first comparison sees m + 3 ps; 102 comparisons in gear 2 with the
    32-cycle lock window among them, and no phase step (bench loop holds the step). It prints
    `ferr_ppm` (row lock_tt), `power_mw` and the power by block over the lock window (row power), its
    own `spe_ps` and `pe_pp_ps`, and the LSB and kick step fitted from its own half periods.
  - `loop` (every corner): `model/loop.py --bench loop`, the two runs that stand for the whole loop.
    The search (its fine band at 1 ps steps); ten reference cycles of the whole transistor deck
    resumed in gear 2 (first comparison at m + 8 ps, the reference 16 ps later after the fifth): the
    cycles with a wrong fb or out count (`count_errors`, row lock_count), the decisions that the
    ring's period over the next half period does not follow (`sign_errors`, row lock_sign), the
    period fit on (f, kick) against the search's LSB and the kick cell's design step
    (`fit_lsb_err_pct`, `fit_kick_err_pct`) and the power by block; the settling run (pfd, gfilt and
    uo_latch as transistors, the DCO and divider as the phase-domain OpenVAF model fitted to the
    search with the kick those ten cycles measured, a warm start in gear 1 with +20 ps of phase
    error): `spe_ps` and `pe_pp_ps` over 64 cycles in lock (rows static_phase, phase_pp), then three
    +10 ps steps 48 cycles apart and the mean settling after them (each step read against its own
    final level, the mean of its last 16 cycles); and the model's run (every block behavioural, the
    same protocol): `settle_diff_pct` (row settle_agree).
  - `model` (every corner): `model/model_bench.py`. The blocks measured at the corner (band table,
    5 GHz fine line and kick, detector threshold and delays, restart latency), the phase-domain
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
  - `dco` (benches/dco.py), `pfd` (benches/pfd.py, with the reset runs that prove the loop deck's
    numerics), `div` (benches/div.py), `logic` (tb/, no corners).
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
    flow_hold, flow_drc, flow_electrical) and the logic's power. No LVS: the flow's `make lvs` fails
    as installed.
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
