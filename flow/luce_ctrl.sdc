# luce_ctrl: timing constraints (ASAP7: times in ps, loads in fF). The flow reads them before the
# clock tree with ideal clocks; once ::clock_tree_built is 1 they are read again with the clocks
# propagated. Ports and leaf pins only: sign-off reads the layout flat.

set ref_period 3200.0   ;# ref, 312.5 MHz
# fb at its fastest: the ring's highest band at the fast crossing (ff, 125 C, 0.665 V) is about
# 6.3 GHz, 525 MHz at N = 12; the period is taken 12 % shorter (588 MHz, a ring at 7.06 GHz)
set fb_period 1700.0

create_clock -name ref -period $ref_period [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]
set_clock_uncertainty 20 [all_clocks]
# the 5 % derate that sign-off reads the routed logic with, early and late, so that the flow
# repairs against it too
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ref and fb are asynchronous. Every path between them is a synchronised crossing: fb's Gray count
# into ref's two flops (luce_fcount), ref's Gray count and the acknowledge and closed bits into
# fb's two flops and the request back into ref's (luce_refwd), the reset's release into fb's own
# two-flop release, and the watchdog's lost bit gating the lock flag (a status level). Each is
# held to one period of its destination clock, data path only (the clocks' latencies left out),
# so that a Gray word moves one bit at a time at its synchroniser. OpenSTA spells SDC's
# -datapath_only as -ignore_clock_latency.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]  $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks ref] $ref_period
# their edges are unrelated, so no hold relation between them holds: the first flop of each
# synchroniser takes the sample, early or late
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks ref]

set_input_transition 20 [all_inputs]
set_load 2.0 [all_outputs]   ;# a kit inverter's gate and its wire at each pin

# rst_n: asserted asynchronously and released on ref through two flops (luce_ctrl), so the port
# has no timing of its own; the released reset is timed inside as recovery and removal on ref
set_false_path -from [get_ports rst_n]

# bb: the StrongARM's decision, 30 to 150 ps after ref rises as it settles; it is retimed on ref's
# falling edge (luce_accum), so it has half a period less 150 ps
set_input_delay -clock ref -max 150 [get_ports bb]
set_input_delay -clock ref -min 30  [get_ports bb]

# the register port, on ref: the host's inputs arrive at 30 % of the cycle and it takes reg_rdata
# (a combinational read of reg_addr) 30 % of the cycle before the next edge
set reg_io [expr {0.30 * $ref_period}]
set_input_delay  -clock ref $reg_io [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay -clock ref $reg_io [get_ports {reg_rdata[*]}]

# the ring's band and DAC bits reach the ring through kit drivers: they must settle within an
# eighth of a reference cycle (400 ps) of ref's edge, so that a code step lands early in its cycle
set fast_out [expr {$ref_period - $ref_period / 8.0}]
set_output_delay -clock ref -max $fast_out [get_ports {band[*] dac[*]}]
set_output_delay -clock ref -min 0 [get_ports {band[*] dac[*]}]

# the other analog-facing and status outputs change at window boundaries, with settle cycles
# after: half a cycle
set slow_out [expr {$ref_period / 2.0}]
set_output_delay -clock ref -max $slow_out \
    [get_ports {sel[*] trim[*] fup fdn half open bias_en lock cal_fail ref_lost}]
set_output_delay -clock ref -min 0 \
    [get_ports {sel[*] trim[*] fup fdn half open bias_en lock cal_fail ref_lost}]
