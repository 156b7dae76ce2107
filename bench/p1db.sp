* p1db: input-referred 1 dB compression of overt_balun from short transients

.include fixture.sp

Vrf emf 0 dc 0 sin(0 1m 1.227g)
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0

.control
set num_threads=1
set wr_singlescale
save v(emf) v(rf_outp) v(rf_outn) v(xdut.x) v(xdut.s) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.d1)

* available power in dBm, EMF peak = sqrt(8 * 50 ohm * P)
foreach level -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vrf[sin] = [ 0 $&amplitude 1.227g ]
  tran 20p 25n 0 20p
  write p1db_{$level}.raw v(emf) v(rf_outp) v(rf_outn) v(xdut.x) v(xdut.s) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.d1)
  destroy all
end
.endc

.end
