* uo_latch_beh: behavioural decision latch with the ports of cells/uo_latch.sp.
* A rising edge of uo sets the latch; a flop on ref's falling edge captures it into dec (held a
* whole period); the latch clears while ref and ref delayed by tclr are both low, after the capture
* (D2). kick = dec AND kick_en: two-sided, it follows the capture for the whole period after it
* (review R1), as cells/uo_latch.sp does.
.subckt uo_latch_beh vdd vss uo ref kick_en dec kick tcq=15 tclr=40
aadc [uo ref kick_en] [duo dref dken] ul_beh_adc
.model ul_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one ul_beh_one
.model ul_beh_one d_pullup(load=0)
anul nul ul_beh_zero
.model ul_beh_zero d_pulldown(load=0)
alat one duo nul clr lat nlat ul_beh_ff
.model ul_beh_ff d_dff(clk_delay=1e-12 reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aninv dref nref ul_beh_inv
.model ul_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
acap lat nref nul nul ddec nddec ul_beh_cap
.model ul_beh_cap d_dff(clk_delay={tcq*1e-12} reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adly dref drefd ul_beh_dly
.model ul_beh_dly d_buffer(rise_delay={tclr*1e-12} fall_delay={tclr*1e-12})
aclr [dref drefd] clr ul_beh_nor
.model ul_beh_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
akick [ddec dken] dkick ul_beh_and
.model ul_beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
adac [ddec dkick] [dec kick] ul_beh_dac
.model ul_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.ends uo_latch_beh
