Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of f8cfb24, 2026-12-18, nothing else of this session running on those cores: 1139 passed, 23 xfailed (the 19 rows of msr/unmet.py), 5854 s in all (97 min 34 s, venv and layout included); ca3aa9d on the same host took 5430 s. This host (Intel Xeon @ 2.00 GHz) is about 2 x slower than the one that measured b6c9d0a (2459 s). Issue 31 adds to tests/test_block.py (13 -> 43 tests, 574 -> 873 s summed): the flow repairing at three corners, the per-corner OpenRCX extractions, 18 damaged SDCs, 5 RC and 2 flow cases. test_liberty (1320 -> 1523 s) and test_strikes (531 -> 679 s) changed nothing of their own: the host's load.

# Where make test's time goes

pytest wall time 5513 s, make test wall time 5791 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 277 |
| tests/test_routing.py | 18 | 3790 |
| tests/test_liberty.py | 64 | 1523 |
| tests/test_signoff.py | 91 | 940 |
| tests/test_block.py | 43 | 873 |
| tests/test_strikes.py | 85 | 679 |
| tests/test_kit_validation.py | 7 | 617 |
| tests/test_pin_access.py | 29 | 551 |
| tests/test_libcheck.py | 65 | 434 |
| tests/test_retention.py | 43 | 329 |
| tests/test_liberty_entries.py | 27 | 239 |
| tests/test_always_on.py | 9 | 190 |
| tests/test_retention_checks.py | 9 | 156 |
| tests/test_lvs_damage.py | 17 | 138 |
| tests/test_cel_hold.py | 35 | 119 |
| tests/test_power_benches.py | 28 | 90 |
| tests/test_runs.py | 10 | 42 |
| tests/test_latch_schematic.py | 20 | 20 |
| tests/test_datasheet.py | 21 | 12 |
| tests/test_provenance.py | 50 | 11 |
| tests/test_simcheck.py | 13 | 10 |
| tests/test_kit.py | 9 | 9 |
| tests/test_kitpins.py | 5 | 8 |
| tests/test_unmet.py | 8 | 7 |
| tests/test_specify.py | 18 | 5 |
| tests/test_techcheck.py | 8 | 3 |
| tests/test_gates.py | 177 | 3 |
| tests/test_worst.py | 92 | 2 |
| tests/test_lef.py | 64 | 2 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_edge_keepout.py | 15 | 1 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
