* Band frequencies

* band 0 is GPS L2, band 1 GPS L1. Each deck sets band=0 ahead of this file,
* and signoff appends band=1.0 after the deck for the upper band's rows.
.param f0={band > 0.5 ? 1.57542e9 : 1.227e9}
.param period={1/f0}
* S11 band, and the wide band of the GNSS signals in the same state
.param band_low={band > 0.5 ? 1.5652e9 : 1.217e9}
.param band_high={band > 0.5 ? 1.5856e9 : 1.237e9}
.param wide_low={band > 0.5 ? 1.559e9 : 1.164e9}
.param wide_high={band > 0.5 ? 1.610e9 : 1.254e9}
.csparam f0={f0} period={period}
.csparam band_low={band_low} band_high={band_high} wide_low={wide_low} wide_high={wide_high}
* the other band's centre, where the function bench switches to
.param f_other={band > 0.5 ? 1.227e9 : 1.57542e9}
.csparam f_other={f_other}
