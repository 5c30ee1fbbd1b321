# Test inputs of our own

Every file here was written by this project for the test named, most as a damaged copy of a good input
that the check under test must refuse. Files from elsewhere go into tests/fixtures/ with their origin.
tests/test_cases.py checks that each file below is here and each file here is below.

| file | origin | read by |
|---|---|---|
| always_on_config.mk | ours: an ORFS config of always_on_design.v with the kit's and the msr cells' views and flow/msr_always_on.tcl on the step hooks | tests/test_always_on.py |
| always_on_design.sdc | ours: the clock and I/O timing of always_on_design.v | tests/test_always_on.py |
| always_on_design.v | ours: an accumulator synthesised onto kit cells with an msr_aobuf_1 on every input but the clock and an msr_isolo_1 on every output | tests/test_always_on.py |
| always_on_minus_one.tcl | ours: a step hook that runs flow/msr_always_on.tcl, then lifts its protection from one msr_aobuf_1 | tests/test_always_on.py |
| bad_layout_source/msr_bad_1/layout.json | ours: a layout source with a gate pitch off the 0.12 um grid | tests/test_layout_source.py |
| block_platform_tech_lef.mk | ours: block/config.mk with the ORFS platform's tech LEF instead of the kit's | tests/test_kit.py |
| cel_hold_fixed_step.sp | ours: an independent deck of issue 25's case (msr_cel2_1 held low, B moved) on one fixed maximum step, measured by ngspice's .meas | tests/test_cel_hold.py |
| cel_hold_no_table.md | ours: a hold-time report without its table | tests/test_cel_hold.py |
| kitpins_band_edge.lef | ours: two kit-like cells whose pin A ends 5 nm below and 5 nm above the lowest y a Via1 pad clears the VDDAO stripe (1.115) | tests/test_kitpins.py |
| msr_cedlhq_1_status_header.spice | ours: cells/msr_cedlhq_1/msr_cedlhq_1.spice at c7731e2 (issue 27), its header saying `Layout: not closed yet` | tests/test_provenance.py |
| msr_cel2s_1_strong_keeper.spice | ours: cells/msr_cel2s_1/msr_cel2s_1.spice with the keeper as strong as the stacks | tests/test_cel_hold.py |
| netlist_extracted_like.spice | ours: msr_cel2_1 written in the shape of a Magic extraction | tests/test_simcheck.py |
| netlist_unknown_device.spice | ours: msr_cel2_1 with a diode the netlist reader does not know | tests/test_simcheck.py |
| pin_access/msr_cgcel2_1_stacked_clk.lef | ours: msr_cgcel2_1's LEF as first laid out (CLK and CLKN stacked) | tests/test_pin_access.py |
| pin_access/msr_hdr_1_sleep_blocked.lef | ours: msr_hdr_1's LEF as first composed (SLEEP boxed in) | tests/test_pin_access.py |
| pin_access/msr_stinv_1_low_y.lef | ours: msr_stinv_1's LEF as first laid out (Y below the access band) | tests/test_pin_access.py |
| power_benches_no_table.md | ours: a power-bench report section without its table | tests/test_datasheet.py |
| retention_no_restore.spice | ours: msr_bdfrbp_1's schematic without its RESTORE pin | tests/test_retention.py |
| retention_pin_check.sp | ours: an independent deck of one trial of a retention pin's setup or hold (issue 26): msr_bdfrbp_1's RESTORE and SAVE, msr_ldfrbp_1's RETN, one fixed maximum step, measured by ngspice's .meas | tests/test_retention_checks.py |
| runs_ngspice_started_directly.py.txt | ours: a module that starts ngspice other than through msr.spice | tests/test_runs.py |
| runs_wall_time.py.txt | ours: a module with limits by wall time | tests/test_runs.py |
| strike_mismatch_msr_cel2_1.spice | ours: Magic's extraction of msr_cel2_1 with one device narrowed | tests/test_strikes.py |
| strikes_edfac15.md | ours: report/strikes.md as committed at c7731e2 (last written at edfac15, before msr_cedlhq_1's pin windows), the stale report of issue 27 | tests/test_provenance.py |
| tiny_two_supply.lib | ours: a two-cell Liberty with a VDD and a VDDAO leakage share, hand-written | tests/test_datasheet.py |
| unmet_plain_skip.py | ours: a module with a skip and an xfail that do not read msr/unmet.py | tests/test_unmet.py |
| routing/msr_bdfrbp_1_reset_b_boxed.lef | ours: cells/msr_bdfrbp_1/msr_bdfrbp_1.lef as committed before issue 15 (2a2db20), whose RESET_B the routing test found boxed in | tests/test_lef_access.py |
| routing/msr_ldfrbp_1_q_on_own_metal2.lef | ours: cells/msr_ldfrbp_1/msr_ldfrbp_1.lef as committed before issue 15 (2a2db20), whose Q the router shorted into the cell's own Metal2 | tests/test_lef_access.py |
