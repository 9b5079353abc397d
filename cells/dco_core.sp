* dco_core: BEGLO DCO ring, coarse path selection, mid driver and the enable flop.
*
* Ring (single-ended, 7 inversions at the shortest path): mid -> seg1 -> seg2 .. seg5 -> NAND(enr) -> t1
* -> taper -> driver -> mid. Coarse code c = 6 binary-weighted delay segments, larger c = shorter path =
* faster. Segment k (k = 1..5) is a 2:1 transmission-gate multiplexer (m_k) choosing between a bypass
* and a chain adding 2^k unit delays u, followed by an inverter (NAND for seg5): bit c_k = 1 takes the
* bypass. seg0 is a half step: a transmission gate that hangs the gate load of a dummy inverter on s2
* when c0 = 0 (a MOS load, so it tracks the gate delays at every corner; an ideal capacitor there did
* not: notes). u = 3.7 ps one way (7.4 ps of period) at tt.
* Chains: pairs of l=40n inverters, nfin 1 then 2 (about 14.8 ps a pair one way = 4u); the first stage
* of each chain is l=20n, which removes the multiplexer's own through-minus-bypass offset (2.3 ps, which
* broke the binary weights); seg4 and seg5 first stages sized to trim their carries. seg1 is two l=20n
* inverters (4, 3 fins) driven by mid. l=20n in the fixed path (multiplexer gates and inverters, NAND,
* taper, driver) where the 5 GHz at ss_hot headroom needs the speed; l=40n in the chains (flicker).
* mid: driven by an 84-fin inverter (about 0.13 ps/fF one way) so the bank's unit (0.23 fF switched)
* moves the period by about 0.064 ps. Taper NAND (6/8 fins) -> 18 -> 84, fan-out about 5.
* out: an inverter (4 fins) on t1, so the first out edge after a restart is a rising one.
* en is retimed on the rising edge of ref by a static master-slave flop (transmission gates, l=20n
* forward, l=40n keepers; static because a dynamic node leaks away in a 4 ns period at 125 C): enr = 0
* parks the ring (t1 = 1), enr = 1 starts it with a fixed delay (d0) from the ref edge.
* Every internal net and output carries 0.15 fF of wire (local nets). Devices: 140.
* Not addressed here: D7 (a coarse change while running can glitch: binary segments are not hazard-free).
.subckt dco_core vdd vss en ref c5 c4 c3 c2 c1 c0 mid out enr
* select complements for the transmission gates (static: l=40n, 1 fin)
Nncb0 cb0 c0 vss vss nmos_lvt nfin=1 l=40n
Npcb0 cb0 c0 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb0 cb0 vss {0.15f*cspread}
Nncb1 cb1 c1 vss vss nmos_lvt nfin=1 l=40n
Npcb1 cb1 c1 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb1 cb1 vss {0.15f*cspread}
Nncb2 cb2 c2 vss vss nmos_lvt nfin=1 l=40n
Npcb2 cb2 c2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb2 cb2 vss {0.15f*cspread}
Nncb3 cb3 c3 vss vss nmos_lvt nfin=1 l=40n
Npcb3 cb3 c3 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb3 cb3 vss {0.15f*cspread}
Nncb4 cb4 c4 vss vss nmos_lvt nfin=1 l=40n
Npcb4 cb4 c4 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb4 cb4 vss {0.15f*cspread}
Nncb5 cb5 c5 vss vss nmos_lvt nfin=1 l=40n
Npcb5 cb5 c5 vdd vdd pmos_lvt nfin=1 l=40n
Cw_cb5 cb5 vss {0.15f*cspread}
* seg1 chain (2u): two l=20n inverters, 4 and 3 fins, driven by mid
Nna1_1 a1_1 mid vss vss nmos_lvt nfin=4 l=20n
Npa1_1 a1_1 mid vdd vdd pmos_lvt nfin=4 l=20n
Cw_a1_1 a1_1 vss {0.15f*cspread}
Nna1_2 a1_2 a1_1 vss vss nmos_lvt nfin=3 l=20n
Npa1_2 a1_2 a1_1 vdd vdd pmos_lvt nfin=3 l=20n
Cw_a1_2 a1_2 vss {0.15f*cspread}
* seg1 multiplexer: through (c1 = 0) and bypass (c1 = 1) gates, 3 fins
Nnt1 a1_2 cb1 m1 vss nmos_lvt nfin=3 l=20n
Npt1 a1_2 c1 m1 vdd pmos_lvt nfin=3 l=20n
Nnb1 mid c1 m1 vss nmos_lvt nfin=3 l=20n
Npb1 mid cb1 m1 vdd pmos_lvt nfin=3 l=20n
Cw_m1 m1 vss {0.15f*cspread}
* multiplexer output inverter, 3 fins, l=20n: the fixed path's speed
Nno1 s2 m1 vss vss nmos_lvt nfin=3 l=20n
Npo1 s2 m1 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s2 s2 vss {0.15f*cspread}
* seg0 (u): gate on when c0 = 0, loads s2 with the dummy inverter's gates (4 fins)
Nns0 s2 cb0 x0 vss nmos_lvt nfin=3 l=20n
Nps0 s2 c0 x0 vdd pmos_lvt nfin=3 l=20n
Cw_x0 x0 vss {0.15f*cspread}
Nnd0 y0 x0 vss vss nmos_lvt nfin=4 l=20n
Npd0 y0 x0 vdd vdd pmos_lvt nfin=4 l=20n
Cw_y0 y0 vss {0.15f*cspread}
* seg2 chain (4u): l=20n first stage, then l=40n
Nna2_1 a2_1 s2 vss vss nmos_lvt nfin=1 l=20n
Npa2_1 a2_1 s2 vdd vdd pmos_lvt nfin=1 l=20n
Cw_a2_1 a2_1 vss {0.15f*cspread}
Nna2_2 a2_2 a2_1 vss vss nmos_lvt nfin=2 l=40n
Npa2_2 a2_2 a2_1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a2_2 a2_2 vss {0.15f*cspread}
Nnt2 a2_2 cb2 m2 vss nmos_lvt nfin=3 l=20n
Npt2 a2_2 c2 m2 vdd pmos_lvt nfin=3 l=20n
Nnb2 s2 c2 m2 vss nmos_lvt nfin=3 l=20n
Npb2 s2 cb2 m2 vdd pmos_lvt nfin=3 l=20n
Cw_m2 m2 vss {0.15f*cspread}
Nno2 s3 m2 vss vss nmos_lvt nfin=3 l=20n
Npo2 s3 m2 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s3 s3 vss {0.15f*cspread}
* seg3 chain (8u)
Nna3_1 a3_1 s3 vss vss nmos_lvt nfin=1 l=20n
Npa3_1 a3_1 s3 vdd vdd pmos_lvt nfin=1 l=20n
Cw_a3_1 a3_1 vss {0.15f*cspread}
Nna3_2 a3_2 a3_1 vss vss nmos_lvt nfin=2 l=40n
Npa3_2 a3_2 a3_1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a3_2 a3_2 vss {0.15f*cspread}
Nna3_3 a3_3 a3_2 vss vss nmos_lvt nfin=1 l=40n
Npa3_3 a3_3 a3_2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a3_3 a3_3 vss {0.15f*cspread}
Nna3_4 a3_4 a3_3 vss vss nmos_lvt nfin=2 l=40n
Npa3_4 a3_4 a3_3 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a3_4 a3_4 vss {0.15f*cspread}
Nnt3 a3_4 cb3 m3 vss nmos_lvt nfin=3 l=20n
Npt3 a3_4 c3 m3 vdd pmos_lvt nfin=3 l=20n
Nnb3 s3 c3 m3 vss nmos_lvt nfin=3 l=20n
Npb3 s3 cb3 m3 vdd pmos_lvt nfin=3 l=20n
Cw_m3 m3 vss {0.15f*cspread}
Nno3 s4 m3 vss vss nmos_lvt nfin=3 l=20n
Npo3 s4 m3 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s4 s4 vss {0.15f*cspread}
* seg4 chain (16u): first stage l=40n 2 fins trims the 15/16 carry
Nna4_1 a4_1 s4 vss vss nmos_lvt nfin=2 l=40n
Npa4_1 a4_1 s4 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a4_1 a4_1 vss {0.15f*cspread}
Nna4_2 a4_2 a4_1 vss vss nmos_lvt nfin=2 l=40n
Npa4_2 a4_2 a4_1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a4_2 a4_2 vss {0.15f*cspread}
Nna4_3 a4_3 a4_2 vss vss nmos_lvt nfin=1 l=40n
Npa4_3 a4_3 a4_2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a4_3 a4_3 vss {0.15f*cspread}
Nna4_4 a4_4 a4_3 vss vss nmos_lvt nfin=2 l=40n
Npa4_4 a4_4 a4_3 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a4_4 a4_4 vss {0.15f*cspread}
Nna4_5 a4_5 a4_4 vss vss nmos_lvt nfin=1 l=40n
Npa4_5 a4_5 a4_4 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a4_5 a4_5 vss {0.15f*cspread}
Nna4_6 a4_6 a4_5 vss vss nmos_lvt nfin=2 l=40n
Npa4_6 a4_6 a4_5 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a4_6 a4_6 vss {0.15f*cspread}
Nna4_7 a4_7 a4_6 vss vss nmos_lvt nfin=1 l=40n
Npa4_7 a4_7 a4_6 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a4_7 a4_7 vss {0.15f*cspread}
Nna4_8 a4_8 a4_7 vss vss nmos_lvt nfin=2 l=40n
Npa4_8 a4_8 a4_7 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a4_8 a4_8 vss {0.15f*cspread}
Nnt4 a4_8 cb4 m4 vss nmos_lvt nfin=3 l=20n
Npt4 a4_8 c4 m4 vdd pmos_lvt nfin=3 l=20n
Nnb4 s4 c4 m4 vss nmos_lvt nfin=3 l=20n
Npb4 s4 cb4 m4 vdd pmos_lvt nfin=3 l=20n
Cw_m4 m4 vss {0.15f*cspread}
Nno4 s5 m4 vss vss nmos_lvt nfin=3 l=20n
Npo4 s5 m4 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s5 s5 vss {0.15f*cspread}
* seg5 chain (32u): first stage l=20n 2 fins trims the 31/32 carry
Nna5_1 a5_1 s5 vss vss nmos_lvt nfin=2 l=20n
Npa5_1 a5_1 s5 vdd vdd pmos_lvt nfin=2 l=20n
Cw_a5_1 a5_1 vss {0.15f*cspread}
Nna5_2 a5_2 a5_1 vss vss nmos_lvt nfin=2 l=40n
Npa5_2 a5_2 a5_1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_2 a5_2 vss {0.15f*cspread}
Nna5_3 a5_3 a5_2 vss vss nmos_lvt nfin=1 l=40n
Npa5_3 a5_3 a5_2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_3 a5_3 vss {0.15f*cspread}
Nna5_4 a5_4 a5_3 vss vss nmos_lvt nfin=2 l=40n
Npa5_4 a5_4 a5_3 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_4 a5_4 vss {0.15f*cspread}
Nna5_5 a5_5 a5_4 vss vss nmos_lvt nfin=1 l=40n
Npa5_5 a5_5 a5_4 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_5 a5_5 vss {0.15f*cspread}
Nna5_6 a5_6 a5_5 vss vss nmos_lvt nfin=2 l=40n
Npa5_6 a5_6 a5_5 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_6 a5_6 vss {0.15f*cspread}
Nna5_7 a5_7 a5_6 vss vss nmos_lvt nfin=1 l=40n
Npa5_7 a5_7 a5_6 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_7 a5_7 vss {0.15f*cspread}
Nna5_8 a5_8 a5_7 vss vss nmos_lvt nfin=2 l=40n
Npa5_8 a5_8 a5_7 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_8 a5_8 vss {0.15f*cspread}
Nna5_9 a5_9 a5_8 vss vss nmos_lvt nfin=1 l=40n
Npa5_9 a5_9 a5_8 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_9 a5_9 vss {0.15f*cspread}
Nna5_10 a5_10 a5_9 vss vss nmos_lvt nfin=2 l=40n
Npa5_10 a5_10 a5_9 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_10 a5_10 vss {0.15f*cspread}
Nna5_11 a5_11 a5_10 vss vss nmos_lvt nfin=1 l=40n
Npa5_11 a5_11 a5_10 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_11 a5_11 vss {0.15f*cspread}
Nna5_12 a5_12 a5_11 vss vss nmos_lvt nfin=2 l=40n
Npa5_12 a5_12 a5_11 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_12 a5_12 vss {0.15f*cspread}
Nna5_13 a5_13 a5_12 vss vss nmos_lvt nfin=1 l=40n
Npa5_13 a5_13 a5_12 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_13 a5_13 vss {0.15f*cspread}
Nna5_14 a5_14 a5_13 vss vss nmos_lvt nfin=2 l=40n
Npa5_14 a5_14 a5_13 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_14 a5_14 vss {0.15f*cspread}
Nna5_15 a5_15 a5_14 vss vss nmos_lvt nfin=1 l=40n
Npa5_15 a5_15 a5_14 vdd vdd pmos_lvt nfin=1 l=40n
Cw_a5_15 a5_15 vss {0.15f*cspread}
Nna5_16 a5_16 a5_15 vss vss nmos_lvt nfin=2 l=40n
Npa5_16 a5_16 a5_15 vdd vdd pmos_lvt nfin=2 l=40n
Cw_a5_16 a5_16 vss {0.15f*cspread}
Nnt5 a5_16 cb5 m5 vss nmos_lvt nfin=3 l=20n
Npt5 a5_16 c5 m5 vdd pmos_lvt nfin=3 l=20n
Nnb5 s5 c5 m5 vss nmos_lvt nfin=3 l=20n
Npb5 s5 cb5 m5 vdd pmos_lvt nfin=3 l=20n
Cw_m5 m5 vss {0.15f*cspread}
* enable NAND: parks the ring when enr = 0; 6/8 fins (stacked n) into the 18-fin taper
Npg1 t1 m5 vdd vdd pmos_lvt nfin=6 l=20n
Npg2 t1 enr vdd vdd pmos_lvt nfin=6 l=20n
Nng1 t1 m5 ng vss nmos_lvt nfin=8 l=20n
Nng2 ng enr vss vss nmos_lvt nfin=8 l=20n
Cw_t1 t1 vss {0.15f*cspread}
Cw_ng ng vss {0.15f*cspread}
* taper, 18 fins
Nntap t2 t1 vss vss nmos_lvt nfin=18 l=20n
Nptap t2 t1 vdd vdd pmos_lvt nfin=18 l=20n
Cw_t2 t2 vss {0.15f*cspread}
* mid driver, 84 fins: sets the bank's sensitivity and so the fine step
Nndrv mid t2 vss vss nmos_lvt nfin=84 l=20n
Npdrv mid t2 vdd vdd pmos_lvt nfin=84 l=20n
Cw_mid mid vss {0.15f*cspread}
* output inverter, 4 fins, from t1 (1 fF of load: divider and output buffer)
Nnout out t1 vss vss nmos_lvt nfin=4 l=20n
Npout out t1 vdd vdd pmos_lvt nfin=4 l=20n
Cw_out out vss {0.15f*cspread}
* enable flop: ref buffered into ckb, ckd
Nnck1 ckb ref vss vss nmos_lvt nfin=2 l=20n
Npck1 ckb ref vdd vdd pmos_lvt nfin=2 l=20n
Cw_ckb ckb vss {0.15f*cspread}
Nnck2 ckd ckb vss vss nmos_lvt nfin=2 l=20n
Npck2 ckd ckb vdd vdd pmos_lvt nfin=2 l=20n
Cw_ckd ckd vss {0.15f*cspread}
* master, transparent while ref = 0
Nnfm en ckb fm1 vss nmos_lvt nfin=3 l=20n
Npfm en ckd fm1 vdd pmos_lvt nfin=3 l=20n
Cw_fm1 fm1 vss {0.15f*cspread}
Nnfm2 fm2 fm1 vss vss nmos_lvt nfin=1 l=20n
Npfm2 fm2 fm1 vdd vdd pmos_lvt nfin=1 l=20n
Cw_fm2 fm2 vss {0.15f*cspread}
Nnfm3 fm3 fm2 vss vss nmos_lvt nfin=1 l=40n
Npfm3 fm3 fm2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_fm3 fm3 vss {0.15f*cspread}
Nnfmf fm3 ckd fm1 vss nmos_lvt nfin=3 l=20n
Npfmf fm3 ckb fm1 vdd pmos_lvt nfin=3 l=20n
* slave, transparent while ref = 1
Nnfs fm2 ckd fs1 vss nmos_lvt nfin=3 l=20n
Npfs fm2 ckb fs1 vdd pmos_lvt nfin=3 l=20n
Cw_fs1 fs1 vss {0.15f*cspread}
Nnfs2 fs2 fs1 vss vss nmos_lvt nfin=1 l=20n
Npfs2 fs2 fs1 vdd vdd pmos_lvt nfin=1 l=20n
Cw_fs2 fs2 vss {0.15f*cspread}
Nnfs3 fs3 fs2 vss vss nmos_lvt nfin=1 l=40n
Npfs3 fs3 fs2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_fs3 fs3 vss {0.15f*cspread}
Nnfsf fs3 ckb fs1 vss nmos_lvt nfin=3 l=20n
Npfsf fs3 ckd fs1 vdd pmos_lvt nfin=3 l=20n
* enr output inverter, 2 fins
Nnenr enr fs1 vss vss nmos_lvt nfin=2 l=20n
Npenr enr fs1 vdd vdd pmos_lvt nfin=2 l=20n
Cw_enr enr vss {0.15f*cspread}
.ends dco_core
