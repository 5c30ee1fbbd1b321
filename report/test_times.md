Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of d404c33, 2026-12-18, nothing else of this session running on those cores: 1140 passed, 23 xfailed (the 19 rows of msr/unmet.py), 5526 s in all (92 min 6 s, venv and layout included); ca3aa9d on the same host took 5430 s, f8cfb24 5854 s. This host (Intel Xeon @ 2.00 GHz) is about 2 x slower than the one that measured b6c9d0a (2459 s). Issue 31 adds to tests/test_block.py (13 -> 44 tests, 574 s summed at ca3aa9d): the flow repairing at three corners, the per-corner OpenRCX extractions, 18 damaged SDCs, 5 RC, 2 flow and 1 RTL case.

# Where make test's time goes

pytest wall time 5223 s, make test wall time 5459 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 236 |
| tests/test_routing.py | 18 | 3712 |
| tests/test_liberty.py | 64 | 1359 |
| tests/test_signoff.py | 91 | 971 |
| tests/test_block.py | 44 | 794 |
| tests/test_strikes.py | 85 | 665 |
| tests/test_kit_validation.py | 7 | 578 |
| tests/test_pin_access.py | 29 | 542 |
| tests/test_libcheck.py | 65 | 381 |
| tests/test_retention.py | 43 | 273 |
| tests/test_liberty_entries.py | 27 | 195 |
| tests/test_retention_checks.py | 9 | 183 |
| tests/test_always_on.py | 9 | 131 |
| tests/test_lvs_damage.py | 17 | 131 |
| tests/test_cel_hold.py | 35 | 115 |
| tests/test_power_benches.py | 28 | 68 |
| tests/test_runs.py | 10 | 30 |
| tests/test_latch_schematic.py | 20 | 15 |
| tests/test_simcheck.py | 13 | 11 |
| tests/test_kit.py | 9 | 10 |
| tests/test_datasheet.py | 21 | 9 |
| tests/test_kitpins.py | 5 | 8 |
| tests/test_provenance.py | 50 | 8 |
| tests/test_unmet.py | 8 | 7 |
| tests/test_specify.py | 18 | 4 |
| tests/test_gates.py | 177 | 3 |
| tests/test_techcheck.py | 8 | 3 |
| tests/test_worst.py | 92 | 3 |
| tests/test_lef.py | 64 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
