* DCO ring, coarse path and enable flop
.subckt dco_core vdd vss en ref c5 c4 c3 c2 c1 c0 mid out enr

* select lines, buffered both ways (cb = !c, cs = c)
* The tree's and the loads' gates are 6..32 fins a line: the logic drives one 2-fin inverter a bit.
Nncb0 cb0 c0 vss vss nmos_lvt nfin=2 l=20n
Npcb0 cb0 c0 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb0 cb0 vss {0.15f*cspread}
Nncs0 cs0 cb0 vss vss nmos_lvt nfin=4 l=20n
Npcs0 cs0 cb0 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs0 cs0 vss {0.15f*cspread}
Nncb1 cb1 c1 vss vss nmos_lvt nfin=2 l=20n
Npcb1 cb1 c1 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb1 cb1 vss {0.15f*cspread}
Nncs1 cs1 cb1 vss vss nmos_lvt nfin=4 l=20n
Npcs1 cs1 cb1 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs1 cs1 vss {0.15f*cspread}
Nncb2 cb2 c2 vss vss nmos_lvt nfin=2 l=20n
Npcb2 cb2 c2 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb2 cb2 vss {0.15f*cspread}
Nncs2 cs2 cb2 vss vss nmos_lvt nfin=4 l=20n
Npcs2 cs2 cb2 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs2 cs2 vss {0.15f*cspread}
Nncb3 cb3 c3 vss vss nmos_lvt nfin=2 l=20n
Npcb3 cb3 c3 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb3 cb3 vss {0.15f*cspread}
Nncs3 cs3 cb3 vss vss nmos_lvt nfin=4 l=20n
Npcs3 cs3 cb3 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs3 cs3 vss {0.15f*cspread}
Nncb4 cb4 c4 vss vss nmos_lvt nfin=2 l=20n
Npcb4 cb4 c4 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb4 cb4 vss {0.15f*cspread}
Nncs4 cs4 cb4 vss vss nmos_lvt nfin=4 l=20n
Npcs4 cs4 cb4 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs4 cs4 vss {0.15f*cspread}
Nncb5 cb5 c5 vss vss nmos_lvt nfin=2 l=20n
Npcb5 cb5 c5 vdd vdd pmos_lvt nfin=2 l=20n
Cw_cb5 cb5 vss {0.15f*cspread}
Nncs5 cs5 cb5 vss vss nmos_lvt nfin=4 l=20n
Npcs5 cs5 cb5 vdd vdd pmos_lvt nfin=4 l=20n
Cw_cs5 cs5 vss {0.15f*cspread}

* ring head
NnA na mid vss vss nmos_lvt nfin=9 l=40n   $ x3 first cut: noise; keeps mid's slow edge off the loads
NpA na mid vdd vdd pmos_lvt nfin=9 l=40n
Cw_na na vss {0.45f*cspread}
NnB tp0 na vss vss nmos_lvt nfin=9 l=40n   $ drives tp0 with the switches' diffusion on it
NpB tp0 na vdd vdd pmos_lvt nfin=9 l=40n
Cw_tp0 tp0 vss {0.45f*cspread}

* c2..c0 loads on tp0: 2^k units, on while c_k = 0, a unit u = 1/8 of a tap step of period
* Each unit is switch, keeper, wire and a dummy gate, with a chain node's share of wire, so u tracks
* the tap step when cspread and the devices move apart. On na (behind A only) the bank's slow mid
* edge made u grow with f, and the wraps shrank at f = 0.
Nnl0 tp0 cb0 y0 vss nmos_lvt nfin=8 l=20n
Npl0 tp0 cs0 y0 vdd pmos_lvt nfin=8 l=20n
Nkl0 y0 cs0 vss vss nmos_lvt nfin=3 l=20n   $ keeper: an off load's node held at vss
Cw_y0 y0 vss {0.53f*cspread}
Nnd0 z0 y0 vss vss nmos_lvt nfin=5 l=40n
Npd0 z0 y0 vdd vdd pmos_lvt nfin=5 l=40n
Cw_z0 z0 vss {0.15f*cspread}
Nnl1 tp0 cb1 y1 vss nmos_lvt nfin=16 l=20n
Npl1 tp0 cs1 y1 vdd pmos_lvt nfin=16 l=20n
Nkl1 y1 cs1 vss vss nmos_lvt nfin=6 l=20n
Cw_y1 y1 vss {1.06f*cspread}
Nnd1 z1 y1 vss vss nmos_lvt nfin=10 l=40n
Npd1 z1 y1 vdd vdd pmos_lvt nfin=10 l=40n
Cw_z1 z1 vss {0.3f*cspread}
Nnl2 tp0 cb2 y2 vss nmos_lvt nfin=32 l=20n
Npl2 tp0 cs2 y2 vdd pmos_lvt nfin=32 l=20n
Nkl2 y2 cs2 vss vss nmos_lvt nfin=12 l=20n
Cw_y2 y2 vss {2.1942f*cspread}   $ bit 2 at 4.14 units: at 4.00 it read 3 % light at every corner
Nnd2 z2 y2 vss vss nmos_lvt nfin=21 l=40n   $ 4.14 x 5 fins
Npd2 z2 y2 vdd vdd pmos_lvt nfin=21 l=40n
Cw_z2 z2 vss {0.621f*cspread}

