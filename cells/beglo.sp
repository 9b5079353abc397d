* beglo: the analog top of BEGLO (every transistor block; the logic beglo_ctrl is outside, in RTL).
* Included by the decks after the leaf cells and the parents cells/dco.sp and cells/div.sp.
* ref is the reference input as the chip's clock tree drives it; the reference buffer (refbuf) drives
* every ref load inside (the DCO's enable flop, the PFD, the latch) and ref_buffered, the clock of the
* logic outside, so the logic's en and codes keep their hold time at the DCO's flop.
* Each block has its own supply branch through a 0 V ammeter source (Vm*), so a deck can read the
* power of each block; clk_out's 100 fF clock-spine load is the deck's, not the IP's.
.subckt beglo vdd vss ref en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0
+ dec clk_out ref_buffered
Vmdco vdd vdd_dco 0
Vmdiv vdd vdd_div 0
Vmpd  vdd vdd_pd 0
Vmbuf vdd vdd_buf 0
Vmref vdd vdd_ref 0
* reference buffer: ref's only load; the buffered net feeds the DCO, the detector and the logic
Xref vdd_ref vss ref ref_buffered refbuf
* DCO: ring, coarse multiplexer, fine bank and kick; out feeds the divider and the output buffer
Xdco vdd_dco vss en ref_buffered c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr dco
* divider: restarts from enr, divides by n
Xdiv vdd_div vss out enr n4 n3 n2 n1 n0 fb div
* detector: PFD, glitch filter on up, decision latch and kick pulse
Xpfd vdd_pd vss enr ref_buffered fb up dn pfd
Xgf  vdd_pd vss up uo gfilt
Xul  vdd_pd vss uo ref_buffered kick_en dec kick uo_latch
* output buffer into the clock spine
Xbuf vdd_buf vss out clk_out outbuf
* wires between blocks, longer than local (about 20 um of route each: 1 fF)
Cwout out vss {1f*cspread}
Cwref ref_buffered vss {1f*cspread}
Cwfb fb vss {1f*cspread}
Cwkick kick vss {1f*cspread}
Cwenr enr vss {1f*cspread}
Cwdec dec vss {1f*cspread}
.ends beglo
