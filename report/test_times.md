Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of e9beb96, 2026-12-17, no other job of this session running: 648 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2036 s in all (33 min 56 s, venv and layout included); an earlier clean run of this change (aa08f1e) took 37 min 26 s. Issue 26 adds tests/test_retention_checks.py (95 s summed) and five constraint bisections to the sequential sample (test_sequential_cell_sample_regenerated_equals_committed: msr_bdfrbp_1 137 s, msr_ldfrbp_1 67 s).

# Where make test's time goes

pytest wall time 1878 s, make test wall time 2004 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 126 |
| tests/test_routing.py | 18 | 1107 |
| tests/test_liberty.py | 48 | 611 |
| tests/test_signoff.py | 90 | 436 |
| tests/test_block.py | 12 | 291 |
| tests/test_strikes.py | 85 | 273 |
| tests/test_pin_access.py | 29 | 232 |
| tests/test_kit_validation.py | 5 | 213 |
| tests/test_retention.py | 29 | 146 |
| tests/test_retention_checks.py | 9 | 95 |
| tests/test_always_on.py | 9 | 77 |
| tests/test_cel_hold.py | 35 | 67 |
| tests/test_power_benches.py | 28 | 41 |
| tests/test_runs.py | 10 | 28 |
| tests/test_latch_schematic.py | 20 | 12 |
| tests/test_datasheet.py | 21 | 10 |
| tests/test_kit.py | 9 | 7 |
| tests/test_kitpins.py | 5 | 5 |
| tests/test_simcheck.py | 13 | 5 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_cases.py | 3 | 0 |
