# msr_bdfrbp_1: layout source, composition and finishing

**Status: library cell.** Clean in the kit's DRC (alone and abutted), LVS match, 24 of 24 power-down cycles kept on the extracted netlist, pin access valid at every placement, Liberty at every corner from the extracted netlist (setup/hold, RESET_B recovery/removal, RESTORE recovery and SAVE setup/hold against CLK; RESTORE -> Q and Q_N as preset and clear arcs, min_pulse_width on CLK and RESET_B, CLK's internal power per state: issue 29).

Layout source: `layout.json` (`"composer": "mixed"`): nine lclayout parts, each a subset of the schematic's
devices drawn by lclayout with tech/sg13g2_lclayout.py at a 0.96 um gate pitch, in x order:
VDD parts `clk`, `master` (hierarchical placer), `slave`, `out`, `ren`, `rdrv` in the 3.78 um row; always-on
parts `save`, `keep`, `inv2` on VDDAO alone in the 2.90 um row (`save` and `keep` with a hand placement,
inline in layout.json, and a one-site routing channel after each). Each part is frozen as `msr_bdfrbp_1_raw_<part>.py` (msr.layout.freeze).
msr/layout/compose_mixed.py composes them, msr/layout/route_m2.py wires the nets between them,
msr/layout/finish.py finishes the cell as every cell.

## Why lclayout cannot close this cell whole
- It knows one supply and one NWell: the balloon (MA*) is on VDDAO, whose PMOS need the template's NWell
  island (docs/template.md section 5: y 0.39..1.59, 1.80 um of PWell to the VDD NWell, 2.10 um to the
  right edge) and reach VDDAO only through the Metal2 track (section 4). lclayout draws one NWell over one
  PMOS row on top and its supply on the top Metal1 rail.
- Size: 45 VDD devices in one lclayout cell did not place in 5 minutes (meta and flat placers); the
  14-device master closes only with the hierarchical placer (23 s).
- In the 2.90 um always-on row only one horizontal track lies between the NMOS and PMOS rows: a column
  whose PMOS and NMOS gates differ (the clocked inverters' SAVE/SN gates) cannot be routed. The save
  driver and the keeper are drawn as 3-column hand placements (the crossing gates in separate columns);
  the whole balloon (12 devices) in one part does not route.

## What klayout.db draws (msr/layout/compose_mixed.py, route_m2.py)
| step | geometry | rule / reason |
|---|---|---|
| split | devices by channel-connected group (through nets other than VDD, VDDAO, VSS): a group with a VDDAO-body PMOS is always-on; parts are subsets of one domain; nets used by two parts become ports of both lclayout cells | design decision of issues 7/8 |
| VDD parts | abutted from x = 0 as lclayout drew them; NWell x -0.24 .. PMOS Activ + NW.c, y 1.75..4.17; pSD band to the same x | template section 2 |
| always-on parts | abutted in the 2.90 row with one-site routing channels after `save` and `keep` (their rails run on across), then composed by msr.layout.compose.always_on as an always-on cell (mirrored into the island, supply rail cut, a Via1 on the track at every PMOS source stub, island tie, ground bar to VSS) and shifted right by whole sites to leave NW.b1 1.80 um of PWell after the VDD NWell | template sections 4, 5 |
| shared nets | 12 nets (B, BN, CN, CP, MA, RE, RESET_B, RN, S, S2, SAVE, SN): Metal2 on a grid (columns 0.24 um, rows Mn.a + Mn.b = 0.41 um apart, y 1.115..3.165 inside the cell-internal band 0.97..3.32), Metal1 only in free channels (the gap, the routing channels) where a net passes under another; Via1 onto each part's Metal1 of the net (a Metal1 patch where the landing leaves the net's Metal1, kept M1.b from every other net); negotiated-congestion routing (PathFinder) until no two nets come closer than Mn.b / M1.b | M2.a/b, V1.a/b/c/c1, Mn.c1, M1.b |
| pin windows | every signal pin of a net inside one part (CLK, D, Q, Q_N, RESTORE) keeps a Metal2-free window (a Via1 pad, Mn.b clear of any wire) inside the access band 1.115..3.205 for the block router; a pin whose net is routed between parts (RESET_B, SAVE) is labelled on its Metal1 and on its Metal2 wire (10/25, Metal2 pin shape): the LEF puts that Metal2 into the pin's port, where the router reaches it | template section 3; msr.signoff.pinaccess |
| finishing | rails, rail ties, VDD tie strip, pSD bands, Metal1 notch fill and area growth, pins, VDDAO pin on the track | msr/layout/finish.py |

The only connection of the balloon to VDDAO: the Via1 on the track at each PMOS source stub (`inv2`, `save`,
`keep`) and at the island tie. tests/test_signoff.py::test_shadow_latch_cut_from_track_fails_lvs removes them
(all source vias; the tie via) and the kit's LVS fails.

