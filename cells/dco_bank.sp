* dco_bank: BEGLO DCO fine bank, eight binary-weighted gated capacitors and the kick capacitor at `mid`.
*
* Unit cell (D6): a transmission gate from mid to a switch node x, and the capacitor Cu from x to vss.
* Gate ON (bit = 0): mid carries Cu + Cx (Cx = x's wire + the gate's x-side diffusion). Gate OFF (bit = 1):
* x floats inside the rails and mid sees only the gate's mid-side diffusion. Larger f, or kick = 1, is less
* capacitance and a faster DCO. Not a switch at the bottom of the capacitor: an off bottom switch lets x
* swing with mid by Cu/(Cu+Cx) x vdd, past a rail by more than |Vt|, so the off switch conducts on each
* swing and the period drifts for many cycles after a code change (the first round's fault). Here every
* node stays inside 0..vdd and an off gate stays off: no memory (the bench's drift_ps shows it).
* Switched per unit: Cu + Cx, about 0.59 fF; it grows with wlbank (about 0.74 fF at wlbank = 2).
* Bit k is 2^k identical unit cells, written as one cell whose capacitor, gate nfin and switch-node wire
* load are each 2^k times the unit's: electrically the same as 2^k units in parallel, with fewer devices.
* Every wire load in this block scales with wlbank (layout-margin runs use wlbank = 2).
*
* Unit: Cu = 0.40 fF >= 2 x its parasitics (0.15 fF wire on x + about 0.04 fF of gate diffusion).
* Gate: nfin=1 n and p, l=20n a unit: Ron x (Cu + Cx) of a few ps against mid's 100 ps half period;
*       l=20n because l=40n doubles Ron for no noise benefit (the gate is static while the ring runs).
* Gate drive: f -> a (2^k/8 fins) -> gb (= f, p gates) -> g (= !f, n gates); gb and g drivers 2^k/2 fins.
*       The gates' channel capacitance couples mid's swing into g and gb; a weak driver lets them bounce
*       and the bit loses weight (1-fin drivers on every bit gave a 127 -> 128 step of -2.7 LSB: notes).
*       A constant driver/gate ratio keeps the bounce, and so the weights, the same for every bit.
*       f7 presents a 16-fin inverter (about 1.3 fF) to the logic.
* Kick: one small gated capacitor (below), ON when kick = 0.
.subckt dco_bank vdd vss mid f7 f6 f5 f4 f3 f2 f1 f0 kick
* ---- bit 0: 1 unit
Nna0 fa0 f0 vss vss nmos_lvt nfin=1 l=20n
Npa0 fa0 f0 vdd vdd pmos_lvt nfin=1 l=20n
Cwfa0 fa0 vss {0.15f*cspread*wlbank}
Nnb0 gb0 fa0 vss vss nmos_lvt nfin=1 l=20n
Npb0 gb0 fa0 vdd vdd pmos_lvt nfin=1 l=20n
Cwgb0 gb0 vss {0.15f*cspread*wlbank}
Nnc0 g0 gb0 vss vss nmos_lvt nfin=1 l=20n
Npc0 g0 gb0 vdd vdd pmos_lvt nfin=1 l=20n
Cwg0 g0 vss {0.15f*cspread*wlbank}
Nns0 mid g0 x0 vss nmos_lvt nfin=1 l=20n
Nps0 mid gb0 x0 vdd pmos_lvt nfin=1 l=20n
C0 x0 vss {0.40f*cspread}
Cw0 x0 vss {0.15f*cspread*wlbank}
* ---- bit 1: 2 units
Nna1 fa1 f1 vss vss nmos_lvt nfin=1 l=20n
Npa1 fa1 f1 vdd vdd pmos_lvt nfin=1 l=20n
Cwfa1 fa1 vss {0.15f*cspread*wlbank}
Nnb1 gb1 fa1 vss vss nmos_lvt nfin=1 l=20n
Npb1 gb1 fa1 vdd vdd pmos_lvt nfin=1 l=20n
Cwgb1 gb1 vss {0.15f*cspread*wlbank}
Nnc1 g1 gb1 vss vss nmos_lvt nfin=1 l=20n
Npc1 g1 gb1 vdd vdd pmos_lvt nfin=1 l=20n
Cwg1 g1 vss {0.15f*cspread*wlbank}
Nns1 mid g1 x1 vss nmos_lvt nfin=2 l=20n
Nps1 mid gb1 x1 vdd pmos_lvt nfin=2 l=20n
C1 x1 vss {2*0.40f*cspread}
Cw1 x1 vss {2*0.15f*cspread*wlbank}
* ---- bit 2: 4 units
Nna2 fa2 f2 vss vss nmos_lvt nfin=1 l=20n
Npa2 fa2 f2 vdd vdd pmos_lvt nfin=1 l=20n
Cwfa2 fa2 vss {0.15f*cspread*wlbank}
Nnb2 gb2 fa2 vss vss nmos_lvt nfin=2 l=20n
Npb2 gb2 fa2 vdd vdd pmos_lvt nfin=2 l=20n
Cwgb2 gb2 vss {0.15f*cspread*wlbank}
Nnc2 g2 gb2 vss vss nmos_lvt nfin=2 l=20n
Npc2 g2 gb2 vdd vdd pmos_lvt nfin=2 l=20n
Cwg2 g2 vss {0.15f*cspread*wlbank}
Nns2 mid g2 x2 vss nmos_lvt nfin=4 l=20n
Nps2 mid gb2 x2 vdd pmos_lvt nfin=4 l=20n
C2 x2 vss {4*0.40f*cspread}
Cw2 x2 vss {4*0.15f*cspread*wlbank}
* ---- bit 3: 8 units
Nna3 fa3 f3 vss vss nmos_lvt nfin=1 l=20n
Npa3 fa3 f3 vdd vdd pmos_lvt nfin=1 l=20n
Cwfa3 fa3 vss {0.15f*cspread*wlbank}
Nnb3 gb3 fa3 vss vss nmos_lvt nfin=4 l=20n
Npb3 gb3 fa3 vdd vdd pmos_lvt nfin=4 l=20n
Cwgb3 gb3 vss {0.15f*cspread*wlbank}
Nnc3 g3 gb3 vss vss nmos_lvt nfin=4 l=20n
Npc3 g3 gb3 vdd vdd pmos_lvt nfin=4 l=20n
Cwg3 g3 vss {0.15f*cspread*wlbank}
Nns3 mid g3 x3 vss nmos_lvt nfin=8 l=20n
Nps3 mid gb3 x3 vdd pmos_lvt nfin=8 l=20n
C3 x3 vss {8*0.40f*cspread}
Cw3 x3 vss {8*0.15f*cspread*wlbank}
* ---- bit 4: 16 units
Nna4 fa4 f4 vss vss nmos_lvt nfin=2 l=20n
Npa4 fa4 f4 vdd vdd pmos_lvt nfin=2 l=20n
Cwfa4 fa4 vss {0.15f*cspread*wlbank}
Nnb4 gb4 fa4 vss vss nmos_lvt nfin=8 l=20n
Npb4 gb4 fa4 vdd vdd pmos_lvt nfin=8 l=20n
Cwgb4 gb4 vss {0.15f*cspread*wlbank}
Nnc4 g4 gb4 vss vss nmos_lvt nfin=8 l=20n
Npc4 g4 gb4 vdd vdd pmos_lvt nfin=8 l=20n
Cwg4 g4 vss {0.15f*cspread*wlbank}
Nns4 mid g4 x4 vss nmos_lvt nfin=16 l=20n
Nps4 mid gb4 x4 vdd pmos_lvt nfin=16 l=20n
C4 x4 vss {16*0.40f*cspread}
Cw4 x4 vss {16*0.15f*cspread*wlbank}
* ---- bit 5: 32 units
Nna5 fa5 f5 vss vss nmos_lvt nfin=4 l=20n
Npa5 fa5 f5 vdd vdd pmos_lvt nfin=4 l=20n
Cwfa5 fa5 vss {0.15f*cspread*wlbank}
Nnb5 gb5 fa5 vss vss nmos_lvt nfin=16 l=20n
Npb5 gb5 fa5 vdd vdd pmos_lvt nfin=16 l=20n
Cwgb5 gb5 vss {0.15f*cspread*wlbank}
Nnc5 g5 gb5 vss vss nmos_lvt nfin=16 l=20n
Npc5 g5 gb5 vdd vdd pmos_lvt nfin=16 l=20n
Cwg5 g5 vss {0.15f*cspread*wlbank}
Nns5 mid g5 x5 vss nmos_lvt nfin=32 l=20n
Nps5 mid gb5 x5 vdd pmos_lvt nfin=32 l=20n
C5 x5 vss {32*0.40f*cspread}
Cw5 x5 vss {32*0.15f*cspread*wlbank}
* ---- bit 6: 64 units
Nna6 fa6 f6 vss vss nmos_lvt nfin=8 l=20n
Npa6 fa6 f6 vdd vdd pmos_lvt nfin=8 l=20n
Cwfa6 fa6 vss {0.15f*cspread*wlbank}
Nnb6 gb6 fa6 vss vss nmos_lvt nfin=32 l=20n
Npb6 gb6 fa6 vdd vdd pmos_lvt nfin=32 l=20n
Cwgb6 gb6 vss {0.15f*cspread*wlbank}
Nnc6 g6 gb6 vss vss nmos_lvt nfin=32 l=20n
Npc6 g6 gb6 vdd vdd pmos_lvt nfin=32 l=20n
Cwg6 g6 vss {0.15f*cspread*wlbank}
Nns6 mid g6 x6 vss nmos_lvt nfin=64 l=20n
Nps6 mid gb6 x6 vdd pmos_lvt nfin=64 l=20n
C6 x6 vss {64*0.40f*cspread}
Cw6 x6 vss {64*0.15f*cspread*wlbank}
* ---- bit 7: 128 units
Nna7 fa7 f7 vss vss nmos_lvt nfin=16 l=20n
Npa7 fa7 f7 vdd vdd pmos_lvt nfin=16 l=20n
Cwfa7 fa7 vss {0.15f*cspread*wlbank}
Nnb7 gb7 fa7 vss vss nmos_lvt nfin=64 l=20n
Npb7 gb7 fa7 vdd vdd pmos_lvt nfin=64 l=20n
Cwgb7 gb7 vss {0.15f*cspread*wlbank}
Nnc7 g7 gb7 vss vss nmos_lvt nfin=64 l=20n
Npc7 g7 gb7 vdd vdd pmos_lvt nfin=64 l=20n
Cwg7 g7 vss {0.15f*cspread*wlbank}
Nns7 mid g7 x7 vss nmos_lvt nfin=128 l=20n
Nps7 mid gb7 x7 vdd pmos_lvt nfin=128 l=20n
C7 x7 vss {128*0.40f*cspread}
Cw7 x7 vss {128*0.15f*cspread*wlbank}
* ---- kick: one small gated capacitor, a fraction of a unit's switched charge (tracking gear 2's
* proportional path, review R1). Ck = 0.08 fF with its 0.15 fF local wire and the 1-fin gate's
* diffusion. Sized from runs of this ring at tt and the loop deck's numerics (c = 54, f = 145) with the
* kick toggling every reference period, as the loop drives it: the mean period moved by 0.013 ps
* against kick = 0 (0.028 ps at Ck = 0.20 fF), so the kick is about 0.027 ps of period, two thirds of
* an LSB, and moves the phase by +-0.27 ps a reference period at N = 20 (+-10 x 0.027 ps): the plan's
* +-0.1..0.3 ps. A kick held on reads larger (0.035..0.04 ps): the off cell's switch node settles
* slowly. The model takes this kick in LSBs at every corner (model/loop.py, KICK_LSB). A first
* size: the final one comes from the ring's noise (the pn bench), at the quietest
* corner, where the bandwidth row wants a smaller kick. Gate and drivers as bit 0's (1 fin, l=20n).
Nnak fak kick vss vss nmos_lvt nfin=1 l=20n
Npak fak kick vdd vdd pmos_lvt nfin=1 l=20n
Cwfak fak vss {0.15f*cspread*wlbank}
Nnbk gbk fak vss vss nmos_lvt nfin=1 l=20n
Npbk gbk fak vdd vdd pmos_lvt nfin=1 l=20n
Cwgbk gbk vss {0.15f*cspread*wlbank}
Nnck gk gbk vss vss nmos_lvt nfin=1 l=20n
Npck gk gbk vdd vdd pmos_lvt nfin=1 l=20n
Cwgk gk vss {0.15f*cspread*wlbank}
Nnsk mid gk xk vss nmos_lvt nfin=1 l=20n
Npsk mid gbk xk vdd pmos_lvt nfin=1 l=20n
Ck xk vss {0.08f*cspread}
Cwk xk vss {0.15f*cspread*wlbank}
Cwm mid vss {1f*cspread*wlbank}
.ends dco_bank
