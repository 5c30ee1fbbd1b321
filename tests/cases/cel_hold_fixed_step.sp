* Independent check of msr.benches.hold (issue 25): msr_cel2_1 held low with B moved, as in
* tests/fixtures/c-celhold.md: A = B = 0 (Y = 1), both rise at 0.2 ns (Y written low), B falls at 2 ns
* (the hold edge). 30 ps edges, no load, one fixed maximum step and no breakpoint grid; ngspice's own
* .meas finds where Y rises through $LIMIT V. Filled in by tests/test_cel_hold.py (string.Template).
.lib cornerMOSlv.lib $SECTION
.options temp=$TEMP method=gear
.include $NETLIST
.param vdd=$VDD
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Va a 0 PWL(0 0 200p 0 230p {vdd})
Vb b 0 PWL(0 0 200p 0 230p {vdd} 2000p {vdd} 2030p 0)
$X_DUT
.ic v(y)={vdd}
.control
set num_threads=1
tran $STEP $STOP 0 $STEP
meas tran tlost when v(y)=$LIMIT rise=1 from=2n
echo RESULT tlost $$&tlost
.endc
.end