## Sign-off (2026-12-16)
kit DRC full deck: clean; kit LVS: match; abutment array (msr.signoff.abut, with the nine earlier cells):
clean; Magic extraction: 61 devices, 210 C, 282 R; XOR against kit cells: smallest XOR area 0.384 um2
(15556 comparisons), equal: none; access band: every signal pin covers y 1.115..3.205; OpenROAD pin access,
lean sweep of tests/test_pin_access.py as it was then (R0/MX, 7 x phases, 4 row offsets, 56 placements; 2 row
offsets since): no DRT-0073, no DRT-0085, 7 min wall time (the full 8-offset sweep of `make pin-access` outran
msr.signoff.pinaccess's 600 s timeout, removed later on 2026-12-16). Before the pin windows, D and SAVE had
no access point at any of the 112 placements (covered by the wires of other nets, SAVE by its own).
Extracted-netlist simulation against the Verilog (msr.signoff.simcheck, every output): pass at tt and ss
(report/signoff.md).

## Area (not yet met: msr/unmet.py row area_bdfrbp)
103 sites, 49.44 x 3.78 = 186.88 um2, 3.55 x sg13g2_dfrbp_1 (52.62 um2), 2.37 x the target.
Along x: VDD parts 32.64 um (clk 4.80, master 8.64, slave 5.76, out 6.72, ren 3.84, rdrv 2.88: lclayout at a
0.96 um pitch, one column per device pair, 30 to 50 % wider than the kit's at the same devices, plus the
edges of six separate parts), NW.b1 gap 2.2 um, island 12.36 um (always-on parts 10.56 um, two one-site
routing channels 0.96 um, tie 0.75 um), right band 2.46 um (2.10 rounded up to the site). Routing channels
of 5, 4, 3, 1 site(s) gave 111, 109, 107, 103 sites; 2 and 0 sites do not route. Attempts:
report/pitch_trials.md (flops).
VDD parts at a 0.84 um pitch: clk, out, ren, rdrv close (4.20, 5.88, 3.36, 2.52 um), master and slave do
not; composed with them (5-site channels) the cell was 106 sites (50.88 um, 3.66 x) and LVS matched, but Via1 sites off the
0.24 um grid leave Metal1 slivers (8 M1.a findings): not taken.
What would save most: one lclayout run for the VDD side (45 devices; not placeable in the time, see above),
or a smaller pitch (0.84/0.72 do not close cells of this size, report/pitch_trials.md); the routing channels
exist because lclayout puts the always-on parts' pins in a 0.4 um high band where six rows of Metal2 cannot
take 12 nets.

## Issue 7 rework (restore and clock-to-Q on the extracted netlist)
The slave part was re-run through lclayout after MN12 went to 0.15u (CIRCUIT.md: the restore of a 1 lost
against the slave feedback); the other eight parts are unchanged (frozen). Kit DRC clean, kit LVS match,
Magic 61 devices / 37 nets as the schematic (no merged nets). MN12 and MN13 both at 0.15u made lclayout route
the slave's NMOS diffusion below its row (Act.b, pSD.d against the rail tie): not taken.
Clock-to-Q on the extracted netlist stays above the 10 % target. Measured in msr.benches.retention's
bench (5 fF), ours extracted against sg13g2_dfrbp_1 extracted with the same Magic flow from the kit's GDS
(the kit's CDL carries no parasitics, so 194 ps is not a like-for-like reference):
tt 25 C rise/fall 289 / 266 ps against 217 / 205 ps (1.33 x), ss 125 C 456 / 424 ps against 334 / 319 ps
(1.37 x); against the kit's CDL 194 / 177 and 298 ps. Where it goes (ngspice on the extracted netlist with
one net's Magic capacitances removed at a time, tt 25 C rise): S 289 -> 241 ps, CN -> 265 ps, all
capacitances removed 207 ps, the diffusion areas removed as well 200 ps (schematic 197 ps). The capacitance
is Metal2/Metal1/poly wiring to substrate: S 5.6 fF (it runs from the slave part over `out` and `ren` to
`rdrv`), CN 6.4 fF (from `clk` over the master into the slave). Tried: part orders with `rdrv` beside
`out` or `ren` first, with and without a one-site channel after `out`, `ren` or `slave` (five orders):
msr.layout.route_m2 finds no Metal2 routing of the twelve shared nets in any; wider clock inverters
(1.0u N) and a 1.0u slave transmission gate: lclayout's clk part then leaves CP no Via1 site on a Metal2
row and the slave part does not route (and simulated on the extracted netlist they gave 275 ps, 5 %).
What would reach the target: one lclayout run of the whole VDD side (no inter-part Metal2 for S, CN, CP),
or a router that can place `rdrv` and `out` beside the slave.

## Why the lclayout results are frozen
As cells/msr_cel2_1/FINISHING.md: one layout per cell; `python -m msr.layout.freeze msr_bdfrbp_1` rewrites the
part scripts after a fresh `python -m msr.layout.generate msr_bdfrbp_1` with the frozen entries removed.
