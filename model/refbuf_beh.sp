* refbuf_beh: behavioural reference buffer with the ports of cells/refbuf.sp, for the all-behavioural
* decks: in delayed by exactly tdly ps (the transistor buffer's delay measured at the corner) and
* sharpened to edges of about 9 ps, as the transistor buffer's are. It draws nothing from vdd.
.subckt refbuf_beh vdd vss in out tdly=16
* copy in without loading it
Bin a vss V = v(in)
* delay: a lossless line, matched at its end, holds a's wave for tdly
Tdly a vss ind vss Z0=100 TD={tdly*1e-12}
Rend ind vss 100
* sharpen: 10-90 % over 0.27 vdd of the delayed ramp
Bout out vss V = {vdd/2}*(1 + tanh(8*(v(ind) - {vdd/2})/{vdd}))
.ends refbuf_beh
