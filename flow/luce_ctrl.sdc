# luce_ctrl: timing constraints (ASAP7: times in ps, loads in fF). The flow reads them before the
# clock tree with ideal clocks; once ::clock_tree_built is 1 they are read again with the clocks
# propagated. Ports and leaf pins only: sign-off reads the layout flat.

set ref_period 3200.0   ;# ref, 312.5 MHz
# ref's duty: the specification gives the reference none, and a crystal buffer gives 45 to 55 %.
# The waveform states the middle, 50 %; the half-cycle paths (launched on one edge of ref and
# captured on the other) then take an uncertainty of 5 % of the period more in each direction, so
# that each is timed in the shorter phase that the range allows, 45 % (1440 ps): rise to fall is
# the high phase (short at 45 % duty), fall to rise the low phase (short at 55 %). Hold on those
# paths takes the same, for the edge that moves the other way.
set ref_duty_min 0.45
set ref_duty_max 0.55
set ref_high [expr {$ref_period / 2.0}]
set ref_duty_unc [expr {$ref_high - $ref_duty_min * $ref_period}]   ;# 160 ps
if {abs($ref_duty_max * $ref_period - $ref_high - $ref_duty_unc) > 0.01} {
    error "luce_ctrl.sdc: the duty range is not centred on the waveform"
}
# fb at its fastest: the ring's highest band in the factorial's worst trial (ff, 125 C, 0.735 V,
# doc/doe.md) is 6.805 GHz, 567 MHz at N = 12 (1763 ps); the period is taken 3.7 % shorter
set fb_period 1700.0

set clk_unc 20.0
create_clock -name ref -period $ref_period -waveform [list 0.0 $ref_high] [get_ports clk]
create_clock -name fb  -period $fb_period  [get_ports fb]
set_clock_uncertainty $clk_unc [all_clocks]
set_clock_uncertainty -rise_from [get_clocks ref] -fall_to [get_clocks ref] \
    [expr {$clk_unc + $ref_duty_unc}]
set_clock_uncertainty -fall_from [get_clocks ref] -rise_to [get_clocks ref] \
    [expr {$clk_unc + $ref_duty_unc}]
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
# two-flop release, and the watchdog's lost bit gating the lock flag (a status level). A Gray
# word's bits must reach their first flops within one period of the clock that launches them
# (the word's fastest change), so that a sample mixes at most two adjacent words. OpenSTA spells
# SDC's -datapath_only as -ignore_clock_latency: data path only, so the launch tree's skew is
# budgeted here and checked on the routed design (flow/flow.py reads fb's latency spread).
#   ref -> fb: ref's 3-bit Gray count changes every 3200 ps; held to fb's period, 1700 ps.
#   fb -> ref: fb's Gray count changes every fb period (1700 ps at the fastest): held to 1500 ps
#   with the fb tree's skew, 1500 - fb_launch_skew of data path (the request into ref's flops
#   too). The watchdog's lost bit reaches the lock flag and the register read as a status level,
#   no Gray word: fb to the output ports keeps ref's period, as before.
set fb_launch_skew 100.0
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]  $fb_period
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks ref] \
    [expr {1500.0 - $fb_launch_skew}]
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [all_outputs] $ref_period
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
# falling edge (luce_accum), so it has the high phase (1440 ps at 45 % duty) less 150 ps; the
# retimed decision then only selects between next states worked out from the rising edge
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
