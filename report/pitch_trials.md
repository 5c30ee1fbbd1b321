# Gate-pitch trials (lclayout 0.0.18, tech/sg13g2_lclayout.py)

A contacted gate pitch needs Gat.a + 2 Cnt.f + Cnt.a = 0.51 um, more than the 0.48 um site. lclayout
places one transistor column per pitch, and a cell is (columns + 1) x pitch wide, padded to sites.
Measured on 2026-12-16 with the kit's full DRC after finishing; "no layout" means lclayout's router
gave up (Metal1 + poly only, 0.48 um tracks unless noted).

| cell | 0.72 um | 0.84 um | 0.96 um | chosen |
|---|---|---|---|---|
| msr_cel2_1 | no layout (0.44 and 0.48 tracks); with Metal2 routing: M1.b at Via1 pads | 6 sites, DRC clean | 6 sites, DRC clean | 0.84 (6 sites; 0.96 gives the same width) |
| msr_cgcel2_1 | no layout (meta and hierarchical placers) | 7 sites, DRC clean | 8 sites, DRC clean | 0.84 (7 sites) |
| msr_stinv_1 | no layout (meta, 0.48 tracks); 35 s with Metal2 but M1.b at Via1 pads; 11 hand placements, smt, flat: no route (below) | no layout (meta, hierarchical, flat; 0.40 to 0.52 tracks); 8 hand placements: no route | hierarchical placer: 10 sites, DRC clean, Y below the access band; hand placements B, E, G: 10 sites, DRC clean, Y in the band | 0.96, hand placement B |

What did not help: 0.40 and 0.44 um tracks routed more cells but put two poly-contact pads (0.30 um)
on neighbouring tracks (Gat.b, M1.d), because lclayout checks wire spacing and not pad spacing;
Metal2 inside the cells routed faster but lclayout under-spaces Via1 pads (V1.c1 end caps) and
docs/template.md reserves the Metal2 bands for VDDAO. Capping the router's iterations keeps a
congested placement from running for minutes.

The Schmitt inverter's feedback devices connect each row's middle node to the other row's supply,
which is what congests it; folding it into fewer columns is the next thing to try (placement file).

## Re-layouts for pin access (issue 9), 2026-12-16

`python -m msr.signoff.pinaccess` (OpenROAD pin_access on each LEF at 112 placements: R0 and MX, 7 x phases
against the 0.42 um Metal2 pitch, 8 row y offsets; plus the access band y 1.115..3.205) found two cells:

- **msr_cgcel2_1** (0.84, frozen run): DRT-0085 at 8 of 112 placements (x phases 2 and 5; R0 rows at
  Metal1 phase 0.30 and 0.06, MX rows at 0 and 0.24; the Metal2 y phase does not change the result).
  CLK and CLKN are 0.36 um pads stacked 0.48 apart inside the C of Y. No pitch or placement moves them
  out (the clock column must sit next to Y in both stacks), so the two pads were widened in the frozen
  run to x 0.09..0.95 (cells/msr_cgcel2_1/FINISHING.md). Now valid at 112 of 112; still 7 sites.
- **msr_stinv_1** (0.96): pin access valid everywhere, but Y's Metal1 was y 0.85..1.11, below the band.
  Hand placements (placement files) at 0.72, 0.84 and 0.96 um:

| placement | 0.72 um (8 sites) | 0.84 um (9 sites) | 0.96 um (10 sites) |
|---|---|---|---|
| A (old placement), Af, B, D, E, G (4 columns, one empty) | no route, 96 to 126 s each | no route, 101 to 117 s | A: DRC clean, Y below the band; B, E, G: DRC clean, Y in the band; Af, D: lclayout's own LVS failed (well tap) |
| H, I (feedback devices flipped oppositely) | no route | no route | - |
| 5 columns (H5b, F5b, A5b, H5d, F5d; 9 sites) | no route, 76 to 114 s | - | - |
| smt, flat placers | no route, 64 to 67 s | - | - |

  "No route" is lclayout's router at its 1000-iteration cap. Chosen: B at 0.96 (sign-off in
  cells/msr_stinv_1/FINISHING.md). The star nets NET1/NET2 of the Schmitt feedback force an empty column
  in each row and two supply crossings; with Metal1 only on the half-pitch grid (0.26 wire + 0.18 space
  > 0.36 or 0.42 track pitch) lclayout cannot route it below 0.96.

## Leaf cells against kit cells with the same device count

