* ctrl: beglo_ctrl (rtl/beglo_ctrl.sv) for the ngspice decks, run by Verilator through d_cosim.
* The shared library is built by `make cosim` into build/cosim/beglo_cosim.so; the deck's runner
* copies it into the deck's folder (ngspice's working directory).
* Inputs are read at vdd/2 by adc_bridge; outputs swing 0..vdd from dac_bridge. The pin order of
* the d_cosim instance is the bit order of rtl/beglo_cosim.sv's vectors, most significant first.
* rdata, err and state stay inside (read them through the Verilator bench); gear is STATUS[3].
* One instance a deck: ngspice's Verilator shim keeps its previous outputs in static memory, which
* two instances of one library would share.
.subckt ctrl vdd vss ref dec rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol gear
+ tcq=20 tedge=5
* tcq: the logic's clock-to-output in ps, about a synthesised ASAP7 flop and its output buffer,
*      so en and the codes change well after the ref rise on which the DCO's retiming flop
*      samples en.
* tedge: output rise and fall in ps, a few ps like the cells' edges.
* vss: the bridges' levels are to ground (node 0), which is vss in every BEGLO deck.
* inputs: 1 above vdd/2 (+-1 mV band); 1 ps of bridge delay
aic [ref dec rst_n we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dref ddec drst dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] ctrl_adc
.model ctrl_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1e-12 fall_delay=1e-12)
* the logic: one input vector i[15:0], one output vector o[23:0] (Verilator reorders ports)
alog [dref ddec drst dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [den dc5 dc4 dc3 dc2 dc1 dc0 df7 df6 df5 df4 df3 df2 df1 df0 dkick dn4 dn3 dn2 dn1 dn0 dlock dlol
+ dgear]
+ ctrl_vl
.model ctrl_vl d_cosim simulation="./beglo_cosim.so" delay={tcq*1e-12}
* outputs: 0..vdd with tedge edges
aoc [den dc5 dc4 dc3 dc2 dc1 dc0 df7 df6 df5 df4 df3 df2 df1 df0 dkick dn4 dn3 dn2 dn1 dn0 dlock
+ dlol dgear] [en c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick_en n4 n3 n2 n1 n0 lock lol gear]
+ ctrl_dac
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge*1e-12}
+ t_fall={tedge*1e-12})
.ends ctrl
