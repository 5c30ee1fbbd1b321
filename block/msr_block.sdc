# msr_block: one clock; the region's power-management lines are ordinary synchronous paths
# (the header chain's acknowledge enters through a two-flop synchroniser, ack_sync).
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set non_clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clk
# The header chain is slow on purpose (each header's SLEEP buffer, soft start; ~5 ns a stage at
# slow_1p08V_125C) and its acknowledge goes through the synchroniser ack_sync: the sequencer waits
# for it, so it gets three clock periods, not one. Still a constrained path, checked at every corner.
set_max_delay [expr {3 * $clk_period}] -through [get_pins g_hdr1/SLEEP]
# The latches' RETN has no check in their Liberty (a retention pin): the sequencer changes it while the
# region's clock is gated, and it must still settle within one period like every control line.
set retn_pins [get_pins -quiet g_*/RETN]
if {[llength $retn_pins]} { set_max_delay $clk_period -to $retn_pins }
