* Shaped like an extracted netlist: other port order, X calls, M line with
* parasitics, continuation lines, lower-case names, a parameter list on .subckt.
.subckt msr_cel2_1 VDD VSS a b y
X0 net1 a VDD VDD sg13_lv_pmos w=1u l=0.13u
+ ad=0.2p as=0.2p pd=2u ps=2u
X1 y b net1 VDD sg13_lv_pmos w=1u l=0.13u
M2 y b net2 VSS sg13_lv_nmos w=0.65u l=0.13u
M3 net2 a VSS VSS sg13_lv_nmos w=0.65u l=0.13u
C0 y VSS 0.31f
R0 y y2 12.5
.ends
