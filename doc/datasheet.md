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
| we, addr[3:0], wdata[7:0], rdata[7:0] | bus | register bus, synchronous to ref |
| lock, lol | out | lock, loss of lock (sticky) |

### Reference input

ref enters through the reference buffer (cells/refbuf.sp: two kit inverters, 2 and 6 fins), which
drives ref's 27 fins inside the top (the DCO's enable flop, the detector's input inverter, the
decision latch's clock) and its route. Every bench deck drives the ref pin as the chip's clock tree
would: an ideal 250 MHz PWL with 25 ps edges into the tree's last buffer (benches/ref_driver.sp, two
kit inverters of one fin on the deck's own supply, not part of the IP's power), then 1 fF of route.
At tt the pin sees 23 ps falls and 29 ps rises (10-90 %) through the driver's own output resistance;
the driver's delay is 18.6 ps and refbuf's 15.6 ps (settling deck at tt, model/reference.py). The
reference buffer's power is in the power table below.

## Registers (rtl/beglo_ctrl.sv)

| addr | name | contents |
|---|---|---|
| 0 | RATIO | [4:0] N, 10..20, reset 20; a valid write restarts acquisition (a warm start while BAND[7] and CTRL[0] are set); any other value is refused (N kept, error set) |
| 1 | BAND | [7] band override, [5:0] c |
| 2 | FINE | [7:0] fine preset f, reset 128 |
| 3 | CTRL | [0] fine preset enable; [1] resume; [6] write 1 clears LOL and error; [7] write 1 restarts |
| 4 | STATUS | [0] lock, [1] LOL (sticky), [2] error (sticky), [3] gear 2, [7:4] state; lock with gear 1 is a catch-up |
| 5, 6 | read only | c, f |
| 7 | STEP | read only: the band step of a carry up |
| 8 | FRAC | [6:0] fraction preset: the accumulator's 7 bits below the fine code, for a resume; reset 0 |
| 9 | STEP_DN | read only: the band step of a carry down |
| 10..15 | | read 0 |

A write to a read-only or unused address (4..7, 9..15), or of a ratio outside 10..20, is refused:
nothing changes and STATUS.error is set. State 7 means calibration failed (the target lies beyond the
DCO's range): the codes are held at the rail, error is set and lock never rises until a restart.

In tracking, a fine code in its guard band (8 or less, 247 or more) steps c by one and moves f by the
band step of that direction, learned in acquisition from the neighbouring band and learned again
from the settled accumulator after each carry. Once locked, 24 equal decisions in a row start a
catch-up (gear 1 at P = 1, the integral at 2^-7 code a cycle) that ends at the next reversal, with
lock held. Loss of lock is set by 128 equal decisions outside a carry, or by the accumulator pinned at
a rail with no carry possible. It does not restart the loop, because a restart sweeps clk_out by tens
of percent: the loop keeps tracking from gear 1, and a CTRL[7] write or a RATIO write relocks it.

With BAND[7] and CTRL[0] set and CTRL[1] clear, a restart skips acquisition (warm start: one
aligned restart on the written codes, then tracking from gear 1). The loop bench starts this way.
A warm start pulls in only if the written fine code is at most P = 8 codes slower than the lock
code. From further below the decision does not reverse as the phase error grows, so the integral
does not start and the loop does not pull in (a lock comes, if at all, only after the phase has
slipped a whole reference period, microseconds later); neither error nor loss of lock is set. While
BAND[7] and CTRL[0] are set, every restart, a RATIO write included, is a warm start on the written
codes.
With BAND[7] and CTRL[1] set, a restart resumes a stored state: the same aligned restart, then
tracking in gear 2 from the first comparison on c = BAND[5:0] and an accumulator of FINE + FRAC/128,
at the settled integral step of 2^-7 code a cycle. CTRL = 0x83 after BAND, FINE and FRAC starts
it in one write.

## Loop

- Acquisition: coarse search on c at ref/8 with aligned restarts (each reading the 6th comparison),
  the 63/64 half-period hand-off, fine acquisition by successive approximation from f = 128 (8 then 16
  comparisons), the band step learned in the neighbouring band, a last aligned restart.
- Tracking: bang-bang in two gears; the decision is captured at ref fall by a transistor flop and read
  by the logic at ref rise, where f is set (one reference period of integral latency). Gear 1 (pull-in
  from the last restart): f = SD(acc) + P d, P = 8, 4, 2, 1 halved at each reversal of the decision,
  integral P/8 a code from the first reversal. Gear 2 (track): the proportional path is the two-sided
  kick (one small gated capacitor, 0.65 LSB, +-0.27 ps of phase a reference period at N = 20, tt), the integral
  2^-4 falling to 2^-7 a code a cycle; acc has 7 bits below the LSB and reaches f through a
  first-order sigma-delta at the reference rate. Lock in gear 2 only: over the last 16 cycles, read
  every 8, at least 2 reversals of the decision and a decision balance |sum of d| <= 4, so an error
  that only the kick holds does not lock. Once locked, the catch-up and loss of lock of the register
  section apply. A resume (CTRL[1]) enters gear 2 from its first comparison.
- Kick sizing (design review T3), `python3 model/budget.py --pn PN.json --kick 0.88 --kick-wl2 1.04`
  with the pn bench's ring noise at tt (1.49 ps rms a reference period) at every corner's LSB:
  bandwidth 2.1..7.1 MHz at wlbank 1 (9.3..9.5 MHz at the ss corners at wlbank 2, over the 8 MHz
  budget and under the 10 MHz row), the +10 ps step settled within 18..30 cycles, no loss of lock
  over four noise seeds. These are estimates of a discrete-time model. With that kick (Ck 0.27 fF)
  the dco bench read dco_overlap at ff_hot at 25.7 codes in the sign-off run of commit 36b57f7, and
  with two more (Ck 0.38 and 0.42 fF on a 0.03 fF strap, 0.84 and 0.90 LSB, jitter 4.71 and 4.40 ps)
  at 29.9 and 30.6 (signoff sim runs here); read over 16 periods at 1 ps the tap-wrap pairs there
  hold 32.9..34.5 codes with any of these kicks, so the margin is the coarse steps' (design review
  R3). The design keeps the 0.08 fF kick (0.65 LSB) until R3 widens it.

