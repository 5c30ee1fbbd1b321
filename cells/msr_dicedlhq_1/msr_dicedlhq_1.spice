* msr_dicedlhq_1: DICE retention D-latch (CIRCUIT.md). Transparent while GATE=1, holds while GATE=0,
* like sg13g2_dlhq_1; RETN=0 forces hold whatever GATE does.
* Storage: four nodes X1..X4, each driven by a PMOS gated by the node before it and an NMOS gated by
* the node after it (X1: P X4, N X2; X2: P X1, N X3; X3: P X2, N X4; X4: P X3, N X1). Held state
* X1 = X3 = D, X2 = X4 = !D; one upset node flips at most one driver of each neighbour, which then
* fights a device still held by the correct nodes, and the upset node is pulled back.
* Write: TGs from D onto X1 and X3 (the two nodes of the same value); X2 and X4 follow, each has both
* gates on X1/X3 or X3/X1. The TGs overpower the storage devices (NMOS 0.30u with PMOS 0.58u in
* parallel, against 0.30u). TG NMOS at 0.30u: a TG column carries G on its NMOS and GN on its PMOS, and
* lclayout's short always-on row fits two gate contacts only over an NMOS of at most 0.35u (FINISHING.md).
* Output: inverting C-element of X2 and X4 (Q = D), so one struck storage node does not reach Q.
* Retention: every device on VDDAO (an always-on cell, composed like msr_isolo_1); G = GATE & RETN is
* made on VDDAO (NAND + inverter), so GATE at 0, x or floating from a dead VDD domain cannot open the
* TGs while RETN=0. D reaches only TG terminals.
* PMOS at most 0.58u (single finger in the VDDAO island, docs/template.md section 5).
.SUBCKT msr_dicedlhq_1 Q D GATE RETN VDD VDDAO VSS
*.PININFO D:I GATE:I RETN:I Q:O VDD:B VDDAO:B VSS:B
* Gate: GN = !(GATE & RETN), G = !GN (RETN=0 forces hold)
MPR0 GN GATE VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPR1 GN RETN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNR1 GN GATE nr VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNR0 nr RETN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPI G GN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNI G GN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* DICE storage
MP1 X1 X4 VDDAO VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN1 X1 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 X2 X1 VDDAO VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN2 X2 X3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 X3 X2 VDDAO VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN3 X3 X4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 X4 X3 VDDAO VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN4 X4 X1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* write: D -> X1, D -> X3
MNT1 X1 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT1 X1 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNT3 X3 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT3 X3 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
* output C-element Q = C(X2, X4)
MPQA nqp X2 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPQB Q X4 nqp VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNQB Q X4 nqn VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNQA nqn X2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
