# msr_block: one clock; the region's power-management lines are ordinary synchronous paths
# (the header chain's acknowledge enters through a two-flop synchroniser, ack_sync).
# Every value here is a sign-off condition stated in msr/block/spec.py, with its source; the block's
# sign-off (msr.block.signoff) writes back what OpenSTA applied and tests/test_block.py compares it.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set non_clk [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $non_clk
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.006 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clk
# On-chip variation: every delay (cells and nets, clock and data) 5 % either way.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# Electrical limits for every pin, ours included (capacitance: each driver's own Liberty limit).
set_max_transition 2.5074 [current_design]
set_max_fanout 8 [current_design]
# The header chain is slow on purpose (each header's SLEEP buffer, soft start; ~5 ns a stage at
# slow_1p08V_125C) and its acknowledge goes through the synchroniser ack_sync: the sequencer waits
# for it, so it gets three clock periods, not one. Still a constrained path, checked at every corner.
set_max_delay [expr {3 * $clk_period}] -through [get_pins g_hdr1/SLEEP]
# msr_cgcel2_1's phase is SLEEP (g_cgc, block/msr_block.v): the sequencer changes SLEEP only while ISO holds
# the region's clock low (clk_en falls with ISO, cycles before SLEEP rises, and rises cycles after it falls),
# so no edge of the region's clock captures at the edge that launches it: no hold check through the cell's
# phase pins (the RTL run of block/msr_block_tb.v checks that premise). Their setup paths stay single-cycle.
set_false_path -hold -through [get_pins {g_cgc/CLK g_cgc/CLKN}]
# The latches' RETN has no check in their Liberty (a retention pin): the sequencer changes it while the
# region's clock is gated, and it must still settle within one period like every control line.
set retn_pins [get_pins -quiet g_*/RETN]
if {[llength $retn_pins]} { set_max_delay $clk_period -to $retn_pins }
