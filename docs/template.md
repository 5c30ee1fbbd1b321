# Cell template of the msr library (SG13G2)

Every number below is either measured from the kit (LEF, GDS) or derived from a rule of the kit's DRC deck
(`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, descriptions in the `.drc` files; `make
tech-check` compares the project's tech file with the same deck). Coordinates are in um in the cell frame:
origin at the lower left corner of the prBoundary, VSS rail on y = 0, VDD rail on y = 3.78.
`python -m msr.views.template_png` draws the template into `build/template/template.png`.

## 1. Row, site, rails (kit facts)

| item | value | source |
|---|---|---|
| row height | 3.78 | every MACRO in `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` has `SIZE w BY 3.78` (85 of 85) |
| site | CoreSite 0.48 x 3.78, SYMMETRY Y | cells say `SITE CoreSite`; every cell width is a whole multiple of 0.48 (inv_1 1.44 = 3 sites, nand2_1 1.92 = 4, dfrbp_1 13.92 = 29). The kit's `sg13g2_tech.lef` does **not** define the SITE; the definition `SITE CoreSite SIZE 0.48 BY 3.78` sits in the ORFS platform copy (`platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef`). Our LEF references CoreSite and relies on that definition. |
| cell symmetry | X Y | kit LEF `SYMMETRY X Y` (rows are mirrored in x across shared rails) |
| database unit / grid | 0.001 / 0.005 | `sg13g2_tech.lef`: DATABASE MICRONS 1000, MANUFACTURINGGRID 0.005 |
| VSS rail | Metal1, y -0.22 .. 0.22, x 0 .. W | kit inv_1 Metal1 pin (0,-0.22;1.44,0.22); ORFS pdn `-width 0.44 -followpins` |
| VDD rail | Metal1, y 3.56 .. 4.00, x 0 .. W | kit inv_1 (0,3.56;1.44,4.00) |
| rail width | 0.44 (>= M1.a 0.16; >= M1_e_w 0.30, so M1.e 0.22 applies to Metal1 running parallel > 1 um next to a rail) | deck M1.a, M1.e |

## 2. Substrate and well ties (kit style, measured on sg13g2_inv_1 in the kit GDS with klayout.db)

Ties sit under the rails in every cell, so a row needs no tap cells. Measured in `sg13g2_stdcell.gds`,
cell `sg13g2_inv_1` (W = 1.44); all 85 cells carry the same two tie Activ bands (y -0.15..0.15 and 3.63..3.93,
full width), some merge them with device Activ.

| shape | kit inv_1 (measured) | our template | rule(s) and check |
|---|---|---|---|
| substrate tie Activ | (0,-0.15; 1.44,0.15) | x 0..W, y -0.15..0.15 (0.30 high, ends on the cell edges and merges with the neighbour's) | Act.a 0.15 <= 0.30; Cnt.c 0.07 = 0.15 - 0.08 (Cont half height) |
| pSD over the substrate tie | (-0.07,-0.18; 1.51,0.18) | x -0.07..W+0.07, y -0.18..0.18 | pSD.c1 0.03 = 0.18 - 0.15 (pSD enclosure of P+Activ in PWell); pSD.a 0.31 <= 0.36 high; overhang 0.07 merges with the neighbour's pSD (pSD.b 0.31: no gap can form) |
| tie contacts (both ties) | 0.16 squares centred on x = 0.24 + 0.48k, y = 0 and y = 3.78 | same: one Cont per site, on the site centre | Cnt.a 0.16 (exact); Cnt.b 0.18 <= 0.32 between contacts (0.48 - 0.16); 0.16 from the cell edge >= Cnt.b/2 |
| NWell tie Activ (N+, no pSD) | (0,3.63; 1.44,3.93) | x 0..W, y 3.63..3.93 | Act.a; Cnt.c 0.07 |
| PMOS pSD top edge | y 3.60 | y <= 3.60 | pSD.d1 0.03 = 3.63 - 3.60 (pSD space to N+Activ in NWell) |
| VDD NWell | (-0.24,1.75; 1.68,4.17) | x -0.24..W+0.24, bottom 1.75, top 4.17 | NW.e 0.24 = 4.17 - 3.93 (NWell enclosure of the NWell tie); NW.c 0.31 <= 2.075 - 1.75 (PMOS Activ starts at 2.075 in inv_1); NW.d 0.31 <= 1.75 - 1.33 (NMOS Activ top 1.33); NW.a 0.62 |
| NWell bottom / side overhang over all 85 kit cells | bottom 1.595 .. 1.75; overhang past the cell edge 0.24 (0.25, 0.27, 0.29, 0.30 in five cells) | - | the worst case (bottom 1.595, overhang 0.30) is what an always-on island must clear, section 5 |
| latch-up | ties along every row | every cell carries both ties | LU.a 20.0 (P+Activ in NWell to an NWell tie), LU.b 20.0 (N+Activ in PWell to a pSD-PWell tie): a tie under the rail in every cell keeps both distances below one row height |

## 3. Pins and grids

| item | value | reason |
|---|---|---|
| pin layer | Metal1 (signal pins), rails VDD/VSS on Metal1, VDDAO on Metal2 (section 4) | design.md; kit cells |
| pin x grid | pin centre lines on the half-site grid x = 0.24k, preferably on site centres 0.24 + 0.48k | site 0.48 and the tie contacts on 0.24 + 0.48k. lclayout's own x grid is half its gate pitch, offset by the same (0.36k at the default 0.72 pitch, 0.48k at 0.96): it meets 0.24k only at multiples of 0.72, so at 0.72 pitch the finishing pass or the pitch choice has to bring pins onto 0.24k (a 0.96 pitch does it by construction). ORFS places Metal2 tracks at 0.42 pitch (`make_tracks.tcl`), which no cell grid can follow; the router reaches off-track pins as it does on the kit's |
| pin y grid | lclayout `grid_ys` = 0, 0.54, 0.99, 1.44, 1.89, 2.34, 2.79, 3.24, 3.78 | tech/sg13g2_lclayout.py (routing_grid_pitch_y 0.45 between the rails) |
| pin access band | every signal pin covers at least one point with y in 1.115 .. 3.205, i.e. one of the grid lines 1.44, 1.89, 2.34, 2.79 | the router's Via1 landing pad on Metal2 (0.19 + 2 x Mn.c1 = 0.29 long) must keep Mn.b 0.21 from the VDDAO track (top 0.76, section 4) and from the rail via pads (3.56): 0.76 + 0.21 + 0.145 = 1.115 and 3.56 - 0.21 - 0.145 = 3.205 |
| pin width | >= M1.a 0.16 (kit pins are 0.23 or more) | M1.a; lclayout `minimum_pin_width` |
| LEF PORT of a signal pin | its Metal1 only where a Via1, the router's minimum-area Metal2 patch and a Via2 clear the cell's other nets (grown by the 0.105 pad half), the rest of its Metal1 OBS; its net's Metal2 and Metal3 in the cell | OpenROAD's pin access puts access points anywhere on a PORT without asking whether the route can go on (msr.views.lef, issue 15; tests/test_lef_access.py) |

## 4. The VDDAO track (Metal2, horizontal, same place in every cell that uses it)

Decision: **VDDAO track centre y = 0.61, width 0.30 (y 0.46 .. 0.76), x 0 .. W, Metal2**, in the cell frame,
i.e. 0.61 above the VSS rail centre. In a mirrored (MX) row the track follows the cell: it stays 0.61 from the
VSS rail. It sits on the VSS side because the always-on PMOS island is forced into the lower half of the row
(section 5): the track runs right over the island's PMOS sources.

Reserved Metal2 bands in the cell frame:
- **rail via band** y -0.22 .. 0.22 and 3.56 .. 4.00 (the full rail width): the block grid stacks vias from
  the Metal1 rails up (ORFS `add_pdn_connect` Metal1 to TopMetal1), and the Metal2 pads of those stacks can be as
  wide as the 0.44 rail and 2.2 um long (the TopMetal1 stripe width);
- **VDDAO band** y 0.25 .. 0.97 in every cell of a row that carries the stripe: the track plus Mn.b on its upper
  side and the rail via band plus Mn.e on its lower side. Cell-internal Metal2 stays at y >= 0.97 (and below 3.32,
  Mn.e from the VDD via band). On lclayout's grid this removes the Metal2 lines 0.54 and 0.99 (a 0.29 wire on
  0.99 reaches down to 0.845); Metal2 wires on 1.44 .. 2.79 are free. The kit's only Metal2 user,
  sg13g2_sdfbbp_1, has Metal2 at y 1.455 .. 1.90, clear of the band.

| quantity | value | rule and derivation |
|---|---|---|
| track width | 0.30 | >= Mn.a 0.20; >= V1.a 0.19 + 2 x Mn.c1 0.05 = 0.29, so a Via1 anywhere on the track, also near a track end in a lone cell, is enclosed as an end cap; rounded up to 0.30 to keep the edges on the 0.01 grid; < Mn_e_w 0.39, so the track itself does not raise the spacing of cell-internal Metal2 to Mn.e |
| track bottom edge | 0.46 | 0.22 (top of the rail via band) + Mn.e 0.24: the rail's via pads are wider than Mn_e_w 0.39 and run 2.2 um > Mn_e_cr 1.0 in parallel, so Mn.e (0.24), not Mn.b (0.21), applies |
| track top edge | 0.76 | 0.46 + 0.30 |
| track centre (Via1 centre line) | 0.61 | Via1 y 0.515 .. 0.705 (V1.a 0.19 exact); Metal2 enclosure 0.055 >= Mn.c 0.005 and >= Mn.c1 0.05 |
| Metal1 landing under a VDDAO Via1 | y 0.465 .. 0.755 at least | V1.c1 0.05 end cap (V1.c 0.01 on the sides); space to the VSS rail Metal1 (top 0.22): 0.245 >= M1.b 0.18 |
| cell-internal Metal2 | y >= 0.97 and <= 3.32 | 0.76 + Mn.b 0.21 = 0.97 (internal wires narrower than 0.39: Mn.b); 3.56 - Mn.e 0.24 = 3.32 |
| Via1 between internal Metal2 and the track | none; VDDAO reaches devices only down through Via1 on the track | V1.b 0.22 between Via1 on the track: keep track vias on site centres 0.24 + 0.48k (0.48 - 0.19 = 0.29 >= V1.b) |

Consequence for the block: the block's stripe that joins the tracks runs on **Metal3, right over the track** (y 0.46 ..
0.76 in every row that carries one), with a Via2 (the tech LEF's Via2_XX, pads inside the 0.30 track and stripe)
on every other site centre of each always-on instance, up from its Metal2 track (flow/msr_vddao.tcl, section 7
says why not Metal2). Vertical Metal2 crosses the rows freely except over the always-on cells' own tracks;
horizontal Metal3 loses the band 0.25 .. 0.97 of each striped row.

Metal3 inside a cell: **only where the nets between lclayout's parts do not fit the six Metal2 rows** (msr_cedlhq_1,
whose whole C-element ring is drawn in nine pieces of the 2.90 um always-on row, 15 nets between them; msr_ldfrbp_1,
whose live slave's parts `lina` and `lfb` leave 11 shared nets no Metal2 routing in 38 compositions: their
FINISHING.md files). They are
joined by msr.layout.route_m2 with `"metal3": true` in layout.json: Via1 on the pieces' Metal1, Metal2 inside
y 0.97 .. 3.32 as above, Via2 (Vn.* of the kit's deck, read through msr.tech.deck_rules) and horizontal
Metal3 on the same six rows, y 1.015 .. 3.265, a column (0.24) in from both cell edges. That is well clear of
the rail via stacks (y -0.22 .. 0.22 and 3.56 .. 4.00 plus Mn.b 0.21 / Mn.e 0.24). What the block sees:
Metal3 (and Via2) OBS over most of the cell's length in the LEF (msr.views.lef), so the router cannot run
Metal3 across this cell between y 1.0 and 3.3; it crosses it on Metal4, or on Metal3 near the rails.

## 5. Splitting the always-on NWell from the VDD NWell

An always-on PMOS (VDDAO source, body on VDDAO; this includes the header switches, whose drain is the switched
VDD rail) sits in its own NWell island tied to VDDAO. NWells of different nets need **NW.b1 = 1.80 um of PWell
between them**. The VDD NWell is everywhere around a cell in a row and we do not control it in the neighbours:

- the mirrored row above shares the VDD rail and its NWell reaches 0.39 below the rail centre (its NWell-tie
  enclosure NW.e 0.24 below its tie Activ at 3.63): VDD NWell down to y = 3.78 - 0.15 - 0.24 = **3.39** in our frame;
- the left and right neighbours' VDD NWell overhangs their edge by up to **0.30** (measured, section 2) and goes
  down to y = 1.595;
- the mirrored row below shares VSS; its VDD NWell is at y <= -1.595.

| quantity | value | rule and derivation |
|---|---|---|
| island NWell top | <= 1.59 | 3.39 (VDD NWell of the row above, and our own tie strip) - NW.b1 1.80 |
| island NWell bottom | >= 0.39 | substrate tie P+Activ top 0.15 + NW.f 0.24 (NWell space to substrate tie); to the row below's VDD NWell 0.39 + 1.595 = 1.985 >= NW.b1 |
| island height | 1.20 (0.39 .. 1.59) | >= NW.a 0.62 |
| PMOS Activ in the island | y 0.70 .. 1.28 (W <= 0.58 per finger; wider devices are fingered in x) | NW.c 0.31 on both sides |
| island pSD | merged with the tie pSD band: one pSD from y -0.18 up to >= 1.58 over the island PMOS | pSD.i 0.30 around the PFET gate gives pSD bottom 0.40, only 0.22 above the tie pSD (0.18): < pSD.b 0.31, so the two are merged instead (pSD.c 0.18 also met) |
| island NWell tie (VDDAO) | N+ Activ >= 0.30 x 0.30 with one Cont, beside the PMOS, inside the island | NW.e 0.24 enclosure; Act.b 0.21 to the PMOS Activ; pSD.d1 0.03 from pSD; LU.a 20.0: the rail's VDD tie is in another NWell and does not count, so every island carries its own tie |
| island width (one contacted PMOS + tie) | >= 1.87 | NW.c 0.31 + Activ 0.81 (Cnt.c 0.07 + Cnt.a 0.16 + Cnt.f 0.11 + Gat.a 0.13 + Cnt.f 0.11 + Cnt.a 0.16 + Cnt.c 0.07) + Act.b 0.21 + tie 0.30 + NW.e 0.24 |
| island to the cell's left/right edge | >= 2.10 | kit NWell overhang 0.30 + NW.b1 1.80 (the neighbours' NWell bottom 1.595 is above the island top 1.59, but only by 0.005, so the spacing is effectively edge to edge in x) |
| island to the cell's own VDD NWell (in x) | >= 1.80 | NW.b1; the own VDD NWell keeps bottom 1.75 as in the kit |
| own VDD NWell above the island | only the tie strip y 3.39 .. 4.17 | NW.e 0.24 around the VDD tie Activ 3.63 .. 3.93; 3.39 - 1.59 = 1.80 = NW.b1; the strip keeps the kit-style tie and abutment |
| always-on NMOS | in the PWell between the NWells: in the island's columns above it (y 1.90 .. 3.08) or in the 1.80 gap | NW.d 0.31 from both NWells (1.59 + 0.31, 3.39 - 0.31) |
| same-net islands across a shared VSS rail (mirrored rows) | 0.78 apart | 2 x 0.39 >= NW.b 0.62 (same net VDDAO) |

**Where the split sits along x.** A cell with always-on PMOS is laid out as: VDD part (normal two-row layout,
VDD NWell from x = -0.24 with bottom 1.75) on the left up to x_s; a PWell gap x_s .. x_s + 1.80 that holds only
NMOS; the island from x_s + 1.80; then at least 2.10 of PWell (NMOS only) before the right cell edge. A cell that
is entirely always-on (msr_aobuf_1, msr_isolo_1, the header's SLEEP buffer) has no VDD part and keeps 2.10 on both
sides. **Cost:** the gap and the edge band are 1.80 + 2.10 = 3.90 um of columns without PMOS, 8.1 sites (3.75 +
4.375); for a fully always-on cell 2 x 2.10 = 4.20 um, 8.75 sites. With the 1.87 minimum island a fully always-on
cell is at least 2.10 + 1.87 + 2.10 = 6.07 um, **13 sites** (6.24), against sg13g2_buf_1's 4 sites; the NMOS of
the always-on logic fill the PMOS-free columns, so the real growth is smaller than the 8 to 9 sites of clearance.
lclayout does not draw this (one NWell, two rows): the island, its tie and the split are drawn in the klayout.db
finishing pass of each VDDAO cell.

## 6. Abutment: what sits within half a rule distance of the cell edge

Anything within half a spacing rule of the left/right edge must be the same as, and merge with, whatever a kit cell
puts there. Only these shapes reach the edge:

| shape | at the edge | why it is safe |
|---|---|---|
| VSS and VDD rails (Metal1) | full width, ends on x = 0 and x = W | merge with the neighbours' rails (same nets) |
| tie Activ bands | y -0.15..0.15 and 3.63..3.93, to x = 0 and W | merge with the neighbours' ties (same nets) |
| tie pSD band | to x = -0.07 and W + 0.07 | merges (pSD.b 0.31 cannot fail on overlapping pSD) |
| VDD NWell | to x = -0.24 and W + 0.24 (kit: 0.24 .. 0.30) | same net as the neighbour's NWell (NW.b 0.62 same-net gaps merge) |
| VDDAO track (Metal2) | y 0.46 .. 0.76, to x = 0 and W | merges with the neighbour's track or the block stripe (same net) |

Everything else keeps at least half its spacing rule from the edge (so two abutted cells together meet the full
rule), rounded up to the 0.005 grid:

| layer | keep-out from x = 0 and x = W | rule |
|---|---|---|
| Activ (devices) | 0.105 | Act.b 0.21 / 2 |
| GatPoly | 0.09 | Gat.b 0.18 / 2 |
| Cont | 0.09 (the tie contacts sit at 0.16) | Cnt.b 0.18 / 2 |
| Metal1 (signals) | 0.105 | M1.b 0.18 less the 0.075 the router's Via1 pad on a kit pin can come to the kit cell's edge (the pad overhangs the pin: sg13g2_a22oi_1's A2 ends 0.16 from its edge, its pad 0.075, routing test of msr_cgcel2_1); M1.e 0.22 / 2 = 0.11 next to a rail-wide shape over > 1 um |
| Via1 | 0.11 | V1.b 0.22 / 2 |
| Metal2 (internal) | 0.105 | Mn.b 0.21 / 2 |
| device pSD (not the tie band) | 0.155, or extend past the edge like the tie band | pSD.b 0.31 / 2 |
| always-on NWell island | 2.10 | NW.b1 1.80 + kit overhang 0.30 |

## 7. The block's VDDAO stripe, and the kit cells beside and under it (issue 15)

A block joins the cells' VDDAO tracks with a stripe along every row that may hold an always-on or retention
cell (the placer may put one in any row). Measured with the routing test (msr.signoff.routing: every cell at
every x phase in R0 and MX rows among kit cells, every pin on a net to another row, OpenROAD detailed routing,
kit DRC and LVS; report/routing.md; the rows at every phase against the horizontal tracks since issue 28) and
with OpenROAD's pin access on every kit cell:

| | stripe on Metal2 over the track (as drawn before) | stripe on Metal3 over the track (chosen) |
|---|---|---|
| kit pins only inside the band y 0.405 .. 0.965 (sg13g2_a21o_1 A2, and2_1/_2 A, and3_1/_2 A, nor2b_2 B_N) | no Via1 on them keeps M2.b from the stripe: routing test with sg13g2_and2_1 beside every msr_stinv_1 fails (tests/test_routing.py) | reached: 0 router violations, DRC 0, LVS match (and2_1 and a21o_1 beside every msr_stinv_1) |
| kit pins that reach into the band | OpenROAD's pin access does not see special nets (a VDDAO Metal2 box over sg13g2_dllr_1 Q's access point left the point where it was): 69 of the 78 kit cells with signal pins get a preferred access point whose Via1 centre lies below 1.115 um (the M2.b window of the stripe) at some x phase or orientation, and 18 pins of 16 cells have no access point clear of it at some placement; in the first run the router left 1 to 3 violations per design at such pins (sg13g2_dllr_1, dlhr_1, dllrq_1 Q, tielo L_LO) | no Metal2 of VDDAO outside the always-on cells: 0 |
| vertical Metal2 across the row | blocked in the band | free, except over the always-on cells' own tracks |
| horizontal Metal3 | free | loses the band 0.25 .. 0.97 of a striped row |
| what it costs | - | a Via2 (Via2_XX) on every other site centre of each always-on instance, its pads inside the 0.30 um track and stripe (flow/msr_vddao.tcl msr_vddao_taps); on every site, a router's Via2 above a pin had three taps within 0.311 um and the tech LEF's SPACING 0.29 ADJACENTCUTS 3 fired |

The three ways the issue named keep the Metal2 stripe, and the figures show none removes the second row of the
table:

| way | what it takes | measured (msr.block.kitpins: `python -m msr.block.kitpins`, `verify`, `route`, `cost`) |
|---|---|---|
| (a) move the Metal2 track | sweep of the 0.30 um track's bottom edge from 0.46 to 3.02 um in 5 nm steps against every kit signal pin: a pin is blocked when no point of its Metal1 takes a Via1 whose Metal2 pad (0.29 um along y, the pad the router lands) keeps M2.b from the track and the rail via bands | by the LEF: 6 pins of 6 cells at today's 0.46 .. 0.76; none at 0.93 .. 1.045 and 2.52 .. 3.02; 155 / 68 at 1.41. By OpenROAD's access points (any of 112 placements): 18 pins / 16 cells today, 54 .. 91 / 40 .. 48 at 0.93 .. 1.045, 25 .. 34 at 2.52 .. 2.72, 4 at the highest place (3.02): no clean height. Moving it costs a re-layout of every cell with a VDDAO pin: 7 to 36 Metal2 shapes in each of msr_bdfrbp_1, msr_cedlhq_1, msr_dicedlhq_1, msr_ldfrbp_1 come within Mn.b of a track at 0.96 .. 1.26 or 2.72 .. 3.02; above 1.59 the island cannot follow (NW.b1 to the row above's VDD NWell) and VDDAO must come down on Metal1 1.2 um or more in all nine VDDAO cells |
| (b) keep those kit cells out of striped rows | OpenROAD has no per-master row exclusion (set_dont_use is global; regions and blockages act on areas); with a stripe on every row it is (c) | - |
| (c) dont_use | sg13g2_a21o_1, and2_1, and2_2, and3_1, and3_2, nor2b_2 (their pins A2, A, A, A, A, B_N lie only in y 0.40 .. 1.09) in DONT_USE_CELLS | on OpenROAD-flow-scripts' ihp-sg13g2 gcd (35 flip-flops, 2.8 ns clock, the kit's views, synthesis to finish, adder swap off in both runs): +0.75 % synthesis area (+17 cells), +0.69 % area after the flow (+16 instances), -15 ps worst setup slack (0.227 -> 0.212 ns). It does not remove the second row of the table above: under a Metal2 stripe the router shorted tielo L_LO, a221oi_1 Y and dllrq_1 Q (`route`: 4 violations; 0 only with -min_access_points 10), none of them on the list, and the flow inserts tielo itself |

**Choice: the block's stripe runs on Metal3 over the track, and no kit cell is kept out** (flow/msr.mk has no
dont_use list). The routing test passes with every one of the 84 kit cell types beside a library cell, the
issue's six included, and with sg13g2_and2_1 and sg13g2_a21o_1 beside every msr_stinv_1. The cells' own
Metal2 track, the island and every number of sections 4 and 5 stay as they were.
