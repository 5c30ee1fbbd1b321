# msr_block: the power-gated block that uses every cell

An OpenROAD-flow-scripts design (platform ihp-sg13g2) of a small power-gated block, built by
`make block` (python -m msr.block.flow, .signoff, .report) into build/block/ and checked by
tests/test_block.py; the figures of the last run are in report/block.md.

## Files
| file | what |
|---|---|
| config.mk | ORFS design: the library through its flow fragment (`include flow/msr.mk`, flow/README.md: LEF, GDS, Liberty, the always-on hooks, the VDDAO stripes); our cells in DONT_USE_CELLS; die/core; the hooks below. BLOCK_CELLS comes from msr/block/cells.py through the driver |
| msr_block.v | the design: an always-on sequencer (synthesised, kit cells) and the gated region (instances g_*) |
| msr_block.sdc | one 10 ns clock, derates, electrical limits: the sign-off table of msr/block/spec.py (report/block.md gives it, tests/test_block.py compares what OpenSTA applied with it); the header chain's acknowledge gets 3 periods (set_max_delay, see the file) |
| gated.tcl | shared procedures: the rows and area of the domain GATED, and msr_vdd_net (the fragment's MSR_VDD_RULE_TCL): a VDD pin inside GATED on the switched VDD, elsewhere on VDDAO |
| place_gated.tcl | POST_TAPCELL: places the g_* instances in the GATED rows, fixes them, blocks the rest of those rows |
| pdn.tcl | PDN_TCL: voltage domains CORE (VDDAO) and GATED (VDDAO switched to VDD), the two grids |
| vddao.tcl | POST_PDN: VDDAO straps across the region, TopVia2 joining the region's straps to the TopMetal2 stripes, then the fragment's flow/msr_post_pdn.tcl (the VDDAO stripes of the GATED rows, their via stacks, check_power_grid on VDDAO, VSS and VDD), then the region group is dropped |
| unblock_gated.tcl | PRE_FILLCELL: lifts the placement blockages so the region gets fill cells |
| final_connect.tcl | PRE_FINAL_REPORT: supply pins of the final placement (resizer/CTS buffers, fill), through flow/msr_always_on.tcl |
| msr_block_tb.v | gate-level power-down testbench (msr.block.gls) |

## Supplies
- **VDDAO** is the true supply: block pins, rings, the rails of the always-on rows (the kit cells of the
  sequencer have their VDD pin on VDDAO), the VDDAO pins of our cells.
- **VDD** is the switched supply of the region: the rails of the GATED rows. It has no block pin: the three
  headers (msr_hdr_1 -> msr_hdr_2 -> msr_hdr_4, SLEEP daisy chain, the last SLEEP_OUT is the
  acknowledge) drive it from VDDAO. These names are the library's own (design.md: VDD is the row's
  switched rail, VDDAO the always-on supply), so every cell pin lands on the net of its name except the
  kit cells' VDD pin outside the region.
- **VSS** everywhere.

GATED is rows 6 to 13 of 20 (`GATED_ROWS`), full core width: it starts on an R0 row and ends on an MX
row, so its edges are VSS rails and the VDD rails never meet a VDDAO rail. The NWells of the two nets
then face each other only across a VSS rail: the kit's NWells start 1.595 um or more from their VSS
rail (docs/template.md section 2), 3.19 um apart >= NW.b1 1.80 um.

