Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of b14988a, 2026-12-17, machine otherwise idle: 545 passed, 21 xfailed (the rows of msr/unmet.py), 1393 s in all (23 min 13 s, venv and layout included).

# Where make test's time goes

pytest wall time 1299 s, make test wall time 1369 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 70 |
| tests/test_signoff.py | 90 | 602 |
| tests/test_liberty.py | 48 | 540 |
| tests/test_pin_access.py | 29 | 356 |
| tests/test_strikes.py | 85 | 325 |
| tests/test_block.py | 12 | 227 |
| tests/test_kit_validation.py | 5 | 179 |
| tests/test_retention.py | 29 | 134 |
| tests/test_power_benches.py | 28 | 62 |
| tests/test_runs.py | 10 | 11 |
| tests/test_latch_schematic.py | 20 | 7 |
| tests/test_simcheck.py | 13 | 6 |
| tests/test_cel_hold.py | 7 | 6 |
| tests/test_unmet.py | 7 | 4 |
| tests/test_datasheet.py | 21 | 4 |
| tests/test_kit.py | 9 | 3 |
| tests/test_techcheck.py | 8 | 2 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_specify.py | 18 | 0 |
| tests/test_lef.py | 64 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |


