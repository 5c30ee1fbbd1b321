Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 6ced212, 2026-12-17, no other job of this session on those two cores: 711 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2272 s in all (37 min 52 s, venv and layout included). Issue 27 adds tests/test_provenance.py (63 tests, 5 s summed: every committed document against its stamp, the planted cases, the header device study and the tech check regenerated).

# Where make test's time goes

pytest wall time 2121 s, make test wall time 2244 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 123 |
| tests/test_routing.py | 18 | 1339 |
| tests/test_liberty.py | 48 | 549 |
| tests/test_signoff.py | 90 | 499 |
| tests/test_strikes.py | 85 | 392 |
| tests/test_block.py | 12 | 322 |
| tests/test_pin_access.py | 29 | 259 |
| tests/test_kit_validation.py | 5 | 201 |
| tests/test_retention.py | 29 | 156 |
| tests/test_retention_checks.py | 9 | 94 |
| tests/test_always_on.py | 9 | 84 |
| tests/test_power_benches.py | 28 | 51 |
| tests/test_cel_hold.py | 35 | 49 |
| tests/test_runs.py | 10 | 41 |
| tests/test_latch_schematic.py | 20 | 9 |
| tests/test_datasheet.py | 21 | 7 |
| tests/test_simcheck.py | 13 | 6 |
| tests/test_provenance.py | 63 | 5 |
| tests/test_kit.py | 9 | 4 |
| tests/test_unmet.py | 8 | 4 |
| tests/test_kitpins.py | 5 | 4 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
