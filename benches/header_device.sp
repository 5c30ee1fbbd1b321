* Header switch device study: one finger of each candidate PMOS, source and body on
* VDDAO, at one corner. ON: gate 0 V, drain $VDS_MV mV below VDDAO (linear region,
* R = Vds/I). OFF: gate on VDDAO, drain at 0 V (a gated row's rail fully discharged);
* the VDDAO current of the OFF device is its leakage (subthreshold + junction + gate).
* Filled in by msr/benches/device.py (string.Template: $$$$ is a literal $$).
.lib cornerMOSlv.lib $SECTION
.lib cornerMOShv.lib $SECTION
.options temp=$TEMP
.param vao=$VDD
Vao  ao  0 {vao}
Vdon don 0 {vao - $VDS_MV * 1m}
Vgon gon 0 0
* each OFF device has its own VDDAO source so its current is read alone
Vaolv aolv 0 {vao}
Vaohv aohv 0 {vao}
Xlv_on  don gon ao ao sg13_lv_pmos w=$W l=$L_LV ng=1 m=1
Vdon2 don2 0 {vao - $VDS_MV * 1m}
Xhv_on  don2 gon ao ao sg13_hv_pmos w=$W l=$L_HV ng=1 m=1
Xlv_off 0 aolv aolv aolv sg13_lv_pmos w=$W l=$L_LV ng=1 m=1
Xhv_off 0 aohv aohv aohv sg13_hv_pmos w=$W l=$L_HV ng=1 m=1
.control
set num_threads=1
op
echo "RESULT lv_ion $$&i(vdon) hv_ion $$&i(vdon2) lv_ioff $$&i(vaolv) hv_ioff $$&i(vaohv)"
.endc
.end
