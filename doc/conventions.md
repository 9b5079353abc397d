# BEGLO design conventions

These hold for every block of BEGLO. The architecture ("BEGLO architecture", the shared plan) gives the
blocks and budgets; this page fixes what the blocks must agree on to fit together.

## Files
- One block a file: `cells/NAME.sp` holds `.subckt NAME ... .ends NAME` and nothing else that runs.
  Leaf cells are listed to signoff; the parents `cells/dco.sp`, `cells/div.sp` and the top
  `cells/beglo.sp` are included by the decks (`.include $ROOT/cells/dco.sp` style, from a script).
- Benches are plain ngspice decks written or filled in by a script under `benches/`; a command bench
  reads `$SIGNOFF_HEADER` (models, `.temp`, `.param vdd cspread wlbank sigvt1`) and `$SIGNOFF_NETLIST`
  (the leaf cells), works in `$SIGNOFF_DIR`, prints its figures as `name = number` on standard output
  (nothing else on standard output has an `=`), and exits non-zero when any simulation fails or any
  measure is missing.

## Devices and parameters
- ASAP7 low-threshold FinFETs only: `nmos_lvt`, `pmos_lvt`; instance names start with `N`;
  every device states `nfin=` and `l=`; `l=40n` (twice minimum) wherever speed allows, `l=20n`
  where the delay budget needs it (say so beside the device).
- Supplies `vdd vss` are the first two ports of every subcircuit. Digital inputs are full swing.
- Every ideal capacitor is written `{C*cspread}` (for example `C1 a vss {0.5f*cspread}`).
- Wire loads: each cell puts a capacitor to `vss` on each of its internal nets and on each of its
  output ports, `{0.15f*cspread}` where the net is local, more where it runs across the block (the
  value and the reason beside it). Inputs are loaded by the cell that drives them. Nets between
  blocks get their extra run length in `cells/beglo.sp`. Inside `dco_bank` every wire load is also
  multiplied by `wlbank`: `{0.15f*cspread*wlbank}`.
- Mismatch is not written into the cells: a seed loop adds `delvtrand` to each device line of a copy
  of the netlist (sigma `sigvt1/sqrt(nfin*l/20n)`), so the product netlist carries no switch.

## Ports (buses most-significant bit first)
| block | ports |
|---|---|
| dco_core | vdd vss en ref c5 c4 c3 c2 c1 c0 mid out enr |
| dco_bank | vdd vss mid f7 f6 f5 f4 f3 f2 f1 f0 kick |
| dco (parent) | vdd vss en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr |
| pfd | vdd vss en ref fb up dn |
| gfilt | vdd vss up uo |
| uo_latch | vdd vss uo ref kick_en dec kick |
| div_tspc, div_cnt | internal ports chosen by the divider (listed in cells/div.sp) |
| div (parent) | vdd vss clk en n4 n3 n2 n1 n0 fb |
| outbuf | vdd vss in out |
| beglo (top, analog) | vdd vss ref en c5..c0 f7..f0 kick_en n4..n0 dec clk_out |

`enr` is `en` retimed by the transistor flop inside dco_core on the rising edge of `ref` (D4): the
ring, the divider and the PFD all restart from it, so a restart begins at a reference edge and the
PFD never sees that edge (it compares the next one).

## Codes and timing
- Every code is frequency-monotonic: larger `c`, larger `f`, or `kick = 1` is a faster DCO.
- Phase error e = t(fb rise) - t(ref rise) at the PFD inputs, at vdd/2; positive = fb late = DCO slow.
- `up` is high while ref leads fb; `uo` is `up` with pulses shorter than the filter threshold m
  removed; the latch holds uo's set; the flop in uo_latch captures it on the falling edge of ref into
  `dec` (1 = DCO slow, step up), held a whole reference period; the latch clears only after that
  capture.
- `kick` = captured `dec` AND `kick_en`: two-sided, it follows the captured decision for the whole
  period after the capture (kick = 1, the faster DCO, after a slow decision); `kick_en` is high all
  through tracking. The kick capacitor is one small gated capacitor of the fine bank, about two thirds
  of an LSB toggled (+-0.27 ps of phase a reference period at N = 20, tt; cells/dco_bank.sp).
- The logic (`rtl/beglo_ctrl.sv`) reads `dec` on the rising edge of ref, half a period after the
  capture (no race with the capture edge), and sets `f` on that rising edge: the integral path has
  one reference period of latency from the sample. Tracking runs in two gears (the RTL's header):
  gear 1, f = SD(acc) + P d with P = 8, 4, 2, 1 halved at each reversal of the decision and an
  integral of P/8 a code; gear 2, the kick as the proportional path and an integral of 2^-4 falling
  to 2^-7 a code a cycle; acc has 7 bits below the LSB and reaches f through a first-order
  sigma-delta at the reference rate (model/budget.py has the discrete loop).
