* detector: gain reported by the detector against the simulated gain, in gain test mode

.param band=0
.include fixture.sp
.include detector_constant.sp

* available power to EMF peak, sqrt(8*50*P)
.param emf_low={sqrt(8*50*1e-3*10**(-45/10))}
.param emf_high={sqrt(8*50*1e-3*10**(-35/10))}
* RF off to 1 us, -45 dBm for 1472 periods, then -35 dBm for as many
.param rf_start=1u hold_periods=1472
.param step_time={rf_start+hold_periods*period}
.param stop_time={rf_start+2*hold_periods*period}
.csparam emf_low={emf_low} emf_high={emf_high} det_k={det_k}
.csparam rf_start={rf_start} step_time={step_time} stop_time={stop_time}

Vsupply vdd_src 0 {vdd}
Ven en_drive 0 {vdd}
Vtest test_drive 0 {vdd}
Vband band_drive 0 {band > 0.5 ? vdd : 0}

* The second sine starts a whole number of periods after the first and in
* phase with it, so the level steps from -45 to -35 dBm with no phase jump.
Vrf_low emf rf_mid dc 0 ac 2 sin(0 {emf_low} {f0} {rf_start})
Vrf_high rf_mid 0 sin(0 {emf_high-emf_low} {f0} {step_time})
* No breakpoint clock: its breakpoints cut the step to a tenth of their spacing
* and doubled the run time. Truncation error alone takes about 28 steps a
* period, and a run at a fixed 16 ps step read the gain 0.1 dB higher at tt.

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz

* simulated gain, half the EMF is 1 V
ac lin 1 $&f0 $&f0
let gain_sim_db = db(v(rf_outp) - v(rf_outn))

* readings on ATEST, each averaged over the last 0.2 us of its level
save v(atest) v(xdut.det_out) l.xdut.xl1.l1#branch v(vdd) v(xdut.xcore.gbi) v(xdut.xcore.gbt)
tran 50n $&stop_time
meas tran reading_idle_v avg v(atest) from=0.8u to=$&rf_start
let low_from = step_time - 0.2u
meas tran reading_low_v avg v(atest) from=$&low_from to=$&step_time
let high_from = stop_time - 0.2u
meas tran reading_high_v avg v(atest) from=$&high_from to=$&stop_time
* the same reading 1 us after the step, to show it had settled
let early_from = step_time + 0.8u
let early_to = step_time + 1u
meas tran reading_early_v avg v(atest) from=$&early_from to=$&early_to
meas tran branch_a avg l.xdut.xl1.l1#branch from=0.8u to=$&rf_start

* reported gain from the two readings, with the constant fixed at tt
* det_k is the fall of ATEST per square volt of differential output peak
let delta_mv = 1e3*(reading_low_v - reading_high_v)
let settle_uv = 1e6*abs(reading_early_v - reading_high_v)
let output_sq = 1e-3*delta_mv/det_k
let gain_det_db = 10*log10(4*output_sq/(emf_high^2 - emf_low^2))
let gain_sim_db = ac1.gain_sim_db
let error_db = abs(gain_det_db - gain_sim_db)
let branch_ma = abs(1e3*branch_a)
print gain_sim_db gain_det_db error_db
print reading_idle_v reading_low_v reading_high_v delta_mv settle_uv branch_ma

* band state over the readings, each bank switch's gate as a fraction of the supply
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
meas tran gate_in_low min gate_in from=0.8u to=$&stop_time
meas tran gate_in_high max gate_in from=0.8u to=$&stop_time
meas tran gate_tail_low min gate_tail from=0.8u to=$&stop_time
meas tran gate_tail_high max gate_tail from=0.8u to=$&stop_time
compose bank_gates values $&gate_in_low $&gate_in_high $&gate_tail_low $&gate_tail_high
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)
print bank_gate_min bank_gate_max
.endc

.end
