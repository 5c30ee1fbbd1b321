* Wake-up of a row: $N headers share one virtual rail of $C_RAIL_FF fF ($N shares of
* $C_SHARE_FF fF, msr/benches/power.py says where the share comes from), the rail joined
* without resistance between the headers (the worst case for the chain: every switch that
* turns on sees the whole rail still low). Two copies on their own VDDAO sources:
*  daisy: SLEEP of header k+1 is SLEEP_OUT of header k, the first driven by the controller;
*  all:   every SLEEP driven by the controller at once.
* A $R_BLOCK_MEG MOhm resistor per share stands for the gated block's static load, so the
* operating point with SLEEP = 1 has the rail discharged. The controller drops SLEEP at 1 ns.
* Filled in by msr/benches/power.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vao=$VDD
Vss vss 0 0
Vsl sl 0 PWL(0 {vao} 1n {vao} {1n + $EDGE_PS * 1p} 0)
Vao_d vao_d 0 {vao}
Crail_d rail_d 0 ${C_RAIL_FF}f
Rblk_d rail_d 0 {$R_BLOCK_MEG * 1meg / $N}
Vao_a vao_a 0 {vao}
Crail_a rail_a 0 ${C_RAIL_FF}f
Rblk_a rail_a 0 {$R_BLOCK_MEG * 1meg / $N}
$DUTS
.control
set num_threads=1
tran 50p ${T_STOP_NS}n
wrdata $OUT i(vao_d) i(vao_a) v(rail_d) v(rail_a)
.endc
.end
