* sp: gain, balance, match and stability of overt_balun in normal mode

.param band=0
.include fixture.sp

* EMF of 2 V, so half the EMF is 1 V
Vrf emf 0 dc 0 ac 2
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}
* output excitation for the second stability run
Iout rf_outn rf_outp dc 0 ac 0

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz

* operating point
op
let stack_ma = -1000*i(l.xdut.xl1.l1)
let x_dc_v = v(xdut.x)
let s_dc_v = v(xdut.s)
print stack_ma x_dc_v s_dc_v

* band state, each bank switch's gate as a fraction of the supply
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
compose bank_gates values $&gate_in $&gate_tail
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max

* gain and balance at f0
ac lin 1 $&f0 $&f0
let diff = v(rf_outp) - v(rf_outn)
let gain_db = db(diff)
let gain_x_db = db(v(xdut.x))
let imbalance_db = abs(db(v(rf_outp)/v(rf_outn)))
let phase_error_deg = abs(180 - abs(180/pi*cph(v(rf_outp)/v(rf_outn))))
print gain_db gain_x_db imbalance_db phase_error_deg

* input match over the band
ac lin 21 $&band_low $&band_high
let zin = v(src)/((v(emf) - v(src))/50)
let s11 = db((zin - 50)/(zin + 50))
let s11_db = vecmax(s11)
print s11_db

* and over the GNSS signals of this band state, 5 MHz steps
let wide_points = 1 + floor((wide_high - wide_low)/5e6 + 0.5)
ac lin $&wide_points $&wide_low $&wide_high
let zin = v(src)/((v(emf) - v(src))/50)
let s11 = db((zin - 50)/(zin + 50))
let s11_wide_db = vecmax(s11)
print s11_wide_db

* two excitations for the two-port, 0.1 to 6 GHz
ac dec 40 100meg 6g
write sp_forward.raw v(src) v(emf) v(rf_outp) v(rf_outn)
alter @vrf[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 100meg 6g
write sp_reverse.raw v(src) v(emf) v(rf_outp) v(rf_outn)
.endc

.end
