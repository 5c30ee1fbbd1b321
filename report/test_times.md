Measured: `HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 473907c, 2026-12-18: 1154 passed, 23 xfailed (the 19 rows of msr/unmet.py), 2725 s in all (45 min 25 s, venv and layout included). Other work of this session ran on cores 2-7 meanwhile (a 10 min pytest subset). d404c33 took 5526 s on this machine earlier the same day, when it ran about 2 x slower (layout 236 s then, 122 s now), so the two totals do not compare. Issue 32 adds 10 DRC runs of the abutment array (the slowest 51 s) and one DRC of msr_stinv_1 to tests/test_signoff.py (91 -> 101 tests), and makes every kit DRC single-threaded. 53212e1 changes one test line after this run.

# Where make test's time goes

pytest wall time 2569 s, make test wall time 2691 s.

| step | tests | summed time s |
|---|---|---|
| layout (make test, before pytest) | - | 122 |
| tests/test_routing.py | 18 | 1646 |
| tests/test_signoff.py | 101 | 860 |
| tests/test_liberty.py | 64 | 625 |
| tests/test_block.py | 44 | 389 |
| tests/test_strikes.py | 85 | 290 |
| tests/test_kit_validation.py | 7 | 268 |
| tests/test_pin_access.py | 29 | 203 |
| tests/test_libcheck.py | 65 | 162 |
| tests/test_retention.py | 43 | 143 |
| tests/test_liberty_entries.py | 27 | 94 |
| tests/test_retention_checks.py | 9 | 87 |
| tests/test_always_on.py | 9 | 83 |
| tests/test_lvs_damage.py | 17 | 60 |
| tests/test_cel_hold.py | 35 | 52 |
| tests/test_power_benches.py | 28 | 36 |
| tests/test_latch_schematic.py | 20 | 10 |
| tests/test_datasheet.py | 21 | 6 |
| tests/test_kit.py | 9 | 5 |
| tests/test_provenance.py | 50 | 5 |
| tests/test_simcheck.py | 13 | 4 |
| tests/test_runs.py | 10 | 4 |
| tests/test_unmet.py | 8 | 3 |
| tests/test_kitpins.py | 5 | 3 |
| tests/test_techcheck.py | 8 | 1 |
| tests/test_gates.py | 181 | 1 |
| tests/test_worst.py | 92 | 1 |
| tests/test_lef.py | 64 | 1 |
| tests/test_verilog_power.py | 45 | 1 |
| tests/test_specify.py | 18 | 1 |
| tests/test_lef_access.py | 15 | 0 |
| tests/test_edge_keepout.py | 15 | 0 |
| tests/test_flow_fragment.py | 4 | 0 |
| tests/test_targets.py | 12 | 0 |
| tests/test_layout_source.py | 3 | 0 |
| tests/test_cases.py | 3 | 0 |
