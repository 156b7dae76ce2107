* p1db: input-referred 1 dB compression of overt_balun from short transients

.param band=0
.include fixture.sp

Vrf emf 0 dc 0 sin(0 1m {f0})
Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}

* Each level settles for 140 ns before its record, because the gate bias
* networks and the output coupling shift with the signal over about 50 ns.
* The sine sets no breakpoints, so this clock puts one every fortieth of a
* period over the record alone.
.param record_start=140n record_stop=160n
.csparam record_start={record_start} record_stop={record_stop}
Vstep step 0 pulse(0 1 {record_start} {period/40} {period/40} {period/40} {3*period/40})
Rstep step 0 1k

.control
set num_threads=1
set wr_singlescale
let f0_mhz = f0/1e6
print f0_mhz
* the post script reads the tone's frequency here
echo $&f0 > f0_hz.txt
save v(emf) v(rf_outp) v(rf_outn) v(xdut.x) v(xdut.s) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.d1)
save v(vdd) v(xdut.xcore.gbi) v(xdut.xcore.gbt)

* band state over every record, each bank switch's gate as a fraction of the supply
* Each record's mean is taken, because at the top levels the tail switch's gate follows
* X's swing through its own capacitance by a quarter of the supply, as its 30 kohm intends.
set gate_lowest = 1e3
set gate_highest = -1e3

* available power in dBm, EMF peak = sqrt(8 * 50 ohm * P)
foreach level -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vrf[sin] = [ 0 $&amplitude $&f0 ]
  tran 1n $&record_stop $&record_start
  write p1db_{$level}.raw v(emf) v(rf_outp) v(rf_outn) v(xdut.x) v(xdut.s) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.d1)
  let gate_in = v(xdut.xcore.gbi)/v(vdd)
  let gate_tail = v(xdut.xcore.gbt)/v(vdd)
  let gate_low = mean(gate_in)
  let gate_high = mean(gate_in)
  if mean(gate_tail) lt gate_low
    let gate_low = mean(gate_tail)
  end
  if mean(gate_tail) gt gate_high
    let gate_high = mean(gate_tail)
  end
  if gate_low lt $gate_lowest
    set gate_lowest = $&gate_low
  end
  if gate_high gt $gate_highest
    set gate_highest = $&gate_high
  end
  destroy all
end
let bank_gate_min = $gate_lowest
let bank_gate_max = $gate_highest
print bank_gate_min bank_gate_max
.endc

.end