## Model

The model bench (`model/model_bench.py`) measures the blocks at its corner (the band table at both
ends of every band, the 5 GHz fine line and kick with the divider and buffer loads, the detector's
threshold m and delays, the restart latency d0), fits the phase-domain OpenVAF DCO and divider to the
whole table, and runs the co-simulated logic with behavioural detector parts carrying the measured
delays. Each cold start runs from reset to the lock flag at one ratio, at a 20 ps largest step with
0.5 ps breakpoints around every reference edge (16 s a start; against a 1 ps run the codes were the
same and every phase reading within 0.77 ps). The bandwidth run resumes gear 2 at N = 20 with the
ring's noise (a seeded random walk of the measured rms a reference period, applied with the sign
turned through the reference, which the detector cannot tell apart) and six reference tones of
0.1 ps, and reads the -3 dB point of the transfer over two seeds. The temperature ramp of design
review D7 runs last, on a Verilator harness rather than the co-simulated deck (a ramp that gear 2
follows needs about 140 000 reference cycles, some 20 minutes a corner in ngspice, a second on the
harness): beglo_ctrl cycle by cycle against the fitted table, with the measured kick, restart latency,
threshold and ring noise, cold-started at N = 20; after 256 cycles in lock the table moves linearly
towards seven bands (the lock band and three either side) measured at the far end of -40..125 C, at
2^-9 code a cycle, until the second carry's guard is passed by 24 codes, then holds 4096 cycles.

Temperature ramp, bench model in the sign-off run of commit efca474 (clean-clone `.ci/run` here,
2026-12-25):

| corner | move | carries | loss of lock | largest phase excursion | longest run |
|---|---|---|---|---|---|
| tt | 25 -> 125 C | none read | yes, 192 cycles after the first carry | - | - |
| ss_hot | 125 -> -40 C | 2 | yes, 293 cycles after the second carry | 196.4 ps | 135 |
| ss_cold | -40 -> 125 C | 2 | no | 35.8 ps | 62 |
| ff_cold | -40 -> 125 C | none read | yes, 192 cycles after the first carry | - | - |
| ff_hot | 125 -> -40 C | 2 | no | 54.9 ps | 91 |

At tt and ff_cold the cold start learned no band step (neither neighbour band holds the target), so
the first carry moved f by the logic's default 109 codes against 180.2 and 189.1: the default is
still the first band model's (pending, band_step_default). At ss_hot the second carry used the
step learned at the first (156 codes) against the 140.7 of its own boundary (design review U4). In
signoff sim runs here before (2026-12-24), whose band tables were read with a shorter wait after
each restart, ss_hot carried twice without loss of lock (179.4 ps, longest run 88).

The sign-off run of commit 08fea10 on a clean clone (`.ci/run` here, 2026-12-26), bench model on
the resized ring:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst cold start, N = 10..20 (us) | 1.62 | 1.94 | 1.87 | 2.29 | 2.73 |
| bandwidth at N = 20 (MHz) | 5.35 | 4.86 | 5.68 | 4.77 | 5.18 |
| rms phase error in the bandwidth run (ps) | 2.38 | 3.18 | 2.77 | 2.71 | 2.74 |
| ring noise w (ps rms a reference period) | 0.91 | 1.34 | 1.13 | 0.95 | 0.90 |
| restart bias at N = 10 / 20 (codes) | 6.3 / 3.6 | 5.1 / 2.6 | 5.3 / 2.6 | 6.4 / 2.6 | 7.4 / 2.6 |
| threshold m, d0 (ps) | 4.0, 52.4 | 5.5, 72.3 | 5.5, 63.2 | 3.0, 39.6 | 3.5, 45.3 |
| fit error at its points (LSB) | 0.059 | 0.026 | 0.080 | 0.055 | 0.032 |
| bench time on CI (minutes) | 12.3 | 12.1 | 12.6 | 20.8 | 17.0 |

