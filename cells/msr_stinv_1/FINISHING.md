# msr_stinv_1: layout source and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` ({"gate_pitch": 960, "placer": "meta", "route_max_iter": 1000, "placement": "placement.json"}) drives lclayout with tech/sg13g2_lclayout.py on the schematic
`msr_stinv_1.spice` (models renamed to nmos/pmos for lclayout only). lclayout closes this cell; the klayout.db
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

Gate pitch: see report/pitch_trials.md for what each pitch and placer gave on this cell.

## Why this cell's lclayout result is frozen
lclayout closes this cell only at 0.96 um, and its router does not give the same wiring twice from the
same placement (it breaks ties by object identity; a fixed PYTHONHASHSEED does not help): two runs on
one machine gave different Metal1, both DRC clean. A library cell must have one layout that its LEF,
Liberty and datasheet describe, so the chosen run is kept as klayout.db source, `msr_stinv_1_raw.py`
(written by `python -m msr.layout.freeze msr_stinv_1`), and finished by the same pass as every other cell.
`placement.json` is the hand placement of that run, for regenerating it.

## Re-layout for pin access and density (issue 9)
The first frozen run (hierarchical placer: NMOS VSS|A|NET2|A|Y, feedback column at the right) put the
only Metal1 of Y at y 0.85..1.11, below the access band 1.115..3.205 of docs/template.md section 3: with
a VDDAO stripe on the row no Via1 pad fits on it (M2.b). OpenROAD's pin access itself was valid at all
112 placements, so only the band check failed. The cell was laid out again from hand placements
(placement files, report/pitch_trials.md has every attempt):

| placement (columns 0..3, column 2 empty) | 0.72 um | 0.84 um | 0.96 um |
|---|---|---|---|
| A: A-stack VDD/VSS outside, Y inside, feedback NET-Y-supply at the right (the old one) | no route | no route | 10 sites, DRC clean, Y below the band |
| Af: as A, feedback flipped (supply side inward) | no route | no route | routed, lclayout's own LVS failed (well tap not routed): no output |
| B: Y at the left edge, A-stack supplies inside, feedback at the right | no route | no route | **10 sites, DRC clean, Y in the band (chosen)** |
| D: Y at the left, feedback in column 1, A-stack split | no route | no route | routed, lclayout's own LVS failed (well tap not routed): no output |
| E: A-stack split by the feedback column | no route | no route | 10 sites, DRC clean, Y in the band |
| G: feedback at the left, gap, A-stack | no route | no route | 10 sites, DRC clean, Y in the band |
| H, I: as A with the two feedback devices flipped oppositely (their supply contacts at different x) | no route | no route | - |
| 5 columns (feedback at column 4, gaps at 2 and 3 or 0 and 3, three feedback orientations): 9 sites at 0.72 | no route (5 placements) | - | - |
| placers without a file: smt, flat | no route | (flat, meta, hierarchical: no route, earlier trials) | - |

"No route" is lclayout's router stopping at its 1000-iteration cap ("Failed to route"), 60 to 125 s
each. Why: the feedback devices' source nets form a star (NET1 meets MP1, MP2 and MP3; NET2 meets MN1,
MN2 and MN3), which has no Euler path, so each row needs a diffusion break, i.e. an empty column: four
columns, (4 + 1) x pitch wide. The feedback supplies (VSS in the PMOS row, VDD in the NMOS row) must
cross the other row on Metal1, beside Y, A, NET1 and NET2; below 0.96 the 0.26 um Metal1 wires on the
half-pitch grid cannot take neighbouring tracks (0.26 + M1.b 0.18 > 0.42) and lclayout routes no Metal2
in single-supply cells (tech file). The density target is therefore not reached: the cell stays
10 sites, 4.80 x 3.78 = 18.14 um2 for six devices, 2.0x the kit's six-device cells (sg13g2_and2_1,
nand3_1, a21oi_1: 9.07 um2, 5 sites). What would: a klayout.db composition of the two stacks and the
feedback pair at a contacted 0.51 um pitch (estimated 6 to 7 sites), which lclayout cannot produce.

Sign-off of the chosen run (placement B): kit DRC clean, kit LVS match, extracted netlist against the
Verilog 0/3 mismatches with hysteresis 292 mV at tt 1.20 V (VTH+ 0.766, VTH- 0.474 V) and 263 mV at
ss 1.08 V (limit then 100 mV, now 150 mV: simcheck.HYST), abutment array clean, XOR smallest 13.801 um2 (no kit cell equal), pin access
valid at all 112 placements, Y on Metal1 y 0.85..2.58 (reaches the band).
