* startup: core current settling from the supply ramp and from EN, and its restarts

.param band=0
.include fixture.sp

.param ramp_end=1u enable_off=15u enable_on=20u settle_end=30u
.param pulse_1=30u pulse_2=36u pulse_3=42u pulse_4=48u stop_time=56u
.param width_1=20n width_2=100n width_3=500n width_4=2u
.csparam ramp_end={ramp_end} enable_off={enable_off} enable_on={enable_on} settle_end={settle_end} stop_time={stop_time}
.csparam pulse_1={pulse_1} pulse_2={pulse_2} pulse_3={pulse_3} pulse_4={pulse_4}
.csparam width_1={width_1} width_2={width_2} width_3={width_3} width_4={width_4}

* supply up in 1 us with EN already high, then EN off for 5 us, then four
* short EN-low pulses with VDD up, each followed by at least 5.5 us
Vsupply vdd_src 0 pwl(0 0 {ramp_end} {vdd})
Ven en_drive 0 pwl(0 {vdd} {enable_off} {vdd} {enable_off+5n} 0 {enable_on} 0 {enable_on+5n} {vdd}
+ {pulse_1} {vdd} {pulse_1+5n} 0 {pulse_1+width_1} 0 {pulse_1+width_1+5n} {vdd}
+ {pulse_2} {vdd} {pulse_2+5n} 0 {pulse_2+width_2} 0 {pulse_2+width_2+5n} {vdd}
+ {pulse_3} {vdd} {pulse_3+5n} 0 {pulse_3+width_3} 0 {pulse_3+width_3+5n} {vdd}
+ {pulse_4} {vdd} {pulse_4+5n} 0 {pulse_4+width_4} 0 {pulse_4+width_4+5n} {vdd})
Vtest test_drive 0 0
Vband band_drive 0 {band > 0.5 ? vdd : 0}
Vemf emf 0 0

* step clocks
* Breakpoints every 5 ns from each EN-low edge to 2 us after EN returns, so
* the restart peak is read at a fine step while the rest runs coarse.
Vstep_1 step_1 0 pulse(0 1 {pulse_1} 5n 5n 5n 15n {ceil((width_1+2u)/15n)})
Vstep_2 step_2 step_1 pulse(0 1 {pulse_2} 5n 5n 5n 15n {ceil((width_2+2u)/15n)})
Vstep_3 step_3 step_2 pulse(0 1 {pulse_3} 5n 5n 5n 15n {ceil((width_3+2u)/15n)})
Vstep_4 step_4 step_3 pulse(0 1 {pulse_4} 5n 5n 5n 15n {ceil((width_4+2u)/15n)})
Rstep step_4 0 1k

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz
save l.xdut.xl1.l1#branch v(xdut.iref_m1) v(xdut.xcore.gate_bias) v(xdut.xcore.vb2) v(vdd) v(xdut.xcore.gbi) v(xdut.xcore.gbt)
tran 50n $&stop_time

* stack current through L1, in mA
let branch = abs(1e3*l.xdut.xl1.l1#branch)

* final values over the last microsecond before each event
let ramp_final_from = enable_off - 1u
meas tran ramp_final avg branch from=$&ramp_final_from to=$&enable_off
let enable_final_from = settle_end - 1u
meas tran branch_ma avg branch from=$&enable_final_from to=$&settle_end

* last sample outside 2% of the final value, after each event
let ramp_out = (abs(branch/ramp_final - 1) gt 0.02) and (time lt enable_off)
let ramp_settle_us = 1e6*vecmax(ramp_out*time)
let enable_out = (abs(branch/branch_ma - 1) gt 0.02) and (time ge enable_on) and (time le settle_end)
let enable_settle_us = 1e6*(vecmax(enable_out*time) - enable_on)
let settle_us = max(ramp_settle_us, enable_settle_us)

* A core stuck in its low state settles too, so a final current outside the
* function bench's branch window reads as the whole run.
let ramp_off = (ramp_final lt 2.64) or (ramp_final gt 3.96)
let enable_off_window = (branch_ma lt 2.64) or (branch_ma gt 3.96)
if ramp_off or enable_off_window
  let settle_us = 1e6*settle_end
end
print ramp_settle_us enable_settle_us settle_us ramp_final branch_ma

* pair's gate node within 5 mV after EN returns
let gate = v(xdut.xcore.gate_bias)
meas tran gate_final avg gate from=$&enable_final_from to=$&settle_end
let gate_out = (abs(gate - gate_final) gt 5m) and (time ge enable_on) and (time le settle_end)
let gate_settle_us = 1e6*(vecmax(gate_out*time) - enable_on)
print gate_final gate_settle_us

* restart peaks, each from its EN-low edge to the next pulse, over the settled current
compose pulse_start values $&pulse_1 $&pulse_2 $&pulse_3 $&pulse_4 $&stop_time
let peaks = vector(4)
let k = 0
while k lt 4
  let inside = (time ge pulse_start[k]) and (time lt pulse_start[k + 1])
  let peaks[k] = vecmax(branch*inside)/branch_ma
  let k = k + 1
end
let restart_peak_20ns = peaks[0]
let restart_peak_100ns = peaks[1]
let restart_peak_500ns = peaks[2]
let restart_peak_2us = peaks[3]
let restart_peak = vecmax(peaks)
print restart_peak_20ns restart_peak_100ns restart_peak_500ns restart_peak_2us restart_peak

* band state over the run once the supply is up, each bank switch's gate as a fraction of the supply
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
meas tran gate_in_low min gate_in from=$&ramp_end to=$&stop_time
meas tran gate_in_high max gate_in from=$&ramp_end to=$&stop_time
meas tran gate_tail_low min gate_tail from=$&ramp_end to=$&stop_time
meas tran gate_tail_high max gate_tail from=$&ramp_end to=$&stop_time
compose bank_gates values $&gate_in_low $&gate_in_high $&gate_tail_low $&gate_tail_high
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max
.endc

.end
