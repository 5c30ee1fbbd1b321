# msr_cel2s_1: layout source and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` ({"gate_pitch": 960, "placer": "meta", "route_max_iter": 1000}) drives lclayout with
tech/sg13g2_lclayout.py on the schematic `msr_cel2s_1.spice` (models renamed to nmos/pmos for lclayout only).
lclayout closes this cell; the klayout.db finishing pass (msr/layout/finish.py) then adds what lclayout cannot draw,
the same steps as every leaf cell (cells/msr_cel2_1/FINISHING.md lists each with its reason): width padded to
whole 0.48 um CoreSites, kit-style substrate and NWell ties under the rails, kit-style pSD and NWell bands,
same-net Metal1 notches filled, small Metal1 islands grown to M1.d, pin shapes reduced to the rectangle under
each label.

## Gate pitch and placer (measured 2026-12-16, kit DRC after finishing)

| pitch, placer | result |
|---|---|
| 0.84 um, meta | no layout: lclayout's minimum-area fixer UNSAT |
| 0.84 um, hierarchical | 13 sites, DRC: 1 M1.e (a Metal1 wire 0.18 um from the VSS rail over > 1 um) |
| 0.96 um, hierarchical | 14 sites, DRC: Act.b 1, pSD.d 1 |
| **0.96 um, meta** | **12 sites, DRC clean, kit LVS match** (chosen) |

The cell is twice msr_cel2_1 (6 sites): the keeper adds six devices (the YB inverter and the two
two-device keeper stacks) in three more columns, and the 0.84 um pitch does not close with them.
The keeper devices are narrow (0.15 to 0.30 um) because lclayout draws one gate length (130 nm): the
keeper is weakened by width and stacking, not by length.

## Why this cell's lclayout result is frozen
lclayout's router breaks ties by object identity, so two runs can give different Metal1 wiring. A
library cell must have one layout that its LEF, Liberty and datasheet describe, so the chosen run is kept
as klayout.db source, `msr_cel2s_1_raw.py` (written by `python -m msr.layout.freeze msr_cel2s_1`), and finished
by the same pass as every other cell. The frozen script redraws the run exactly (XOR of the finished GDS
before and after freezing: 0 polygons).
