* msr_bdfrbp_1: balloon retention D flip-flop, positive edge, async active-low RESET_B.
* Master and slave on VDD (the switched rail) in the structure of sg13g2_dfrbp_1: clock
* inverters CN/CP, input NAND DB = !(D & RESET_B), master transmission gate (open for CLK=0)
* into M with a clocked NAND feedback, master output MA, slave transmission gate (open for
* CLK=1) into S with the reset NAND S2 = !(S & RESET_B) and a clocked feedback (active for
* CLK=0). Q = S, Q_N = !S, output drivers as strong as the kit's (0.74u N, 1.12u P in two fingers).
* Balloon on VDDAO: SAVE=1 makes the clocked inverter (S2 -> B) write the balloon node B,
* BN = !B is its strong output, the minimum-size clocked inverter BN -> B keeps B while SAVE=0
* and lets go while SAVE=1 (a plain weak keeper lost to the save driver's PMOS stack at
* ff 1.32 V -40 C: the NMOS keeper is too strong there). RESTORE=1 and RESET_B=1 (enable
* RE = RESTORE & RESET_B on VDD) let the clocked inverter BN -> S (on VDD) overpower the
* slave's clocked feedback (CLK low).
* RESET_B wins over RESTORE: RESET_B=0 disables the restore driver and resets S.
* Only two nets cross between the domains, both into gates: S2 (VDD -> save driver) and
* BN (balloon -> restore driver). VDDAO devices: MA*; VDDAO PMOS W <= 0.58u (island).
.SUBCKT msr_bdfrbp_1 Q Q_N CLK D RESET_B RESTORE SAVE VDD VDDAO VSS
*.PININFO CLK:I D:I RESET_B:I RESTORE:I SAVE:I Q:O Q_N:O VDD:B VDDAO:B VSS:B
* clock: CN = !CLK, CP = CLK
MN0 CN CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0A CN CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP0B CN CLK VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN1 CP CN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1A CP CN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP1B CP CN VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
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
MN8 MA M VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 MA M VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* slave: transmission gate (CLK=1), S2 = !(S & RESET_B), clocked feedback S = !S2 (CLK=0)
MN9 MA CP S VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 MA CN S VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN10 S2 S N10 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN11 N10 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP10 S2 S VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP11 S2 RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP12 SF S2 VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP13 S CP SF VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* MN12 minimum width: the restore driver's PMOS stack must win against this NMOS stack at ss 1.08 V -40 C
* (at 0.42u it held S at 0.42 V on the extracted netlist, CIRCUIT.md); it only has to hold S against leakage.
MN12 S CN SX VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN13 SX S2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
* outputs: Q_N = !S, Q = !!S
MN14 Q_N S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP14A Q_N S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP14B Q_N S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN15 QB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP15A QB S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP15B QB S VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MN16 Q QB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP16A Q QB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
MP16B Q QB VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n ng=1
* restore enable on VDD: RN = !(RESTORE & RESET_B), RE = !RN
MN17 RN RESTORE N17 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN18 N17 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP17 RN RESTORE VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP18 RN RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN19 RE RN VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP19 RE RN VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* restore driver on VDD: S = !BN while RE=1, stronger than the slave feedback
MP20 R1 BN VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP21 S RN R1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN20 S RE R2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN21 R2 BN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* balloon on VDDAO: SN = !SAVE; save driver B = !S2 while SAVE=1; BN = !B; keeper B = !BN while SAVE=0
MNA0 SN SAVE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPA0 SN SAVE VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MPA1 B1 S2 VDDAO VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MPA2 B SN B1 VDDAO sg13_lv_pmos m=1 w=580.00n l=130.00n ng=1
MNA1 B SAVE B2 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNA2 B2 S2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MNA3 BN B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MPA3 BN B VDDAO VDDAO sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNA4 B SN B4 VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MNA5 B4 BN VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MPA4 B SAVE B5 VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MPA5 B5 BN VDDAO VDDAO sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
.ENDS
