overt_balun whole circuit from power-up through every mode and transition
.param band=0
.include fixture.sp

* -45 dBm available, EMF peak sqrt(8*50*P)
.param rf_peak={sqrt(8*50*1e-3*10**(-45/10))}
.param rf_start=12u rf_periods=75
.csparam rf_start={rf_start} rf_periods={rf_periods}
.csparam vdd_level={vdd}

* supply, up in 1 us
Vsupply vdd_src 0 pwl(0 0 1u {vdd})

* BAND flips to the other band in the last normal dwell and back 2.5 us later.
* A burst starts 0.3 us after each BAND edge, and one 2 us after the first edge
* gives the other band's steady gain.
.param switch_at=80.5u return_at=83u settle_time=0.3u stop_time=83.5u
.param away_start={switch_at+settle_time} steady_start={switch_at+2u} back_start={return_at+settle_time}
.param band_level={band > 0.5 ? vdd : 0} other_level={band > 0.5 ? 0 : vdd}
.csparam away_start={away_start} steady_start={steady_start} back_start={back_start}
.csparam stop_time={stop_time} band_level={band_level} other_level={other_level}
Vband band_drive 0 pwl(0 {band_level} {switch_at} {band_level} {switch_at+5n} {other_level}
+ {return_at} {other_level} {return_at+5n} {band_level})

* mode sequence: off, normal, gain test, monitor, off, gain test, normal,
* monitor, gain test, off, monitor, normal, off, normal
Ven en_drive 0 pwl(0 0 4u 0 4.005u {vdd} 18u {vdd} 18.005u 0 26u 0 26.005u {vdd}
+ 40u {vdd} 40.005u 0 44u 0 44.005u {vdd} 48u {vdd} 48.005u 0 62u 0 62.005u {vdd}
+ 66u {vdd} 66.005u 0 70u 0 70.005u {vdd})
* TEST_EN with 20 ns pulses: low in monitor at 56 us, high in off at 67 us
* and in normal at 76 us
Vtest test_drive 0 pwl(0 0 14u 0 14.005u {vdd} 22u {vdd} 22.005u 0 26u 0 26.005u {vdd}
+ 36u {vdd} 36.005u 0 40u 0 40.005u {vdd} 48u {vdd} 48.005u 0 52u 0 52.005u {vdd}
+ 56u {vdd} 56.005u 0 56.02u 0 56.025u {vdd} 62u {vdd} 62.005u 0
+ 67u 0 67.005u {vdd} 67.02u {vdd} 67.025u 0
+ 76u 0 76.005u {vdd} 76.02u {vdd} 76.025u 0)

* RF burst in the first normal dwell
* The second sine starts a whole number of periods later in antiphase, so
* the pair cancels and the source is quiet outside the burst.
Vrf_on emf rf_mid sin(0 {rf_peak} {f0} {rf_start})
Vrf_off rf_mid rf_away sin(0 {-rf_peak} {f0} {rf_start+rf_periods*period})

* bursts after the BAND edges, each at the band then selected
Vaway_on rf_away rf_away_mid sin(0 {rf_peak} {f_other} {away_start})
Vaway_off rf_away_mid rf_steady sin(0 {-rf_peak} {f_other} {away_start+rf_periods/f_other})
Vsteady_on rf_steady rf_steady_mid sin(0 {rf_peak} {f_other} {steady_start})
Vsteady_off rf_steady_mid rf_back sin(0 {-rf_peak} {f_other} {steady_start+rf_periods/f_other})
Vback_on rf_back rf_back_mid sin(0 {rf_peak} {f0} {back_start})
Vback_off rf_back_mid 0 sin(0 {-rf_peak} {f0} {back_start+rf_periods*period})

* The sine sets no breakpoints and the step would alias over whole periods,
* so these clocks put a breakpoint every fortieth of a period in each burst.
Vstep step step_away pulse(0 1 {rf_start} {period/40} {period/40} {period/40} {3*period/40} {40*rf_periods/3})
Vstep_away step_away step_steady pulse(0 1 {away_start} {1/f_other/40} {1/f_other/40} {1/f_other/40} {3/f_other/40} {40*rf_periods/3})
Vstep_steady step_steady step_back pulse(0 1 {steady_start} {1/f_other/40} {1/f_other/40} {1/f_other/40} {3/f_other/40} {40*rf_periods/3})
Vstep_back step_back 0 pulse(0 1 {back_start} {period/40} {period/40} {period/40} {3*period/40} {40*rf_periods/3})
Rstep step 0 1k