| cell | devices | sites | area um2 | kit cell (same devices) | kit area um2 | ratio |
|---|---|---|---|---|---|---|
| msr_cel2_1 | 4 | 6 | 10.89 | sg13g2_nand2_1 (4) | 7.26 | 1.50 |
| msr_cgcel2_1 | 6 | 7 | 12.70 | sg13g2_and2_1 / nand3_1 (6) | 9.07 | 1.40 |
| msr_stinv_1 | 6 | 10 | 18.14 | sg13g2_and2_1 / nand3_1 (6) | 9.07 | 2.00 |

Device counts from the schematics' M lines and the kit's CDL; kit areas from its LEF SIZE x 3.78.

## Retention flops (issue 7 item 3), 2026-12-16

The flops have devices on VDD and on VDDAO; lclayout draws one supply and one NWell, so each flop is
composed from lclayout parts by msr/layout/compose_mixed.py (VDD parts in the 3.78 um row on the left,
always-on parts in the 2.90 um island row on the right, nets between parts routed by msr/layout/route_m2.py
on Metal2 with Metal1 in free channels). All parts at a 0.96 um pitch (always-on parts need it:
msr.layout.compose puts their track Via1 on the contact columns, which must lie on site centres). Times are
lclayout wall times on this machine; "no route" is lclayout's router at its 1000-iteration cap.

| part (devices) | placer / placement | result |
|---|---|---|
| whole VDD side of a flop (24, stand-in; 45 for msr_bdfrbp_1) | meta, flat | no placement after 4 min (killed) |
| live-slave always-on side (18, stand-in) in the 2.90 row | meta, flat | no route |
| master: input NAND, transmission gate, clocked feedback, MA inverter (14) | meta | routed, then lclayout's minimum-area step UNSAT: no layout |
| same (14) | hierarchical | 9 columns, 8.64 um, 23 to 29 s |
| master split in din (6) + mfb (8) | meta | 3.84 + 4.80 um, 6 s each; but M, CN, CP, RESET_B cross between them in an order no single-layer routing can untangle |
| live-slave clock gate GN/G (6), reset gate + RETB (8), reset gate alone (6) | meta | 3.84 um, 5.76 um; alone: minimum-area UNSAT |
| live-slave latch S (8) | meta, flat, hierarchical | no route |
| its input clocked inverter (4, W 0.58/0.64) | meta; hand 2 columns | no route: in the 2.90 row one track lies between the rows, a column with different P and N gates (GN/G) needs two |
| same (4) | hand, 3 columns (the crossing gates in their own columns) | 3.84 um, 4 s |
| balloon save driver, keeper (4 each) | hand, 3 columns | 3.84 um each, 4 to 5 s |
| balloon inverters SN, BN (4) | meta | 2.88 um, 3 s |
| msr_bdfrbp_1 VDD parts clk (6), slave (10), out (9), ren (6), rdrv (4) | meta | 4.80, 5.76, 6.72, 3.84, 2.88 um, 3 to 7 s |

Compositions (kit DRC full deck and kit LVS on each result):

