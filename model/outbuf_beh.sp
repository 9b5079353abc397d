* outbuf_beh: behavioural output buffer with the ports of cells/outbuf.sp: a delayed, sharpened
* copy of its input (tdly ps), for the seed loop; the transistor chain replaces it.
.subckt outbuf_beh vdd vss in out tdly=20
Bo out vss V = {vdd/2}*(1 + tanh(40*(v(ind) - {vdd/2})/{vdd}))
Rd in ind 1k
Cd ind vss {tdly*1e-15/0.69}
.ends outbuf_beh