* tap chain: tp0 .. tp7, four inverters (8u) apart
Nne1a h1a tp0 vss vss nmos_lvt nfin=6 l=40n   $ x3 first cut with x3 wire: same stage delay, a third of the noise power
Npe1a h1a tp0 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h1a h1a vss {0.45f*cspread}
Nne1b h1b h1a vss vss nmos_lvt nfin=6 l=40n
Npe1b h1b h1a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h1b h1b vss {0.45f*cspread}
Nne1c h1c h1b vss vss nmos_lvt nfin=6 l=40n
Npe1c h1c h1b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h1c h1c vss {0.45f*cspread}
Nne1d tp1 h1c vss vss nmos_lvt nfin=6 l=40n
Npe1d tp1 h1c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp1 tp1 vss {0.45f*cspread}
Nne2a h2a tp1 vss vss nmos_lvt nfin=6 l=40n
Npe2a h2a tp1 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h2a h2a vss {0.45f*cspread}
Nne2b h2b h2a vss vss nmos_lvt nfin=6 l=40n
Npe2b h2b h2a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h2b h2b vss {0.45f*cspread}
Nne2c h2c h2b vss vss nmos_lvt nfin=6 l=40n
Npe2c h2c h2b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h2c h2c vss {0.45f*cspread}
Nne2d tp2 h2c vss vss nmos_lvt nfin=6 l=40n
Npe2d tp2 h2c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp2 tp2 vss {0.45f*cspread}
Nne3a h3a tp2 vss vss nmos_lvt nfin=6 l=40n
Npe3a h3a tp2 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h3a h3a vss {0.45f*cspread}
Nne3b h3b h3a vss vss nmos_lvt nfin=6 l=40n
Npe3b h3b h3a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h3b h3b vss {0.45f*cspread}
Nne3c h3c h3b vss vss nmos_lvt nfin=6 l=40n
Npe3c h3c h3b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h3c h3c vss {0.45f*cspread}
Nne3d tp3 h3c vss vss nmos_lvt nfin=6 l=40n
Npe3d tp3 h3c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp3 tp3 vss {0.45f*cspread}
Nne4a h4a tp3 vss vss nmos_lvt nfin=6 l=40n
Npe4a h4a tp3 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h4a h4a vss {0.45f*cspread}
Nne4b h4b h4a vss vss nmos_lvt nfin=6 l=40n
Npe4b h4b h4a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h4b h4b vss {0.45f*cspread}
Nne4c h4c h4b vss vss nmos_lvt nfin=6 l=40n
Npe4c h4c h4b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h4c h4c vss {0.45f*cspread}
Nne4d tp4 h4c vss vss nmos_lvt nfin=6 l=40n
Npe4d tp4 h4c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp4 tp4 vss {0.45f*cspread}
Nne5a h5a tp4 vss vss nmos_lvt nfin=6 l=40n
Npe5a h5a tp4 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h5a h5a vss {0.45f*cspread}
Nne5b h5b h5a vss vss nmos_lvt nfin=6 l=40n
Npe5b h5b h5a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h5b h5b vss {0.45f*cspread}
Nne5c h5c h5b vss vss nmos_lvt nfin=6 l=40n
Npe5c h5c h5b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h5c h5c vss {0.45f*cspread}
Nne5d tp5 h5c vss vss nmos_lvt nfin=6 l=40n
Npe5d tp5 h5c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp5 tp5 vss {0.45f*cspread}
Nne6a h6a tp5 vss vss nmos_lvt nfin=6 l=40n
Npe6a h6a tp5 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h6a h6a vss {0.45f*cspread}
Nne6b h6b h6a vss vss nmos_lvt nfin=6 l=40n
Npe6b h6b h6a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h6b h6b vss {0.45f*cspread}
Nne6c h6c h6b vss vss nmos_lvt nfin=6 l=40n
Npe6c h6c h6b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h6c h6c vss {0.45f*cspread}
Nne6d tp6 h6c vss vss nmos_lvt nfin=6 l=40n
Npe6d tp6 h6c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp6 tp6 vss {0.45f*cspread}
Nne7a h7a tp6 vss vss nmos_lvt nfin=6 l=40n
Npe7a h7a tp6 vdd vdd pmos_lvt nfin=6 l=40n
Cw_h7a h7a vss {0.45f*cspread}
Nne7b h7b h7a vss vss nmos_lvt nfin=6 l=40n
Npe7b h7b h7a vdd vdd pmos_lvt nfin=6 l=40n
Cw_h7b h7b vss {0.45f*cspread}
Nne7c h7c h7b vss vss nmos_lvt nfin=6 l=40n
Npe7c h7c h7b vdd vdd pmos_lvt nfin=6 l=40n
Cw_h7c h7c vss {0.45f*cspread}
Nne7d tp7 h7c vss vss nmos_lvt nfin=6 l=40n
Npe7d tp7 h7c vdd vdd pmos_lvt nfin=6 l=40n
Cw_tp7 tp7 vss {0.45f*cspread}
Nnedum hdum tp7 vss vss nmos_lvt nfin=6 l=40n
Npedum hdum tp7 vdd vdd pmos_lvt nfin=6 l=40n
Cw_hdum hdum vss {0.45f*cspread}

