* uo_latch_lvl: behavioural decision latch set by uo's level
* set while uo is high once the clear releases, as the transistor SR latch: an up pulse that lasts
* over the clear (fb over a period late, in acquisition) sets it again
.subckt uo_latch_lvl vdd vss uo ref kick_en dec kick tcq=15 tclr=40
aadc [uo ref kick_en] [duo dref dken] ul_lvl_adc
.model ul_lvl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one ul_lvl_one
.model ul_lvl_one d_pullup(load=0)
anul nul ul_lvl_zero
.model ul_lvl_zero d_pulldown(load=0)
* set while uo is high outside the clear
aset [duo nclr] set ul_lvl_and
anclr clr nclr ul_lvl_inv
alat one duo set clr lat nlat ul_lvl_ff
.model ul_lvl_ff d_dff(clk_delay=1e-12 reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aninv dref nref ul_lvl_inv
.model ul_lvl_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
acap lat nref nul nul ddec nddec ul_lvl_cap
.model ul_lvl_cap d_dff(clk_delay={tcq*1e-12} reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
adly dref drefd ul_lvl_dly
.model ul_lvl_dly d_buffer(rise_delay={tclr*1e-12} fall_delay={tclr*1e-12})
aclr [dref drefd] clr ul_lvl_nor
.model ul_lvl_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
akick [ddec dken] dkick ul_lvl_and
.model ul_lvl_and d_and(rise_delay=1e-12 fall_delay=1e-12)
adac [ddec dkick] [dec kick] ul_lvl_dac
.model ul_lvl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.ends uo_latch_lvl
