Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 476c4a1, 2026-12-18, no other job of this session on those two cores (routing trials on cores 2-7): 698 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2062 s in all (34 min 22 s, venv and layout included); 7552a91 before it took 40 min 39 s. Issue 28 moves the routing test to 16 rows at every row phase (tests/test_routing.py 1508 s summed, 1260 s before).

# Where make test's time goes

pytest wall time 1926 s, make test wall time 2036 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 111 |
| tests/test_routing.py | 18 | 1508 |
| tests/test_liberty.py | 48 | 496 |
| tests/test_signoff.py | 90 | 385 |
| tests/test_block.py | 12 | 296 |
| tests/test_strikes.py | 85 | 249 |
| tests/test_pin_access.py | 29 | 234 |
| tests/test_kit_validation.py | 5 | 193 |
| tests/test_retention.py | 29 | 138 |
| tests/test_retention_checks.py | 9 | 83 |
| tests/test_always_on.py | 9 | 75 |
| tests/test_cel_hold.py | 35 | 45 |
| tests/test_power_benches.py | 28 | 33 |
| tests/test_latch_schematic.py | 20 | 8 |
| tests/test_datasheet.py | 21 | 5 |
| tests/test_runs.py | 10 | 4 |
| tests/test_simcheck.py | 13 | 4 |
| tests/test_provenance.py | 50 | 4 |
| tests/test_kit.py | 9 | 4 |
| tests/test_kitpins.py | 5 | 3 |
| tests/test_unmet.py | 8 | 2 |
| tests/test_specify.py | 18 | 1 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_verilog_power.py | 45 | 0 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
