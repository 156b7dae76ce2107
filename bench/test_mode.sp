overt_balun gain shift when the test mode is enabled
.param band=0
.include fixture.sp

* sources
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}
* half the EMF is 1 V
Vemf emf 0 dc 0 ac 2

.csparam vdd_level={vdd}

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz
* The branch current shows that each operating point started the bias.
op
let branch_normal_ma = l.xdut.xls.l1#branch*1e3
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
ac lin 1 $&f0 $&f0
let gain_normal_db = db(v(rf_outp)-v(rf_outn))

alter vtest dc=vdd_level
op
let branch_test_ma = l.xdut.xls.l1#branch*1e3
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
ac lin 1 $&f0 $&f0
let gain_test_db = db(v(rf_outp)-v(rf_outn))

let branch_normal_ma = op1.branch_normal_ma
let gain_normal_db = ac1.gain_normal_db
let branch_test_ma = op2.branch_test_ma
let shift_db = abs(gain_test_db - gain_normal_db)
print branch_normal_ma
print branch_test_ma
print gain_normal_db
print gain_test_db
print shift_db

* band state at both operating points, each bank switch's gate as a fraction of the supply
compose bank_gates values $&op1.gate_in $&op1.gate_tail $&op2.gate_in $&op2.gate_tail
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max
.endc

.end
