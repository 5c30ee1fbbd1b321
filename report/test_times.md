Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of b6c9d0a, 2026-12-18, nothing else of this session running: 808 passed, 23 xfailed (the 19 rows of msr/unmet.py), 2459 s in all (40 min 59 s, venv and layout included); 476c4a1 before it took 34 min 22 s. Issue 29 adds tests/test_libcheck.py (204 s summed), tests/test_liberty_entries.py (99 s), one off-grid arc per (pin, timing_type) and the sequential cells' pulse widths and clock power in the sample (tests/test_liberty.py 652 s, 496 s before), and the kit's pulse widths (tests/test_kit_validation.py 280 s, 193 s before); tests/test_routing.py took 1635 s (1508 s before, no change of its own).

# Where make test's time goes

pytest wall time 2322 s, make test wall time 2434 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 112 |
| tests/test_routing.py | 18 | 1635 |
| tests/test_liberty.py | 64 | 652 |
| tests/test_signoff.py | 90 | 451 |
| tests/test_block.py | 12 | 300 |
| tests/test_kit_validation.py | 7 | 280 |
| tests/test_strikes.py | 85 | 273 |
| tests/test_pin_access.py | 29 | 232 |
| tests/test_libcheck.py | 65 | 204 |
| tests/test_retention.py | 29 | 145 |
| tests/test_liberty_entries.py | 28 | 99 |
| tests/test_retention_checks.py | 9 | 88 |
| tests/test_always_on.py | 9 | 76 |
| tests/test_cel_hold.py | 35 | 51 |
| tests/test_power_benches.py | 28 | 34 |
| tests/test_latch_schematic.py | 20 | 9 |
| tests/test_datasheet.py | 21 | 8 |
| tests/test_runs.py | 10 | 5 |
| tests/test_kit.py | 9 | 5 |
| tests/test_provenance.py | 50 | 4 |
| tests/test_simcheck.py | 13 | 4 |
| tests/test_kitpins.py | 5 | 4 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_verilog_power.py | 45 | 0 |
| tests/test_specify.py | 18 | 0 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_cases.py | 3 | 0 |
