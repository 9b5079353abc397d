* dco_beh: behavioural DCO with the ports of cells/dco.sp, for the seed loop and the model.
* Period T(c, f, kick) = tband(c) - lsb*(f + kcells*kick), in ps, from the DCO bench's fit; kcells is
* the kick capacitor's step in fine LSBs (about 0.65 toggled, cells/dco_bank.sp).
* The phase x (in cycles) integrates 1/T while enr is high; out is high in the first half of each
* cycle. With enr low the phase is pulled to -tstart/T, so the first rising edge of out comes
* tstart after enr rises, as the transistor ring's does (D4).
* enr is en retimed on the rising edge of ref, as in dco_core.
* The band table pwl(c, period at f = 0 in ps) below is the seed's straight line; model/loop.py
* writes the table fitted to the corner's DCO bench into its own copy (the line marked TBAND).
.subckt dco_beh vdd vss en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr
+ lsb=0.051 kcells=0.65 tstart=20 tq=15
* codes as numbers: each input bit is 1 above vdd/2
Bc cv vss V = u(v(c5)-{vdd/2})*32 + u(v(c4)-{vdd/2})*16 + u(v(c3)-{vdd/2})*8 + u(v(c2)-{vdd/2})*4
+ + u(v(c1)-{vdd/2})*2 + u(v(c0)-{vdd/2})
Bf fv vss V = u(v(f7)-{vdd/2})*128 + u(v(f6)-{vdd/2})*64 + u(v(f5)-{vdd/2})*32 + u(v(f4)-{vdd/2})*16
+ + u(v(f3)-{vdd/2})*8 + u(v(f2)-{vdd/2})*4 + u(v(f1)-{vdd/2})*2 + u(v(f0)-{vdd/2})
* the period in ps
Bt tp vss V = pwl(v(cv), 0,570, 63,130) - {lsb}*(v(fv) + {kcells}*u(v(kick)-{vdd/2})) $ TBAND
* en retimed on ref's rising edge (a flop with clock-to-output tq)
aen [en ref] [den dref] dco_beh_adc
ar den dref nul nul enrd nenrd dco_beh_ff
.model dco_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dco_beh_ff d_dff(clk_delay={tq*1e-12} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
anul nul dco_beh_zero
.model dco_beh_zero d_pulldown(load=0)
ab [enrd] [enr] dco_beh_dac
.model dco_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
* the phase integrator: 1 F, current 1/T while running; pulled to the start phase when stopped
Cx x vss 1
Bx vss x I = v(enr) > {vdd/2} ? 1e12/v(tp) : -1e13*(v(x) + {tstart}/v(tp))
* out: high in the first half of each cycle, edges of about 2 % of the period
Bo out vss V = {vdd/2}*(1 + tanh(8*sin(6.283185307*v(x))))
.ends dco_beh
