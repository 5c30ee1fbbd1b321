# msr_dicedlhq_1: DICE retention latch

The fourth rival of shared/design.md: a dual-interlocked storage cell (DICE, Calin, Nicolaidis and Velazco,
IEEE Trans. Nucl. Sci. 43(6), 1996) used as a D-latch with the interface of msr_cedlhq_1
(`Q D GATE RETN VDD VDDAO VSS`): transparent while GATE=1 and RETN=1, holding while GATE=0, RETN=0 (active-low
retain) forces hold whatever GATE is.

## Storage: four nodes, each driven by a PMOS/NMOS pair gated by its neighbours

| node | PMOS (pull-up) gate | NMOS (pull-down) gate | held value |
|---|---|---|---|
| X1 | X4 (MP1) | X2 (MN1) | D |
| X2 | X1 (MP2) | X3 (MN2) | !D |
| X3 | X2 (MP3) | X4 (MN3) | D |
| X4 | X3 (MP4) | X1 (MN4) | !D |

Every node has its pull-up and its pull-down gated by different neighbours. An upset node turns on one extra
device in each neighbour; that device fights the neighbour's device still held by an unstruck node, the
neighbour barely moves, and the unstruck nodes pull the struck one back. Two struck nodes that hold the same
value (X1 and X3, or X2 and X4) can flip the cell: these are the pairs the layout keeps apart (FINISHING.md).

## Write, output, retention

- Write: two transmission gates (MNT1/MPT1, MNT3/MPT3) from D onto X1 and X3 while G=1. With X1 and X3 both
  forced, X2 (gates X1, X3) and X4 (gates X3, X1) see both their gates at D and follow with !D, and X1/X3's own
  pairs then agree with the TGs: the contention is transient only. TG devices 0.30u NMOS / 0.58u PMOS against
  0.30u storage devices.
- Output: an inverting C-element of X2 and X4 (Q = D): one struck storage node leaves the output stack
  holding, so a single upset does not reach Q (the paper's latch gets the same from its Schmitt trigger).
- Retention: every device on VDDAO (an always-on cell, composed like msr_isolo_1). G = GATE & RETN from a
  NAND2 and an inverter on VDDAO, as in msr_cedlhq_1: RETN=0 gives G=0, GN=1 whatever GATE is (0, x or
  floating while VDD is off). D reaches only TG terminals.

## Checked on the schematic (tests/test_latch_schematic.py)

Transparent and hold at tt 1.20 V 25 C and ss 1.08 V 125 C; a bit (0 and 1) kept by RETN=0 through VDD ramped
to 0 with D and GATE driven to 0 and then GATE=1 with D toggling, or floating, at slow 1.08 V -40 C and fast
1.32 V 150 C (at every bench corner until 2026-12-16): Q and X1..X4 within 10 % of the rail.

Devices: 22 (8 storage, 4 TG, 4 output C-element, 6 gate generator), against 60 in msr_cedlhq_1.
