* gfilt_beh: behavioural glitch filter with the ports of cells/gfilt.sp.
* uo = up AND (up delayed by dtf): a pulse of up shorter than dtf does not pass (XSPICE delays are
* transport delays, so the delayed copy never overlaps it).
.subckt gfilt_beh vdd vss up uo dtf=17
aadc [up] [dup] gfilt_beh_adc
.model gfilt_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adly dup dupd gfilt_beh_buf
.model gfilt_beh_buf d_buffer(rise_delay={dtf*1e-12} fall_delay={dtf*1e-12})
aand [dup dupd] duo gfilt_beh_and
.model gfilt_beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
adac [duo] [uo] gfilt_beh_dac
.model gfilt_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.ends gfilt_beh
