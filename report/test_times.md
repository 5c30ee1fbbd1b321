Measured: `taskset -c 0,1 bash .ci/run` on a fresh clone of 85b2a1a, 2026-12-16, machine otherwise idle: 504 passed, 7 xfailed, 2409 s in all (venv and layout included).

# Where make test's time goes

pytest wall time 2256 s, make test wall time 2381 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 125 |
| tests/test_signoff.py | 90 | 1174 |
| tests/test_liberty.py | 48 | 950 |
| tests/test_strikes.py | 82 | 909 |
| tests/test_block.py | 12 | 475 |
| tests/test_pin_access.py | 29 | 369 |
| tests/test_power_benches.py | 28 | 249 |
| tests/test_retention.py | 23 | 183 |
| tests/test_simcheck.py | 13 | 30 |
| tests/test_latch_schematic.py | 20 | 21 |
| tests/test_cel_hold.py | 7 | 19 |
| tests/test_datasheet.py | 21 | 7 |
| tests/test_techcheck.py | 8 | 2 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_layout_source.py | 3 | 0 |
