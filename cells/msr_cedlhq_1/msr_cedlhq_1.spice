* msr_cedlhq_1: hardened retention D-latch, the DURTPF latch of the reference paper (Yan et al.,
* shared/refs/000_*): eight mutually feeding inverting C-elements CE1..CE8 (CE2, CE4, CE6, CE8
* clock-gated), four transmission gates TG1..TG4 and a Schmitt-trigger output; connectivity
* reconstructed from the paper's text in RECONSTRUCTION.md. Transparent while GATE=1 (like
* sg13g2_dlhq_1), holds while GATE=0.
* Feedback rule: CEk has inputs I(k-1) and I(k+3) (indices mod 8), so in a held state the odd nodes
* carry !D and the even nodes D. TGk writes D onto I(2k), the output of a clock-gated CE, which is
* high-Z while the TGs conduct. Q = Schmitt(I7), so Q = D.
* Retention: every device is on VDDAO (an always-on cell, composed like msr_isolo_1); the VDD port
* is there for the rail only. G = GATE & RETN is made on VDDAO (NAND MNR*/MPR*, inverter MNI/MPI):
* with RETN=0, GN=1 and G=0 whatever GATE is (0, x or floating from a dead VDD domain), so the TGs
* are off and the clock-gated CEs drive: hold mode is forced. D reaches only TG terminals, so a
* floating D draws no current.
* Sizing for 1.2 V (the paper: 22 nm at 0.8 V, PMOS 130/22, NMOS 40/22, CG NMOS 80/22): all PMOS
* 0.58u, the single-finger limit of the VDDAO island (docs/template.md section 5); CE NMOS 0.42u.
* Clock-gated CE NMOS and TG NMOS 0.30u: their columns carry different gates on the PMOS and NMOS side
* (G / GN), and lclayout's 2.90 um always-on row has room for two gate contacts between the rows only
* when the NMOS is at most 0.35u (FINISHING.md); the paper widens the clock-gated NMOS instead. Schmitt
* trigger as msr_stinv_1 with the island's 0.58u PMOS: stacks 0.58u/0.42u, feedback 0.30u.
* CE5..CE8 have their two inputs in the other stack order than CE1..CE4 (the same C-element): each
* pair CEk, CE(k+4) reads the same two nodes, and mirrored stacks let the pair share its supply
* contact with each input on one poly line per side in lclayout's short row (FINISHING.md).
.SUBCKT msr_cedlhq_1 Q D GATE RETN VDD VDDAO VSS
*.PININFO D:I GATE:I RETN:I Q:O VDD:B VDDAO:B VSS:B
* Gate: GN = !(GATE & RETN), G = !GN (RETN=0 forces hold)
MPR0 GN GATE VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPR1 GN RETN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNR1 GN GATE nr VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNR0 nr RETN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPI G GN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNI G GN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* CE1: I1 = C(I8, I4)
MP1A n1p I8 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP1B I1 I4 n1p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN1B I1 I4 n1n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1A n1n I8 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* CE2 (clock-gated): I2 = C(I1, I5) in hold, high-Z while G=1
MP2A n2p I1 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP2B n2q I5 n2p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP2G I2 G n2q VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN2G I2 GN n2m VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2B n2m I5 n2n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN2A n2n I1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* CE3: I3 = C(I2, I6)
MP3A n3p I2 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP3B I3 I6 n3p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN3B I3 I6 n3n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3A n3n I2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* CE4 (clock-gated): I4 = C(I3, I7) in hold, high-Z while G=1
MP4A n4p I3 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP4B n4q I7 n4p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP4G I4 G n4q VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN4G I4 GN n4m VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4B n4m I7 n4n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4A n4n I3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* CE5: I5 = C(I4, I8)
MP5A n5p I8 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP5B I5 I4 n5p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN5B I5 I4 n5n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN5A n5n I8 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* CE6 (clock-gated): I6 = C(I5, I1) in hold, high-Z while G=1
MP6A n6p I1 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP6B n6q I5 n6p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP6G I6 G n6q VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN6G I6 GN n6m VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6B n6m I5 n6n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6A n6n I1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* CE7: I7 = C(I6, I2)
MP7A n7p I2 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP7B I7 I6 n7p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN7B I7 I6 n7n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7A n7n I2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* CE8 (clock-gated): I8 = C(I7, I3) in hold, high-Z while G=1
MP8A n8p I3 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP8B n8q I7 n8p VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MP8G I8 G n8q VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MN8G I8 GN n8m VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8B n8m I7 n8n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8A n8n I3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* TG1: D -> I2
MNT1 I2 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT1 I2 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
* TG2: D -> I4
MNT2 I4 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT2 I4 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
* TG3: D -> I6
MNT3 I6 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT3 I6 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
* TG4: D -> I8
MNT4 I8 G D VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPT4 I8 GN D VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
* Schmitt-trigger inverter Q = !I7 (msr_stinv_1's circuit)
MPS1 ns1 I7 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPS2 Q I7 ns1 VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPS3 ns1 Q VSS VDDAO sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNS1 Q I7 ns2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNS2 ns2 I7 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNS3 ns2 Q VDDAO VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
