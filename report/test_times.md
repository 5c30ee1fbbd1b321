Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 7552a91, 2026-12-17, no other job of this session on those two cores: 698 passed, 22 xfailed (the 18 rows of msr/unmet.py), 2439 s in all (40 min 39 s, venv and layout included); the clean run of 6ced212 before it took 37 min 52 s. Issue 27 adds tests/test_provenance.py (every committed document but the datasheets against its stamp, the planted cases, the header device study and the tech check regenerated).

# Where make test's time goes

pytest wall time 2233 s, make test wall time 2397 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 165 |
| tests/test_routing.py | 18 | 1260 |
| tests/test_liberty.py | 48 | 678 |
| tests/test_signoff.py | 90 | 435 |
| tests/test_block.py | 12 | 434 |
| tests/test_strikes.py | 85 | 386 |
| tests/test_pin_access.py | 29 | 300 |
| tests/test_kit_validation.py | 5 | 262 |
| tests/test_retention.py | 29 | 204 |
| tests/test_always_on.py | 9 | 104 |
| tests/test_retention_checks.py | 9 | 95 |
| tests/test_cel_hold.py | 35 | 66 |
| tests/test_runs.py | 10 | 52 |
| tests/test_power_benches.py | 28 | 45 |
| tests/test_latch_schematic.py | 20 | 12 |
| tests/test_datasheet.py | 21 | 8 |
| tests/test_kit.py | 9 | 7 |
| tests/test_provenance.py | 50 | 5 |
| tests/test_kitpins.py | 5 | 5 |
| tests/test_simcheck.py | 13 | 4 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_specify.py | 18 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_lef_access.py | 15 | 1 |
| tests/test_edge_keepout.py | 15 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_cases.py | 3 | 0 |
