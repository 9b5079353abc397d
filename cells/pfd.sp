* pfd: tristate NAND phase-frequency detector (the nine-NAND PFD, rising-edge inputs).
*   up = 1 while ref leads fb, dn = 1 while fb leads ref; the second edge clears both through the
*   reset path: the gate rst (active low) and two inverters (rd1, rstd) into the output gates.
*   That path's delay t_rst is matched gate for gate in gfilt (D3): a replica of rst, then an
*   inverter and the filter's nand-inverter AND, so m = dt_f - t_rst is a difference of like
*   gates and tracks the corners. The arming latches take rst itself, so the PFD's own reset
*   loop stays short.
*   en = 0 holds rst low (both latches cleared, up = dn = 0). en is the retimed enable from
*   dco_core, rising a few ps after a ref rise: it reaches rst through three inverters, so that the
*   ref input latch has already taken that edge as "passed" (g3 low) when rst releases; the PFD
*   ignores the restart edge and compares the next ref edge with the first fb edge.
* Ports: vdd vss en ref fb up dn
* Sizes: the decision path (input inverters, g1/g2, rst, rd1/rstd, ub/db, output inverters) at
*   l=20n: the delay budget needs it, since up pulses near the threshold are only t_rst + m wide
*   and must be full swing. Its threshold mismatch sets the spread of m (review case 2): with 2..3
*   fins the bench's seed loop gave sigma(m) = 1.3 ps at tt (6 seeds), with m = 4.8 ps, so
*   m - 4 sigma < 0. The path is now 8 fins (PMOS) and 12 fins (NMOS of stacks and the output
*   inverters), four times the first cut: sigma(vt) halves, and the fixed wire loads weigh less,
*   so the delays shrink too (bench, 20 seeds: sigma(m) 0.66 ps at tt, 0.53 at ff_cold, 0.86 at
*   ss_hot). The input inverters stay at 4 fins: they load the divider's fb driver and the
*   reference buffer. The arming latches (g3..g6) and the enable delay are off that path: g5, g6
*   and the enable delay 1..2 fins at l=40n; g3, g4 4 fins at l=20n, since they drive the large
*   reset and output gates and must fall before the reset releases (below).
.subckt pfd vdd vss en ref fb up dn

