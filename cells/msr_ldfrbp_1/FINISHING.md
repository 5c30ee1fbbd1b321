# msr_ldfrbp_1: layout source, composition and finishing

**Status: library cell.** Kit DRC clean (alone and abutted), LVS match, 85 sites (40.80 x 3.78 um = 154.2 um2, 2.93x sg13g2_dfrbp_1), pin access at every placement, 24 of 24 power-down cycles kept on the extracted netlist, Liberty at every corner from the extracted netlist (setup/hold of D, RESET_B recovery/removal, RETN setup/hold against CLK). Its clock-to-Q on the extracted netlist misses the 10 % target (below). At fast 1.32 V -40 C a CLK fall of 2.5074 ns (20-80 %, the Liberty's max_transition) with D != Q lets D through to Q: the slave (clock G = CLK & RETN through GN = NAND(CLK, RETN) on VDDAO) closes after the master opens; a 1.263 ns fall holds, as every other corner (msr/unmet.py row race_ldfrbp, tests/test_liberty_entries.py). The Liberty also gives min_pulse_width on CLK and RESET_B and CLK's internal power per state (issue 29).
`python -m msr.layout.generate msr_ldfrbp_1` builds it into build/ from the frozen parts (4 s).

Layout source: `layout.json` (`"composer": "mixed"`, `"metal3": true`), as cells/msr_bdfrbp_1/FINISHING.md
describes: lclayout parts at a 0.96 um pitch, VDD parts `clk`, `master` (hierarchical placer), `out` in the
3.78 um row, always-on parts `reset` (slave reset gate and RETB inverter), `gate` (slave clock GN/G), `lfb`
(slave feedback clocked inverter and the input stage's second PMOS fingers), `lina` (one finger of the slave
input clocked inverter) in the 2.90 um island row, `lina` and `lfb` with hand placements (inline), no routing
channels, no part mirrored; msr/layout/compose_mixed.py and route_m2.py compose and wire them,
msr/layout/finish.py finishes the cell. Each part is frozen as `msr_ldfrbp_1_raw_<part>.py`
(msr.layout.freeze; lclayout's runs of these parts differ from run to run).

## Why lclayout cannot close this cell whole
- One supply, one NWell: the live slave (MA*) is on VDDAO, its PMOS in the template's NWell island
  (docs/template.md section 5), reaching VDDAO only through the Metal2 track (section 4).
- 26 VDD devices in one lclayout cell did not place in minutes; the 22 always-on devices do not route in the
  2.90 um row (one horizontal track between the NMOS and PMOS rows); the slave latch (8) and its input
  clocked inverter (crossing GN/G gates) do not route either; 3- to 4-column hand placements with the crossing
  gates in separate columns do. A part of PMOS only is refused by lclayout (null NMOS graph).

## Blocker 1 (closed 2026-12-16 11:20): always-on NMOS 0.80 um
The schematic of 09:40 had MNA0, MNA1, MNA4, MNA5 at W 0.80 um. lclayout draws an NMOS from 0.48 um above
its ground rail (tech file transistor_offset_y); mirrored into the template's island row the NMOS row ends
at y 2.64, so a 0.80 um NMOS starts at y 1.84, below 1.90 (NW.d 0.31 from the island top 1.59), and
compose.always_on stops. **These four are now 0.74 um** (msr_ldfrbp_1.spice, the only change to it); the
schematic tests still pass (`pytest tests/test_verilog_power.py tests/test_retention.py -k ldfrbp`: 12 passed,
1 skipped: the retention cycle bench on the schematic keeps the state in every case).

## Blocker 2 (closed 2026-12-16 14:00): no Metal2 routing between the parts
msr.layout.route_m2 found no Metal2 routing of the 11 shared nets (CLK, CN, CP, G, GN, M, P4, RESET_B, RETN,
S, S2) in any of 38 compositions (report/pitch_trials.md): in the island row lclayout gives `lina` and `lfb`
one Via1 site per net on rows 0..2, and with six Metal2 rows and Metal1 only in channels the nets from `lfb`
could not pass `lina`'s sites.
**Closed by Metal3 lanes** (lead's decision of 2026-12-16: Metal3 inside a cell for any cell that needs it, as
msr_cedlhq_1): layout.json `"metal3": true`; msr.layout.compose_mixed now passes it (and `"route_m2_iter"`,
default 200 as before) to route_m2 and draws Metal3, Via2 and their Metal2 pads as msr.layout.compose_split
does (Via2 rules from the kit's deck through compose_split._via2_geometry; Metal2/Metal3 pieces grown to Mn.d,
the pin windows kept free). Metal3 on the six Metal2 rows, y 1.015..2.855 here, a column in from both edges:
5 Metal3 wires (11.98 um2), 12 Via2, 19 Metal2 polygons (31.12 um2, with the track), 37 Via1. In the LEF,
Metal3 and Via2 are OBS (x 5.1..38.3 um; since 2026-12-17 the Metal3 of CLK and RESET_B is in their PORTs): the
block router crosses this cell on Metal4, or on Metal3 near the rails.
With Metal3 every trial routed: routing channels 0..3 sites x mirrors none/reset/lfb/both (16 trials),
22 of 24 always-on orders, every VDD order (report/pitch_trials.md). Chosen: no channels, no mirror, order
reset, gate, lfb, lina (85 sites; of the twelve 85-site orders the one with the least Metal2+Metal3).

## Blocker 3 (closed): the island's left tie shorted RETB to VDDAO
The first Metal3 routing (reset and lfb still mirrored) was DRC clean but the kit's LVS found RETB merged
with VDDAO: msr.layout.compose_mixed._left_tie (the second NWell tie of an island longer than LU.a / 2) was
drawn at a fixed place left of the island's PMOS, and a mirrored `reset` brings RETB's Metal1 out there; the
tie's Metal1 and its track Via1 joined it. The tie now moves left a site at a time until its Metal1 keeps M1.b
from the parts' Metal1 and its Activ Act.b from theirs (a one-line BuildError after 8 sites). msr_bdfrbp_1,
msr_cedlhq_1 and msr_dicedlhq_1 build to identical GDS (XOR empty on every layer, texts equal) before and
after the change.

## Sign-off (2026-12-16)
kit DRC full deck: clean; kit LVS: match; abutment array (`python -m msr.signoff.abut msr_ldfrbp_1`: the cell
between kit cells, beside itself, mirrored, with the VDDAO stripe): clean; Magic extraction: 51 devices (as the
schematic), 171 C, 210 R; XOR against kit cells: smallest XOR area 0.384 um2 (12532 comparisons), equal: none;
OpenROAD pin access (`python -m msr.signoff.pinaccess msr_ldfrbp_1`, the full sweep): 112 placements with
access, every signal pin in the access band, 142 s. Damaged copies (msr.signoff.damage, as
tests/test_signoff.py::test_shadow_latch_cut_from_track_fails_lvs does for cells/): all 8 PMOS source track
Via1 removed, or both island ties' Via1 removed: the kit's LVS fails on each. That test covers cells/ only;
it covers this cell since the cell moved there (2026-12-16).
Retention cycle on the extracted netlist (`python -m msr.benches.retention -j 2 --cells msr_ldfrbp_1`, the 12
bench corners x both values), on 2026-12-16 before the re-route (report/comparison.md has the figures of the
current layout): kept in all 24; VDDAO leakage in retention 0.014 nA (ss -40 C) to 140 nA
(ff 150 C); the same run's setup 117..422 ps and hold -111..-12 ps over the corners.

## Routing in a block (not met: issue 28, open)
The routing test (msr.signoff.routing, 16 instances in 16 rows at every x and row phase, pin access before global
routing as the flow) routes it: 0 router violations, DRC 0, LVS match (report/routing.md). OpenROAD-flow-scripts'
gcd with its 35 flops as this cell ended with 4 violations (3 Metal2 shorts of RETN to the cell's VDDAO track)
after 27 iterations. The 6-row design of the test before issue 28 with its core 4.62 um up (R0 rows at 300 nm,
MX rows at 240 nm against the horizontal tracks, as in that case) gave 1 such short and an LVS mismatch without
pin_access before global routing, and 0 with it: no design of the test reproduces the failure yet.
RETN's only Via2 room is on its lowest Metal2 (y 1.015..1.215): at the Metal1 PORT and the Metal2 around it the
cell's own Metal3 (y 1.835..2.035) and CLK's Metal3 leave a Via2 no Mn.b, and the preferred access point the
router takes there (27.21, 1.62) leads only down across the track.
The LEF alone does not mend it (the case, 12 to 30 iterations, 2026-12-17): the VDDAO track also written as a
Metal2 OBS left 3 violations (the short stays); RETN's Metal2 PORT cut to the parts that take a Via2 (the rest
OBS) left 2 (notches of the router's own wires at RETN); the lowest Metal2 alone as PORT left RETN no access
point (DRT-0073). The cell's layout has to give RETN room for the Via2 where the router lands.
The cause: msr.layout.compose_mixed gives this cell's pins the window of a Via1 only, not the whole
Via1-Via2-Via3 escape msr_cedlhq_1's pins have (compose_mixed._stack_windows). Tried on 2026-12-17: that window
here (with a fallback to the Via1 window for Q_N, a Metal1 bar along x) composes, DRC clean (after
finish._fill_notches was made to fill with boxes: its edge-pair polygons gave a 5 nm slant, M1 Angle45) and LVS
match, but the routing test (6 rows, before issue 28) then had 31 violations at its 20th iteration, where the
layout of today had 0: not taken.

## Area (not yet met: msr/unmet.py row area_ldfrbp)
85 sites, 40.80 x 3.78 = 154.22 um2, 2.93 x sg13g2_dfrbp_1 (52.62 um2), 2.25 x the target.
Along x: VDD parts 17.28 um (clk 2.88, master 8.64, out 5.76), NW.b1 gap to the island, island 19.08 um
(x 19.50..38.58: always-on parts 19.20 um of lclayout cells (reset 5.76, gate 4.80, lfb 4.80, lina 3.84) with
the two NWell ties), right band 2.46 um (2.10 rounded up to the site). Metal3 saved the routing channels
(5 sites after each of four parts before) and the mirrors (a mirrored `reset` costs 2 sites: its left tie goes
further out).
What would save more: a smaller pitch for the VDD parts (report/pitch_trials.md: 0.84 um leaves Via1 off the
0.24 grid), fewer always-on parts (lclayout does not route larger ones in the 2.90 row).

## Clock-to-Q on the extracted netlist: misses the 10 % target
msr.benches.retention's normal bench (5 fF), on 2026-12-16 before the re-route that kept the pin windows free
of Metal3 (the figure now: msr/unmet.py row c2q_ldfrbp): ours extracted tt 25 C rise/fall 311 / 296 ps, ss 125 C
496 / 474 ps; our schematic in the same bench 219 / 200 and 342 / 314 ps; sg13g2_dfrbp_1's CDL 194 / 177 and
298 / 273 ps (sg13g2_dfrbp_1 extracted with the same Magic flow: 217 / 205 and 334 / 319 ps,
cells/msr_bdfrbp_1/FINISHING.md). Against the kit's extracted cell that is 1.43 / 1.44 x (tt) and
1.49 / 1.49 x (ss). The wiring between parts: Magic's node capacitances (sum over the node's capacitors)
M 8.4 fF, CLK 7.0 fF (input CLK 14.7 fF against 4.5 fF on the schematic: CLK runs from `clk` to `gate`
across the cell), S 6.7 fF, RESET_B 6.2 fF. Not worked on in this step.

## Layout of the schematic of 09:00 (single 0.58/0.64 um slave devices), for the record
Parts clk, master, out, reset, gate, lin (3-column hand placement), lfb; before the pin windows existed: kit
DRC full deck clean, kit LVS match against that schematic, 96 sites, 46.08 x 3.78 = 174.2 um2, 3.31 x
sg13g2_dfrbp_1 (msr/unmet.py row area_ldfrbp). Attempts in report/pitch_trials.md.
