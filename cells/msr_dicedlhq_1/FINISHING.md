# msr_dicedlhq_1: layout source, composition and finishing

**Status: library cell.** Clean in the kit's DRC (alone and abutted), LVS match, 24 of 24 power-down cycles kept on the extracted netlist, pin access valid at 112 of 112 placements, Liberty at every corner from its extracted netlist (setup/hold of D against GATE's falling edge included).

An always-on cell (every device on VDDAO, CIRCUIT.md), composed into the template's VDDAO island like
msr_isolo_1 (docs/template.md sections 4 and 5; msr/layout/compose.py), but drawn by lclayout in **pieces**
whose nets are joined on Metal2 (msr/layout/compose_split.py). `layout.json`:
- `"split"`: device terminals that lclayout sees on a net of their own (an alias, made a port so it draws a
  reachable Metal1 pin), e.g. `"X4P": ["MP1.g"]`: MP1's gate is a pin of its piece instead of a wire to X4;
- `"pieces"`: groups of devices, each drawn by lclayout as a cell of its own (hand placements
  `placement_q.json`, `placement_gate.json`; meta placer for the one-column storage pieces), abutted left to
  right with `"space"` (1.92 um) of channel after each;
- the chosen run is frozen in `msr_dicedlhq_1_raw.py` (`python -m msr.layout.freeze msr_dicedlhq_1`): the
  abutted pieces as one raw row, lclayout's net labels included. Two builds from it give the same shapes.

## Why lclayout cannot draw this cell in one run
The always-on row that compose.always_on mirrors into the island is 2.90 um high (compose.LCLAYOUT_ROW_H:
PMOS on y 0.70..1.28, NMOS and lclayout's ground rail below the VDD rail's M1.e). The technology file's
routing grid has four horizontal lines in it (grid_ys 0.57, 1.05, 1.53, 2.01), lclayout routes on Metal1 and
poly only, and a column whose PMOS and NMOS gates are different nets needs two gate contacts between the rows,
which fit only over an NMOS of at most 0.35 um (hence the 0.30 um TG NMOS). Trials, all at 0.96 um pitch,
route cap 300 to 1000 iterations (each "no route" ran out of iterations):

| trial | devices | result |
|---|---|---|
| whole cell, hand placement (storage pairs at both ends, gate generator and output C-element between) | 22 | no route (1000 it.), also at 1.20 um pitch |
| whole cell, order with at most 4 nets across any column boundary | 22 | no route |
| whole cell, meta placer | 22 | no route |
| DICE storage + 2 TGs only, meta | 12 | no route (300 it.) |
| DICE storage only, meta | 8 | no route in the 2.90 um row; routes in 54 iterations in a 3.78 um row |
| one storage pair with both cross-coupled gates local | 4 | no route |
| the same pair with one gate local, the other a pin | 4 | 5 iterations |
| whole cell with every gate of a storage node a pin (one run) | 22 | no route |

So the cell is drawn as six pieces (output C-element, the four storage columns X1, X2, X3, X4, gate generator
with both TGs), each closing in 1 to 50 iterations, and the twelve gate and TG-drain pins are joined to their
storage node by msr.layout.route_m2 (the Metal2 grid router of the retention flops' composition) on Metal2
inside y 0.97..3.32 and on Metal1 in the channels. With 0.96 um channels the router found no solution;
1.92 um channels close it.

## What klayout.db adds (besides compose.always_on and finish.finish, as for msr_isolo_1)
| step | why |
|---|---|
| pieces abutted in one 2.90 um row with 1.92 um channels (their rails run on across) | Metal1 room for the router where a net must pass under another |
| an N+ NWell tie in every PMOS-free stretch of the island wider than 0.9 um (Activ, Cont, Metal1 down to a Via1 on the VDDAO track), pSD cut back around it by pSD.d1 and widened to pSD.l's 0.25 um2 | the island is 27 um long: its one tie at the right end left the left PMOS beyond LU.a (20 um) |
| the split nets' Metal2/Metal1 wires and Via1 (msr.layout.route_m2) | join what the pieces leave as pins; the aliases are no pins of the cell |
| placement of the output C-element with Q in the leftmost column, of the gate piece with GATE and RETN at the right end | the router's Metal2 passed over Q and then over GATE: OpenROAD found no access point (DRT-0073) at every placement; with the pins outside every wire's span, pin access is valid at 112 of 112 placements |

## Placement and node spacing
Piece order, left to right: output C-element (Q), X1, X2, X3, X4, gate generator with TG1 (D -> X1) and TG3
(D -> X3). The pairs that hold the same value (X1, X3 and X2, X4: striking both flips a DICE cell) are two
storage columns apart. Distances between the drain diffusions, measured on the composed layout (lclayout's
Activ net labels carried through compose.always_on's transform, edge to edge):

| pair | storage diffusions | with the TG drains (X1, X3 only) |
|---|---|---|
| X1 - X3 | 6.42 um | 1.09 um (TG1 and TG3 share D between them) |
| X2 - X4 | 7.12 um | - |
| X1 - X2, X3 - X4 (neighbours) | 2.58 um, 3.27 um | - |

The TG drains of X1 and X3 sit one contact apart: moving TG3 beside X3 adds G, GN and D to the routed nets,
which the router did not close in the time available; a strike across the two TG drains (X1/X3) is not
recovered at 75 fC at any strike corner, either D (report/strikes.md gives every pair: 4 of 10 recover).

## Area (no target for this cell; msr_cedlhq_1's is 3.5 x sg13g2_dlhq_1)
66 sites, 31.68 x 3.78 = 119.75 um2 = 3.88 x sg13g2_dlhq_1 (8.16 x 3.78 = 30.84 um2); without the island's
2 x 2.10 um PWell bands 3.37 x. The five 1.92 um channels cost 9.6 um (30 % of the width).

## Sign-off (this layout)
Kit DRC (full deck) clean, kit LVS match, Magic extraction 22 devices / 89 C / 108 R, pin access valid at 112
of 112 placements (`python -m msr.signoff.pinaccess msr_dicedlhq_1`), XOR against the kit's cells nowhere
zero. The extracted netlist matches the Verilog at every step the Verilog knows (msr.signoff.simcheck
does not compare the steps where the model is still x after power-up).
