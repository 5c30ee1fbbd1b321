* A diode the netlist reader does not know.
.subckt msr_cel2_1 Y A B VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
D1 Y VDD dantenna
.ends
