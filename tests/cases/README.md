# Test inputs of our own

Every file here was written by this project for the test named, most as a damaged copy of a good input
that the check under test must refuse. Files from elsewhere go into tests/fixtures/ with their origin.
tests/test_cases.py checks that each file below is here and each file here is below.

| file | origin | read by |
|---|---|---|
| bad_layout_source/msr_bad_1/layout.json | ours: a layout source with a gate pitch off the 0.12 um grid | tests/test_layout_source.py |
| block_platform_tech_lef.mk | ours: block/config.mk with the ORFS platform's tech LEF instead of the kit's | tests/test_kit.py |
| cel_hold_no_table.md | ours: a hold-time report without its table | tests/test_cel_hold.py |
| msr_cel2s_1_strong_keeper.spice | ours: cells/msr_cel2s_1/msr_cel2s_1.spice with the keeper as strong as the stacks | tests/test_cel_hold.py |
| netlist_extracted_like.spice | ours: msr_cel2_1 written in the shape of a Magic extraction | tests/test_simcheck.py |
| netlist_unknown_device.spice | ours: msr_cel2_1 with a diode the netlist reader does not know | tests/test_simcheck.py |
| pin_access/msr_cgcel2_1_stacked_clk.lef | ours: msr_cgcel2_1's LEF as first laid out (CLK and CLKN stacked) | tests/test_pin_access.py |
| pin_access/msr_hdr_1_sleep_blocked.lef | ours: msr_hdr_1's LEF as first composed (SLEEP boxed in) | tests/test_pin_access.py |
| pin_access/msr_stinv_1_low_y.lef | ours: msr_stinv_1's LEF as first laid out (Y below the access band) | tests/test_pin_access.py |
| power_benches_no_table.md | ours: a power-bench report section without its table | tests/test_datasheet.py |
| retention_no_restore.spice | ours: msr_bdfrbp_1's schematic without its RESTORE pin | tests/test_retention.py |
| runs_ngspice_started_directly.py.txt | ours: a module that starts ngspice other than through msr.spice | tests/test_runs.py |
| runs_wall_time.py.txt | ours: a module with limits by wall time | tests/test_runs.py |
| strike_mismatch_msr_cel2_1.spice | ours: Magic's extraction of msr_cel2_1 with one device narrowed | tests/test_strikes.py |
| tiny_two_supply.lib | ours: a two-cell Liberty with a VDD and a VDDAO leakage share, hand-written | tests/test_datasheet.py |
| unmet_plain_skip.py | ours: a module with a skip and an xfail that do not read msr/unmet.py | tests/test_unmet.py |
