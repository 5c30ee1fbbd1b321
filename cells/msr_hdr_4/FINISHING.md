# msr_hdr_4: layout source, composition and finishing

**Status: library cell.** Its sign-off figures are in report/signoff.md (kit DRC, LVS, extraction,
simulation against the Verilog) and report/routing.md (routing test among kit cells).

Layout source: `layout.json` (gate pitch 960 nm, meta placer, `"always_on": true`,
`"lclayout_devices": ["MNB0", "MPB1", "MNB1"]`, `"lclayout_ports": ["SLEEPB"]`). lclayout draws the SLEEP
buffer's three 0.13 um devices from `msr_hdr_4.spice` (VDDAO renamed VDD, SLEEPB made a port so that it gets a
pin the composition can reach) in the 2.90 um row of msr/layout/compose.py; the chosen run is frozen as
`msr_hdr_4_raw.py`. msr/layout/compose.py puts it into the VDDAO island as for msr_aobuf_1 (cells/msr_aobuf_1/FINISHING.md
gives those steps and their rules); msr/layout/compose_header.py draws the rest of the schematic in the same island;
msr/layout/finish.py finishes the cell as every cell. The SLEEPB label is dropped: it is no pin of the cell.

## Why lclayout cannot close this cell whole
- Everything of msr_aobuf_1's FINISHING.md: one supply, one NWell with PMOS on top, no Metal2 supply track,
  no island or ties.
- MPB0 has L 4 um: lclayout has one gate length (tech file `gate_length`, Gat.a 0.13).
- The switch is an array of 16 fingers whose sources join the VDDAO track and whose drains join the VDD rail,
  wired for the rated current: lclayout's supply wiring is one minimum stub per source, to its own rail.

