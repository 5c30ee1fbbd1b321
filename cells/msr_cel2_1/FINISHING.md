# msr_cel2_1: layout source and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` ({"gate_pitch": 840, "placer": "meta", "route_max_iter": 1000}) drives lclayout with tech/sg13g2_lclayout.py on the schematic
`msr_cel2_1.spice` (models renamed to nmos/pmos for lclayout only). lclayout closes this cell; the klayout.db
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
Two lclayout runs from the same netlist and technology file gave different Metal1 wiring (its
router breaks ties by object identity), both DRC clean. A library cell must have one layout that its
LEF, Liberty and datasheet describe, so the chosen run is kept as klayout.db source, `msr_cel2_1_raw.py`
(written by `python -m msr.layout.freeze msr_cel2_1`), and finished by the same pass as every other cell. A run
with another technology file (the damaged-copy test) calls lclayout afresh.