* tester relay: ATEST to a 0.9 V force and measure source, else the
* voltmeter alone; open after power-up and in gain test
Vrelay relay 0 pwl(0 0 4u 0 4.001u 1 14u 1 14.001u 0 18u 0 18.001u 1 26u 1 26.001u 0
+ 36u 0 36.001u 1 44u 1 44.001u 0 48u 0 48.001u 1)
Srelay atest force relay 0 relay_switch
.model relay_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
Vforce force 0 0.9

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz
save v(rf_outp) v(rf_outn) v(emf) v(atest) v(xdut.det_out) i(vsupply) i(vforce) l.xdut.xl1.l1#branch
save v(xdut.bias_en) v(xdut.bias_en_b) v(xdut.det_en) v(xdut.det_en_b)
save v(xdut.sel_det) v(xdut.sel_det_b) v(xdut.sel_mon) v(xdut.sel_mon_b)
save v(vdd) v(xdut.xcore.gbi) v(xdut.xcore.gbt)
tran 100n $&stop_time

* gain over the last 20 periods of the burst
let burst_end = rf_start + rf_periods*period
let window_start = burst_end - 20*period
let phase = 2*pi*f0*(time - rf_start)
let out_diff = v(rf_outp) - v(rf_outn)
let half_emf = v(emf)/2
let out_cos = out_diff*cos(phase)
let out_sin = out_diff*sin(phase)
let emf_cos = half_emf*cos(phase)
let emf_sin = half_emf*sin(phase)
meas tran out_c integ out_cos from=$&window_start to=$&burst_end
meas tran out_s integ out_sin from=$&window_start to=$&burst_end
meas tran emf_c integ emf_cos from=$&window_start to=$&burst_end
meas tran emf_s integ emf_sin from=$&window_start to=$&burst_end
let gain_db = 10*log10((out_c^2 + out_s^2)/(emf_c^2 + emf_s^2))

* band state over the gain window, each bank switch's gate as a fraction of the supply
let gate_in = v(xdut.xcore.gbi)/v(vdd)
let gate_tail = v(xdut.xcore.gbt)/v(vdd)
meas tran gate_in_low min gate_in from=$&window_start to=$&burst_end
meas tran gate_in_high max gate_in from=$&window_start to=$&burst_end
meas tran gate_tail_low min gate_tail from=$&window_start to=$&burst_end
meas tran gate_tail_high max gate_tail from=$&window_start to=$&burst_end
compose bank_gates values $&gate_in_low $&gate_in_high $&gate_tail_low $&gate_tail_high
let bank_gate_min = vecmin(bank_gates)
let bank_gate_max = vecmax(bank_gates)

* mode checks over the last 0.5 us of each dwell, and the branch's peak over the whole dwell
* modes: 0 off, 1 bias monitor, 2 normal, 3 gain test
* The branch window is wide on purpose. It tells on from off, and the
* startup bench holds the current to its tolerance.
* The stack is read in L1, because Ls also carries M1's reference.
let branch_ma = -l.xdut.xl1.l1#branch*1e3
let supply_ma = -i(vsupply)*1e3
let atest_ua = (i(vforce) + v(atest)/1e6)*1e6
* The burst swings L1's current by about 0.1 mA, so the peak skips it.
let burst = (time ge rf_start) and (time le burst_end + 0.1e-6)
compose check_time values 4e-6 14e-6 18e-6 22e-6 26e-6 36e-6 40e-6 44e-6 48e-6 52e-6 62e-6 66e-6 70e-6 80e-6
compose check_mode values 0 2 3 1 0 3 2 1 3 0 1 2 0 2
let mode_errors = 0
let k = 0
while k lt length(check_time)
  let t_end = check_time[k]
  let mode = check_mode[k]
  let window = (time ge (t_end - 0.5e-6)) and (time le t_end)
  let branch = mean(branch_ma*window)/mean(window)
  let t_start = 0
  if k gt 0
    let t_start = check_time[k - 1]
  end
  let dwell = (time gt t_start) and (time le t_end) and not burst
  let peak = vecmax(branch_ma*dwell)
  let supply = mean(supply_ma*window)/mean(window)
  let atest_v = mean(v(atest)*window)/mean(window)
  let atest_i = mean(atest_ua*window)/mean(window)
  let det_v = mean(v(xdut.det_out)*window)/mean(window)

  * control nets, true and complement, within 20% of their rail
  let bias_on = mode ne 0
  let detect_on = mode eq 3
  let monitor_on = mode eq 1
  compose wanted values $&bias_on $&bias_on $&detect_on $&detect_on $&detect_on $&detect_on $&monitor_on $&monitor_on
  compose inverted values 0 1 0 1 0 1 0 1
  let errors = 0
  let j = 0
  foreach net bias_en bias_en_b det_en det_en_b sel_det sel_det_b sel_mon sel_mon_b
    let high = (mean(v(xdut.$net)*window)/mean(window)) gt 0.8*vdd_level
    let low = (mean(v(xdut.$net)*window)/mean(window)) lt 0.2*vdd_level
    let want_high = wanted[j] ne inverted[j]
    let errors = errors + (want_high and not high) + (not want_high and not low)
    let j = j + 1
  end

  * bias and core: off below 10 uA, on from 2.64 to 3.96 mA, and no restart above the window
  if mode eq 0
    let errors = errors + (branch gt 0.01) + (supply gt 0.1)
  else
    let errors = errors + (branch lt 2.64) + (branch gt 3.96) + (peak gt 3.96)
  end

  * detector: DET_OUT idles above 0.25 V and reaches the meter, else held low
  if mode eq 3
    let errors = errors + (det_v lt 0.2) + (atest_v lt 0.95*det_v) + (atest_v gt det_v + 0.005)
  else
    let errors = errors + (det_v gt 0.05)
  end

  * ATEST: 10 uA into the 0.9 V force in monitor, open in off and normal
  * An open ATEST is held to 5 nA, or 5 mV on the meter alone.
  if mode eq 1
    let errors = errors + (atest_i lt 7) + (atest_i gt 13)
  end
  if (mode eq 0) and (k eq 0)
    let errors = errors + (abs(atest_v) gt 0.005)
  end
  if ((mode eq 0) and (k gt 0)) or (mode eq 2)
    let errors = errors + (abs(atest_i) gt 0.005)
  end

  echo check $&k at $&t_end mode $&mode branch_ma $&branch peak_ma $&peak supply_ma $&supply atest_v $&atest_v atest_ua $&atest_i det_out_v $&det_v errors $&errors
  if k eq 0
    let atest_off_v = atest_v
  end
  if k eq 1
    let normal_branch_ma = branch
  end
  if k eq 2
    let det_idle_v = atest_v
  end
  if k eq 3
    let ibias_mon_ua = atest_i
  end
  let mode_errors = mode_errors + errors
  let k = k + 1
