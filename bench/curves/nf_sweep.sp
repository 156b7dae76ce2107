* nf_sweep: noise figure of overt_balun over 450 MHz around its band from .noise

.param band=0
.include ../fixture.sp

* sweep span, 450 MHz around each band
.param sweep_low={band > 0.5 ? 1.35e9 : 1.0e9}
.param sweep_high={sweep_low + 450e6}
.csparam sweep_low={sweep_low} sweep_high={sweep_high}

Vrf emf 0 dc 0 ac 1
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}

.control
set num_threads=1

* f0 alone first, as the noise bench reads it
noise v(rf_outp,rf_outn) vrf lin 1 $&f0 $&f0
setplot noise1

* the source resistor is noiseless, so F is one plus the input-referred noise over 4kT0*50
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db

* the band in 5 MHz steps
* A one-point noise run makes no integrated-noise plot, so this spectrum is noise2.
noise v(rf_outp,rf_outn) vrf lin 91 $&sweep_low $&sweep_high
setplot noise2
let nf_sweep_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_band_min_db = vecmin(nf_sweep_db)
let nf_band_max_db = vecmax(nf_sweep_db)
print nf_band_min_db nf_band_max_db
write nf_sweep.raw nf_sweep_db inoise_spectrum
.endc

.end
