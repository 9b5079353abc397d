* div_tspc: dual-modulus /2,/3 prescaler of the BEGLO divider, two TSPC flip-flops
* (true single-phase clock, Yuan-Svensson: p-latch, n-precharge stage, n-latch).
*
* State (A, B), at every rising edge of clk:   A+ = NOR(A, B)     B+ = A AND mc   (mc = NOT mcb)
*   mcb = 1: B stays 0, A toggles: divide by 2.
*   mcb = 0: (1,0) -> (0,1) -> (0,0) -> (1,0): divide by 3.
* A is high for exactly one clk period per prescaler cycle; the rising clk edge that ends it (A falls)
* is the "decision edge": mcb is sampled there and sets the length (2 or 3 periods) of the cycle that
* it starts. div_cnt changes mcb only just after a decision edge, so it has two periods to settle.
* Each flop's output is its first stage's gate (NOR) sampled at the rising clk edge.
*
* Preset: en = 0 forces (A, B) = (0, 0): the first rising clk edge after en raises A, the second is
* a decision edge. The forcing devices act on the n-latch outputs, which float while clk is low: the
* parked DCO output (clk) must be low while en is low (no contention then); see cells/div.sp.
*
* Ports: vdd vss clk en enb mcb pa pab
*   clk  DCO output, 2.5..6.5 GHz, full swing      en, enb  preset (active low) and its complement
*   mcb  mode control from div_cnt (0 = /3)        pa  A (to div_cnt)     pab  NOT A (internal use)
* Speed: l=20n for both flops and the NOT A inverter (the 6.5 GHz ss toggle budget leaves ~75 ps for
* the three-high p-stack of the first stage to charge in the low half period); l=40n for the presets.
*
.subckt div_tspc vdd vss clk en enb mcb pa pab

* ---- FF_A: A+ = NOR(A, B) ------------------------------------------------------------------
* first stage, transparent while clk low: xa = NOR(pa, pb); clk device next to xa so that the
* stack's inner nodes cannot share charge into xa while it holds (clk high)
NA1 xa1 pa   vdd vdd pmos_lvt nfin=3 l=20n   $ three-high p-stack: 3 fins to charge xa in T/2
NA2 xa2 pb   xa1 vdd pmos_lvt nfin=3 l=20n
NA3 xa  clk  xa2 vdd pmos_lvt nfin=3 l=20n
NA4 xa  pa   vss vss nmos_lvt nfin=1 l=20n   $ parallel pull-downs, one fin each is fast enough
NA5 xa  pb   vss vss nmos_lvt nfin=1 l=20n
* precharge stage: ya = NOT xa while clk high, precharged high while clk low
NA6 ya  clk  vdd vdd pmos_lvt nfin=1 l=20n   $ precharge has the whole low half period
NA7 ya  xa   ya1 vss nmos_lvt nfin=3 l=20n   $ evaluate fast: sets clk-to-A (A rising)
NA8 ya1 clk  vss vss nmos_lvt nfin=3 l=20n
* output latch: pa = NOT ya while clk high, held while clk low
NA9  pa  ya  vdd vdd pmos_lvt nfin=4 l=20n   $ A rising starts fb's edge (latency, part of d0):
NA10 pa  clk pa1 vss nmos_lvt nfin=3 l=20n   $ drives its own NOR, two inverters and fb's NAND2
NA11 pa1 ya  vss vss nmos_lvt nfin=3 l=20n
NA12 pa  enb vss vss nmos_lvt nfin=1 l=40n   $ preset A = 0 while en = 0 (output floats: clk low)

* ---- FF_B: B+ = NOR(NOT A, mcb) = A AND mc -----------------------------------------------------
NB1 xb1 mcb  vdd vdd pmos_lvt nfin=3 l=20n   $ mcb is steady two periods ahead: outermost
NB2 xb2 pab  xb1 vdd pmos_lvt nfin=3 l=20n
NB3 xb  clk  xb2 vdd pmos_lvt nfin=3 l=20n
NB4 xb  pab  vss vss nmos_lvt nfin=1 l=20n
NB5 xb  mcb  vss vss nmos_lvt nfin=1 l=20n
NB6 yb  clk  vdd vdd pmos_lvt nfin=1 l=20n
NB7 yb  xb   yb1 vss nmos_lvt nfin=2 l=20n
NB8 yb1 clk  vss vss nmos_lvt nfin=2 l=20n
NB9  pb  yb  vdd vdd pmos_lvt nfin=1 l=20n   $ drives only FF_A's NOR inputs
NB10 pb  clk pb1 vss nmos_lvt nfin=1 l=20n
NB11 pb1 yb  vss vss nmos_lvt nfin=1 l=20n
NB12 pb  enb vss vss nmos_lvt nfin=1 l=40n   $ preset B = 0 while en = 0

* ---- NOT A for FF_B's first stage (kept apart from the counter's clock buffer: light load) ------
NI1 pab pa vdd vdd pmos_lvt nfin=2 l=20n     $ on the /3 path: A to FF_B within T/2
NI2 pab pa vss vss nmos_lvt nfin=1 l=20n

* ---- wire loads: every net of the cell, local (0.15 fF) ----------------------------------------
CW1  xa1 vss {0.15f*cspread}
CW2  xa2 vss {0.15f*cspread}
CW3  xa  vss {0.15f*cspread}
CW4  ya  vss {0.15f*cspread}
CW5  ya1 vss {0.15f*cspread}
CW6  pa  vss {0.15f*cspread}
CW7  pa1 vss {0.15f*cspread}
CW8  xb1 vss {0.15f*cspread}
CW9  xb2 vss {0.15f*cspread}
CW10 xb  vss {0.15f*cspread}
CW11 yb  vss {0.15f*cspread}
CW12 yb1 vss {0.15f*cspread}
CW13 pb  vss {0.15f*cspread}
CW14 pb1 vss {0.15f*cspread}
CW15 pab vss {0.15f*cspread}
.ends div_tspc
