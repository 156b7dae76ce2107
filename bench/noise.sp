* noise: noise figure of overt_balun at f0 from .noise

.param band=0
.include fixture.sp

Vrf emf 0 dc 0 ac 1
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}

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

noise v(rf_outp,rf_outn) vrf lin 1 $&f0 $&f0
setplot noise1

* the source resistor is noiseless, so F is one plus the input-referred noise over 4kT0*50
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc

.end