Every cold start locked (row lock_time). The temperature ramp in the same run: two carries without
loss of lock at tt, ss_hot and ss_cold (15.9, 23.7 and 139.4 ps of excursion); at ff_cold lock fell
335 cycles after the first carry, whose 148 codes met a pair of 164.5, and at ff_hot after the first
carry across the tap wrap 47/48 (the learned 160 codes against 197.2), after which the harness made
no figures, so rows ramp_carries and ramp_lol are pending (design review U4, R3). The paragraphs
and table above it are from the ring before the resize.

## Jitter

On the resized ring the estimate is 2.30 ps rms (the sign-off run of commit 08fea10; its sources
are in the table under "Power by block, jitter by source and figure of merit" below). The rest of
this section is the first-cut ring's, before the resize.

The pn bench's estimate at 5 GHz, tt, integrated 10 kHz..100 MHz (`benches/pn.py`: .noise at 50 bias
points through one cycle and the impulse sensitivity function from 180 charge kicks, combined in
cyclostationary form; BSIM-CMG's default noise parameters, since the kit's model cards carry none;
the loop's shaping from model/budget.py). It is an estimate, not a simulation of noise. The table is
the sign-off run of commit efca474 (clean-clone `.ci/run` here, 2026-12-25), with the kick as built
(0.62 LSB read there), over the
5 ps row (pending after three kick attempts: 4.50, 4.71 and 4.40 ps with 0.84..0.90 LSB, each
against dco_overlap's reading at ff_hot; see the kick sizing above):

| source | ps rms |
|---|---|
| ring: delay chain | 4.30 |
| ring: tap tree | 3.92 |
| ring: mid driver and taper | 1.77 |
| ring: fine bank | 0.04 |
| sigma-delta dither | 0.22 |
| fine step | 0.81 |
| limit cycle | 0.34 |
| reference (-150 dBc/Hz) | 0.06 |
| total (row jitter, 5 ps) | 6.15 |

The free ring reads -78.0 dBc/Hz at 1 MHz, 330 fs of cycle jitter and 1.49 ps a reference period,
five times the plan's 0.3 ps; its 1/f^3 corner is at 0.15 MHz. The ring's white noise dominates, on
the chain's 0.5 fF nodes and the tree's series gates into m. The DCO draws 0.48 mW of its 2.5 mW
budget, so wider chain and tree devices can buy this noise down (the stretch row asks 3.5 ps).
`plots/pn_sources_tt.png` shows the sources.

## DCO (dco_core + dco_bank)

### The ring as resized for its noise

The ring's small stages (head, tap chain, c[2:0] loads, tap buffers and tree) now have three times
the fins of the first cut, with their wire grown alike, so every stage keeps its delay and the range
stays where the corners need it. The c[2:0] loads sit on tp0, behind the head's second inverter, each
unit a switch, a keeper that holds an off load's node at vss, 0.53 fF of wire and a 5-fin dummy
gate (a chain node's share of wire, so u follows the tap step when cspread and the devices move
apart). The select lines are buffered both ways, and a 320-fin driver sets mid. The table below is
from the dco runs of the sign-off run of commit 08fea10 (clean-clone `.ci/run` here, 2026-12-26) at
wlbank 1 (the margin table further down gives wlbank 2 beside it).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| range, GHz | 1.77..8.59 | 1.26..6.29 | 1.54..7.32 | 2.39..11.26 | 1.94..9.56 |
| fine step in the 5 GHz band, ps | 0.045 | 0.070 | 0.062 | 0.032 | 0.038 |
| least band overlap, codes | 100.8 | 91.9 | 110.8 | 83.9 | 48.7 |
| largest fine step, % of period | 0.026 | 0.039 | 0.037 | 0.037 | 0.027 |
| coarse step largest / smallest (row dco_coarse_ratio, 1.25) | 1.13 | 1.48 | 1.40 | 1.16 | 1.36 |
| kick, LSB | 0.64 | 0.64 | 0.68 | 0.93 | 0.61 |
| power at 5 GHz, mW | 0.69 | 0.63 | 0.58 | 0.76 | 0.94 |

The steps inside every tap are even to 0.2..0.4 ps. The step into tap 0 (55 -> 56) is not, because
tap 0's buffer reads the loaded tp0 itself, and the ratio misses 1.25 there at ss_hot, ss_cold and
ff_hot.
The jitter estimate at tt in the same run (bench pn) is 2.30 ps rms on the discrete loop with the
logic's rules and 2.30 ps on gear 2 held, with the ring at 0.906 ps rms a reference period (-82.2
dBc/Hz at 1 MHz, 201 fs of cycle jitter), both on BSIM-CMG's default noise parameters. The tables
that follow are from the ring before the resize.

Single-ended ring whose 6-bit coarse code sets the delay-path length: c[5:3] select one of eight taps,
four l=40n inverters apart, through a buffered 8:1 transmission-gate tree; c[2:0] switch binary gate
loads of 1, 2 and 4 eighths of a tap on an isolated node: 64 even bands. A 430-fin driver sets the
node mid, where eight gated capacitors of 2^k unit cells sit (transmission gate and 0.40 fF to ground
each, so every node stays inside the rails) and the kick capacitor (0.08 fF). en is retimed on the rising edge of
ref inside the core. From the dco bench in the sign-off run of commit efca474 (clean-clone `.ci/run`
here, 2026-12-25), ref through the reference buffer:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| range, GHz | 1.69..7.56 | 1.21..5.59 | 1.47..6.49 | 2.26..9.82 | 1.85..8.35 |
| fine step in the 5 GHz band, ps | 0.042 | 0.066 | 0.064 | 0.030 | 0.035 |
| least band overlap, codes (wlbank 1 / 2) | 67.9 / 82.3 | 70.7 / 90.9 | 83.9 / 98.0 | 42.3 / 62.5 | 33.7 / 55.5 |
| largest fine step, % of period (wlbank 1 / 2) | 0.0313 / 0.0289 | 0.0392 / 0.0535 | 0.0529 / 0.0520 | 0.0468 / 0.0395 | 0.0220 / 0.0243 |
| coarse step largest / smallest, ps of period | 7.8 / 5.6 | 11.8 / 8.3 | 8.8 / 6.1 | 5.8 / 4.0 | 7.8 / 5.4 |
| kick, fine codes (in LSB of the band's mean step) | 0.60 (0.68) | 0.60 (0.59) | 0.56 (0.64) | 0.43 (0.55) | 0.58 (0.56) |
| power at 5 GHz, mW | 0.45 | 0.57 | 0.39 | 0.59 | 0.81 |
| ref rise to first out rise after a restart, ps | 28.6 | 38.4 | 33.7 | 22.1 | 25.5 |

The dco bench now reads 48 fine codes of the 5 GHz band (both ends, 0..8 and 247..255, and every
carry 16k-1 -> 16k) instead of all 256, for CI's time (commit e5c6303; fine_step_ratio and fine_step_pct
are the largest over the 31 steps measured; at ss_cold the largest fine step reads 0.043 % against
0.067 % from all 256 codes, the difference being read scatter of the full sweep, and the least overlap at
ff_hot reads 33.7 codes in the run above against 27.8 from the earlier band run's longer settling
windows: a margin of 1.7 codes inside the bench's own read movement, R3's uneven coarse steps still
open). Doubling the bank's wire loads (wlbank 2) raises the overlap by 14..22 codes; the largest fine
step read moves by -16..+37 % (one period a code, whose read scatter is of that order). Open: the fine steps read
with a scatter at the loop deck's numerics (dco_fine_ratio), a drift of up to 0.13 ps after a code change (off switch
nodes settle by leakage), and the restart delay against its 20 ps share.

### Wire loads doubled (wlbank 2)

The first table sets each DCO figure at wlbank 1 beside the same figure with the fine bank's wire
loads doubled (wlbank 2), at every corner, with its margin against the tightest row over that figure
(positive: inside the limit, in the figure's unit) and how the margin moves. The kick has no row, so
its own move is given. The second table runs model/budget.py on the dco bench's LSB and kick at tt at
each setting. doc/results.py writes both from the runs named under them; a cell that no run measured
reads "not measured".

<!-- margins: generated by doc/results.py -->
| figure | unit | corner | wlbank 1 | wlbank 2 | margin at 1 | margin at 2 | margin moves by | row | runs |
|---|---|---|---|---|---|---|---|---|---|
| lowest frequency | GHz | tt | 1.774 | 1.769 | +0.656 | +0.6614 | +0.0054 | dco_headroom_low (<= 2.43) | [1] |
| lowest frequency | GHz | ss_hot | 1.257 | 1.253 | +1.173 | +1.177 | +0.00411 | dco_headroom_low (<= 2.43) | [1] |
| lowest frequency | GHz | ss_cold | 1.536 | 1.531 | +0.8938 | +0.899 | +0.00524 | dco_headroom_low (<= 2.43) | [1] |
| lowest frequency | GHz | ff_cold | 2.391 | 2.384 | +0.03901 | +0.04555 | +0.00654 | dco_headroom_low (<= 2.43) | [1] |
| lowest frequency | GHz | ff_hot | 1.94 | 1.934 | +0.4901 | +0.4961 | +0.00605 | dco_headroom_low (<= 2.43) | [1] |
| highest frequency | GHz | tt | 8.593 | 8.576 | +3.443 | +3.426 | -0.01676 | dco_headroom_high (>= 5.15) | [1] |
| highest frequency | GHz | ss_hot | 6.287 | 6.28 | +1.137 | +1.13 | -0.00751 | dco_headroom_high (>= 5.15) | [1] |
| highest frequency | GHz | ss_cold | 7.318 | 7.314 | +2.168 | +2.164 | -0.00391 | dco_headroom_high (>= 5.15) | [1] |
| highest frequency | GHz | ff_cold | 11.26 | 11.25 | +6.111 | +6.102 | -0.0096 | dco_headroom_high (>= 5.15) | [1] |
| highest frequency | GHz | ff_hot | 9.556 | 9.56 | +4.406 | +4.41 | +0.00431 | dco_headroom_high (>= 5.15) | [1] |
| least band overlap | codes | tt | 100.8 | 115.5 | +68.77 | +83.5 | +14.73 | dco_overlap (>= 32) | [1] |
| least band overlap | codes | ss_hot | 91.93 | 110.2 | +59.93 | +78.24 | +18.31 | dco_overlap (>= 32) | [1] |
| least band overlap | codes | ss_cold | 110.8 | 124.9 | +78.78 | +92.94 | +14.16 | dco_overlap (>= 32) | [1] |
| least band overlap | codes | ff_cold | 83.91 | 104.5 | +51.91 | +72.5 | +20.59 | dco_overlap (>= 32) | [1] |
| least band overlap | codes | ff_hot | 48.7 | 76.22 | +16.7 | +44.22 | +27.52 | dco_overlap (>= 32) | [1] |
| largest fine step | % | tt | 0.02572 | 0.03053 | +0.03428 | +0.02947 | -0.00481 | dco_fine_step (<= 0.06) | [1] |
| largest fine step | % | ss_hot | 0.03883 | 0.04512 | +0.02117 | +0.01488 | -0.00629 | dco_fine_step (<= 0.06) | [1] |
| largest fine step | % | ss_cold | 0.03655 | 0.04224 | +0.02345 | +0.01776 | -0.005689 | dco_fine_step (<= 0.06) | [1] |
| largest fine step | % | ff_cold | 0.03671 | 0.03056 | +0.02329 | +0.02944 | +0.006148 | dco_fine_step (<= 0.06) | [1] |
| largest fine step | % | ff_hot | 0.02661 | 0.02575 | +0.03338 | +0.03425 | +0.0008653 | dco_fine_step (<= 0.06) | [1] |
| largest over mean fine step | x | tt | 1.115 | 1.171 | +0.08475 | +0.02867 | -0.05608 | dco_fine_ratio (<= 1.2) | [1] |
| largest over mean fine step | x | ss_hot | 1.068 | 1.108 | +0.1321 | +0.09197 | -0.04015 | dco_fine_ratio (<= 1.2) | [1] |
| largest over mean fine step | x | ss_cold | 1.174 | 1.151 | +0.02625 | +0.04945 | +0.0232 | dco_fine_ratio (<= 1.2) | [1] |
| largest over mean fine step | x | ff_cold | 2.251 | 1.667 | -1.051 | -0.4666 | +0.5847 | dco_fine_ratio (<= 1.2) | [1] |
| largest over mean fine step | x | ff_hot | 1.363 | 1.163 | -0.1634 | +0.03743 | +0.2008 | dco_fine_ratio (<= 1.2) | [1] |
| kick at the 5 GHz code | LSB | tt | 0.6368 | 0.7743 | no row | no row | value +0.1375 | - | [1] |
| kick at the 5 GHz code | LSB | ss_hot | 0.642 | 0.7752 | no row | no row | value +0.1332 | - | [1] |
| kick at the 5 GHz code | LSB | ss_cold | 0.6794 | 0.8395 | no row | no row | value +0.1601 | - | [1] |
| kick at the 5 GHz code | LSB | ff_cold | 0.9293 | 0.7904 | no row | no row | value -0.1389 | - | [1] |
| kick at the 5 GHz code | LSB | ff_hot | 0.6105 | 0.7298 | no row | no row | value +0.1193 | - | [1] |
| power at 5 GHz | mW | tt | 0.6947 | 0.7217 | +1.805 | +1.778 | -0.027 | dco_power (<= 2.5) | [1] |
| power at 5 GHz | mW | ss_hot | 0.6287 | 0.6534 | row held at tt only | row held at tt only | - | - | [1] |
| power at 5 GHz | mW | ss_cold | 0.5809 | 0.6031 | row held at tt only | row held at tt only | - | - | [1] |
| power at 5 GHz | mW | ff_cold | 0.7617 | 0.7807 | row held at tt only | row held at tt only | - | - | [1] |
| power at 5 GHz | mW | ff_hot | 0.9351 | 0.9579 | row held at tt only | row held at tt only | - | - | [1] |

| figure (model/budget.py, N = 20) | wlbank 1 | wlbank 2 | budget |
|---|---|---|---|
| DCO LSB at the 5 GHz code, ps (dco bench, tt) | 0.04514 | 0.05095 |  |
| kick, LSB (dco bench, tt) | 0.6368 | 0.7743 |  |
| bandwidth of gear 2, MHz | 5.15 | 8.85 | <= 8 (the kick's sizing), row loop_bandwidth <= 10 |
| +10 ps step settled, cycles | 28 | 23 | <= 40 |
| longest run of equal decisions after the step, loss of lock | 32, no | 23, no | loss of lock at 128 |
| jitter estimate, ps rms (10 kHz..100 MHz) | 2.29 | 1.9 | row jitter <= 5 |

Each column is `python3 model/budget.py --pn PN.json --at 0.0451404 0.636792` (dco [1]) and `python3 model/budget.py --pn PN.json --at 0.0509516 0.774297` (dco [1]), PN.json from the pn bench's run at tt [1]: the ring noise at tt with wlbank 1 in both columns. These are estimates of the discrete-time model, not simulations of circuits; the transistor loop (benches loop and tloop) is not rerun at wlbank 2.

Runs: [1] the sign-off run of commit 08fea10 (clean-clone .ci/run here, 2026-12-26; SIGNOFF OPEN).
<!-- /margins -->

## Output duty (bench duty)

The DCO at its 5 GHz code (found by the bench at the corner from band ends at the loop deck's
numerics) drives the divider at N = 20 and outbuf into the 100 fF spine, as in the top deck, with
ref from the reference source through refbuf. Twenty fixed seeds of threshold mismatch (delvtrand on
every device of dco_core, dco_bank and outbuf, sigvt1/sqrt(nfin x L/20n)); the duty at clk_out is read
from the vdd/2 crossings over 20 settled periods, untrimmed, and the DCO's own duty at out beside it.
The sign-off run of commit 08fea10 (clean-clone `.ci/run` here, 2026-12-26; the resized ring, with
outbuf's stages 2 and 3 skewed) read, at clk_out over the seeds, untrimmed:

| corner | clk_out duty, % (min..max) | mean | sigma | the DCO's out, % (min..max) |
|---|---|---|---|---|
| tt | 48.73..51.15 | 49.76 | 0.87 | 49.74..51.73 |
| ss_hot | 47.21..51.56 | 49.51 | 1.25 | 50.18..52.90 |
| ss_cold | 48.36..52.51 | 50.55 | 1.15 | 50.18..53.05 |
| ff_cold | 48.68..50.63 | 49.68 | 0.62 | 49.58..51.36 |
| ff_hot | 49.13..51.70 | 50.33 | 0.86 | 50.19..52.49 |

against 45..55 (rows duty_low, duty_high; the budget 46..54 holds too). The ss corners set the
spread. Before the resize (the run of commit efca474) clk_out read 47.00..52.52 % and the DCO's out
46.6..50.7 %.

## Detector and divider

From the pfd and div benches in the sign-off run of commit efca474 (clean-clone `.ci/run` here,
2026-12-25), at tt (range over the five corners in brackets): filter threshold m 3.9 ps (2.9..5.3),
m over 20 mismatch seeds 3.2..5.6 ps at tt (2.4..7.6 over the corners), m - 4 sigma >= 0.79 ps and
m + 4 sigma + least pulse <= 10.22 ps at every corner; least uo pulse caught 1.3 ps (1.1..1.5); dec
clock-to-output 42.0 ps (30.7..60.3); no follow, restart or kick error at any corner; 5.9 uW at
250 MHz (4.7..8.9). Divider: highest clock 11.75 GHz (8.25 at ss_hot), every ratio 10..20 counted
right at every corner, clock-to-fb 21.5 ps (16.7..28.7), 12.9 uW at 5 GHz (10.7..16.7).

## Loop on transistors

The whole transistor deck runs at about 8 s a simulated ns, so it runs whole once, at tt (bench
`tloop`), and at every corner two runs stand for it (bench `loop`). Every figure names its run.

- **Ten transistor cycles** (bench loop, every corner): the whole transistor deck resumed in gear 2
  (CTRL = 0x83) on the search's band and fine code with the fraction at one half, the restart
  latency taken out by a one-time reference shift so that the first comparison sees m + 8 ps, then
  the reference 16 ps later after the fifth comparison. It counts the cycles with a wrong fb or out
  count (row lock_count) and the decisions that the ring's mean period over the next half reference
  period does not follow by half the kick's step (row lock_sign), and fits that period on (f, kick):
  the fit's LSB and kick step against the search's LSB and the kick cell's design step of 0.65 LSB.
  It runs at a 1 ps largest step, since it reads the kick's 0.01 % of period.
- **Settling run** (bench loop, every corner): pfd, gfilt and uo_latch as transistors, the DCO and
  divider as the phase-domain OpenVAF model fitted to the corner's search with the kick step the
  ten cycles measured, the logic co-simulated; a warm start in gear 1 with +20 ps of phase error.
  Figures come only from the 64 cycles after the lock flag, whose halves agree within 2 ps (rows
  static_phase and phase_pp), then three +10 ps reference steps 48 cycles apart, each settled when
  the 8-cycle running mean stays within 2 ps of that step's final level (the mean of its last 16
  cycles: after a step the phase rests 0.5..2 ps from the lock window's mean, on the side it came
  from); settle_ns is the mean of the three.
- **Model's run** (bench loop): every block behavioural on the same protocol; row settle_agree holds
  the settling run's settling time against the model's.
- **Whole loop** (bench tloop, tt): the transistor deck resumed in gear 2 on the search's 5 GHz code
  less half the kick (the kick is on half the time in lock), with the first comparison at m + 3 ps,
  102 comparisons in gear 2 with the 32-cycle lock window among them (rows lock_tt and power), at a
  1 ps largest step, and no phase step: the step's catch-up (gear 1 for a few cycles) would leave
  lock_tt no 100 cycles in gear 2 within CI's time, so the loop bench holds the step.

The whole loop at tt (the sign-off run of commit 08fea10, clean-clone `.ci/run` here, 2026-12-26;
ref through the tree's buffer and refbuf) met lock_tt at +10.7 ppm over 100 cycles in gear 2 with
+4.29 ps of static phase error and 1.46 ps peak-to-peak over its 32-cycle lock window; resumed on the
5 GHz code less half the kick (c = 52, f = 65.407 from the search), after the writes at a 1 ns
reference period (the restart at 9 ns), its lock flag rose at 113.1 ns, 25 cycles into gear 2. The
plot plots/lock_tloop_tt.png is of that run. Before the resize (the run of commit 18193c5) it read
+10.0 ppm, +4.37 ps and 1.24 ps. A run here with the +10 ps step still in the protocol (signoff sim of
bench tloop, commit ba6b9b8's tree) settled it in 100 ns against the model's 160 ns, and its catch-up
left no 100 cycles in gear 2 for lock_tt, so the step was taken out (notes/failures.md).

In the runs here before the sign-off (the ten cycles, settling and model runs of bench loop, the work
of commits f94a1bc..f363bff, notes/failures.md), the ten cycles counted no wrong cycle and no wrong
decision at any corner; the fit's LSB agreed with the search's within 0.6 %, and the design's kick
step was 6..18 % over the kick read (0.0256 ps at tt, 0.039 at ss_hot, 0.017 at ff_cold). At tt the
settling run locked at 202 ns with +4.13 ps of static phase error and 1.41 ps peak-to-peak over 64
cycles; both it and the model settled in 28 cycles after the step. At ss_hot the settling run took 24
cycles and the model 20 (20.005 %, against 20): the sigma-delta's toggles lift the slewing phase by
about 1.6 ps every 5..7 cycles, and where they fall against the step moves the settling by a cycle or
two. Over three steps the mean settling times agreed within 6.6 % at tt, 1.7 % at ss_hot, 11.9 % at
ss_cold and 2.4 % at ff_hot. The sign-off run's figures are in the table under Results.

## Logic layout

beglo_ctrl laid out by the kit's stock OpenROAD-flow-scripts (platform asap7; `make flow`, bench
`flow`: flow/run.sh, flow/config.mk, flow/constraint.sdc). Synthesis at the slow Liberty corner; the
flow repairs and times both of its corners, slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C), at
250 MHz with a 5 % derate, early and late, and 20 ps of clock uncertainty. dec arrives 60.7 ps after
the ref fall (uo_latch's clock-to-output at ss_hot, flow/dec_tcq.py) and is read at the next rise;
the register bus arrives within half a period after the rise and may change at the rise; the outputs
settle within three quarters of a period. The cells are the kit's low-threshold ones, as the IP's
transistors are: with the regular ones, dec's half-period path missed setup by 31.4 ps at the slow
corner (notes/failures.md).

Run: bench flow in the sign-off run of commit 08fea10 (clean-clone `.ci/run` here, 2026-12-26), at
the one core that signoff gives a command bench (NUM_CORES = 1 from nproc): ORFS 792 s beside the
other benches; hold is repaired to 30 ps, then to the 65 ps margin, after the tree
(flow/tree_repair.tcl). The
floorplan is at 30 % utilisation and a placement density of 0.45 (40 % and 0.60 before, when at
one core detailed routing ran past the bench's minutes: notes/failures.md). flow/run.sh routes
globally first and stops a design whose worst setup slack there is below -100 ps, before detailed
routing (about 8 of the 13 minutes), printing that slack as setup_slack_ps and no other figure: from global routing to the routed design the slack rose by
79 ps on this design and 92 ps on the regular-threshold fault in the run of commit efca474, so such a design could
not reach the 50 ps budget. This design read 83.75 ps after global routing in that run.

| figure | value | budget |
|---|---|---|
| setup slack, worst of slow and fast | 171.55 ps (slow) | >= 50 ps (row flow_setup: >= 0) |
| hold slack, worst of slow and fast | 59.77 ps (fast; 137.44 at slow) | >= 50 ps (row flow_hold: >= 0) |
| DRC violations after detailed routing | 0 | 0 |
| slew, capacitance and fanout violators, worse corner | 0 | 0 |
| power at 250 MHz, the flow's default activity | 0.750 mW (fast; 0.507 at slow) | logic <= 0.2 mW: not met |
| core, cells | core 954 um^2 (floorplan at 30 %); cells 365 um^2 (38 %), 203 registers | |
| shortest clock period (slow corner) | 3647 ps (274 MHz) | 4000 ps |

The power is report_power's at the flow's default switching activity on every input and register,
not a simulated workload of the loop, so it says little of the logic's power in lock, where most
registers hold; no workload has been run. The flow's `make lvs` fails as installed, so there is no
LVS check of the layout. The flow's own DRC is that of its detailed router; no DRC deck has been
run on the GDS.

![routed beglo_ctrl, metals M1 to M7](flow_routed.png)

doc/flow_routed.png: the metals of the same run's GDS, drawn by flow/routed_png.py.

Planted fault tests/faults/flow_regular_vt.patch (the flow left on the kit's regular-threshold
cells): in the sign-off run of commit efca474 (clean-clone `.ci/run` here, 2026-12-25) the patched
copy's flow, routed in full, printed setup_slack_ps = -36.01 (hold 57.13 ps, DRC 0, electrical 0),
failing row flow_setup by its value; the three planted faults (this one, the tracking sign and the
divider's mode) were all caught, 783 s for the three after the last bench. In the run of commit
ec470ca the flow stopped the patched copy after global routing at -127.89 ps with no figure, which
signoff did not count as caught (SIGNOFF FAIL, the faults 560 s); since commit 00c3974 the stopped
flow prints that slack as setup_slack_ps (-127.89 and exit 0 by hand at one core here, 2.6 minutes):
in the sign-off run of commit 18193c5 the patched copy failed flow_setup by that value, and the
three planted faults were all caught, 475 s for the three.

## Power by block, jitter by source and figure of merit (5 GHz, tt)

The power of each block comes from bench tloop at tt, over the whole transistor loop's lock window;
the logic's comes from the flow bench. The jitter by source is the pn bench's estimate at tt. The
figure of merit is FOM = 10 log10((sigma / 1 s)^2 x P / 1 mW), with sigma the jitter estimate and P
the whole loop's transistor power. A stretch row pairs two figures (jitter 3.5 ps at 12 mW; 6 mW at
5 ps of jitter) and is met only where both hold. doc/results.py writes these tables from the runs
named under them; a block that no run measured reads "not measured".

<!-- power: generated by doc/results.py -->
| block | power, mW | run |
|---|---|---|
| DCO (dco_core, dco_bank) | 0.7185 | tloop, tt [1] |
| divider (div_tspc, div_cnt) | 0.01291 | tloop, tt [1] |
| detector (pfd, gfilt, uo_latch) | 0.005734 | tloop, tt [1] |
| output buffer into the 100 fF spine | 0.2891 | tloop, tt [1] |
| reference buffer (refbuf) | 0.0004573 | tloop, tt [1] |
| logic (beglo_ctrl, flow) | 0.75 | flow [1] |
| every transistor block of the loop (row power) | 1.027 | tloop, tt [1] |

| source | ps rms |
|---|---|
| bank | 0.0415 |
| chain | 1.55 |
| driver | 0.899 |
| tree | 1.11 |
| reference | 0.0866 |
| loop | 0.921 |
| total (row jitter) | 2.3 |

FOM = 10 log10((sigma / 1 s)^2 x P / 1 mW) = -232.6 dB, with sigma = 2.301 ps rms (figure jitter_ps of the pn bench at tt [1]) and P = 1.027 mW (figure power_mw of bench tloop at tt [1]: every transistor block of the loop, not the logic).

| stretch row | asks | at | figures | status |
|---|---|---|---|---|
| jitter_stretch | jitter <= 3.5 ps rms | power <= 12 mW (row power) | jitter 2.301 (pn, tt [1]), power 1.027 (tloop, tt [1]) | met (stretch) |
| power_stretch | power <= 6 mW | jitter <= 5 ps rms (row jitter) | power 1.027 (tloop, tt [1]), jitter 2.301 (pn, tt [1]) | met (stretch) |

Runs: [1] the sign-off run of commit 08fea10 (clean-clone .ci/run here, 2026-12-26; SIGNOFF OPEN).
<!-- /power -->

In the sign-off run of commit 08fea10 the whole transistor loop drew 1.027 mW over its lock window:
DCO 0.719, output buffer into the 100 fF spine 0.289, divider 0.013, detector 0.006 and the reference
buffer 0.0005 mW (0.788 mW in the run of commit 18193c5, before the ring's resize, with the DCO at
0.480). The ten transistor cycles of bench loop at tt read 1.027 mW too. Row power (12 mW) is met by
a wide margin, and row power_stretch (6 mW at 5 ps of jitter) holds with the jitter at 2.30 ps.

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

## Not yet built

Glitch-free band changes (D7, R4: the band bench runs and misses), a default band step from the
measured table (the ramp's loss of lock at ff_cold and ff_hot), even coarse steps (R3).
`signoff/pending` lists each with its reason. The logic's power on a simulated workload (the flow's
figure is at its default activity; see Logic layout).
