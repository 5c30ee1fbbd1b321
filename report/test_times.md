Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 6917c5f, 2026-12-17, machine otherwise idle: 639 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2381 s in all (39 min 41 s, venv and layout included). Every step took 1.3 to 1.5 times what it took for 8256696 on the same command (layout 160 s against 106 s, routing 1345 against 957): the machine, not the change; issue 25's hold tests add 73 s summed (test_cel_hold.py 6 s to 79 s).

# Where make test's time goes

pytest wall time 2179 s, make test wall time 2339 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 160 |
| tests/test_routing.py | 18 | 1345 |
| tests/test_liberty.py | 48 | 587 |
| tests/test_signoff.py | 90 | 489 |
| tests/test_block.py | 12 | 394 |
| tests/test_strikes.py | 85 | 368 |
| tests/test_kit_validation.py | 5 | 286 |
| tests/test_pin_access.py | 29 | 245 |
| tests/test_retention.py | 29 | 189 |
| tests/test_always_on.py | 9 | 107 |
| tests/test_cel_hold.py | 35 | 79 |
| tests/test_runs.py | 10 | 50 |
| tests/test_power_benches.py | 28 | 38 |
| tests/test_latch_schematic.py | 20 | 14 |
| tests/test_datasheet.py | 21 | 9 |
| tests/test_kit.py | 9 | 6 |
| tests/test_simcheck.py | 13 | 6 |
| tests/test_kitpins.py | 5 | 6 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_techcheck.py | 8 | 2 |
| tests/test_lef.py | 64 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_cases.py | 3 | 0 |