* tap buffers: the tree's on-branches never load the chain
Nniso0 s0 tp0 vss vss nmos_lvt nfin=8 l=20n   $ l=20n: the fixed path sets the top of the range at ss
Npiso0 s0 tp0 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s0 s0 vss {0.45f*cspread}
Cs0 s0 vss {0.2f*cspread}   $ tap 0 reads the loaded tp0 itself: evens the 55/56 step
Nniso1 s1 tp1 vss vss nmos_lvt nfin=8 l=20n
Npiso1 s1 tp1 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s1 s1 vss {0.45f*cspread}
Nniso2 s2 tp2 vss vss nmos_lvt nfin=8 l=20n
Npiso2 s2 tp2 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s2 s2 vss {0.45f*cspread}
Nniso3 s3 tp3 vss vss nmos_lvt nfin=8 l=20n
Npiso3 s3 tp3 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s3 s3 vss {0.45f*cspread}
Nniso4 s4 tp4 vss vss nmos_lvt nfin=8 l=20n
Npiso4 s4 tp4 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s4 s4 vss {0.45f*cspread}
Nniso5 s5 tp5 vss vss nmos_lvt nfin=8 l=20n
Npiso5 s5 tp5 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s5 s5 vss {0.45f*cspread}
Nniso6 s6 tp6 vss vss nmos_lvt nfin=8 l=20n
Npiso6 s6 tp6 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s6 s6 vss {0.45f*cspread}
Nniso7 s7 tp7 vss vss nmos_lvt nfin=8 l=20n
Npiso7 s7 tp7 vdd vdd pmos_lvt nfin=8 l=20n
Cw_s7 s7 vss {0.45f*cspread}

