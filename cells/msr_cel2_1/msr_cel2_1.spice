* msr_cel2_1: 2-input C-element with inverting output, the 4-transistor circuit of
* Fig. 1(a) of the reference paper. Y = !A when A == B; when A != B both stacks are
* off and Y holds its value dynamically on its own capacitance.
* Sizing: each side is a 2-device series stack, like the NMOS side of sg13g2_nand2_1
* (0.74u). PMOS at the 1.0u single-finger limit of the layout generator; NMOS 0.65u
* keeps the kit's inverter P/N ratio (1.12u/0.74u ~ 1.5) for balanced rise/fall.
.SUBCKT msr_cel2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP1 Y B net1 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN1 Y B net2 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN0 net2 A VSS VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
.ENDS