end

* band switching: each burst after a BAND edge is read like the first, and its
* gain must meet the gain row and lie within 1 dB of the same band's steady gain
compose switch_start values $&away_start $&steady_start $&back_start
compose switch_freq values $&f_other $&f_other $&f0
compose switch_band values $&other_level $&other_level $&band_level
let switch_gain = vector(3)
let band_errors = 0
let k = 0
while k lt 3
  let freq = switch_freq[k]
  let read_to = switch_start[k] + rf_periods/freq
  let read_from = read_to - 20/freq
  let phase = 2*pi*freq*(time - switch_start[k])
  let out_cos = out_diff*cos(phase)
  let out_sin = out_diff*sin(phase)
  let emf_cos = half_emf*cos(phase)
  let emf_sin = half_emf*sin(phase)
  meas tran out_c integ out_cos from=$&read_from to=$&read_to
  meas tran out_s integ out_sin from=$&read_from to=$&read_to
  meas tran emf_c integ emf_cos from=$&read_from to=$&read_to
  meas tran emf_s integ emf_sin from=$&read_from to=$&read_to
  let switch_gain[k] = 10*log10((out_c^2 + out_s^2)/(emf_c^2 + emf_s^2))

  * both bank gates on the selected band's rail: high, banks closed, for L2
  let window = (time ge read_from) and (time le read_to)
  let gate_in_mean = mean(gate_in*window)/mean(window)
  let gate_tail_mean = mean(gate_tail*window)/mean(window)
  if switch_band[k] gt 0
    let band_errors = band_errors + (gate_in_mean gt 0.1) + (gate_tail_mean gt 0.1)
  else
    let band_errors = band_errors + (gate_in_mean lt 0.9) + (gate_tail_mean lt 0.9)
  end
  let k = k + 1
end
let gain_switched_db = switch_gain[0]
let gain_switched_steady_db = switch_gain[1]
let gain_returned_db = switch_gain[2]
let band_errors = band_errors + (gain_switched_db lt 18) + (abs(gain_switched_db - gain_switched_steady_db) gt 1)
let band_errors = band_errors + (gain_returned_db lt 18) + (abs(gain_returned_db - gain_db) gt 1)
echo band switch gain_switched_db $&gain_switched_db steady $&gain_switched_steady_db gain_returned_db $&gain_returned_db errors $&band_errors
let mode_errors = mode_errors + band_errors

print gain_db
print bank_gate_min bank_gate_max
print gain_switched_db gain_switched_steady_db gain_returned_db
print normal_branch_ma
print det_idle_v
print ibias_mon_ua
print atest_off_v
print mode_errors
.endc

.end
