# The msr flow fragment for OpenROAD-flow-scripts

What a block designer includes to use the msr cells in an OpenROAD-flow-scripts design (platform
ihp-sg13g2). block/ (the library's power-gated block) and the routing test (msr.signoff.routing) use the same
files.

## How to take it
1. In the msr checkout: `make layout` (the cells' GDS into build/<cell>/; LEF and Liberty are committed).
2. At the end of the design's `config.mk`:

       MSR_CELLS = msr_ldfrbp_1 msr_aobuf_1 msr_isolo_1      # optional: the cells the design uses (default: all)
       include /path/to/msr/flow/msr.mk

3. Instantiate the cells in the Verilog (cells/<cell>/<cell>.v has each model). The design's power grid
   (PDN_TCL) gives VDDAO vertical straps on TopMetal1 (MSR_VDDAO_STRAP_LAYER): in a block whose rows are
   always on, `msr_vddao_straps` (flow/msr_vddao.tcl) draws them beside pdngen's VDD and VSS straps; in a
   power-gated block VDDAO is the grid's power and pdngen draws them (block/pdn.tcl).
4. `CORNERS = typ slow fast` in the design's config.mk makes the flow time and repair at the three Liberty
   corners (ORFS scripts/read_liberty.tcl), not at typ alone; block/config.mk takes it from the driver.
5. Where the stripes run: `MSR_VDDAO_ROWS = all` (default: the placer may put an always-on or retention cell in
   any row) or pairs of first and last row index (block/config.mk: the rows of its gated region).

## What it does
| file | hook (flow/msr.mk) | what |
|---|---|---|
| msr.mk | include | ADDITIONAL_LEFS / ADDITIONAL_GDS / ADDITIONAL_{TYP,SLOW,FAST}_LIBS of every cell (Liberty at the platform's three corners), SKIP_PIN_SWAP = 1, the hooks below (set with `?=`: a design with a hook of its own sources the file from it) |
| msr_always_on.tcl | PRE_FLOORPLAN, POST_GLOBAL_PLACE, POST_RESIZE, POST_CTS, POST_GLOBAL_ROUTE, POST_DETAIL_ROUTE, POST_FILLCELL | dont_touch on every instance of a cell the Liberty calls `always_on` (msr_aobuf_1, msr_isolo_1, msr_hdr_*) and on their nets, from before the flow's first remove_buffers; VDDAO, VSS and VDD pins of every instance connected (VDD to the net MSR_VDD_RULE_TCL's `msr_vdd_net` gives, default VDD) |
| msr_post_pdn.tcl | POST_PDN | VDDAO stripes on Metal3 over the cells' VDDAO track in the rows of MSR_VDDAO_ROWS, via stacks up to the VDDAO straps, taps of the instances already placed, check_power_grid on VDDAO, VSS, VDD |
| msr_pre_route.tcl | PRE_DETAIL_ROUTE | a Via2 tap on every site of every always-on instance's Metal2 track up to the stripe, check_power_grid |
| msr_vddao.tcl | (procedures) | msr_vddao_track (read from the cells' LEF), msr_vddao_stripes, msr_vddao_taps, msr_vddao_stacks, msr_vddao_straps, msr_vddao_rows, msr_check_power_grid |

**Not met: msr_ldfrbp_1 in the detailed router (issue 28, open).** At some row phases OpenROAD's detailed router
leaves msr_ldfrbp_1's RETN shorted to the cell's VDDAO track: see the README ("Using the cells in your own
OpenROAD-flow-scripts design"; issue 28, open). The routing test routes every cell, this one too, at every
x and row phase (report/routing.md); it does not reproduce that failure yet.

Why the stripes run on Metal3 and not on the cells' Metal2 track, and why no kit cell has to be kept out:
docs/template.md section 7. Why dont_touch and not only Liberty: msr_always_on.tcl's header.
