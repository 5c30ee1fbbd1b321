Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 5ff0b3e, 2026-12-18, nothing else of this session running: 1154 passed, 23 xfailed (the 19 rows of msr/unmet.py), 2193 s in all (36 min 33 s, venv and layout included); 473907c took 2725 s on the same host with a 10 min pytest subset on cores 2-7. d404c33 took 5526 s on this machine earlier the same day, when it ran about 2 x slower (layout 236 s then), so those totals do not compare. Issue 32 adds 10 DRC runs of the abutment array and one DRC of msr_stinv_1 to tests/test_signoff.py (91 -> 101 tests), and makes every kit DRC single-threaded.

# Where make test's time goes

pytest wall time 2072 s, make test wall time 2168 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 96 |
| tests/test_routing.py | 18 | 1281 |
| tests/test_signoff.py | 101 | 649 |
| tests/test_liberty.py | 64 | 562 |
| tests/test_block.py | 44 | 282 |
| tests/test_strikes.py | 85 | 235 |
| tests/test_kit_validation.py | 7 | 231 |
| tests/test_pin_access.py | 29 | 185 |
| tests/test_libcheck.py | 65 | 147 |
| tests/test_retention.py | 43 | 118 |
| tests/test_retention_checks.py | 9 | 81 |
| tests/test_liberty_entries.py | 27 | 77 |
| tests/test_always_on.py | 9 | 65 |
| tests/test_lvs_damage.py | 17 | 49 |
| tests/test_cel_hold.py | 35 | 44 |
| tests/test_power_benches.py | 28 | 31 |
| tests/test_latch_schematic.py | 20 | 8 |
| tests/test_runs.py | 10 | 4 |
| tests/test_datasheet.py | 21 | 4 |
| tests/test_simcheck.py | 13 | 4 |
| tests/test_provenance.py | 50 | 4 |
| tests/test_kit.py | 9 | 4 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_kitpins.py | 5 | 2 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_worst.py | 92 | 1 |
| tests/test_gates.py | 181 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_specify.py | 18 | 0 |
| tests/test_lef_access.py | 15 | 0 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
