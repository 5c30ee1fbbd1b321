Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of c158509, 2026-12-17, no other job of this session running: 639 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2649 s in all (44 min 9 s, venv and layout included). Three clean runs of this change on this machine took 46 min 21 s, 39 min 41 s and 44 min 9 s; each step took 1.2 to 1.6 times what it took for 8256696 (27 min 50 s; routing 1529 s against 957 s here), while issue 25's hold tests add 58 s summed (test_cel_hold.py 6 s to 64 s).

# Where make test's time goes

pytest wall time 2490 s, make test wall time 2613 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 123 |
| tests/test_routing.py | 18 | 1529 |
| tests/test_liberty.py | 48 | 691 |
| tests/test_signoff.py | 90 | 604 |
| tests/test_strikes.py | 85 | 464 |
| tests/test_block.py | 12 | 407 |
| tests/test_pin_access.py | 29 | 311 |
| tests/test_kit_validation.py | 5 | 278 |
| tests/test_retention.py | 29 | 203 |
| tests/test_always_on.py | 9 | 107 |
| tests/test_cel_hold.py | 35 | 64 |
| tests/test_runs.py | 10 | 52 |
| tests/test_power_benches.py | 28 | 52 |
| tests/test_latch_schematic.py | 20 | 11 |
| tests/test_datasheet.py | 21 | 8 |
| tests/test_simcheck.py | 13 | 6 |
| tests/test_kit.py | 9 | 6 |
| tests/test_kitpins.py | 5 | 5 |
| tests/test_unmet.py | 8 | 5 |
| tests/test_techcheck.py | 8 | 2 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
