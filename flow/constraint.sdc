# Logic timing constraints
# Constrain beglo_ctrl for the flow in ps and fF (the asap7 Liberty's units)
current_design beglo_ctrl

# ---- clock: the 250 MHz reference, rising edge only
set period 4000
create_clock -name ref -period $period [get_ports clk_ref]
set_clock_uncertainty 20 [get_clocks ref]
set_clock_transition 20 [get_clocks ref]

# ---- 5 % derate on cells and nets, early and late, at both of the flow's corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drive and load at the ports
set non_clock_inputs [all_inputs -no_clocks]
# drive the inputs from the kit's small buffer, of whichever threshold the flow loads
set drv [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $drv -pin Y $non_clock_inputs
set_load 2.0 [all_outputs]
set_max_fanout 24 [current_design]

# ---- dec: the decision captured by the transistor flop in uo_latch on the falling edge of ref (the
# PFD's own ref net) and held a whole period; the logic reads it at the next rise. Its arrival is that
# flop's clock-to-output, ref fall to dec at vdd/2, at the slow corner ss_hot (0.665 V, 125 C,
# cspread 1.15, 1 fF on dec): dec_tcq_ps = 60.70 (dec rise 58.30, fall 60.70), from the run
# `python3 flow/dec_tcq.py` (ngspice 45, cells/uo_latch.sp alone, 2026-12-24). The flop hangs on the
# ideal ref, not on this block's tree, so the delay counts from the ref edge at the port.
set dec_tcq 60.7
set_input_delay -clock ref -clock_fall $dec_tcq [get_ports dec]

# ---- the register bus (we, addr, wdata) from the fabric, synchronous to the ref rise: it arrives
# at most half a period after the rise, and may change right at the rise (-min 0)
set bus_in [get_ports {we addr[*] wdata[*]}]
set_input_delay -clock ref -max [expr {0.5 * $period}] $bus_in
set_input_delay -clock ref -min 0 $bus_in

# ---- rst_n: asserted at any time (asynchronously) and released through beglo_rst_sync's two flops,
# whose first stage may go metastable by design. It keeps a bound (recovery, by the same half period
# as the bus), and has no removal (hold) check: an asynchronous input (exception: hold from rst_n).
set_input_delay -clock ref -max [expr {0.5 * $period}] [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- outputs: the codes and enables to the DCO, divider and latch (en retimed by the DCO's flop on
# the next ref rise), the status and rdata to the fabric: settled within three quarters of a period
# after the rise (-max: a quarter period for the outside), held past the rise (-min 0)
set_output_delay -clock ref -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]