## What klayout.db draws (msr/layout/compose_header.py), in the island right of the buffer
| part | geometry | rule / reason |
|---|---|---|
| MPB0, W 0.15 L 4 um | dogbone: 0.30 um contact pads (Cnt.c), 0.15 um Activ strip under the 4 um gate (Gat.f: the gate stays a rectangle); pads 0.11 from the gate (Gat.d 0.07, Cnt.f 0.11); gate contact 0.14 above the strip (Cnt.e); drain pad next to the buffer so SLEEPB stays short, source pad on a site centre with a Via1 on the track | lclayout has one gate length |
| switch, 16 x W 0.58 | one Activ strip y 0.70..1.28 at the minimum contacted pitch 0.51 (Cnt.a + 2 Cnt.f + Gat.a); source contacts low (y 0.85), joined by a Metal1 bus y 0.465..0.755 under the track with a Via1 on every site centre along it (17 Via1); drain contacts high (y 1.13), each drain on a 0.26 um Metal1 column into the VDD rail (8 columns); gates on one poly bar above the strip (Gat.d 0.14 from the Activ), contacted over a source column | the only connection to VDDAO goes through the track; wiring sized below |
| SLEEPB, SLEEP_OUT to MPB0's drain and to the switch gate bar | a Via1 on lclayout's Metal1 of each net (landing V1.c / V1.c1, searched on the net's wire), one Metal2 line per net at its own y (Mn.a 0.20, Mn.b 0.21 apart, inside y 0.97..3.32 of template section 4), the line to the farthest target (SLEEP_OUT) lowest; Metal1 columns rise from the targets' contact pads to their line, kept M1.b from every other net | lclayout routes inside its own cell only |
| SLEEP to MPB0's gate, and the SLEEP pin | GatPoly 0.13 from lclayout's SLEEP gate pad at y 1.07..1.20 (Gat.d 0.07 above MPB0's drain pad) into MPB0's gate; MPB0's gate contact on the first site centre more than M1.b right of its drain column, its Metal1 a 0.26 column y 0.94..2.485 that carries the SLEEP label (the pin) | pin access, below |
| island tie, island, pSD, track | as msr_aobuf_1 (msr/layout/compose.py), the island now spans buffer, MPB0 and switch | |

## Wiring for the rated current (160 uA, cells/msr_hdr_1/DEVICE.md)
Kit figures: DCCURRENTDENSITY AVERAGE in libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef: Metal1 1 mA/um,
Metal2 2 mA/um, Via1 0.4 (mA per um2 of cut in LEF units for cut layers: 14.4 uA per 0.19 x 0.19 Via1,
the conservative reading). Measured on the layout by msr/signoff/em.py, asserted by
tests/test_signoff.py::test_switch_wiring_carries_rated_current:
Via1 bus to track 17 x 14.4 = 245.5 uA; Metal1 bus 0.29 um = 290 uA; drain columns 8 x 0.26 um = 2080 uA;
Metal2 track 0.30 um = 600 uA. The kit gives no figure for Cont (one per source/drain column). The wake-up
peaks of DEVICE.md (up to VDDAO / R_on for a few ns) are transients, not DC averages.

## Area: 46 sites, 22.08 x 3.78 = 83.46 um2; switch 9.28 um: 0.111 um/um2 (the target is msr_hdr_4's: msr/unmet.py row hdr4_width_per_area)
Along x: 2 x 2.10 um PWell bands (NW.b1 + kit overhang), the buffer's island part 1.57 um, 1.82 um of clearance
between lclayout's Metal1 and MPB0's drain column, MPB0 4.82 um (its 4 um gate), the switch array, and the
island tie 0.75 um. The finger array alone reaches 0.58 um per 0.51 um of x, 0.30 um/um2 of row: the
template's island (W <= 0.58, one row) makes 0.30 an upper bound that any band, buffer or tie puts out of
reach (DEVICE.md says the same). MPB0 was L 6 um (6.82 um of island, 50 sites) while its size came from the schematic; on the extracted netlist the buffer's drain junctions on SLEEPB, which MPB0 charges with a few uA, made the wake-up delay 5.1 .. 5.3 ns at typ 25 C (limit 5 ns) and 9.3 .. 9.7 ns at ss 125 C, with the daisy-chain inrush ratio at 0.12 .. 0.23 (target 0.25): L 4 um keeps the ratio <= 0.25 at every bench corner on the extracted netlist and saves 2 um (4 sites); figures in report/power_benches.md, reasoning in cells/msr_hdr_1/DEVICE.md.

## SLEEP pin access (issues 6 and 9)
As first composed, SLEEP was lclayout's gate-contact pad of MNB0 (Metal1 x 3.915..4.24, y 0.965..1.26): a Via1
and the SLEEP Metal2 line to MPB0's gate (y 1.01..1.21) sat on it, SLEEPB's Metal2 line (y 1.46..1.66) ran over
it and SLEEPB's Metal1 (0.20 above, and on its right) boxed it in, so it could neither be widened nor take a
router Via1: OpenROAD reported DRT-0073 (no access point) on SLEEP at all 112 placements of msr.signoff.pinaccess
(tests/cases/pin_access/msr_hdr_1_sleep_blocked.lef keeps that LEF; tests/test_pin_access.py shows that the same check catches it).
Changed in msr/layout/compose_header.py: SLEEP reaches MPB0 on GatPoly instead of Metal2 (no SLEEP Metal2 line, no
Via1 on the pad), and the pin is a Metal1 column on MPB0's gate contact (x 6.35..6.61, y 0.94..2.485, site
centre 6.48, inside the access band 1.115..3.205 of template section 3); the label moves there (msr/layout/finish.py),
lclayout's pad stays as an obstruction. The SLEEP_OUT line now runs lowest (y 1.47..1.67) and the short SLEEPB
line (y 1.88..2.08) ends at x 5.945, left of the SLEEP column. Room for the router's Via1 (V1.a 0.19, 0.29 pad,
Mn.b 0.21 from every Metal2 of the cell, V1.c1 0.05 in the 0.26 column): Via1 centre y 2.025..2.34 on SLEEP
and on SLEEP_OUT (before: none on SLEEP, 1.145..1.20 on SLEEP_OUT). `python -m msr.signoff.pinaccess` (8 row
offsets, R0 and MX, 7 x phases): 112 of 112 placements with access. The column stands over MPB0's gate: no width added; kit DRC
(full deck) clean, kit LVS match.

## Why the lclayout result is frozen
As cells/msr_cel2_1/FINISHING.md: one layout per cell; `python -m msr.layout.freeze msr_hdr_4` rewrites it.
