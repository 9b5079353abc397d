* pfd_beh: behavioural tristate PFD with the ports of cells/pfd.sp.
* Two flops clocked by ref and fb, cleared together after the reset delay trst (ps); en = 0 holds
* both cleared. Each input passes an adc_bridge, which can move an edge by up to one time step.
.subckt pfd_beh vdd vss en ref fb up dn trst=12 tcq=8
aadc [en ref fb] [den dref dfb] pfd_beh_adc
.model pfd_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
aone one pfd_beh_one
.model pfd_beh_one d_pullup(load=0)
aup one dref nul rst dup nup pfd_beh_ff
adn one dfb nul rst ddn ndn pfd_beh_ff
.model pfd_beh_ff d_dff(clk_delay={tcq*1e-12} reset_delay={max(tcq-2,1)*1e-12} set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
anul nul pfd_beh_zero
.model pfd_beh_zero d_pulldown(load=0)
* reset: both high, through the reset path of delay trst; or en low
* (AND trst - tcq, OR 1 ps, the flop's reset tcq - 2 ps and its output 1 ps)
aboth [dup ddn] both pfd_beh_and
.model pfd_beh_and d_and(rise_delay={max(trst-tcq,1)*1e-12} fall_delay=1e-12)
aor [both nen] rst pfd_beh_or
.model pfd_beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
ainv den nen pfd_beh_inv
.model pfd_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adac [dup ddn] [up dn] pfd_beh_dac
.model pfd_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2e-12 t_fall=2e-12)
.ends pfd_beh
