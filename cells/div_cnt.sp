* div_cnt: program counter, mode control and output gate of the BEGLO divider (pulse swallow on
* the /2,/3 prescaler div_tspc).  N = 2*M + n0, with M = n[4:1] (5..10 for N = 10..20).
*
* Counter: four TSPC flip-flops clocked by ckc = NOT A, i.e. at each decision edge (A falling).
* State S counts down M, M-1, ..., 1 and reloads M from the state after 1:
*   ld  = (S <= 1) = NOR(s3, s2, s1)          (S = 0 is only the preset)
*   S+  = ld ? M : S - 1                      (decrement simplified for S <= 10, the states in use;
*                                              any other state still counts down into the loop)
*   mc  = n0 AND ld: the prescaler cycle that starts at the decision edge leaving S = 1 (or the
*         preset) divides by 3 when n0 = 1, once per output period
*   fb  = A AND (S == 1) AND en: high for the one clk period in which A is high in the cycle that
*         follows the step to S = 1; fb falls with A, before S moves on, so no glitch.
* Preset (en = 0): S = 0 (and A = 0, B = 0 in div_tspc). Counting clk edges from the first one after
* en as edge 0: edge 0 raises A (fb stays low: S = 0); edge 1 is a decision edge, loads M and starts a
* 2 + n0 cycle (mc = n0 AND ld); S reaches 1 at edge 2M + n0 - 1 = N - 1; A and fb rise at edge N;
* then every N edges (the steady period holds the same one /3 cycle). So the first fb edge comes N
* clk periods after the first clk edge, which is the restart's own edge (see cells/div.sp).
*
* Ports: vdd vss pa en n4 n3 n2 n1 n0 mcb fb enb
*   pa   A from div_tspc      en  preset (active low)      n4..n0  ratio N (10..20)
*   mcb  mode control to div_tspc     fb  divider output (to the PFD)    enb  NOT en (to div_tspc)
* Sizes: l=40n wherever the counter's two-period budget allows; l=20n only on fb's path from A
* (NAND2 and output inverter: their delay is the divider's share of the restart latency d0).
*
.subckt div_cnt vdd vss pa en n4 n3 n2 n1 n0 mcb fb enb

* ---- en inverted, for the NMOS presets of both cells --------------------------------------------
NE1 enb en vdd vdd pmos_lvt nfin=1 l=40n
NE2 enb en vss vss nmos_lvt nfin=1 l=40n

* ---- counter clock: ckc = NOT A, rising at each decision edge ---------------------------------
NK1 ckc pa vdd vdd pmos_lvt nfin=3 l=20n     $ 16 clock gates of the four flops: keep its edge ~10 ps
NK2 ckc pa vss vss nmos_lvt nfin=2 l=20n

* ---- four TSPC flops, Q = NOT d (first stage an inverter of d), preset Q = 0 while en = 0 -------
* ckc is high while en = 0 (A is held low): the first stage holds (p-path off) and is pulled to 0,
* the precharge stage is held at 1 (its pull-down needs x = 1), so the n-latch drives Q = 0 itself:
* no device fights another.
* bit 0
N01 x0a d0  vdd vdd pmos_lvt nfin=2 l=40n
N02 x0  ckc x0a vdd pmos_lvt nfin=2 l=40n
N03 x0  d0  vss vss nmos_lvt nfin=1 l=40n
N04 y0  ckc vdd vdd pmos_lvt nfin=1 l=40n
N05 y0  x0  y0a vss nmos_lvt nfin=2 l=40n
N06 y0a ckc vss vss nmos_lvt nfin=2 l=40n
N07 s0  y0  vdd vdd pmos_lvt nfin=1 l=40n
N08 s0  ckc s0a vss nmos_lvt nfin=2 l=40n
N09 s0a y0  vss vss nmos_lvt nfin=2 l=40n
N0R x0  enb vss vss nmos_lvt nfin=1 l=40n   $ preset: first stage 0 (its p-path is off)
N0S y0  en  vdd vdd pmos_lvt nfin=1 l=40n   $ preset: second stage 1, so Q = 0, driven
* bit 1
N11 x1a d1  vdd vdd pmos_lvt nfin=2 l=40n
N12 x1  ckc x1a vdd pmos_lvt nfin=2 l=40n
N13 x1  d1  vss vss nmos_lvt nfin=1 l=40n
N14 y1  ckc vdd vdd pmos_lvt nfin=1 l=40n
N15 y1  x1  y1a vss nmos_lvt nfin=2 l=40n
N16 y1a ckc vss vss nmos_lvt nfin=2 l=40n
N17 s1  y1  vdd vdd pmos_lvt nfin=1 l=40n
N18 s1  ckc s1a vss nmos_lvt nfin=2 l=40n
N19 s1a y1  vss vss nmos_lvt nfin=2 l=40n
N1R x1  enb vss vss nmos_lvt nfin=1 l=40n   $ preset: first stage 0 (its p-path is off)
N1S y1  en  vdd vdd pmos_lvt nfin=1 l=40n   $ preset: second stage 1, so Q = 0, driven
* bit 2
N21 x2a d2  vdd vdd pmos_lvt nfin=2 l=40n
N22 x2  ckc x2a vdd pmos_lvt nfin=2 l=40n
N23 x2  d2  vss vss nmos_lvt nfin=1 l=40n
N24 y2  ckc vdd vdd pmos_lvt nfin=1 l=40n
N25 y2  x2  y2a vss nmos_lvt nfin=2 l=40n
N26 y2a ckc vss vss nmos_lvt nfin=2 l=40n
N27 s2  y2  vdd vdd pmos_lvt nfin=1 l=40n
N28 s2  ckc s2a vss nmos_lvt nfin=2 l=40n
N29 s2a y2  vss vss nmos_lvt nfin=2 l=40n
N2R x2  enb vss vss nmos_lvt nfin=1 l=40n   $ preset: first stage 0 (its p-path is off)
N2S y2  en  vdd vdd pmos_lvt nfin=1 l=40n   $ preset: second stage 1, so Q = 0, driven
* bit 3
N31 x3a d3  vdd vdd pmos_lvt nfin=2 l=40n
N32 x3  ckc x3a vdd pmos_lvt nfin=2 l=40n
N33 x3  d3  vss vss nmos_lvt nfin=1 l=40n
N34 y3  ckc vdd vdd pmos_lvt nfin=1 l=40n
N35 y3  x3  y3a vss nmos_lvt nfin=2 l=40n
N36 y3a ckc vss vss nmos_lvt nfin=2 l=40n
N37 s3  y3  vdd vdd pmos_lvt nfin=1 l=40n
N38 s3  ckc s3a vss nmos_lvt nfin=2 l=40n
N39 s3a y3  vss vss nmos_lvt nfin=2 l=40n
N3R x3  enb vss vss nmos_lvt nfin=1 l=40n   $ preset: first stage 0 (its p-path is off)
N3S y3  en  vdd vdd pmos_lvt nfin=1 l=40n   $ preset: second stage 1, so Q = 0, driven

* ---- complements of the state (static; the flop outputs are dynamic while ckc is low) -----------
NC01 s0b s0 vdd vdd pmos_lvt nfin=1 l=40n
NC02 s0b s0 vss vss nmos_lvt nfin=1 l=40n
NC11 s1b s1 vdd vdd pmos_lvt nfin=1 l=40n
NC12 s1b s1 vss vss nmos_lvt nfin=1 l=40n
NC21 s2b s2 vdd vdd pmos_lvt nfin=1 l=40n
NC22 s2b s2 vss vss nmos_lvt nfin=1 l=40n
NC31 s3b s3 vdd vdd pmos_lvt nfin=1 l=40n
NC32 s3b s3 vss vss nmos_lvt nfin=1 l=40n

* ---- ld = NOR(s1, s2, s3) = (S <= 1); ldb = NOT ld -------------------------------------------
NL1 ld1 s3 vdd vdd pmos_lvt nfin=2 l=40n     $ three-high p-stack, two fins: settles within one period
NL2 ld2 s2 ld1 vdd pmos_lvt nfin=2 l=40n
NL3 ld  s1 ld2 vdd pmos_lvt nfin=2 l=40n
NL4 ld  s1 vss vss nmos_lvt nfin=1 l=40n
NL5 ld  s2 vss vss nmos_lvt nfin=1 l=40n
NL6 ld  s3 vss vss nmos_lvt nfin=1 l=40n
NL7 ldb ld vdd vdd pmos_lvt nfin=1 l=40n
NL8 ldb ld vss vss nmos_lvt nfin=1 l=40n

* ---- decrement, S - 1 for S in 2..10 --------------------------------------------------------------
* dec0 = s0b
* dec1 = XNOR(s1, s0) = AOI22(s1, s0b ; s1b, s0)
ND11 dc1a s1  vdd  vdd pmos_lvt nfin=1 l=40n
ND12 dc1a s0b vdd  vdd pmos_lvt nfin=1 l=40n
ND13 dec1 s1b dc1a vdd pmos_lvt nfin=1 l=40n
ND14 dec1 s0  dc1a vdd pmos_lvt nfin=1 l=40n
ND15 dec1 s1  dc1b vss nmos_lvt nfin=1 l=40n
ND16 dc1b s0b vss  vss nmos_lvt nfin=1 l=40n
ND17 dec1 s1b dc1c vss nmos_lvt nfin=1 l=40n
ND18 dc1c s0  vss  vss nmos_lvt nfin=1 l=40n
* z2 = NOR(s0, s1) (borrow into bit 2); z2b = NOT z2
NZ1 z2a s0 vdd vdd pmos_lvt nfin=1 l=40n
NZ2 z2  s1 z2a vdd pmos_lvt nfin=1 l=40n
NZ3 z2  s0 vss vss nmos_lvt nfin=1 l=40n
NZ4 z2  s1 vss vss nmos_lvt nfin=1 l=40n
NZ5 z2b z2 vdd vdd pmos_lvt nfin=1 l=40n
NZ6 z2b z2 vss vss nmos_lvt nfin=1 l=40n
* dec2 = XOR(s2, z2) = AOI22(s2, z2 ; s2b, z2b)
ND21 dc2a s2  vdd  vdd pmos_lvt nfin=1 l=40n
ND22 dc2a z2  vdd  vdd pmos_lvt nfin=1 l=40n
ND23 dec2 s2b dc2a vdd pmos_lvt nfin=1 l=40n
ND24 dec2 z2b dc2a vdd pmos_lvt nfin=1 l=40n
ND25 dec2 s2  dc2b vss nmos_lvt nfin=1 l=40n
ND26 dc2b z2  vss  vss nmos_lvt nfin=1 l=40n
ND27 dec2 s2b dc2c vss nmos_lvt nfin=1 l=40n
ND28 dc2c z2b vss  vss nmos_lvt nfin=1 l=40n
* dec3 = s3 AND NOT z2 = NOR(s3b, z2)   (9 -> 8, 10 -> 9, 8 -> 7; bit 3 is 0 below 8)
ND31 dc3a s3b vdd  vdd pmos_lvt nfin=1 l=40n
ND32 dec3 z2  dc3a vdd pmos_lvt nfin=1 l=40n
ND33 dec3 s3b vss  vss nmos_lvt nfin=1 l=40n
ND34 dec3 z2  vss  vss nmos_lvt nfin=1 l=40n

* ---- next state: d_i = AOI22(ld, m_i ; ldb, dec_i) = NOT S+_i; flop i outputs S+_i ------------------
* bit 0: m0 = n1, dec0 = s0b
NM01 m0a ld  vdd vdd pmos_lvt nfin=1 l=40n
NM02 m0a n1  vdd vdd pmos_lvt nfin=1 l=40n
NM03 d0  ldb m0a vdd pmos_lvt nfin=1 l=40n
NM04 d0  s0b m0a vdd pmos_lvt nfin=1 l=40n
NM05 d0  ld  m0b vss nmos_lvt nfin=1 l=40n
NM06 m0b n1  vss vss nmos_lvt nfin=1 l=40n
NM07 d0  ldb m0c vss nmos_lvt nfin=1 l=40n
NM08 m0c s0b vss vss nmos_lvt nfin=1 l=40n
* bit 1: m1 = n2
NM11 m1a ld   vdd vdd pmos_lvt nfin=1 l=40n
NM12 m1a n2   vdd vdd pmos_lvt nfin=1 l=40n
NM13 d1  ldb  m1a vdd pmos_lvt nfin=1 l=40n
NM14 d1  dec1 m1a vdd pmos_lvt nfin=1 l=40n
NM15 d1  ld   m1b vss nmos_lvt nfin=1 l=40n
NM16 m1b n2   vss vss nmos_lvt nfin=1 l=40n
NM17 d1  ldb  m1c vss nmos_lvt nfin=1 l=40n
NM18 m1c dec1 vss vss nmos_lvt nfin=1 l=40n
* bit 2: m2 = n3
NM21 m2a ld   vdd vdd pmos_lvt nfin=1 l=40n
NM22 m2a n3   vdd vdd pmos_lvt nfin=1 l=40n
NM23 d2  ldb  m2a vdd pmos_lvt nfin=1 l=40n
NM24 d2  dec2 m2a vdd pmos_lvt nfin=1 l=40n
NM25 d2  ld   m2b vss nmos_lvt nfin=1 l=40n
NM26 m2b n3   vss vss nmos_lvt nfin=1 l=40n
NM27 d2  ldb  m2c vss nmos_lvt nfin=1 l=40n
NM28 m2c dec2 vss vss nmos_lvt nfin=1 l=40n
* bit 3: m3 = n4
NM31 m3a ld   vdd vdd pmos_lvt nfin=1 l=40n
NM32 m3a n4   vdd vdd pmos_lvt nfin=1 l=40n
NM33 d3  ldb  m3a vdd pmos_lvt nfin=1 l=40n
NM34 d3  dec3 m3a vdd pmos_lvt nfin=1 l=40n
NM35 d3  ld   m3b vss nmos_lvt nfin=1 l=40n
NM36 m3b n4   vss vss nmos_lvt nfin=1 l=40n
NM37 d3  ldb  m3c vss nmos_lvt nfin=1 l=40n
NM38 m3c dec3 vss vss nmos_lvt nfin=1 l=40n

* ---- mode control: mcb = NAND(n0, ld) ---------------------------------------------------------------
NP1 mcb n0 vdd vdd pmos_lvt nfin=1 l=40n
NP2 mcb ld vdd vdd pmos_lvt nfin=1 l=40n
NP3 mcb ld mc1 vss nmos_lvt nfin=2 l=40n
NP4 mc1 n0 vss vss nmos_lvt nfin=2 l=40n

* ---- output: tc = (S == 1) AND en = NOT NAND(s0, ld, en); fb = A AND tc ---------------------------
NT1 tcb s0 vdd vdd pmos_lvt nfin=1 l=40n
NT2 tcb ld vdd vdd pmos_lvt nfin=1 l=40n
NT3 tcb en vdd vdd pmos_lvt nfin=1 l=40n
NT4 tcb s0 tc1 vss nmos_lvt nfin=2 l=40n
NT5 tc1 ld tc2 vss nmos_lvt nfin=2 l=40n
NT6 tc2 en vss vss nmos_lvt nfin=2 l=40n
NT7 tc tcb vdd vdd pmos_lvt nfin=1 l=40n
NT8 tc tcb vss vss nmos_lvt nfin=1 l=40n
* fbn = NAND(pa, tc), A on the device next to the output: its rise sets fb's rising edge
NF1 fbn pa vdd vdd pmos_lvt nfin=2 l=20n
NF2 fbn tc vdd vdd pmos_lvt nfin=2 l=20n
NF3 fbn pa fb1 vss nmos_lvt nfin=4 l=20n     $ l=20n, 4 fins: on fb's edge path (latency, part of d0)
NF4 fb1 tc vss vss nmos_lvt nfin=4 l=20n
NF5 fb fbn vdd vdd pmos_lvt nfin=6 l=20n     $ drives the 1 fF run to the PFD and its input: ~6 ps
NF6 fb fbn vss vss nmos_lvt nfin=3 l=20n

* ---- wire loads: every net of the cell, local (0.15 fF) ------------------------------------------
CW1  enb  vss {0.15f*cspread}
CW2  ckc  vss {0.30f*cspread}   $ the counter clock spans four flops: twice a local wire
CW3  x0a  vss {0.15f*cspread}
CW4  x0   vss {0.15f*cspread}
CW5  y0   vss {0.15f*cspread}
CW6  y0a  vss {0.15f*cspread}
CW7  s0   vss {0.15f*cspread}
CW8  s0a  vss {0.15f*cspread}
CW9  x1a  vss {0.15f*cspread}
CW10 x1   vss {0.15f*cspread}
CW11 y1   vss {0.15f*cspread}
CW12 y1a  vss {0.15f*cspread}
CW13 s1   vss {0.15f*cspread}
CW14 s1a  vss {0.15f*cspread}
CW15 x2a  vss {0.15f*cspread}
CW16 x2   vss {0.15f*cspread}
CW17 y2   vss {0.15f*cspread}
CW18 y2a  vss {0.15f*cspread}
CW19 s2   vss {0.15f*cspread}
CW20 s2a  vss {0.15f*cspread}
CW21 x3a  vss {0.15f*cspread}
CW22 x3   vss {0.15f*cspread}
CW23 y3   vss {0.15f*cspread}
CW24 y3a  vss {0.15f*cspread}
CW25 s3   vss {0.15f*cspread}
CW26 s3a  vss {0.15f*cspread}
CW27 s0b  vss {0.15f*cspread}
CW28 s1b  vss {0.15f*cspread}
CW29 s2b  vss {0.15f*cspread}
CW30 s3b  vss {0.15f*cspread}
CW31 ld1  vss {0.15f*cspread}
CW32 ld2  vss {0.15f*cspread}
CW33 ld   vss {0.15f*cspread}
CW34 ldb  vss {0.15f*cspread}
CW35 dc1a vss {0.15f*cspread}
CW36 dc1b vss {0.15f*cspread}
CW37 dc1c vss {0.15f*cspread}
CW38 dec1 vss {0.15f*cspread}
CW39 z2a  vss {0.15f*cspread}
CW40 z2   vss {0.15f*cspread}
CW41 z2b  vss {0.15f*cspread}
CW42 dc2a vss {0.15f*cspread}
CW43 dc2b vss {0.15f*cspread}
CW44 dc2c vss {0.15f*cspread}
CW45 dec2 vss {0.15f*cspread}
CW46 dc3a vss {0.15f*cspread}
CW47 dec3 vss {0.15f*cspread}
CW48 m0a  vss {0.15f*cspread}
CW49 m0b  vss {0.15f*cspread}
CW50 m0c  vss {0.15f*cspread}
CW51 d0   vss {0.15f*cspread}
CW52 m1a  vss {0.15f*cspread}
CW53 m1b  vss {0.15f*cspread}
CW54 m1c  vss {0.15f*cspread}
CW55 d1   vss {0.15f*cspread}
CW56 m2a  vss {0.15f*cspread}
CW57 m2b  vss {0.15f*cspread}
CW58 m2c  vss {0.15f*cspread}
CW59 d2   vss {0.15f*cspread}
CW60 m3a  vss {0.15f*cspread}
CW61 m3b  vss {0.15f*cspread}
CW62 m3c  vss {0.15f*cspread}
CW63 d3   vss {0.15f*cspread}
CW64 mcb  vss {0.30f*cspread}   $ output port, runs to the prescaler's FF_B: twice a local wire
CW65 mc1  vss {0.15f*cspread}
CW66 tcb  vss {0.15f*cspread}
CW67 tc1  vss {0.15f*cspread}
CW68 tc2  vss {0.15f*cspread}
CW69 tc   vss {0.15f*cspread}
CW70 fbn  vss {0.15f*cspread}
CW71 fb1  vss {0.15f*cspread}
CW72 fb   vss {0.15f*cspread}
.ends div_cnt
