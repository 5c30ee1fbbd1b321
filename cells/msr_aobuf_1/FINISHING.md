# msr_aobuf_1: layout source, composition and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` (gate pitch 960 nm, meta placer, `"always_on": true`) drives lclayout with
tech/sg13g2_lclayout.py on the schematic `msr_aobuf_1.spice`, with VDDAO renamed VDD (the one supply lclayout
knows) and the unused VDD port dropped, in a 2.90 um row (MSR_ROW_HEIGHT, msr.layout.compose.LCLAYOUT_ROW_H).
The chosen run is frozen as `msr_aobuf_1_raw.py` (below). msr/layout/compose.py composes it into the template of
docs/template.md sections 4 and 5, then msr/layout/finish.py finishes it like every cell.

## Why lclayout cannot close this cell whole
- It knows exactly one supply and one ground: it cannot tell VDDAO from the VDD rail, and has no
  Metal2 track as a supply (its supplies are the two Metal1 rails).
- It draws one NWell over a PMOS row at the top of the cell. An always-on PMOS must sit in its own
  NWell island tied to VDDAO, 1.80 um (NW.b1) from every VDD NWell: in y 0.39..1.59 of the row, at the
  VSS side, with 2.10 um of PWell to both cell edges. That is the opposite of lclayout's row order.
- It draws no well or substrate ties, and no tie inside an island.

## What klayout.db does (msr/layout/compose.py, then msr/layout/finish.py)
| step | why |
|---|---|
| lclayout's result mirrored about x and lifted 0.22 um: its PMOS row lands on y 0.70..1.28, its NMOS row on 1.90..2.70 | island PMOS band (NW.c 0.31 inside the island 0.39..1.59) and NMOS band (NW.d 0.31 from the island and from the VDD tie strip) of template section 5; the 2.90 um lclayout row is chosen so that both land there |
| x shift so lclayout's contact columns (0.48 um grid at the 0.96 pitch) fall on site centres 0.24 + 0.48k, island 2.10 um from the left edge | Via1 on the track on site centres (template section 4, V1.b between abutting cells); NW.b1 1.80 + kit NWell overhang 0.30 |
| lclayout's supply rail cut away; one Via1 on the VDDAO track at the PMOS source stub it leaves | the only connection of an always-on device to VDDAO goes through the track |
| lclayout's ground rail kept as a Metal1 bar (y 2.90..3.34, M1.e 0.22 below the VDD rail) and joined to the VSS rail by a Metal1 strap in the left PWell band | the NMOS sources must reach VSS at the bottom edge, across the island's rows |
| NWell island around the PMOS with its own N+ tie (0.30 x 0.42 Activ, Act.d; one Cont; Metal1 down to a Via1 on the track) | LU.a: the VDD tie under the rail is another NWell; NW.e 0.24 |
| pSD over the island PMOS from the tie band up to y 1.58, pSD.c 0.18 beyond the PMOS Activ and pSD.d1 0.03 from the tie | pSD.i 0.30 around the PFET gates; merged with the substrate tie's pSD band (pSD.b) |
| VDDAO track (Metal2, y 0.46..0.76, edge to edge) with its Metal2 pin (10/2) and label (10/25) | template section 4; the kit's LVS (metal2_text) and Magic read VDDAO there |
| VDD NWell only as the tie strip y 3.39..4.17 | every cell keeps the VDD rail and its NWell tie (abutment), 1.80 above the island |
| width padded to whole sites, rails, rail ties, Metal1 notch fill and area growth | as for every cell (msr/layout/finish.py) |

lclayout's own NWell and pSD outlines are not copied: the island and its pSD replace them.

## Why the lclayout result is frozen
The library keeps one layout per cell (its LEF, Liberty and datasheet describe it); lclayout's router
breaks ties by object identity (see cells/msr_cel2_1/FINISHING.md), so the chosen run is kept as
klayout.db source, written by `python -m msr.layout.freeze msr_aobuf_1`. Two fresh runs on this machine gave the same
shapes as the frozen one.

## Pitch
At 0.72 and 0.84 um gate pitch lclayout did not close the cell in the 2.90 um row (its minimum-area step
reports UNSAT and its LVS fails, meta, flat and hierarchical placers); 0.96 um closes it in 3 to 6 s.

## Area (not yet met: msr/unmet.py row area_aobuf)
16 sites, 7.68 x 3.78 = 29.03 um2 against sg13g2_buf_1's 1.92 x 3.78 = 7.26 um2 (ratio 4.00). The island
cost, 2 x 2.10 um of PMOS-free PWell (15.88 um2), leaves 3.48 um: 1.81 x the peer, 0.39 over 1.3. Where it
goes: lclayout's 0.96 um pitch puts the two PMOS on 2.22 um of Activ (the template's contacted minimum is
1.32), and the island adds NW.c 0.31 + Act.b 0.21 + tie 0.30 + NW.e 0.24. Even the minimum island
(2.38 um) would give 14 sites, 1.31 x.