| cell | parts in x order (routing channels in sites) | width | area um2 | x dfrbp_1 | result |
|---|---|---|---|---|---|
| msr_ldfrbp_1 (schematic of 09:00) | clk, master, out, reset, gate, lin, lfb, no channels | - | - | - | no routing (10 shared nets, 6 Metal2 rows) |
| same | channels 2 or 3 after the always-on parts | - | - | - | no routing |
| same | channels 5 after reset, gate, lin (and all VDD parts) | 50.88 | 192.3 | 3.66 | DRC clean, LVS match |
| same | channels 5 after reset, gate, lin only | 46.08 | 174.2 | 3.31 | DRC clean, LVS match |
| msr_ldfrbp_1 (schematic of 09:40: always-on NMOS 0.80 um) | - | - | - | - | not composable: lclayout's NMOS row starts 0.48 um from the rail, so in the 2.90 row an NMOS wider than 0.74 um reaches below y 1.90 (NW.d 0.31 from the island) |
| msr_ldfrbp_1, its schematic with the four 0.80 um always-on NMOS at 0.74 um (copy in build/) | clk, master, out, then reset, gate, lina (4), lfb (6) in 6 orders, channels 5, with the pin windows | - | - | - | every part closes in lclayout; no routing in the 6 orders |
| msr_bdfrbp_1 | clk, master, slave, out, ren, rdrv, then the 6 orders of save/keep/inv2, channels 5 | 52.32 to 53.28 | 197.8 to 201.4 | 3.76 to 3.83 | 3 orders route, DRC clean, LVS match |
| same, with the pin windows (every signal pin keeps Metal2 free for the block router) | ..., save, keep, inv2 | 53.28 | 201.4 | 3.83 | DRC clean, LVS match, pin access clean |
| same, channels 4 / 3 / 2 / 1 / 0 sites | ..., save, keep, inv2 | 52.32 / 51.36 / - / 49.44 / - | 197.8 / 194.1 / - / 186.9 / - | 3.76 / 3.69 / - / 3.55 / - | 2 and 0: no routing; 1 site chosen: DRC clean, LVS match, pin access clean |
| same, VDD parts clk, out, ren, rdrv at 0.84 um (master and slave do not close at 0.84) | as chosen | 50.88 | 192.3 | 3.66 | LVS match, 8 M1.a + 2 grid findings (Via1 landings off the 0.24 um grid): not taken |
| msr_ldfrbp_1, schematic with MNA0/1/4/5 at 0.74 um (changed 11:20), parts clk, master, out + reset, gate, lina, lfb (frozen trial copies, build/) | 12 always-on orders (reset/gate/lina/lfb, lina and lfb adjacent or apart), channels 5 and 8 after each always-on part; VDD orders clk,master,out / master,clk,out / out,clk,master, VDD channels 0, 2, 3 | - | - | - | no routing (route_m2: conflicts left after 200 rounds, 50 to 110 points, always around lina's single Via1 sites of G, GN, M, P4) |
| same | parts mirrored in x (new `"mirror": true` of compose_mixed): lina, lfb, both, gate, reset, out, gate+lfb, reset+lfb, reset+lina+lfb, gate+reset+lfb; orders reset,gate,lina,lfb / gate,reset,... / reset,gate,lfb,lina / reset,lina,lfb,gate (the last 124 to 158 points) | - | - | - | no routing; fewest conflicts with reset and lfb mirrored (24 to 32 points, nets G, GN, M only) |
| same, reset+lfb mirrored | 800 negotiation rounds instead of 200 (trial only); channels 3,3,3 / 5,8,5 / 5,5,8; VDD channel 3 after out | - | - | - | no routing (24 to 53 conflict points) |
| same, lina with 4- and 5-column hand placements (crossing gates a column apart) | reset+lfb mirrored, channels 5 | - | - | - | lclayout routes each; no Metal2 routing (44 to 87 points) |
| lin: both input fingers and their NMOS in one always-on part (6 devices, P4 internal) | hand 5 and 6 columns, meta | - | - | - | lclayout: no route (400 to 1000 iterations) |
| same parts (one fresh lclayout run each, frozen), `"metal3": true` (lead's decision: Metal3 lanes in any cell that needs them; compose_mixed passes it to route_m2) | reset+lfb mirrored, channels 5 | 48.00 | 181.4 | 3.45 | routes; kit DRC clean; LVS: RETB shorted to VDDAO (the island's left tie drawn on a mirrored part's RETB Metal1; the tie now moves left until its Metal1 keeps M1.b): then 104 sites, DRC clean, LVS match |
| same, Metal3 | channels 0/1/2/3 sites x mirrors none/reset/lfb/both (16) | 41.76 to 47.04 | 157.9 to 177.8 | 3.00 to 3.38 | all 16 route; no mirror and no channel the narrowest (87 sites); a mirrored reset costs 2 sites (its left tie further out) |
| same, Metal3, no channels, no mirrors | 24 always-on orders with clk, master, out; 5 VDD orders with reset, gate, lina, lfb | 40.80 / 41.76 | 154.2 / 157.9 | 2.93 / 3.00 | 2 orders do not route (reset,lina,gate,lfb; lina,reset,gate,lfb); 12 orders give 85 sites, the rest 87; every VDD order 87 |
| **chosen**: clk, master, out, reset, gate, lfb, lina, Metal3, no channels | - | 40.80 | 154.2 | 2.93 | the 85-site order with the least Metal2+Metal3 (43.1 um2 against 48 to 60): kit DRC clean, kit LVS match, abutment clean |

Against the area limits (msr/unmet.py rows area_bdfrbp, area_ldfrbp: 1.5 x and 1.3 x sg13g2_dfrbp_1 = 52.62 um2):
msr_bdfrbp_1 at 3.55 x is 2.37 x its limit; msr_ldfrbp_1 (earlier schematic) at 3.31 x was 2.55 x its limit; msr_ldfrbp_1 with Metal3 lanes
at 2.93 x (154.2 um2) is 2.25 x its limit (68.4 um2).
Where it goes: the template's clearance alone is 3.90 um (7 % of the cell); the VDD side at a 0.96 um pitch
is 30 to 50 % wider than the kit's for the same devices, plus the edges of each separate part; the
always-on parts come out of lclayout with their pins in a 0.4 um high band, and the 6 Metal2 rows of the
cell-internal band (0.97..3.32) cannot carry the nets there without routing channels (1 to 5 sites each).

## Retention latches (issue 8 item 3), 2026-12-16

Both latches are wholly on VDDAO, so everything is drawn in the 2.90 um always-on row (four horizontal routing
lines, Metal1 and poly only). 0.96 um pitch throughout (the track Via1 must land on site centres). "No route" is
lclayout's router at its iteration cap (300 or 1000).

| cell / piece (devices) | placer / placement | result |
|---|---|---|
| msr_cedlhq_1 whole (60) | meta (hierarchical) | no placement after 11 min (stopped) |
| msr_cedlhq_1 whole (60) | hand, 34 columns | iteration 224 of 1000 after 40 min, congested (stopped) |
| msr_dicedlhq_1 whole (22) | hand (pairs at the ends); hand (at most 4 nets across any column boundary); meta; 1.20 um pitch | no route |
| DICE storage + TGs (12) / storage alone (8) | meta | no route; the 8 route in a 3.78 um row (54 it.) |
| a DICE pair with both cross-coupled gates local (4) / one gate a pin (4) | meta | no route / 5 it. |
| a column with different PMOS and NMOS gates, NMOS 0.30 um | meta | 1 it.; with NMOS above 0.35 um the two gate contacts do not fit between the rows |
| C-element pair sharing both inputs (8) | meta / hand with mirrored stacks sharing the supply contact | no route / 25 it. |
| clock-gated C-element pair (12) | hand, mirrored stacks | routes |
| gate generator + 4 TGs (14) / + 2 TGs (10) and 2 TGs (4) | meta | no route / both route |
| Schmitt trigger (6), meta or msr_stinv_1's placement B | - | no route: the feedback devices' sources cross to the other row's supply; routes with those sources as pins |

**msr_dicedlhq_1: closed** in six pieces (output C-element, X1, X2, X3, X4, gate generator with both TGs),
their twelve split gate/TG-drain pins joined by msr.layout.route_m2 (msr/layout/compose_split.py): no Metal2
solution with 0.96 um channels between pieces, a solution with 1.92 um. 66 sites, 119.75 um2, 3.88 x
sg13g2_dlhq_1; DRC clean, LVS match, pin access 112/112 (after moving Q and GATE/RETN out of the wires' span).

**msr_cedlhq_1: not closed by these trials** (closed later with Metal3 inside the cell, below). All nine pieces route; the Metal2 router does not close the 15 joined nets
(I1..I8, G, GN, D, the Schmitt's NS1, NS2, Q and its VDDAO source) with 1.92 or 2.88 um channels. The
attempts were already wider than the 3.5 x target (59 sites) before routing: ~79 sites in one row, ~106 in
pieces. cells/msr_cedlhq_1/FINISHING.md lists what would close it.

**msr_bdfrbp_1, issue 7 rework (part order for clock-to-Q).** Same nine parts, slave part re-run with MN12 at
0.15u. Orders tried to shorten S (slave -> out -> rdrv) and CN: clk, master, slave, rdrv, out, ren; ren, clk,
master, slave, out, rdrv; clk, master, slave, out, rdrv, ren (plain, and with a one-site channel after out,
after ren or after slave); clk, master, slave, rdrv, out, ren with a channel after slave: msr.layout.route_m2
closes none of them (12 shared nets). Only the original order (clk, master, slave, out, ren, rdrv) routes:
103 sites kept. Clock inverters at 1.0u NMOS (with 0.75u or 0.56u PMOS fingers): the clk part leaves CP no
Via1 site on a Metal2 row; MN9 at 1.0u: lclayout does not route the slave part (CP disconnected).

**msr_cedlhq_1: closed with Metal3 inside the cell** (lead's decision, option 2 of its FINISHING.md): the same
nine pieces, the 15 split nets joined by msr.layout.route_m2 on Metal2 and on Metal3 lanes over the same six
rows (`"metal3": true`; closes in about 10 router iterations where Metal2 alone failed after 400). 112 sites,
203.2 um2, **6.59 x sg13g2_dlhq_1** (53 sites, 1.88 x past the limit of msr/unmet.py row area_cedlhq, 3.5 x = 59 sites): 1.92 um
channels between nine pieces and the island's 2.10 um bands. Kit DRC clean, LVS match.