* input inverters: the 9-NAND core acts on falling edges, so ref and fb are inverted (ri, vi);
* they also give both inputs the same single-inverter load (4 fins: about 0.3 fF on fb, which the
* divider's 6/3-fin driver takes; each drives g1 or g2, 8 + 8 fins of gate)
Nri_p ri ref vdd vdd pmos_lvt nfin=4 l=20n
Nri_n ri ref vss vss nmos_lvt nfin=4 l=20n
Nvi_p vi fb vdd vdd pmos_lvt nfin=4 l=20n
Nvi_n vi fb vss vss nmos_lvt nfin=4 l=20n

* g1 = nand(ri, ub): the ref trigger gate (ri, the late input, next to the output); 8 fins, on
* the path of both up edges (mismatch, see Sizes)
Ng1_pa g1 ri vdd vdd pmos_lvt nfin=8 l=20n
Ng1_pb g1 ub vdd vdd pmos_lvt nfin=8 l=20n
Ng1_na g1 ri g1x vss nmos_lvt nfin=8 l=20n
Ng1_nb g1x ub vss vss nmos_lvt nfin=8 l=20n
* g2 = nand(vi, db): the fb trigger gate, as g1
Ng2_pa g2 vi vdd vdd pmos_lvt nfin=8 l=20n
Ng2_pb g2 db vdd vdd pmos_lvt nfin=8 l=20n
Ng2_na g2 vi g2x vss nmos_lvt nfin=8 l=20n
Ng2_nb g2x db vss vss nmos_lvt nfin=8 l=20n

* g3 = nand(g1, g5), g5 = nand(g3, rst): the ref-side arming latch (off the decision path).
* g3 = 0 marks "ref edge taken": at a restart it must fall from the ref edge that raised en before
* rstd releases the output gate, or that edge sets up. g3 drives rst and ub (20 fins of gate each):
* 4 fins at l=20n (at 1 fin, l=40n it lost that race and the restart edge set up). g5 drives only
* g3: 2 fins, l=40n (gfilt's replica carries its gate load on rr)
Ng3_pa g3 g1 vdd vdd pmos_lvt nfin=4 l=20n
Ng3_pb g3 g5 vdd vdd pmos_lvt nfin=4 l=20n
Ng3_na g3 g1 g3x vss nmos_lvt nfin=4 l=20n
Ng3_nb g3x g5 vss vss nmos_lvt nfin=4 l=20n
Ng5_pa g5 g3 vdd vdd pmos_lvt nfin=2 l=40n
Ng5_pb g5 rst vdd vdd pmos_lvt nfin=2 l=40n
Ng5_na g5 rst g5x vss nmos_lvt nfin=2 l=40n
Ng5_nb g5x g3 vss vss nmos_lvt nfin=2 l=40n
* g4 = nand(g2, g6), g6 = nand(g4, rst): the fb-side arming latch
Ng4_pa g4 g2 vdd vdd pmos_lvt nfin=4 l=20n
Ng4_pb g4 g6 vdd vdd pmos_lvt nfin=4 l=20n
Ng4_na g4 g2 g4x vss nmos_lvt nfin=4 l=20n
Ng4_nb g4x g6 vss vss nmos_lvt nfin=4 l=20n
Ng6_pa g6 g4 vdd vdd pmos_lvt nfin=2 l=40n
Ng6_pb g6 rst vdd vdd pmos_lvt nfin=2 l=40n
Ng6_na g6 rst g6x vss nmos_lvt nfin=2 l=40n
Ng6_nb g6x g4 vss vss nmos_lvt nfin=2 l=40n

* rst = not(g2.g1.g3.g4 + enb): the reset gate (nand4 with an enable hold). Stack order from the
* output: g2 (the late input when fb is late, the case that sets m), g1, g3, g4. NMOS 12 fins so
* the 4-high stack is about as fast as the output gates (its top device ranked high for mismatch
* in the first cut), PMOS 8 fins; gfilt holds an exact replica of this gate and of its load (g5,
* g6, rd1, wire). The enable NMOS is off the timing path (1 fin, l=40n); the enable PMOS in
* series is 12 fins so it barely slows the rise.
Nr_pe rpe enb vdd vdd pmos_lvt nfin=12 l=20n
Nr_p2 rst g2 rpe vdd pmos_lvt nfin=8 l=20n
Nr_p1 rst g1 rpe vdd pmos_lvt nfin=8 l=20n
Nr_p3 rst g3 rpe vdd pmos_lvt nfin=8 l=20n
Nr_p4 rst g4 rpe vdd pmos_lvt nfin=8 l=20n
Nr_n2 rst g2 rx1 vss nmos_lvt nfin=12 l=20n
Nr_n1 rx1 g1 rx2 vss nmos_lvt nfin=12 l=20n
Nr_n3 rx2 g3 rx3 vss nmos_lvt nfin=12 l=20n
Nr_n4 rx3 g4 vss vss nmos_lvt nfin=12 l=20n
Nr_ne rst enb vss vss nmos_lvt nfin=1 l=40n

* reset stretch: rd1 = not rst, rstd = not rd1 (the output gates' reset; matched in gfilt by its
* inverter rrb and its AND). 8 fins: rd1's PMOS led the first cut's mismatch ranking (it turns
* on from the slow fall of the 4-high stack)
Nd1_p rd1 rst vdd vdd pmos_lvt nfin=8 l=20n
Nd1_n rd1 rst vss vss nmos_lvt nfin=8 l=20n
Nd2_p rstd rd1 vdd vdd pmos_lvt nfin=8 l=20n
Nd2_n rstd rd1 vss vss nmos_lvt nfin=8 l=20n

* ub = nand(g1, rstd, g3), db = nand(g2, rstd, g4): the output gates. g1/g2 (the late input of
* the set) next to the output; NMOS 12 fins so the 3-high stack gives a sharp up edge, PMOS 8
* fins (the reset PMOS sets up's falling edge: mismatch, see Sizes)
Nu_p1 ub g1 vdd vdd pmos_lvt nfin=8 l=20n
Nu_p3 ub g3 vdd vdd pmos_lvt nfin=8 l=20n
Nu_pr ub rstd vdd vdd pmos_lvt nfin=8 l=20n
Nu_n1 ub g1 ux1 vss nmos_lvt nfin=12 l=20n
Nu_nr ux1 rstd ux2 vss nmos_lvt nfin=12 l=20n
Nu_n3 ux2 g3 vss vss nmos_lvt nfin=12 l=20n
Nd_p2 db g2 vdd vdd pmos_lvt nfin=8 l=20n
Nd_p4 db g4 vdd vdd pmos_lvt nfin=8 l=20n
Nd_pr db rstd vdd vdd pmos_lvt nfin=8 l=20n
Nd_n2 db g2 dx1 vss nmos_lvt nfin=12 l=20n
Nd_nr dx1 rstd dx2 vss nmos_lvt nfin=12 l=20n
Nd_n4 dx2 g4 vss vss nmos_lvt nfin=12 l=20n

* output inverters, 12 fins (up drives gfilt: its replica's top NMOS and PMOS and its AND, about
* 40 fins of gate; its rise/fall skew adds directly to the up width, so it is sized for mismatch
* as well; dn drives only its wire, sized as up so that ub and db see the same load)
Nup_p up ub vdd vdd pmos_lvt nfin=12 l=20n
Nup_n up ub vss vss nmos_lvt nfin=12 l=20n
Ndn_p dn db vdd vdd pmos_lvt nfin=12 l=20n
Ndn_n dn db vss vss nmos_lvt nfin=12 l=20n

* enable delay: three minimum inverters, en -> enb (inverted, about three gate delays late), so
* rst releases after ri -> g1 -> g3 has settled for the ref edge that raised en (and the output
* gates see the release two inverters later still)
Ne1_p e1 en vdd vdd pmos_lvt nfin=1 l=40n
Ne1_n e1 en vss vss nmos_lvt nfin=1 l=40n
Ne2_p e2 e1 vdd vdd pmos_lvt nfin=1 l=40n
Ne2_n e2 e1 vss vss nmos_lvt nfin=1 l=40n
Ne3_p enb e2 vdd vdd pmos_lvt nfin=1 l=40n
Ne3_n enb e2 vss vss nmos_lvt nfin=1 l=40n

* wire loads: 0.15 fF on every internal net and output (all local)
Cw_ri ri vss {0.15f*cspread}
Cw_vi vi vss {0.15f*cspread}
Cw_g1 g1 vss {0.15f*cspread}
Cw_g2 g2 vss {0.15f*cspread}
Cw_g3 g3 vss {0.15f*cspread}
Cw_g4 g4 vss {0.15f*cspread}
Cw_g5 g5 vss {0.15f*cspread}
Cw_g6 g6 vss {0.15f*cspread}
Cw_rst rst vss {0.15f*cspread}
Cw_rd1 rd1 vss {0.15f*cspread}
Cw_rstd rstd vss {0.15f*cspread}
Cw_ub ub vss {0.15f*cspread}
Cw_db db vss {0.15f*cspread}
Cw_up up vss {0.15f*cspread}
Cw_dn dn vss {0.15f*cspread}
Cw_e1 e1 vss {0.15f*cspread}
Cw_e2 e2 vss {0.15f*cspread}
Cw_enb enb vss {0.15f*cspread}
.ends pfd
