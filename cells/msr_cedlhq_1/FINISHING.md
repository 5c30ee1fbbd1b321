# msr_cedlhq_1: layout source, composition and finishing

**Status: library cell.** Kit DRC clean (alone and abutted), LVS match, pin access at 112 of 112 placements, routing test among kit cells 0 router violations / kit DRC 0 / LVS match (section "Pin escape windows"), the VDDAO pin the Metal2 track alone, 90 sites (43.20 x 3.78 um = 163.3 um2, 5.29x sg13g2_dlhq_1), Liberty at every corner from the extracted netlist.
Kit DRC (full default deck): clean; abutment array with kit cells: clean; kit LVS: match; Magic extraction
(60 devices) and simcheck on the extracted netlist (tt and ss, 0/25 mismatches each); OpenROAD pin access:
112 of 112 placements (7 x phases x 8 row offsets x R0/MX) with access, every signal pin in the access band;
the LEF's VDDAO pin is the Metal2 track alone; the damaged copy "ring node I1 cut" fails the kit's LVS.
Area: 90 sites = 43.20 x 3.78 um = 163.3 um2 = 5.29 x sg13g2_dlhq_1, still over the 59-site target
(section "Area target" below).

`layout.json` draws the cell in nine lclayout pieces (msr/layout/compose_split.py, as msr_dicedlhq_1), frozen
in `msr_cedlhq_1_raw.py` (`python -m msr.layout.freeze msr_cedlhq_1`); `"metal3": true` lets
msr.layout.route_m2 join the 15 split nets on Metal2 (y 0.97 .. 3.32) and on Metal3 lanes on the same six
rows (y 1.015 .. 3.265, Via2 from Metal2, Vn.* values read from the kit's deck through msr.tech.deck_rules).
The pieces abut without channels except two of 0.48 um (after s2, after gb; trials below).

## What klayout.db adds for the Metal3 join (besides what msr_dicedlhq_1's FINISHING.md lists)
| step | why |
|---|---|
| Metal3 lanes on the Metal2 rows, Via2 with Metal2/Metal3 pads along x, a column in from both edges | six Metal2 rows did not carry the 15 nets (router ran out of 400 iterations); with Metal3 the router closes in about 10 iterations |
| no Via2 straight on a piece's Via1 | the Metal2 between them would be the pad alone (0.058 um2), below Mn.d 0.144 |
| Metal2/Metal3 pieces below Mn.d swept along x or y (route_m2.grow_to_area) clear of other nets and of the pin windows | short stubs between a Via1 and a Via2 |
| a Via1 below the lowest row moved up onto the row with a Metal1 patch (compose_split._off_band) | its Metal2 pad along y reached y 0.92, Mn.b from the VDDAO track (template section 4) |
| `"vddao_reach": 5` (columns either side for the Schmitt trigger's VDDAO source to reach the track) | at 2 the only reachable points sat beside NS1's Via1 |
| the Schmitt trigger's VDDAO source: routed to the lowest Metal2 row, a Via1 there on a Metal1 strap down to a Via1 on the track (compose_split._track_straps: M1.b from all other Metal1, V1.b from the track's other Via1; no other net's Metal1 channel beside a strap) | a Metal2 drop onto the track made the LEF's VDDAO pin more than the track (tests/test_lef.py::test_vddao_pin_is_the_metal2_track); the strap joins the track as the island ties do |
| Metal2- and Metal3-free windows over the signal pins for a stacked Via1/Via2/Via3 with its minimum-area patches (compose_mixed._pin_windows with stack, _stack_windows; section "Pin escape windows") | D's Metal2 ran over its own pin: OpenROAD found no access point (DRT-0073); then the cell's Metal2 rows and Metal3 lanes over the pins left the block router no way out (issue 15) |
| a routed pin's Via1 pad over its own Metal1 labelled a pin on Metal2 (compose_split.join returns the labels, finish writes them as for compose_mixed): Q and D | Q had no access point at any of the 112 placements (DRT-0073): its own Metal2 pad (46.56..47.28 x 1.015..1.215 in the 112-site layout) was an OBS over its pin. Found by removing single OBS rectangles from the LEF: without that pad 0 problems, without Metal3/Via2 alone still DRT-0073. Tried before: Q's window one column wider on the left (DRT-0073), on both sides (no routing) |

## Pin escape windows (issue 15)
The routing test (msr.signoff.routing: 14 instances among kit cells, VDDAO stripes on Metal3, every pin on a net
to another row) failed at D, Q, GATE and RETN: 54 router violations (Metal2/Metal3 spacing and shorts), kit DRC
32 (M2.b 26, M3.b 6), LVS mismatch. The cell's own Metal2 rows and Metal3 lanes (route_m2) covered the pins: the
windows of compose_mixed._pin_windows kept the grid points of a wire's centre line clear of one Via1 pad, so
Via1/Via2 pads (Mn.c1 end caps, 0.145 along x) two columns away came 0.19 um from it, and nothing was kept for
the Metal3 over the pin.

What the block router needs, found on copies of the cell with other nets' Metal2/Metal3 cut away around each pin
(LVS broken on purpose, router violations only; OpenROAD detailed routing of the routing test's design):

| Metal2 / Metal3 cleared around each pin (Mn.b 0.21 from) | router violations |
|---|---|
| the stacked pads only (0.29 square, centres over 0.08 in y; cleared 0.31 around) | 67 |
| the pads and a vertical Metal2 bar 0.20 x 0.72 | 33 after 14 of the 30 iterations (stopped) |
| the pads, a vertical Metal2 bar 0.20 x 0.72 (Mn.d / Mn.a) and a horizontal Metal3 bar 0.72 x 0.20 through them | 0 |
| the pads on Metal3 and a Metal2 chimney from the pin up to the band's top | 0 |

The router reaches the pin with a Via1, a Via2 and a Via3 stacked and patches the stack's Metal2 to Mn.d along
y and its Metal3 along x (DEF: Metal2 RECT (-0.1 0 0.1 0.46), Metal3 RECT (0 -0.1 0.57 0.1)); without room for
both patches it runs Metal2 down through the cell's rows into the VDDAO track. The chimney cuts every Metal2 row at
the pin (7 nets cross D's columns): the bars were taken.

compose_split now asks compose_mixed._pin_windows for `stack` windows (compose_mixed._stack_windows, only
compose_split with `"metal3": true` asks, i.e. this cell): for each pin the run of Via1 centres (x, y +- 0.04)
whose PORT (msr.views.lef: the allowed centres grown by 0.105) holds the router's Via1 Metal1 pad (0.21 x 0.29)
inside the pin, the stacked pads, a vertical Metal2 bar and a horizontal Metal3 bar where they keep the fewest
grid points; a Metal2 window and a separate Metal3 window (route_m2.route's m3_kept) of the grid points whose
wire or Via1/Via2 pad would come closer than Mn.b, and route_m2.grow_to_area keeps Mn.b from each. GATE and RETN
are 0.26 um high when composed (finish grows them to M1.d, 0.36 and 0.35): their run is the whole pin. Windows:
Metal2 46 grid points (rows 0..2 at GATE/RETN, D, Q), Metal3 47 (rows 0..2 at GATE/RETN, rows 1..2 at D, Q);
route_m2 closes in 169 of its 400 iterations. Every other cell's composition is XOR-identical (all 12 regenerated).


| pin | escape before (um2: allowed centres / PORT, access_regions of msr.views.lef: with the Metal2 bar, pads alone) | after |
|---|---|---|
| D | 0.0016 / 0.114 (with bar), 0.0016 / 0.114 | 0.083 / 0.138, same |
| GATE | none with bar; 0.022 / 0.066 | 0.094 / 0.094, same |
| RETN | none with bar; 0.039 / 0.066, no Via1 pad fits (the LEF kept the whole pin) | 0.039 / 0.075, same |
| Q | 0.064 / 0.256 (with bar), 0.097 / 0.256 | 0.125 / 0.253; 0.137 / 0.253 |


Result (2026-12-17): routing test 0 router violations, kit DRC 0, kit LVS match (14 instances, 124 s); kit DRC
clean, LVS match, Magic extraction 60 devices (165 C, 176 R), simcheck tt and ss 0/25 mismatches, abutment
array clean, pin access as before. Area unchanged: 90 sites.
What it costs: the split nets take detours round the windows; ring node I6 has 14.3 fF of extracted
capacitance (7.2 before), I8 10.2 (6.3), I1 2.8 (1.5), I2 9.5 (7.2), I3 1.8 (2.0). The strike bench at 75 fC
per node (ss 1.08 V 150 C): I2/I6, I4/I8 still upset, I6/I7 (D = 0 and 1) and I5/I6 (D = 0) now upset, I3/I7
now recovers (msr/unmet.py rows ced_pair_I2_I6, ced_pair_I4_I8, ced_pair_I5_I6, ced_pair_I6_I7,
ced_pairs_aim); D to Q cell_rise at the fastest slew and smallest load 0.429 ns against 0.383 before
(lib/ regenerated with it on 2026-12-17).

## History: why it was hard
The whole latch is on VDDAO (RECONSTRUCTION.md), so it must be drawn in lclayout's 2.90 um always-on row
(msr.layout.compose.LCLAYOUT_ROW_H: four horizontal routing lines, Metal1 and poly only). The ring is
interlocked: every node Ik drives CE(k+1) and CE(k-3), so any cut through a linear placement of the eight
C-elements crosses at least four ring nets, plus G, GN (clock-gated CEs and TGs) and D.

| trial (0.96 um gate pitch) | result |
|---|---|
| whole cell (60 devices), meta placer | the hierarchical placer ran 11 minutes without a placement; stopped |
| whole cell, hand placement (two blocks I1..I4 and I5..I8, gate generator between, 34 columns) | router at iteration 224 of 1000 after 40 min, congested throughout; stopped |
| pieces by stage (CE1+CE5, CE2+CE6, ...; the two CEs of a stage share both inputs) | a stage pair with crossing input gates does not route (300 it.); mirrored stacks (CE5..CE8 with their inputs in the other stack order, sharing the supply contact) route in 25 iterations |
| gate generator + 4 TGs in one piece | no route; gate generator + TG1, TG3 and a second piece TG2, TG4 route |
| Schmitt trigger (msr_stinv_1's circuit) as one piece, meta or msr_stinv_1's placement B | no route: its feedback devices tie the PMOS to VSS and the NMOS to VDDAO, across the short row; as pins (the PMOS source strapped down to the VSS rail, the NMOS source routed to the VDDAO track) the piece routes |
| all 9 pieces, 1.92 um and 2.88 um channels, Metal2 router 400 iterations | **no route**: 15 joined nets (I1..I8, G, GN, D, the Schmitt's NS1, NS2, Q, and its VDDAO source) against six Metal2 rows in y 0.97..3.32 |

Device sizing already changed for the layout: the clock-gated CE NMOS and the TG NMOS are 0.30 um (a column
with different PMOS and NMOS gates fits two gate contacts only over an NMOS of at most 0.35 um), and CE5..CE8
read their inputs in the other stack order than CE1..CE4 (the same function).

## How it was closed (the lead's choice among three options)
Option 2 of the earlier list, a second routing layer (Metal3) inside the cell. Not taken: a taller always-on
lclayout row (3.34 um, five routing lines, by cutting lclayout's ground rail), or the Schmitt trigger on VDD
(a mixed cell; Q would then need an isolation cell while VDD is off).

## Area (not yet met: msr/unmet.py row area_cedlhq)
Every attempt so far is wider than the target before routing: the hand-placed single row was 34 columns
(~33 um + 4.2 um island bands + tie, ~79 sites); the pieces with 1.92 um channels ~51 um (~106 sites).

Result: **90 sites**, 43.20 x 3.78 = 163.3 um2 = **5.29 x sg13g2_dlhq_1** (30.84 um2): 31 sites (1.53 x)
over the target. Why: the nine lclayout pieces alone are 37.44 um (78 sites; 60 devices at 0.96 um gate pitch
in lclayout's four-line always-on row), the 2.10 um PMOS-free bands on both sides of the island (template
section 5) add 4.20 um, and LU.a wants an island tie inside the row. No channel arrangement reaches 59 sites:
without any channel the cell is 88.

Channel trials (2026-12-16): the frozen run's nine pieces cut out of the frozen row and abutted again with
other "space" values (so the pieces' own wiring is the signed-off one; the 1.92 um row re-abutted this way is
XOR-identical to the frozen build), then the Metal2/Metal3 join, finishing, kit DRC (full deck), kit LVS:

| channels after s1, s2, ga, gb, s4, s3 (um) | sites | result |
|---|---|---|
| 1.92 each (before) | 112 | DRC clean, LVS match |
| 1.44 each | 106 | DRC clean, LVS match |
| 0.96 each | - | no Metal2/Metal3 routing of the 15 split nets (400 iterations) |
| 0.48 each | 94 | DRC clean, LVS match |
| none | 88 | LU.a x 4: no PMOS-free stretch for an island tie, the left PMOS are > 20 um from the right-end tie; LVS match |
| 0.48 after s2 only | 89 | DRC clean, LVS match, pin access 112/112; but the same-valued pair I4 - I8 comes 0.66 um apart (gb abuts s4) |
| 0.48 after ga only | 89 | DRC clean, LVS match, pin access 112/112; gb abuts s4 as above |
| 0.48 after gb only | 89 | LU.a x 1 |
| **0.48 after s2 and after gb** (kept) | **90** | DRC clean, LVS match, pin access 112/112; the same-valued pairs as far apart as at 112 sites |
| s1..s4 at 0.84 um gate pitch (ga, gb, q at 0.96) | - | ga does not close at 0.84 (lclayout: minimum area fixing failed); s1..s4 do, but their PMOS source stubs then miss the site centres the track Via1 need (contact columns at 0.42 + 0.84k) |

Fresh lclayout runs of the same pieces differ from the frozen run; on them every channel width left one M2.b
(0.14 um) at the Schmitt piece, where a Via1-Via2 stub could not grow to Mn.d clear of its neighbour: the
frozen pieces were kept.

## Ring-node placement and the spacing of struck pairs
Piece order, left to right: s1 (CE1+CE5), s2 (CE2+CE6), gate generator + TG1/TG3, TG2/TG4, s4 (CE4+CE8),
s3 (CE3+CE7), Schmitt trigger/output. The two CEs of a stage sit in one piece because they read the same two
nodes, so the nodes they drive (Ik and Ik+4, which hold the same value) are neighbours: the placement does
**not** separate them. Closest drain diffusions (msr.benches.spacing on the kit LVS database, edge to edge):

| pair | um | |
|---|---|---|
| I2 - I4, I2 - I5, I3 - I8 | 0.66 | abutted pieces (ga/gb, s1/s2, s4/s3); 2.58 with 1.92 um channels |
| I2 - I6, I4 - I8 | 1.09 | the TG drains: TG1/TG3 (and TG2/TG4) share D between them, as in msr_dicedlhq_1 |
| I2 - I8, I4 - I6 | 2.315 | |
| I1 - I5, I3 - I7 | 3.01 | the two CEs of a stage, one piece |
| every other pair | 3.97 .. 31.8 | I1 - I7 31.81 |

A strike that upsets two same-valued nodes (Ik, Ik+4) is the cell's weak point in this layout (the 0.48 um
channel between gb and s4 keeps I4 - I8 at 1.09 um for one site); splitting
each stage pair into two pieces (CEk left, CEk+4 right) would spread them, at the cost of more split nets.
