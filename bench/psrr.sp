* psrr: supply ripple to the differential output, normal mode, 1 to 100 MHz

.param band=0
.include fixture.sp

* 1 V of ripple on the supply, through the fixture's 1 ohm
Vsupply vdd_src 0 dc {vdd} ac 1
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}
Vemf emf 0 dc 0 ac 0

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz

* band state at the operating point, each bank switch's gate as a fraction of the supply
op
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
compose bank_gates values $&gate_in $&gate_tail
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max

ac dec 50 1meg 100meg
let freq_mhz = frequency/1e6

* differential output
let out_db = db(v(rf_outp) - v(rf_outn))
let psrr_db = vecmax(out_db)
let worst = out_db eq psrr_db
let psrr_mhz = vecmax(worst*real(freq_mhz))
print psrr_db psrr_mhz

* inner nodes, each its own worst
let s_psrr_db = vecmax(db(v(xdut.s)))
let x_psrr_db = vecmax(db(v(xdut.x)))
let g3_psrr_db = vecmax(db(v(xdut.xcore.g3)))
let g4_psrr_db = vecmax(db(v(xdut.xcore.g4)))
print s_psrr_db x_psrr_db g3_psrr_db g4_psrr_db
.endc

.end
