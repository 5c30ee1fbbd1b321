# msr_cgcel2_1: layout source and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` ({"gate_pitch": 840, "placer": "meta", "route_max_iter": 1000}) drives lclayout with tech/sg13g2_lclayout.py on the schematic
`msr_cgcel2_1.spice` (models renamed to nmos/pmos for lclayout only). lclayout closes this cell; the klayout.db
finishing pass (msr/layout/finish.py) then adds what lclayout cannot draw. Each step and why:

| step | why lclayout cannot do it |
|---|---|
| width padded to whole 0.48 um CoreSites | lclayout sizes cells in gate pitches ((columns + 1) x pitch) |
| substrate tie (Activ + pSD) under VSS, NWell tie under VDD, Cont every 0.48 um | lclayout draws no kit-style rail ties; without them LU.a / LU.b fire |
| pSD bands like the kit's (0.07 past the edges, PMOS band 1.76..3.60 um) | lclayout draws pSD only as the outline of pdiff: pSD.c, pSD.i and Cnt.g2 fire and abutment leaves gaps |
| NWell band 1.75..4.17 um, 0.24 past the cell edges | one NWell per row that merges with the kit cells beside it and across the mirrored row |
| Metal1 notches narrower than M1.b filled inside one polygon | lclayout leaves same-net notches; filling within one polygon cannot short two nets |
| Metal1 islands below M1.d (0.09 um2) grown (both ways, else one way) while M1.b holds | lclayout's own area fixer reports UNSAT on these cells |
| pin shapes (Metal1 pin 8/2) reduced to the rectangle under each label | Magic reads a port from its pin box; a C-shaped pin polygon swallowed the pins inside it and lost Y |

Gate pitch: see report/pitch_trials.md for what each pitch and placer gave on this cell. Area 3.36 x 3.78 = 12.70 um2 for six devices, 1.40x the kit's six-device cells (sg13g2_and2_1, nand3_1: 9.07 um2).

## Why this cell's lclayout result is frozen
Two lclayout runs from the same netlist and technology file gave different Metal1 wiring (its
router breaks ties by object identity), both DRC clean. A library cell must have one layout that its
LEF, Liberty and datasheet describe, so the chosen run is kept as klayout.db source, `msr_cgcel2_1_raw.py`
(written by `python -m msr.layout.freeze msr_cgcel2_1`), and finished by the same pass as every other cell. A run
with another technology file (the damaged-copy test) calls lclayout afresh.

## Pin access: CLK and CLKN pads widened in the frozen run
lclayout draws every gate contact's Metal1 at the minimum pad (0.26 x 0.26, grown to 0.36 wide by the
M1.d area step). In this cell the clock column sits next to Y's diffusion, so CLKN (y 1.40..1.66) and CLK
(y 1.88..2.14) are stacked 0.48 apart inside the C of Y, both at x 0.24..0.60. At x phases where only one
0.42 um Metal2 track crosses them, their two Via1 landing pads (0.29 um tall) would sit 0.19 apart on
one track, below Mn.b 0.21: OpenROAD's pin access found no valid pattern (DRT-0085) at 8 of the 112
placements of `python -m msr.signoff.pinaccess` (R0 and MX, x phases 2 and 5, two Metal1 y phases each).
lclayout has no option for wider pins, so the two pads were widened by hand in `msr_cgcel2_1_raw.py`
(both the 8/0 drawing and 8/2 pin polygons) to x 0.11..0.95: 0.11 keeps the template's M1 keep-out from
the cell edge (0.105, docs/template.md section 6: at 0.09 the routing test had the router's Via1 pad on
sg13g2_a22oi_1's A2, abutted on the left, 0.075 from the edge and 0.165 from CLK, M1.b), 0.95 keeps M1.b 0.18
from Y's vertical bar at 1.13. Each pad now spans at
least two Metal2 tracks at every phase, so the router can stagger the two vias. After the edit to x 0.09
(2026-12-16): kit DRC clean, kit LVS match, extracted-vs-Verilog simulation 0/65 mismatches at tt and ss,
abutment array clean, XOR smallest 8.643 um2 (no kit cell equal), pin access valid at all 112 placements;
at x 0.11 the routing test gives 0 router violations, kit DRC 0, LVS match (report/routing.md). A new
`msr.layout.freeze` of this cell must repeat the edit.
