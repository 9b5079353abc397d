# BEGLO datasheet (first cut)

Fabric clock generator: counter-locked all-digital PLL, 250 MHz reference x N (10..20) = 2.5..5.0 GHz,
ASAP7 low-threshold FinFETs, 0.7 V +-5 %, -40..125 C, pre-layout (schematic netlists with the stated
wire loads; capacitors ideal, +-15 % over corners). The figures below come from the sign-off run named
under "Results"; a figure not in that table is named with the run that made it.

## Ports

| port | dir | what |
|---|---|---|
| ref | in | 250 MHz reference |
| clk_out | out | 2.5..5.0 GHz clock, drives the 100 fF clock spine |
| rst_n | in | asynchronous reset of the logic, released on a reference edge |
| we, addr[2:0], wdata[7:0], rdata[7:0] | bus | register bus, synchronous to ref |
| lock, lol | out | lock, loss of lock (sticky) |

## Registers (rtl/beglo_ctrl.sv)

| addr | name | contents |
|---|---|---|
| 0 | RATIO | [4:0] N, 10..20, reset 20; a valid write restarts acquisition; any other value is refused (N kept, error set) |
| 1 | BAND | [7] band override, [5:0] c |
| 2 | FINE | [7:0] fine preset f, reset 128 |
| 3 | CTRL | [0] fine preset enable; [6] write 1 clears LOL and error; [7] write 1 restarts |
| 4 | STATUS | [0] lock, [1] LOL, [2] error, [3] gear 2, [7:4] state |
| 5, 6, 7 | read only | c, f, band step in use by the drift carry |

With BAND[7] and CTRL[0] set, a restart skips acquisition (warm start: one aligned restart on the
written codes, then tracking). The loop bench starts this way.

## Loop

- Acquisition: coarse search on c at ref/8 with aligned restarts (each reading the 6th comparison),
  the 63/64 half-period hand-off, fine acquisition by successive approximation from f = 128 (8 then 16
  comparisons), the band step learned in the neighbouring band, a last aligned restart.
- Tracking: bang-bang in two gears; the decision is captured at ref fall by a transistor flop and read
  by the logic at ref rise, where f is set (one reference period of integral latency). Gear 1 (pull-in
  from the last restart): f = SD(acc) + P d, P = 8, 4, 2, 1 halved at each reversal of the decision,
  integral P/8 a code from the first reversal. Gear 2 (track): the proportional path is the two-sided
  kick (one small gated capacitor, +-0.27 ps of phase a reference period at N = 20, tt), the integral
  2^-4 falling to 2^-7 a code a cycle; acc has 7 bits below the LSB and reaches f through a
  first-order sigma-delta at the reference rate. Lock in gear 2 only (16-cycle blocks: acc within +-4
  codes and at least 4 reversals); loss of lock after lock: 48 equal decisions outside a carry, or a
  rail with no carry, and it restarts acquisition.
