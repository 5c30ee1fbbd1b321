* msr_stinv_1: Schmitt-trigger inverter, Fig. 1(d) of the reference paper.
* Two series PMOS (MP1 at VDD, MP2 at Y) and two series NMOS (MN2 at VSS, MN1 at Y),
* gates on A. Feedback: MP3 (gate Y) pulls the PMOS mid node toward VSS while Y is
* low, MN3 (gate Y) pulls the NMOS mid node toward VDD while Y is high; this
* source-degenerates the input device that must turn on first, moving VTH+ up and
* VTH- down.
* Sizing: stack devices PMOS 1.0u (single-finger limit), NMOS 0.65u (kit inverter
* P/N ratio ~1.5, centres the thresholds); feedback devices 0.5u, about half the stack
* width, which gives ~290 mV hysteresis at tt 1.20 V (VTH+ 0.77, VTH- 0.48 V) and
* ~260 mV at ss 1.08 V 125 C (the check's limit, 150 mV, is HYST in
* msr/signoff/simcheck.py). Wider feedback widens the hysteresis but slows the switching.
.SUBCKT msr_stinv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 net1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP2 Y A net1 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP3 net1 Y VSS VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 Y A net2 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN2 net2 A VSS VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN3 net2 Y VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
