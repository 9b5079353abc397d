* phase_pd: BEGLO phase-domain DCO and divider
* The models dco_pd_fit (dco_phase) and div_pd_fit (div_phase) come from the fit's include file.
.subckt dco_pd vdd vss en ref c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out enr tq=15e-12
* retime en on ref's rising edge, as dco_core does: the bridges and the flop's output take 3 ps of tq
aen [en ref] [den dref] dco_pd_adc
ar den dref nul nul enrd nenrd dco_pd_ff
anul nul dco_pd_zero
ab [enrd] [enr] dco_pd_dac
.model dco_pd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dco_pd_ff d_dff(clk_delay={tq-3e-12} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dco_pd_zero d_pulldown(load=0)
.model dco_pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
* the phase state against the reference's; out carries it (1 V a cycle)
Nph vdd vss enr c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 kick out dco_pd_fit
.ends dco_pd

.subckt div_pd vdd vss clk en n4 n3 n2 n1 n0 fb
* fb from the DCO's phase on clk
Nph vdd vss clk en n4 n3 n2 n1 n0 fbi div_pd_fit
* a source resistance, so a stiff load can't stall the solver
Rfb fbi fb 100
.ends div_pd
