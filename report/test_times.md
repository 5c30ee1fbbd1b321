Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of ca3aa9d, 2026-12-18, nothing else of this session running: 1089 passed, 23 xfailed (the 19 rows of msr/unmet.py), 5430 s in all (90 min 30 s, venv and layout included); e0a2217 on the same host took 4926 s. This host (Intel Xeon @ 2.00 GHz) is about 2 x slower than the one that measured b6c9d0a (2459 s): every step took 1.9 .. 2.2 x as long with no change of its own. Issue 30 adds tests/test_lvs_damage.py (about 114 s summed), tests/test_gates.py and tests/test_worst.py (2 s each), 14 report checks in tests/test_retention.py (no new runs) and a copy-check case in tests/test_signoff.py: on the earlier host about 1 min more than b6c9d0a.

# Where make test's time goes

pytest wall time 5096 s, make test wall time 5374 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 277 |
| tests/test_routing.py | 18 | 3843 |
| tests/test_liberty.py | 64 | 1320 |
| tests/test_signoff.py | 91 | 978 |
| tests/test_block.py | 13 | 574 |
| tests/test_pin_access.py | 29 | 565 |
| tests/test_kit_validation.py | 7 | 550 |
| tests/test_strikes.py | 85 | 531 |
| tests/test_libcheck.py | 65 | 387 |
| tests/test_retention.py | 43 | 268 |
| tests/test_retention_checks.py | 9 | 213 |
| tests/test_liberty_entries.py | 27 | 171 |
| tests/test_always_on.py | 9 | 140 |
| tests/test_cel_hold.py | 35 | 123 |
| tests/test_lvs_damage.py | 17 | 119 |
| tests/test_power_benches.py | 28 | 80 |
| tests/test_runs.py | 10 | 38 |
| tests/test_latch_schematic.py | 20 | 19 |
| tests/test_datasheet.py | 21 | 17 |
| tests/test_provenance.py | 50 | 10 |
| tests/test_kit.py | 9 | 9 |
| tests/test_kitpins.py | 5 | 9 |
| tests/test_simcheck.py | 13 | 8 |
| tests/test_unmet.py | 8 | 7 |
| tests/test_gates.py | 157 | 3 |
| tests/test_worst.py | 92 | 3 |
| tests/test_techcheck.py | 8 | 2 |
| tests/test_lef.py | 64 | 2 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_cases.py | 3 | 0 |
