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
1.672, c = 54, f = 156 here) and draws the lock transient into `plots/lock_model_tt.png`.
`make signoff` then runs the whole sign-off (about 75 minutes on 8 cores).

## Status

Third landing: the specification's two runs stand for the whole transistor loop at every corner,
and the whole loop runs once, at tt, resumed straight into gear 2 (design review T1, T2, T4, T5).
The logic gained a resume into gear 2 (CTRL[1] with the FRAC register) and a lock rule that bounds
an error held only by the kick; the DCO and divider of the model are phase-domain OpenVAF models
fitted to each corner's own DCO search. The table under Results is from the sign-off run of commit
04ffb2e on a clean clone (`.ci/run` here, 2026-12-23: SIGNOFF OPEN, the sign-off 72 minutes on 8
cores; tloop 67 minutes, loop 22..28 a corner, pfd about 6, dco 4..5, faults 2 of 2 caught). In it
lock_tt, power, lock_count, lock_sign, static_phase, phase_pp and settle_agree are met at every corner
they are held at, and the fit rows and tloop's own rows are printed (tloop_settle_agree without a
value). Other figures name their runs.

- Bench `loop` at every corner, run here before the sign-off (the work of commits f94a1bc..f363bff;
  tt by `signoff sim`, the other corners by the bench's command with the corner's parameters): the
  ten transistor cycles counted no wrong cycle and no wrong decision anywhere (rows lock_count,
  lock_sign), the fit's LSB within 0.6 % and the design's kick step 6..18 % over the kick read (project
  rows within 15 % and 25 %). The settling run locked at every corner: static phase error +3.7..+4.8
  ps, peak-to-peak 0.95..2.0 ps over 64 cycles in lock (rows static_phase, phase_pp). With one +10 ps
  step its settling agreed with the model's within 8.3 % at four corners and missed by 20.005 % at
  ss_hot (24 cycles against 20): the sigma-delta's 1.6 ps toggles decide a cycle or two of every
  settling. The bench now reads three +10 ps steps, each after the last has settled, and compares the
  mean settling times: 6.6 % at tt, 1.7 % at ss_hot, 11.9 % at ss_cold, 2.4 % at ff_hot (settling and
  model's runs here on each corner's own search, commit f363bff with the three steps).
- Bench `tloop` at tt (signoff sim here, commit 6b5a9c4, 79 minutes): the whole transistor loop
  resumed in gear 2 met lock_tt (+17.0 ppm over 100 cycles in gear 2) and power (0.774 mW for every
  block: DCO 0.480, output buffer into 100 fF 0.275, divider 0.013, detector 0.006), static phase
  +3.55 ps and 1.40 ps peak-to-peak over its 32-cycle window. Its lock flag rose only 73 cycles into
  gear 2, because the lock rule's balance waits for the integral to remove a 0.17-code error the
  kick holds, so the +10 ps step came 10 cycles before the run's end and its settling against the
  model has no figure (tloop_settle_agree pending).
- The ten transistor cycles and tloop run at a 1 ps largest step: at the loop deck's 4 ps the ring's
  phase blurs by 0.04 ps over 8 periods, more than the kick's 0.026 ps, and its 5 GHz code moves by 30
  (notes/failures.md). The settling run keeps 4 ps; its numerics are proved on the transistor
  detector with the model's fb at every corner (`make reset-sweep`), and the pfd bench's reset runs
  now run through at every corner (breakpoint windows at the reference falls too).
- Review runs on scratch copies (notes/failures.md): the kick switch's gates swapped gave 10 sign
  errors of 10 at tt (lock_sign fails); the kick capacitor halved moved the kick by only 10 % and the
  kick row (25 %) did not catch it, because the capacitor is a third of the kick's switched charge.
- Still open, each with its reason in `signoff/pending`: the model bench (lock_time,
  loop_bandwidth), the pn bench (jitter), the duty bench, the logic's flow, glitch-free band changes
  (D7), even coarse steps (R3), the DCO's fine-step ratio and restart share.

Plots (each made by a committed script, from the run named in its title):
`plots/dco_tuning_tt.png` (benches/dco_plot.py, the dco bench of commit e5c6303 at tt),
`plots/lock_tloop_tt.png` (the whole transistor loop at tt beside the model's run on the same
protocol) and `plots/lock_settle_ss_hot.png` (the settling run at ss_hot, its worst corner for
settle_agree, beside the model's), both by model/plot_loop.py through `make plots`.

## Results

<!-- results: generated by doc/results.py -->
Figures from the sign-off run of commit 04ffb2e on a clean clone (.ci/run here, 2026-12-23: SIGNOFF OPEN, the sign-off 72 minutes); a corner with two values holds the row at two settings (wlbank = 1 / 2 where the row is the layout margin). Empty cells: the row is not held at that corner.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| lock_tt | -50 .. 50 | ppm | 16.98 |  |  |  |  | met |
| power | <= 12 | mW | 0.7744 |  |  |  |  | met |
| power_stretch | <= 6 | mW | 0.7744 |  |  |  |  | met (stretch) |
| lock_count | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| lock_sign | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| dco_f_low | <= 2.5 | GHz | 1.695 | 1.209 | 1.474 | 2.266 | 1.846 | met |
| dco_f_high | >= 5 | GHz | 7.547 | 5.587 | 6.48 | 9.828 | 8.35 | met |
| dco_overlap | >= 32 | codes | 65.21 | 70.05 | 80.33 | 46.15 | 33.28 | met |
| dco_fine_step | <= 0.06 | % | 0.02935 | 0.03668 | 0.04347 | 0.04398 | 0.02206 | met |
| dco_overlap_wl2 | >= 32 | codes | 83.45 | 90.76 | 95.12 | 57.35 | 53.35 | met |
| dco_fine_step_wl2 | <= 0.06 | % | 0.0338 | 0.04295 | 0.05564 | 0.03881 | 0.02204 | met |
| lock_time | <= 4 | us |  |  |  |  |  | not measured, pending |
| loop_bandwidth | <= 10 | MHz |  |  |  |  |  | not measured, pending |
| static_phase | -20 .. 20 | ps | 4.169 | 4.762 | 4.842 | 3.677 | 3.869 | met |
| phase_pp | <= 15 | ps | 1.285 | 2.065 | 1.928 | 0.8835 | 0.8619 | met |
| jitter | <= 5 | ps rms |  |  |  |  |  | not measured, pending |
| jitter_stretch | <= 3.5 | ps rms |  |  |  |  |  | not measured (stretch) |
| duty_low | >= 45 | % |  |  |  |  |  | not measured, pending |
| duty_high | <= 55 | % |  |  |  |  |  | not measured, pending |
| settle_agree | <= 20 | % | 3.948 | 1.694 | 11.94 | 3.409 | 2.381 | met |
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
| tloop_static_phase | -20 .. 20 | ps | 3.545 |  |  |  |  | met |
| tloop_phase_pp | <= 15 | ps | 1.396 |  |  |  |  | met |
| tloop_settle_agree | <= 20 | % |  |  |  |  |  | no value at tt, pending |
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
    those codes (CTRL = 0x83), the restart latency d0 taken out by a one-time reference shift so that
    the first comparison sees m + 4 ps; at least 100 reference cycles in gear 2 with the 32-cycle
    lock window and a +10 ps reference step 32 cycles after the lock flag. It prints `ferr_ppm`
    (row lock_tt), `power_mw` and the power by block over the lock window (row power), its own
    `spe_ps` and `pe_pp_ps`, and `settle_diff_pct` against the model's run on the same protocol, whose
    kick step is fitted from the whole loop's own half periods.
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
    +10 ps steps 48 cycles apart and the mean settling after them; and the model's run (every block
    behavioural, the same protocol): `settle_diff_pct` (row settle_agree).
  - `dco` (benches/dco.py), `pfd` (benches/pfd.py, with the reset runs that prove the loop deck's
    numerics), `div` (benches/div.py), `logic` (tb/, no corners).
- `model/numerics.py` holds the transient settings that every run agreeing with the loop deck uses.
- `model/phase_model.py` fits the phase-domain DCO and divider (`model/dco_pd.va`, `model/div_pd.va`)
  to a measured point set; `python3 model/phase_model.py --check POINTS.json` is its free-running check.
- `make reset-sweep` drives the transistor detector with the phase-domain model's fb over 120 resets
  at each corner (the settling run's numerics, proved on their own).
- `model/budget.py` is the discrete loop of both gears (an estimate, and it says so).
- `make plots BENCH=tloop LOOP_RUN=... RUN_NAME=...` draws the lock transient of a tloop (or loop: the
  settling run) bench run beside the model's run on the same protocol.

Design notes: `doc/conventions.md` (ports, wire loads, codes), `doc/design_review.rst` (the design
review table: D1..D8, the review cases C1..C5, R1..R5, T1..T5), `notes/failures.md` (each design
failure), `doc/datasheet.md`.
