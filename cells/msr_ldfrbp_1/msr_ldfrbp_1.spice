* msr_ldfrbp_1: live-slave retention D flip-flop, positive edge, async active-low RESET_B,
* active-low retain RETN. Master on VDD as in sg13g2_dfrbp_1 (clock inverters CN/CP, input
* NAND DB = !(D & RESET_B), transmission gate open for CLK=0 into M, clocked NAND feedback).
* Slave latch on VDDAO: its clock is G = CLK & RETN (GN = NAND(CLK, RETN), G = !GN); the
* clocked inverter M -> S writes it while G=1, the clocked feedback S = !S2 holds it while
* G=0; S2 = !(S & (RESET_B | RETB)) with RETB = !RETN resets it only while RETN=1.
* With RETN=0 the slave ignores CLK, RESET_B and M. Crowbar: every VDDAO gate driven from
* the VDD domain (CLK, RESET_B, M) sits in a stack that RETN=0 cuts (GN pull-down, clocked
* inverter M -> S, the RESET_B PMOS of S2), so inputs floating or at 0 draw no current.
* Q = S, Q_N = !S: output drivers on VDD, as strong as the kit's (0.74u N, 1.12u P in two
* fingers). Nets crossing between the domains: M and S (gates only), CLK and RESET_B (pins).
* VDDAO devices: MA*; VDDAO PMOS W <= 0.58u (island).
.SUBCKT msr_ldfrbp_1 Q Q_N CLK D RESET_B RETN VDD VDDAO VSS
*.PININFO CLK:I D:I RESET_B:I RETN:I Q:O Q_N:O VDD:B VDDAO:B VSS:B
* master clock: CN = !CLK, CP = CLK
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 CN CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 CP CN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CP CN VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
* input NAND: DB = !(D & RESET_B)
MN2 DB D N2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN3 N2 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 DB D VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP3 DB RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* master: transmission gate (CLK=0), clocked feedback M = !(MA & RESET_B) (CLK=1), MA = !M
MN4 DB CN M VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP4 DB CP M VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP5 MF MA VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP6 M CN MF VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP7 M RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN5 M CP MX VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN6 MX MA MY VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 MY RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 MA M VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP8 MA M VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* outputs on VDD: Q_N = !S, Q = !!S
MN14 Q_N S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14A Q_N S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP14B Q_N S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN15 QB S VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP15 QB S VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN16 Q QB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP16A Q QB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP16B Q QB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* slave clock on VDDAO: GN = !(CLK & RETN), G = !GN; RETB = !RETN
MPA0 GN CLK VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPA1 GN RETN VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNA0 GN CLK NA0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA1 NA0 RETN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA2A G GN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPA2B G GN VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNA2 G GN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPA3 RETB RETN VDDAO VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MNA3 RETB RETN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
* slave input: S = !M while G=1
MPA4A P4 M VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPA4B P4 M VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPA5A S GN P4 VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPA5B S GN P4 VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNA4 S G N4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNA5 N4 M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* slave reset gate: S2 = !(S & (RESET_B | RETB))
MPA6 S2 S VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPA7 S2 RESET_B P7 VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPA8 P7 RETB VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNA6 S2 S N6 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNA7 N6 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNA8 N6 RETB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* slave feedback: S = !S2 while G=0
MPA9 P9 S2 VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPA10 S G P9 VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNA9 S GN N9 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNA10 N9 S2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS
