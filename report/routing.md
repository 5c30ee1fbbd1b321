# Routing test (msr.signoff.routing, `make routing`)

Each cell: 16 instances (7 x phases against the 0.42 um Metal2 pitch, R0 and MX, one in each of 16 rows that give both orientations all 8 phases against the 0.48 um horizontal tracks), abutted by kit cells, a VDDAO stripe on every row (flow/msr_vddao.tcl, Metal3 over the track), every pin on a net to another row; OpenROAD detailed routing (at most 30 iterations), the kit's DRC (default deck, --no_density) and LVS (deep) on the merged layout.

| cell | instances | kit neighbours | nets | router violations | kit DRC findings | kit LVS |
|---|---|---|---|---|---|---|
| msr_aobuf_1 | 16 of 64 | 32 types | 80 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_bdfrbp_1 | 16 of 64 | 32 types | 115 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_cedlhq_1 | 16 of 64 | 32 types | 114 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_cel2_1 | 16 of 64 | 32 types | 77 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_cel2s_1 | 16 of 64 | 32 types | 101 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_cgcel2_1 | 16 of 64 | 32 types | 107 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_dicedlhq_1 | 16 of 64 | 32 types | 91 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_hdr_1 | 16 of 64 | 32 types | 94 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_hdr_2 | 16 of 64 | 32 types | 82 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_hdr_4 | 16 of 64 | 32 types | 78 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_isolo_1 | 16 of 64 | 32 types | 100 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_ldfrbp_1 | 16 of 64 | 32 types | 102 | 0 | 0 | Comparison mode: PASS (netlists match). |
| msr_stinv_1 | 16 of 64 | 32 types | 99 | 0 | 0 | Comparison mode: PASS (netlists match). |

Kit cell types never beside an msr cell: none.