## Sequencer and region
Power-down: ISO (clock gated low), SAVE with RETN low, SLEEP; the state machine waits for the chain's
acknowledge (through a two-flop synchroniser). Wake-up: SLEEP low, wait for the acknowledge to fall,
RESTORE, RETN high, ISO low, clock on. SAVE, RESTORE, RETN and SLEEP leave the sequencer on the falling
clock edge: the always-on buffers that carry them into the region and their nets are dont_touch (the
fragment's flow/msr_always_on.tcl), so the resizer can put no hold buffer there, and with the rising-edge
launch msr_bdfrbp_1's SAVE missed hold by 0.45 ns at typ (its hold time then 0.55 ns, lib/ of that day); SLEEP moves with them so
that SAVE has fallen before the headers switch VDD off (GLS caught the bad order). The region holds the leaf cells in a small datapath
(msr_stinv_1 -> msr_cel2_1 -> msr_cel2s_1 -> kit nand2 -> msr_cgcel2_1, which drives until SLEEP), a kit flop that loses its state, the retention rivals (each with an msr_isolo_1 on its Q),
msr_isolo_1 on every output, msr_aobuf_1 on ISO and on SAVE / RESTORE / RETN.

**Cells with Metal3 inside (msr_ldfrbp_1, msr_cedlhq_1).** Their Metal3 lanes cover most of the cell
between y 1.0 and 3.3 um. As first drawn (lanes over GATE and RETN of msr_cedlhq_1 and Q of msr_ldfrbp_1),
their pins' nets could leave only on vertical Metal2 and the detailed router stalled at 11-13 violations
past 20 iterations (Metal2 shorts to the VDDAO stripes, Metal3 against the cells' OBS). Two fixes:
- in the cells (msr.layout.route_m2): the pin windows kept free of Metal2 are kept free of Metal3 too, so
  the block router stacks Via1, Via2 and Via3 over each pin;
- in the block (place_gated.tcl): each such cell gets a row pair of its own (an R0 row and the MX row above
  it, between two VDDAO stripes), since their pins' nets climb within that pair.
With both, the region routed to 0 violations with msr_cedlhq_1 in it, until Magic was found to merge two of
msr_cedlhq_1's nets (two Via2 of different nets 0.22 um apart on adjacent rows): re-routed without such
pairs, the cell left the detailed router at 4 violations past 15 iterations at its D, GATE and RETN pins and
was kept out. Issue 15 gave every pin of the cell a window for the router's whole escape (cells/msr_cedlhq_1/
FINISHING.md, "Pin escape windows") and the LEF a PORT only where the escape fits (msr.views.lef): the whole
library, all 13 cells, is in the block (kit DRC 0, LVS match, hold slack 0.097 / 0.210 / 0.031 ns at typ /
slow / fast, GLS 24 checks with all four retention rivals).

The four retention rivals (msr_bdfrbp_1, msr_ldfrbp_1, msr_cedlhq_1, msr_dicedlhq_1) enter through
`HAVE_<cell>` defines: msr/block/cells.py lists the library (the one list), and every build prints the
cells it leaves out and the views they lack. When the four exist, the block, its testbench and its
tests take them without an edit. Until then the testbench also runs on the RTL of msr_block.v with
every cell model in cells/ (the four rivals included, no supplies): there each rival gives back its
state through both power cycles. That run found the first version's msr_cgcel2_1 floating from ISO on
while the retention latch behind it was still transparent in the last gated clock pulse (now: from
SLEEP on).

## Sign-off conditions
msr/block/spec.py is the one table the block is timed against (the kit's design defaults, the Liberty's limits,
the block's exceptions, each corner's RC, each row with its source); msr_block.sdc states the constraints and
config.mk gives the flow the same SDC and the three corners (CORNERS from msr/block/cells.py SIGNOFF_CORNERS).
msr.block.signoff first extracts the final database with OpenRCX once per corner (build/block/rc/: typ with the
kit's IHP_rcx_patterns.rules, slow and fast with those rules spread by the kit's Magic-derived max and min sets,
README "The block's sign-off conditions"), then each corner's STA reads its own SPEF and msr_block.sdc, writes
back with write_sdc what it applied, and spec.compare() reads that (and the flow's 6_final.sdc) against the
table. The exceptions:
- the header chain (through g_hdr1/SLEEP) has three periods: the sequencer waits for its acknowledge;
- the latches' RETN (no check in their Liberty) must settle within a period;
- no hold check through msr_cgcel2_1's phase pins (g_cgc/CLK, CLKN): SLEEP changes only while ISO holds the
  region's clock low, so no edge of clk_g captures at the edge that launches it. The RTL run of msr_block_tb.v
  checks that premise (SLEEP changes 4 times, never as clk_g rises), and a copy whose clock also runs in SAVE fails it. With the kit's 0.25 ns
  uncertainty those paths missed hold at fast by 0.024 ns (msr_cedlhq_1 g_ce's D) and 0.015 ns (sg13g2_dfrbp_1
  g_ff's D), and the flow put no hold buffer there (the region's other rows are blocked); their setup paths stay
  single-cycle.

## pdngen's power switches: tried, not used
`define_power_switch_cell -name msr_hdr_1 -control SLEEP -acknowledge SLEEP_OUT -power_switchable VDD
-power VDDAO -ground VSS` with `define_pdn_grid -power_switch_cell msr_hdr_1 -power_control sleep
-power_control_network DAISY` makes pdngen insert its own switch instances, one under each TopMetal1
strap of each row of the domain (8 rows x 3 straps = 24 x msr_hdr_1, 392 um of the region's 599 um of
row), and it placed none: `PDN-0223 Unable to insert power switch (PSW_ROW_6_0) ... due to lack of
available rows` for all 24. It takes one master and ignores the chain of three widths instantiated in
the netlist. The headers (like the rest of the region) are therefore placed by place_gated.tcl, one per
row, and drive their row's switched VDD rail; the gated grid's TopMetal1 straps join the VDD rails of
the four row pairs.

## VDDAO: stripes, straps, vias
pdngen draws no VDDAO stripe over the cells' track (shared/kit-recipes.md) and, with a domain region, stops the
always-on TopMetal1 straps at the region and puts none of VDDAO inside it. vddao.tcl therefore
1. continues every cut VDDAO TopMetal1 strap across the region (same x; it errors out if another net's
   TopMetal1 is in the way),
2. puts a TopVia2 where a region strap (the gated grid's VSS, the VDDAO bridges) crosses a TopMetal2 stripe
   of its net: the gated grid has no TopMetal2 of its own, and these vias join the region's VSS to the rest,
3. sources the library's flow/msr_post_pdn.tcl: a Metal3 stripe right over the cells' VDDAO track in each row
   of GATED (MSR_VDDAO_ROWS), a via stack Metal3 -> TopMetal1 at each stripe/strap crossing (copied from the
   stack pdngen built on the rails: pdngen's existing-shapes grid made none, "Overlapping" in its failed-via
   report), the Via2 taps of the instances already placed (every other site of each always-on cell, from
   its Metal2 track up to the stripe), then check_power_grid on VDDAO, VSS and VDD.
The fragment's PRE_DETAIL_ROUTE hook (flow/msr_pre_route.tcl) adds the taps of instances placed later and
checks the grid again; msr.block.signoff checks it on the final database.

## Where the stripes run
**Only in the rows of the gated region** (`VDDAO_STRIPES = gated`, the fragment's MSR_VDDAO_ROWS), where every
VDDAO cell of the block sits. With the stripes on Metal2 (before issue 15), measured on this block, same
netlist and settings, 4 threads on a shared 8-core machine:

| stripes | detailed routing | router violations left | kit DRC on 6_final.gds |
|---|---|---|---|
| gated rows (8 of 20) | 7 s | 0 | 0 findings |
| every row (20) | > 5 min (5 min 7 s to the end of the regular iterations, then stubborn-tile iterations; stopped at the 11th) | 2 Metal2 shorts with the stripe: pins of kit cells of the sequencer (the flop of `state[6]`, net6) that lie in the track band | not reached |

That failure is the one the routing test (msr.signoff.routing) reproduced at every kit cell whose pin reaches
into the band: OpenROAD's pin access does not see special nets, so it puts access points under a Metal2
stripe. The stripes now run on Metal3 (docs/template.md section 7), where no kit pin meets them; `make block
VDDAO_STRIPES=all` draws them on every row.

## Other choices
- The kit's views, not the platform's copies: config.mk sets TECH_LEF, SC_LEF, the three *_LIB_FILES, GDS_FILES,
  CDL_FILE and RCX_RULES to the files of `$PDK_ROOT/ihp-sg13g2` (msr/kit.py FLOW_FILES, passed by the driver as
  KIT_<variable>), and msr.block.flow reads back every variable ORFS resolves (its ISSUE_VARIABLES) and stops in
  one line if a LEF, Liberty, GDS, CDL or RC-rules file lies outside the kit and our folders. The platform's
  copies differ (typ Liberty revision 0.1.3 against the kit's 0.1.4; tech LEF: TopMetal1 pitch 2.28 against 3.28,
  no TopMetal2 spacing table, other via-rule enclosures; CDL). The kit's cell LEF defines the site CoreSite
  (0.48 x 3.78 um), so nothing is written for it. With the kit's views the block routed to 0 violations and kept
  kit DRC 0, LVS match and the same slacks (2026-12-16). Still the platform's: its scripts (make_tracks.tcl,
  tapcell.tcl, fastroute.tcl, setRC.tcl, the Yosys latch/clock-gate maps, the KLayout tech file and layer map).
- Two pdngen artefacts at the region's edge, both found by the kit's DRC and fixed in pdn.tcl / gated.tcl:
  with the domain area on the rows alone, the gated grid centred its vias on the half of the edge VSS rail
  it owns, 0.11 um off the rail, and their Metal2 pads came 0.205 um from the VDDAO stripe (M2.b 0.21): the
  domain area now takes the whole edge rails. With the gated straps at the x of the always-on ones, the
  strap ends met 1.12 um apart (TM1.b 1.64): the gated straps sit a quarter pitch off.
- Die 112.32 x 113.40 um, core 74.88 x 75.60 um (156 sites x 20 rows): the smallest core for which the
  platform's TopMetal rings and straps fit (kit-recipes: PDN-0185 below about 60 um); TopMetal straps every
  25.2 um so that three pairs cross the core.
- The kit's tie cells the flow adds for constants of g_* instances stay outside the region: their pins run
  low in the cell and a tielo placed in a VDDAO-stripe row left the detailed router with a Metal2 short to
  the stripe that 39 stubborn-tile iterations did not clear.
- Fill cells only (sg13g2_fill_1/2), no decaps (kit-recipes: M1.b after routing).
- LVS: the flow's `make lvs` does not work on this platform (kit-recipes); msr.block.signoff writes the CDL
  with `write_cdl -include_fillers` against the kit's CDL and our schematics and runs the kit's
  run_lvs.py --run_mode=deep on 6_final.gds.
- Gate-level simulation: the power-pin netlist is written from the final database; the kit's models have no
  supply ports, so kit instances inside the region keep their state in simulation (the testbench does not
  check their loss), our cells' USE_POWER_PINS models do see VDD go away.

## Time
One block run and its sign-off: `taskset -c 0,1 pytest tests/test_block.py` took 3 min 10 s on 2
cores of the shared machine (9 tests; ORFS 113 s, of which routing 62 s; the kit's DRC 77 to 147 s over
the runs, most of it the extra "maximal" deck, running beside LVS, STA, the grid check and the simulation).
report/block.md has the per-step table of the last run.
