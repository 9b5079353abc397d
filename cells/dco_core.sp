* dco_core: BEGLO DCO ring, coarse path selection, mid driver and the enable flop.
*
* Ring (single-ended, 7 inversions): mid -> A -> na -> B -> tp0 -> tap chain -> tap buffer -> 8:1 tree -> m
* -> NAND(eni) -> t1 -> taper -> taper -> driver -> mid. Larger c = shorter path = faster.
* Coarse code c = 64 even steps of u (about 7.0 ps of period at tt):
*   c[5:3] pick one of 8 taps, four l=40n inverters (8u) apart, through a buffered 8:1 transmission-gate
*          tree (tap j = 7 - c[5:3]); each tap has its own buffer, so the tree's on-branches never load the
*          chain and the taps stay evenly spaced (unbuffered taps gave steps of 4..19 ps: notes).
*   c[2:0] hang binary-weighted gate loads on na (1, 2, 4 x one load), adding u, 2u, 4u; the same kind of
*          load (gate, wire, diffusion) as a chain node, driven by the same kind of inverter, so u tracks
*          the tap step over corners.
* mid: driven by a 430-fin inverter (taper NAND 6/8 -> 22 -> 96 -> 430, fan-out about 4.5) so a bank unit
*      moves the period by about 0.051 ps at tt (0.064 ps at wlbank = 2, 0.066 ps at ss_hot).
* l=40n in the chain, the loads and the head (flicker); l=20n in the fixed path (tap buffers, tree, NAND,
* taper, driver), which the 5.15 GHz at ss headroom needs.
* en is retimed on the rising edge of ref by a static master-slave flop (static: a dynamic node leaks away
* in a 4 ns period at 125 C): enr = 0 parks the ring (t1 = 1, m = 1), enr = 1 starts it, the first out
* edge rising, a fixed d0 after the ref edge. The slave's n gate and the master's p gate are ref itself
* (not a buffered clock), which takes two stages off d0; en must then be stable about 10 ps after the ref
* rise (hold), which a flop of the ref domain gives.
* Every internal net and output carries 0.15 fF of wire (local nets; the load nets y1, y2 and z1, z2
* 2x and 4x, with their loads). Devices: 164.
* Not addressed here: D7 (a coarse change while running can glitch: the tree switches taps at any phase).
.subckt dco_core vdd vss en ref c5 c4 c3 c2 c1 c0 mid out enr
* select complements for the transmission gates (static: 1 fin, l=40n)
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
* ring head: A (3 fins, l=40n: its drive sets u with the loads below) and B, which isolates na from the taps
NnA na mid vss vss nmos_lvt nfin=3 l=40n
NpA na mid vdd vdd pmos_lvt nfin=3 l=40n
Cw_na na vss {0.15f*cspread}
NnB tp0 na vss vss nmos_lvt nfin=2 l=40n
NpB tp0 na vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp0 tp0 vss {0.15f*cspread}
* c2..c0: binary switched gate loads on na (2^k x: a 2-fin gate, 0.15 fF of wire, a 2-fin l=40n dummy inverter);
* a load is on while its bit is 0; u = 7.0 ps of period at tt, 1/8 of a tap step
Nnl0 na cb0 y0 vss nmos_lvt nfin=2 l=20n
Npl0 na c0 y0 vdd pmos_lvt nfin=2 l=20n
Cw_y0 y0 vss {0.15f*cspread}
Nnd0 z0 y0 vss vss nmos_lvt nfin=2 l=40n
Npd0 z0 y0 vdd vdd pmos_lvt nfin=2 l=40n
Cw_z0 z0 vss {0.15f*cspread}
Nnl1 na cb1 y1 vss nmos_lvt nfin=4 l=20n
Npl1 na c1 y1 vdd pmos_lvt nfin=4 l=20n
Cw_y1 y1 vss {2*0.15f*cspread}
Nnd1 z1 y1 vss vss nmos_lvt nfin=4 l=40n
Npd1 z1 y1 vdd vdd pmos_lvt nfin=4 l=40n
Cw_z1 z1 vss {2*0.15f*cspread}
Nnl2 na cb2 y2 vss nmos_lvt nfin=8 l=20n
Npl2 na c2 y2 vdd pmos_lvt nfin=8 l=20n
Cw_y2 y2 vss {4*0.15f*cspread}
Nnd2 z2 y2 vss vss nmos_lvt nfin=8 l=40n
Npd2 z2 y2 vdd vdd pmos_lvt nfin=8 l=40n
Cw_z2 z2 vss {4*0.15f*cspread}
* tap chain: tp0 .. tp7, four l=40n 2-fin inverters (8u) apart
Nne1a h1a tp0 vss vss nmos_lvt nfin=2 l=40n
Npe1a h1a tp0 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h1a h1a vss {0.15f*cspread}
Nne1b h1b h1a vss vss nmos_lvt nfin=2 l=40n
Npe1b h1b h1a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h1b h1b vss {0.15f*cspread}
Nne1c h1c h1b vss vss nmos_lvt nfin=2 l=40n
Npe1c h1c h1b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h1c h1c vss {0.15f*cspread}
Nne1d tp1 h1c vss vss nmos_lvt nfin=2 l=40n
Npe1d tp1 h1c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp1 tp1 vss {0.15f*cspread}
Nne2a h2a tp1 vss vss nmos_lvt nfin=2 l=40n
Npe2a h2a tp1 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h2a h2a vss {0.15f*cspread}
Nne2b h2b h2a vss vss nmos_lvt nfin=2 l=40n
Npe2b h2b h2a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h2b h2b vss {0.15f*cspread}
Nne2c h2c h2b vss vss nmos_lvt nfin=2 l=40n
Npe2c h2c h2b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h2c h2c vss {0.15f*cspread}
Nne2d tp2 h2c vss vss nmos_lvt nfin=2 l=40n
Npe2d tp2 h2c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp2 tp2 vss {0.15f*cspread}
Nne3a h3a tp2 vss vss nmos_lvt nfin=2 l=40n
Npe3a h3a tp2 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h3a h3a vss {0.15f*cspread}
Nne3b h3b h3a vss vss nmos_lvt nfin=2 l=40n
Npe3b h3b h3a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h3b h3b vss {0.15f*cspread}
Nne3c h3c h3b vss vss nmos_lvt nfin=2 l=40n
Npe3c h3c h3b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h3c h3c vss {0.15f*cspread}
Nne3d tp3 h3c vss vss nmos_lvt nfin=2 l=40n
Npe3d tp3 h3c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp3 tp3 vss {0.15f*cspread}
Nne4a h4a tp3 vss vss nmos_lvt nfin=2 l=40n
Npe4a h4a tp3 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h4a h4a vss {0.15f*cspread}
Nne4b h4b h4a vss vss nmos_lvt nfin=2 l=40n
Npe4b h4b h4a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h4b h4b vss {0.15f*cspread}
Nne4c h4c h4b vss vss nmos_lvt nfin=2 l=40n
Npe4c h4c h4b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h4c h4c vss {0.15f*cspread}
Nne4d tp4 h4c vss vss nmos_lvt nfin=2 l=40n
Npe4d tp4 h4c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp4 tp4 vss {0.15f*cspread}
Nne5a h5a tp4 vss vss nmos_lvt nfin=2 l=40n
Npe5a h5a tp4 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h5a h5a vss {0.15f*cspread}
Nne5b h5b h5a vss vss nmos_lvt nfin=2 l=40n
Npe5b h5b h5a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h5b h5b vss {0.15f*cspread}
Nne5c h5c h5b vss vss nmos_lvt nfin=2 l=40n
Npe5c h5c h5b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h5c h5c vss {0.15f*cspread}
Nne5d tp5 h5c vss vss nmos_lvt nfin=2 l=40n
Npe5d tp5 h5c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp5 tp5 vss {0.15f*cspread}
Nne6a h6a tp5 vss vss nmos_lvt nfin=2 l=40n
Npe6a h6a tp5 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h6a h6a vss {0.15f*cspread}
Nne6b h6b h6a vss vss nmos_lvt nfin=2 l=40n
Npe6b h6b h6a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h6b h6b vss {0.15f*cspread}
Nne6c h6c h6b vss vss nmos_lvt nfin=2 l=40n
Npe6c h6c h6b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h6c h6c vss {0.15f*cspread}
Nne6d tp6 h6c vss vss nmos_lvt nfin=2 l=40n
Npe6d tp6 h6c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp6 tp6 vss {0.15f*cspread}
Nne7a h7a tp6 vss vss nmos_lvt nfin=2 l=40n
Npe7a h7a tp6 vdd vdd pmos_lvt nfin=2 l=40n
Cw_h7a h7a vss {0.15f*cspread}
Nne7b h7b h7a vss vss nmos_lvt nfin=2 l=40n
Npe7b h7b h7a vdd vdd pmos_lvt nfin=2 l=40n
Cw_h7b h7b vss {0.15f*cspread}
Nne7c h7c h7b vss vss nmos_lvt nfin=2 l=40n
Npe7c h7c h7b vdd vdd pmos_lvt nfin=2 l=40n
Cw_h7c h7c vss {0.15f*cspread}
Nne7d tp7 h7c vss vss nmos_lvt nfin=2 l=40n
Npe7d tp7 h7c vdd vdd pmos_lvt nfin=2 l=40n
Cw_tp7 tp7 vss {0.15f*cspread}
* dummy after tp7: every tap sees the same next-stage load
Nnedum hdum tp7 vss vss nmos_lvt nfin=2 l=40n
Npedum hdum tp7 vdd vdd pmos_lvt nfin=2 l=40n
Cw_hdum hdum vss {0.15f*cspread}
* tap buffers (3 fins, l=20n): the tree's on-branches never load the chain, so the taps stay evenly spaced
Nniso0 s0 tp0 vss vss nmos_lvt nfin=3 l=20n
Npiso0 s0 tp0 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s0 s0 vss {0.15f*cspread}
Nniso1 s1 tp1 vss vss nmos_lvt nfin=3 l=20n
Npiso1 s1 tp1 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s1 s1 vss {0.15f*cspread}
Nniso2 s2 tp2 vss vss nmos_lvt nfin=3 l=20n
Npiso2 s2 tp2 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s2 s2 vss {0.15f*cspread}
Nniso3 s3 tp3 vss vss nmos_lvt nfin=3 l=20n
Npiso3 s3 tp3 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s3 s3 vss {0.15f*cspread}
Nniso4 s4 tp4 vss vss nmos_lvt nfin=3 l=20n
Npiso4 s4 tp4 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s4 s4 vss {0.15f*cspread}
Nniso5 s5 tp5 vss vss nmos_lvt nfin=3 l=20n
Npiso5 s5 tp5 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s5 s5 vss {0.15f*cspread}
Nniso6 s6 tp6 vss vss nmos_lvt nfin=3 l=20n
Npiso6 s6 tp6 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s6 s6 vss {0.15f*cspread}
Nniso7 s7 tp7 vss vss nmos_lvt nfin=3 l=20n
Npiso7 s7 tp7 vdd vdd pmos_lvt nfin=3 l=20n
Cw_s7 s7 vss {0.15f*cspread}
* 8:1 transmission-gate tree (2 fins, l=20n), tap j = 7 - c[5:3]: level 1 c3, level 2 c4, level 3 c5
Nnt1_0e s0 c3 p1_0 vss nmos_lvt nfin=2 l=20n
Npt1_0e s0 cb3 p1_0 vdd pmos_lvt nfin=2 l=20n
Nnt1_0o s1 cb3 p1_0 vss nmos_lvt nfin=2 l=20n
Npt1_0o s1 c3 p1_0 vdd pmos_lvt nfin=2 l=20n
Cw_p1_0 p1_0 vss {0.15f*cspread}
Nnt1_1e s2 c3 p1_1 vss nmos_lvt nfin=2 l=20n
Npt1_1e s2 cb3 p1_1 vdd pmos_lvt nfin=2 l=20n
Nnt1_1o s3 cb3 p1_1 vss nmos_lvt nfin=2 l=20n
Npt1_1o s3 c3 p1_1 vdd pmos_lvt nfin=2 l=20n
Cw_p1_1 p1_1 vss {0.15f*cspread}
Nnt1_2e s4 c3 p1_2 vss nmos_lvt nfin=2 l=20n
Npt1_2e s4 cb3 p1_2 vdd pmos_lvt nfin=2 l=20n
Nnt1_2o s5 cb3 p1_2 vss nmos_lvt nfin=2 l=20n
Npt1_2o s5 c3 p1_2 vdd pmos_lvt nfin=2 l=20n
Cw_p1_2 p1_2 vss {0.15f*cspread}
Nnt1_3e s6 c3 p1_3 vss nmos_lvt nfin=2 l=20n
Npt1_3e s6 cb3 p1_3 vdd pmos_lvt nfin=2 l=20n
Nnt1_3o s7 cb3 p1_3 vss nmos_lvt nfin=2 l=20n
Npt1_3o s7 c3 p1_3 vdd pmos_lvt nfin=2 l=20n
Cw_p1_3 p1_3 vss {0.15f*cspread}
Nnt2_0e p1_0 c4 p2_0 vss nmos_lvt nfin=2 l=20n
Npt2_0e p1_0 cb4 p2_0 vdd pmos_lvt nfin=2 l=20n
Nnt2_0o p1_1 cb4 p2_0 vss nmos_lvt nfin=2 l=20n
Npt2_0o p1_1 c4 p2_0 vdd pmos_lvt nfin=2 l=20n
Cw_p2_0 p2_0 vss {0.15f*cspread}
Nnt2_1e p1_2 c4 p2_1 vss nmos_lvt nfin=2 l=20n
Npt2_1e p1_2 cb4 p2_1 vdd pmos_lvt nfin=2 l=20n
Nnt2_1o p1_3 cb4 p2_1 vss nmos_lvt nfin=2 l=20n
Npt2_1o p1_3 c4 p2_1 vdd pmos_lvt nfin=2 l=20n
Cw_p2_1 p2_1 vss {0.15f*cspread}
Nnt3e p2_0 c5 m vss nmos_lvt nfin=2 l=20n
Npt3e p2_0 cb5 m vdd pmos_lvt nfin=2 l=20n
Nnt3o p2_1 cb5 m vss nmos_lvt nfin=2 l=20n
Npt3o p2_1 c5 m vdd pmos_lvt nfin=2 l=20n
Cw_m m vss {0.15f*cspread}
* enable NAND: eni on the device nearest t1 (the restart edge; m is static 1 while parked)
Npg1 t1 m vdd vdd pmos_lvt nfin=6 l=20n
Npg2 t1 eni vdd vdd pmos_lvt nfin=6 l=20n
Nng2 t1 eni ng vss nmos_lvt nfin=8 l=20n
Nng1 ng m vss vss nmos_lvt nfin=8 l=20n
Cw_t1 t1 vss {0.15f*cspread}
Cw_ng ng vss {0.15f*cspread}
* taper to the mid driver, fan-out about 4.5 a stage; l=20n for the fast end at ss
Nntp1 t2 t1 vss vss nmos_lvt nfin=22 l=20n
Nptp1 t2 t1 vdd vdd pmos_lvt nfin=22 l=20n
Cw_t2 t2 vss {0.15f*cspread}
Nntp2 t3 t2 vss vss nmos_lvt nfin=96 l=20n
Nptp2 t3 t2 vdd vdd pmos_lvt nfin=96 l=20n
Cw_t3 t3 vss {0.15f*cspread}
* mid driver, 430 fins: about 0.087 ps/fF of period, so a unit (0.59 fF switched) is 0.051 ps at tt
Nndrv mid t3 vss vss nmos_lvt nfin=430 l=20n
Npdrv mid t3 vdd vdd pmos_lvt nfin=430 l=20n
Cw_mid mid vss {0.15f*cspread}
* out: 4 fins from t1, so the first out edge after a restart is a rising one
Nnout out t1 vss vss nmos_lvt nfin=4 l=20n
Npout out t1 vdd vdd pmos_lvt nfin=4 l=20n
Cw_out out vss {0.15f*cspread}
* enable flop on the rising edge of ref (static master-slave, l=20n forward, l=40n keepers)
Nnck ckb ref vss vss nmos_lvt nfin=2 l=20n
Npck ckb ref vdd vdd pmos_lvt nfin=2 l=20n
Cw_ckb ckb vss {0.15f*cspread}
* master, transparent while ref = 0 (p gate on ref itself)
Nnfm en ckb fm1 vss nmos_lvt nfin=2 l=20n
Npfm en ref fm1 vdd pmos_lvt nfin=2 l=20n
Cw_fm1 fm1 vss {0.15f*cspread}
Nnfm2 fm2 fm1 vss vss nmos_lvt nfin=2 l=20n
Npfm2 fm2 fm1 vdd vdd pmos_lvt nfin=2 l=20n
Cw_fm2 fm2 vss {0.15f*cspread}
Nnfm3 fm3 fm2 vss vss nmos_lvt nfin=1 l=40n
Npfm3 fm3 fm2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_fm3 fm3 vss {0.15f*cspread}
Nnfmk fm3 ref fm1 vss nmos_lvt nfin=1 l=40n
Npfmk fm3 ckb fm1 vdd pmos_lvt nfin=1 l=40n
* slave, transparent while ref = 1: its n gate is ref itself, so enr follows ref within three stages
Nnfs fm2 ref fs1 vss nmos_lvt nfin=3 l=20n
Npfs fm2 ckb fs1 vdd pmos_lvt nfin=3 l=20n
Cw_fs1 fs1 vss {0.15f*cspread}
Nnfs2 fs2 fs1 vss vss nmos_lvt nfin=1 l=20n
Npfs2 fs2 fs1 vdd vdd pmos_lvt nfin=1 l=20n
Cw_fs2 fs2 vss {0.15f*cspread}
Nnfs3 fs3 fs2 vss vss nmos_lvt nfin=1 l=40n
Npfs3 fs3 fs2 vdd vdd pmos_lvt nfin=1 l=40n
Cw_fs3 fs3 vss {0.15f*cspread}
Nnfsk fs3 ckb fs1 vss nmos_lvt nfin=1 l=40n
Npfsk fs3 ref fs1 vdd pmos_lvt nfin=1 l=40n
* eni drives the ring NAND alone; enr (port) drives the divider and the PFD
Nneni eni fs1 vss vss nmos_lvt nfin=3 l=20n
Npeni eni fs1 vdd vdd pmos_lvt nfin=3 l=20n
Cw_eni eni vss {0.15f*cspread}
Nnenr enr fs1 vss vss nmos_lvt nfin=2 l=20n
Npenr enr fs1 vdd vdd pmos_lvt nfin=2 l=20n
Cw_enr enr vss {0.15f*cspread}
.ends dco_core
