overt_balun supply power in normal operation and idle current
.param band=0
.include fixture.sp

* sources
Vsupply vdd_src 0 pwl(0 0 1u {vdd})
Vemf emf 0 0
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}
* normal from power-up, off from 30 us
Ven en_drive 0 pwl(0 {vdd} 30u {vdd} 30.01u 0)

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz
tran 100n 50u

let supply_mw = v(vdd_src)*(-i(vsupply))*1e3
let supply_ua = -i(vsupply)*1e6
meas tran power_mw avg supply_mw from=20u to=30u
meas tran idle_ua avg supply_ua from=45u to=50u

* band state over the power reading, each bank switch's gate as a fraction of the supply
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
meas tran gate_in_low min gate_in from=20u to=30u
meas tran gate_in_high max gate_in from=20u to=30u
meas tran gate_tail_low min gate_tail from=20u to=30u
meas tran gate_tail_high max gate_tail from=20u to=30u
compose bank_gates values $&gate_in_low $&gate_in_high $&gate_tail_low $&gate_tail_high
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max
.endc

.end
