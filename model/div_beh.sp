* div_beh: behavioural divider with the ports of cells/div.sp, for the seed loop and the model.
* A master-slave counter in analog form: while clk is high (above 0.6 vdd) the master a tracks the
* next count nxt = b + 1 (0 after N - 1); while clk is low (below 0.4 vdd) the slave b tracks a. So
* a steps once on each rising edge of clk. fb is high while the count is at least h = floor(N/2).
* While en is low both are held at the preset h - N - 1, so the first rising edge of fb (the count
* reaching h) comes on clock edge number N + 1 after en rises, and then one every N edges: the
* ring's first edge follows the restarting reference edge closely, so edge N + 1 is the one that
* lands near the next reference edge, and the restart latency d0 stays small at every ratio (D4).
* The gates are smooth (tanh over a few mV) so that Newton's steps stay small near the thresholds.
* N is read from n4..n0 (bits are 1 above vdd/2). The delay from clk to fb is about tau * ln 2
* plus the comparator: a few ps.
* (d_cosim can't serve here: an Icarus and a Verilator instance in one deck crash ngspice.)
.subckt div_beh vdd vss clk en n4 n3 n2 n1 n0 fb tau=1
Bn nv vss V = u(v(n4)-{vdd/2})*16 + u(v(n3)-{vdd/2})*8 + u(v(n2)-{vdd/2})*4 + u(v(n1)-{vdd/2})*2
+ + u(v(n0)-{vdd/2})
Bh hn vss V = floor(v(nv)/2) - v(nv) - 1
Br run vss V = 0.5*(1 + tanh((v(en)-{vdd/2})/0.01))
Bnx nxt vss V = (v(b) + 1 > v(nv) - 0.5 ? 0 : v(b) + 1)
Bga ga vss V = v(run)*0.5*(1 + tanh((v(clk)-{0.6*vdd})/0.005))
Bgb gb vss V = v(run)*0.5*(1 + tanh(({0.4*vdd}-v(clk))/0.005))
Ca a vss 1e-15
Ba vss a I = {1e-3/tau}*(v(ga)*(v(nxt) - v(a)) + (1 - v(run))*(v(hn) - v(a)))
Cb b vss 1e-15
Bb vss b I = {1e-3/tau}*(v(gb)*(v(a) - v(b)) + (1 - v(run))*(v(hn) - v(b)))
* fb high while the count a is at least h; a sharp comparator half a count below h
Bfb fbi vss V = {vdd/2}*(1 + tanh(20*(v(a) - floor(v(nv)/2) + 0.5)))
* an output resistance, so a stiff load can't stall the solver
Rfb fbi fb 100
.ends div_beh
