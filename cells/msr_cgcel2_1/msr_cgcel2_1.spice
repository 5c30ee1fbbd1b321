* msr_cgcel2_1: clock-gated 2-input C-element, Fig. 1(b) of the reference paper.
* PMOS stack gated A, B, CLK; NMOS stack gated A, B, CLKN. In hold mode (CLK=0,
* CLKN=1) it is an inverting C-element; with CLK=1, CLKN=0 the output is high-Z so a
* transmission gate can drive the node without contention.
* Stack order: the clock devices sit next to Y so that, while gated off, the A/B
* internal nodes are cut off from Y (less charge sharing onto the floating node).
* Sizing: 3-device stacks; PMOS at the 1.0u single-finger limit, NMOS 0.65u as in
* msr_cel2_1 (the paper also gives its clock-gated CEs the wider NMOS).
.SUBCKT msr_cgcel2_1 Y A B CLK CLKN VDD VSS
*.PININFO A:I B:I CLK:I CLKN:I Y:O VDD:B VSS:B
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP1 net2 B net1 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP2 Y CLK net2 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MN2 Y CLKN net3 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN1 net3 B net4 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN0 net4 A VSS VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
.ENDS
