* msr_stinv_1: Schmitt-trigger inverter, Fig. 1(d) of the reference paper.
* Two series PMOS (MP1 at VDD, MP2 at Y) and two series NMOS (MN2 at VSS, MN1 at Y),
* gates on A. Feedback: MP3 (gate Y) pulls the PMOS mid node toward VSS while Y is
* low, MN3 (gate Y) pulls the NMOS mid node toward VDD while Y is high; this
* source-degenerates the input device that must turn on first, moving VTH+ up and
* VTH- down.
* Sizing: see the SIZING note below (tuned with msr.simcheck for >= 150 mV hysteresis
* at tt 1.20 V; the check's own limit is HYST_MIN in msr/simcheck.py).
.SUBCKT msr_stinv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 net1 A VDD VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP2 Y A net1 VDD sg13_lv_pmos m=1 w=1.0u l=130.00n ng=1
MP3 net1 Y VSS VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 Y A net2 VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN2 net2 A VSS VSS sg13_lv_nmos m=1 w=650.00n l=130.00n ng=1
MN3 net2 Y VDD VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