* 8:1 tree, tap j = 7 - c[5:3]
Nnt1_0e s0 cs3 p1_0 vss nmos_lvt nfin=6 l=20n   $ x3 first cut: noise
Npt1_0e s0 cb3 p1_0 vdd pmos_lvt nfin=6 l=20n
Nnt1_0o s1 cb3 p1_0 vss nmos_lvt nfin=6 l=20n
Npt1_0o s1 cs3 p1_0 vdd pmos_lvt nfin=6 l=20n
Cw_p1_0 p1_0 vss {0.45f*cspread}
Nnt1_1e s2 cs3 p1_1 vss nmos_lvt nfin=6 l=20n
Npt1_1e s2 cb3 p1_1 vdd pmos_lvt nfin=6 l=20n
Nnt1_1o s3 cb3 p1_1 vss nmos_lvt nfin=6 l=20n
Npt1_1o s3 cs3 p1_1 vdd pmos_lvt nfin=6 l=20n
Cw_p1_1 p1_1 vss {0.45f*cspread}
Nnt1_2e s4 cs3 p1_2 vss nmos_lvt nfin=6 l=20n
Npt1_2e s4 cb3 p1_2 vdd pmos_lvt nfin=6 l=20n
Nnt1_2o s5 cb3 p1_2 vss nmos_lvt nfin=6 l=20n
Npt1_2o s5 cs3 p1_2 vdd pmos_lvt nfin=6 l=20n
Cw_p1_2 p1_2 vss {0.45f*cspread}
Nnt1_3e s6 cs3 p1_3 vss nmos_lvt nfin=6 l=20n
Npt1_3e s6 cb3 p1_3 vdd pmos_lvt nfin=6 l=20n
Nnt1_3o s7 cb3 p1_3 vss nmos_lvt nfin=6 l=20n
Npt1_3o s7 cs3 p1_3 vdd pmos_lvt nfin=6 l=20n
Cw_p1_3 p1_3 vss {0.45f*cspread}
Nnt2_0e p1_0 cs4 p2_0 vss nmos_lvt nfin=6 l=20n
Npt2_0e p1_0 cb4 p2_0 vdd pmos_lvt nfin=6 l=20n
Nnt2_0o p1_1 cb4 p2_0 vss nmos_lvt nfin=6 l=20n
Npt2_0o p1_1 cs4 p2_0 vdd pmos_lvt nfin=6 l=20n
Cw_p2_0 p2_0 vss {0.45f*cspread}
Nnt2_1e p1_2 cs4 p2_1 vss nmos_lvt nfin=6 l=20n
Npt2_1e p1_2 cb4 p2_1 vdd pmos_lvt nfin=6 l=20n
Nnt2_1o p1_3 cb4 p2_1 vss nmos_lvt nfin=6 l=20n
Npt2_1o p1_3 cs4 p2_1 vdd pmos_lvt nfin=6 l=20n
Cw_p2_1 p2_1 vss {0.45f*cspread}
Nnt3e p2_0 cs5 m vss nmos_lvt nfin=6 l=20n
Npt3e p2_0 cb5 m vdd pmos_lvt nfin=6 l=20n
Nnt3o p2_1 cb5 m vss nmos_lvt nfin=6 l=20n
Npt3o p2_1 cs5 m vdd pmos_lvt nfin=6 l=20n
Cw_m m vss {0.45f*cspread}

* enable NAND: eni on the device nearest t1
Npg1 t1 m vdd vdd pmos_lvt nfin=6 l=20n
Npg2 t1 eni vdd vdd pmos_lvt nfin=6 l=20n
Nng2 t1 eni ng vss nmos_lvt nfin=8 l=20n
Nng1 ng m vss vss nmos_lvt nfin=8 l=20n
Cw_t1 t1 vss {0.15f*cspread}
Cw_ng ng vss {0.15f*cspread}

* taper and mid driver, fan-out about 4 a stage
Nntp1 t2 t1 vss vss nmos_lvt nfin=22 l=20n
Nptp1 t2 t1 vdd vdd pmos_lvt nfin=22 l=20n
Cw_t2 t2 vss {0.15f*cspread}
Nntp2 t3 t2 vss vss nmos_lvt nfin=96 l=20n
Nptp2 t3 t2 vdd vdd pmos_lvt nfin=96 l=20n
Cw_t3 t3 vss {0.15f*cspread}
Nndrv mid t3 vss vss nmos_lvt nfin=320 l=20n   $ a bank unit moves the period by about 0.047 ps at tt: the bank spans a coarse step with 40 codes to spare at ff_hot
Npdrv mid t3 vdd vdd pmos_lvt nfin=320 l=20n
Cw_mid mid vss {0.15f*cspread}

* out: the first edge after a restart rises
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