- Discrete-loop estimate (`python3 model/budget.py`, N = 20, LSB 0.051 ps, kick 0.46 LSB): gear 2's
  limit cycle 1.35 ps p-p without noise; bandwidth 19.9 MHz at 0.3 ps of ring noise a period, 7.2 MHz
  at 0.6 ps; about 0.24 LSB of kick for 8 MHz at 0.3 ps (row loop_bandwidth waits for the model
  bench and the pn bench's ring noise; design review D8, R1). Estimates of a discrete-time model.

## DCO (dco_core + dco_bank)

Single-ended ring whose 6-bit coarse code sets the delay-path length: c[5:3] select one of eight taps,
four l=40n inverters apart, through a buffered 8:1 transmission-gate tree; c[2:0] switch binary gate
loads of 1, 2 and 4 eighths of a tap on an isolated node: 64 even bands. A 430-fin driver sets the
node mid, where eight gated capacitors of 2^k unit cells sit (transmission gate and 0.40 fF to ground
each, so every node stays inside the rails) and the kick capacitor (0.08 fF). en is retimed on the rising edge of
ref inside the core. From the dco bench in the signoff run of commit a1eba0f (2026-12-21):

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| range, GHz | 1.70..7.56 | 1.21..5.58 | 1.48..6.48 | 1.86..8.36 |
| fine step in the 5 GHz band, ps | 0.042 | 0.066 | 0.064 | 0.035 |
| least band overlap, codes (wlbank 1 / 2) | 63 / 81 | 73 / 90 | 80 / 93 | 31.9 / 53 |
| largest fine step, % of period (wlbank 1 / 2) | 0.029 / 0.032 | 0.037 / 0.045 | 0.040 / 0.0603 | 0.026 / 0.029 |
| coarse step largest / smallest, ps of period | 7.7 / 5.0 | 11.2 / 7.9 | 8.9 / 5.4 | 7.1 / 4.7 |
| kick, fine codes | 12.1 | 11.9 | 12.0 | 12.0 |
| power at 5 GHz, mW | 0.48 | 0.56 | 0.40 | 0.82 |
| ref rise to first out rise after a restart, ps | 28.0 | 36.6 | 32.5 | 25.1 |

The ff_cold run of the dco bench passed its 30-minute limit in that run (its fine run was retried at
a tighter charge tolerance); the limit is 90 minutes now. Doubling the bank's wire loads (wlbank 2)
raises the fine step by about 1.1..1.5x and the overlap by 13..22 codes. Open: the fine steps of the
retried runs scatter (dco_fine_ratio), a drift of up to 0.13 ps after a code change (off switch
nodes settle by leakage), and the restart delay against its 20 ps share.

## Detector and divider

From the pfd and div benches in the same run, at tt (range over the five corners in brackets):
filter threshold m 3.9 ps (2.9..5.2), m over 20 mismatch seeds 3.2..5.6 ps at tt, m - 4 sigma > 0.79 ps
and m + 4 sigma + least pulse < 10.2 ps at every corner; least uo pulse caught 1.3 ps (1.1..1.5);
dec clock-to-output 44 ps (32..63); no follow, restart or kick error at any corner; 6.1 uW at 250 MHz.
Divider: highest clock 11.75 GHz (8.25 at ss_hot), every ratio 10..20 counted right at every corner,
clock-to-fb 21.5 ps (16.7..28.7), 13 uW at 5 GHz.

## Whole loop (first runs)

In the signoff run of commit a1eba0f (2026-12-21) the loop bench ran the whole transistor deck
(about 550 devices, 4 ps largest step, beglo_ctrl co-simulated) from a warm start at every corner:
at tt it stopped on "timestep too small" at 358 ns of 730; at ss_cold and ff_cold its operating point
failed; at ff_hot the model run before it did not settle after the phase step, which stopped the
script; at ss_hot it ran the whole window but did not lock (warm-start code 35 fine codes from its
lock point, the phase error ringing +-500 ps). The model run at tt (the same deck, behavioural blocks,
DCO fitted to the tt transistor DCO; plots/model_lock_tt.png) settles into a +-5 ps limit cycle about
400 ns after its warm start and after the 50 ps phase step in about 30 cycles. None of this meets a
row yet: see signoff/pending.

## Power by block (5 GHz, tt)

The whole transistor loop did not run through in that run (see signoff/pending, lock_tt), so the
power of the locked loop is not measured yet. From the block benches at tt: DCO 0.48 mW, divider
0.013 mW, detector 0.006 mW; output buffer into 100 fF 0.27 mW (from a scratch deck, not a bench of the sign-off,
no mismatch). The logic's power needs its flow (not built).

## Results

<!-- results: generated by doc/results.py -->
Figures from the signoff run of commit a1eba0f on a clean clone, 2026-12-21; a corner with two values holds the row at two settings (wlbank = 1 / 2 where the row is the layout margin). Empty cells: the row is not held at that corner.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| dco_f_low | <= 2.5 | GHz | 1.704 | 1.209 | 1.479 |  | 1.86 | no value at ff_cold |
| dco_f_high | >= 5 | GHz | 7.562 | 5.576 | 6.476 |  | 8.363 | no value at ff_cold |
| dco_overlap | >= 32 | codes | 63.37 | 73.27 | 80.35 |  | 31.87 (miss) | no value at ff_cold, pending |
| dco_fine_step | <= 0.06 | % | 0.02911 | 0.03727 | 0.03966 |  | 0.02555 | no value at ff_cold |
| dco_overlap_wl2 | >= 32 | codes | 81.01 | 89.6 | 93.43 | 67.26 | 53.46 | met |
| dco_fine_step_wl2 | <= 0.06 | % | 0.03178 | 0.04466 | 0.06028 (miss) | 0.03395 | 0.02889 | unmet, pending |
| lock_time | <= 4 | us |  |  |  |  |  | not measured, pending |
| loop_bandwidth | <= 10 | MHz |  |  |  |  |  | not measured, pending |
| static_phase | -20 .. 20 | ps |  |  |  |  |  | not measured, pending |
| phase_pp | <= 15 | ps |  |  |  |  |  | not measured, pending |
| jitter | <= 5 | ps rms |  |  |  |  |  | not measured, pending |
| jitter_stretch | <= 3.5 | ps rms |  |  |  |  |  | not measured (stretch) |
| duty_low | >= 45 | % |  |  |  |  |  | not measured, pending |
| duty_high | <= 55 | % |  |  |  |  |  | not measured, pending |
| power | <= 12 | mW |  |  |  |  |  | not measured, pending |
| power_stretch | <= 6 | mW |  |  |  |  |  | not measured (stretch) |
| settle_agree | <= 20 | % |  |  |  |  |  | not measured, pending |
| lock_tt | -50 .. 50 | ppm |  |  |  |  |  | not measured, pending |
| logic_bench | <= 0 | failures | 0 |  |  |  |  | met |
| flow_setup | >= 0 | ps |  |  |  |  |  | not measured, pending |
| flow_hold | >= 0 | ps |  |  |  |  |  | not measured, pending |
| flow_drc | <= 0 | violations |  |  |  |  |  | not measured, pending |
| flow_electrical | <= 0 | violations |  |  |  |  |  | not measured, pending |
| dco_headroom_high | >= 5.15 | GHz | 7.562 | 5.576 | 6.476 |  | 8.363 | no value at ff_cold |
| dco_headroom_low | <= 2.43 | GHz | 1.704 | 1.209 | 1.479 |  | 1.86 | no value at ff_cold |
| dco_fine_ratio | <= 1.2 | x | 1.307 (miss) | 1.04 | 1.148 |  | 1.412 (miss) | no value at ff_cold, pending |
| dco_power | <= 2.5 | mW | 0.4819 |  |  |  |  | met |
| dco_restart | <= 20 | ps | 28.01 (miss) | 36.64 (miss) | 32.51 (miss) |  | 25.13 (miss) | no value at ff_cold, pending |
| pfd_m_low | >= 2 | ps | 3.9 | 5.2 | 5.1 | 2.9 | 3.3 | met |
| pfd_m_high | <= 10 | ps | 3.9 | 5.2 | 5.1 | 2.9 | 3.3 | met |
| pfd_follow | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| pfd_restart | <= 0 | cases | 0 | 0 | 0 | 0 | 0 | met |
| pfd_kick | <= 0 | cycles | 0 | 0 | 0 | 0 | 0 | met |
| pfd_min_pulse | <= 2 | ps | 1.3 | 1.5 | 1.5 | 1.1 | 1.1 | met |
| pfd_power | <= 100 | uW | 6.1 | 5.639 | 4.828 | 7.47 | 9.096 | met |
| pfd_m_mismatch_low | >= 0 | ps | 1.264 | 1.748 | 1.96 | 0.7919 | 1.089 | met |
| pfd_m_mismatch_high | <= 12 | ps | 7.836 | 10.15 | 9.74 | 6.108 | 6.611 | met |
| div_fmax | >= 6.5 | GHz | 11.75 | 8.25 | 10.25 | 15.5 | 12.5 | met |
| div_count | <= 0 | cases | 0 | 0 | 0 | 0 | 0 | met |
| div_power | <= 500 | uW | 12.89 |  |  |  |  | met |
| div_latency | 0 .. 30 | ps | 21.53 | 28.66 | 25.32 | 16.67 | 18.91 | met |
<!-- /results -->

## Not yet built

The model bench (lock time over N and corners, bandwidth), the phase-noise bench and the jitter budget,
the duty bench over mismatch, the logic's flow, glitch-free band changes (D7). `signoff/pending` lists
each with its reason.
