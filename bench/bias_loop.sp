* bias_loop: loop gain and phase margin of gm_bias's VGS/R loop

.param band=0
.include ../netlist/overt_balun.sp
.include band.sp

* The blocks are wired as overt_balun wires them, but gm_bias comes in as
* gm_bias_break, whose VGS/R loop is opened at Ma's gate. The loop then sees
* the macro's own beta multiplier, mirror outputs and their loads.
Xlogic en test_en band bias_en bias_en_b det_en det_en_b sel_det sel_det_b sel_mon sel_mon_b bank_in bank_tail vdd 0 mode_logic
Xbias iref_m1 iref_b2 idet iped ibias_mon bias_en bias_en_b sel_mon_b vdd 0 vgs ma_gate gm_bias_break
Xcore rf_in rf_outp rf_outn ls x s iref_m1 iref_b2 bias_en_b bank_in bank_tail vdd 0 lna_core
Xls ls 0 inductor l=1.4n q=8
Xl1 x s inductor l=24n q=4
Xdet rf_outp rf_outn det_out idet iped det_en det_en_b vdd 0 rf_detector
Xmux det_out ibias_mon atest sel_det sel_det_b sel_mon sel_mon_b vdd 0 test_mux

.include surroundings.sp

* normal mode, no RF
Vsupply vdd_src 0 {vdd}
Vemf emf 0 0
Ven en 0 {vdd}
Vtest test_en 0 0
Vband band 0 {band > 0.5 ? vdd : 0}

* loop break, Middlebrook's double injection
* Both sources are zero at DC, so the operating point is the closed loop's.
* The first run drives the series source, the second the shunt current.
Vinject ma_gate vgs dc 0 ac 0
Iinject 0 vgs dc 0 ac 0

.control
set num_threads=1
let f0_mhz = f0/1e6
print f0_mhz

op
let vgs_v = v(vgs)
let stack_ma = -1000*i(l.xl1.l1)
print vgs_v stack_ma

* voltage injection
alter @vinject[acmag] = 1
ac dec 20 1 10g
let voltage_ratio = -v(vgs)/v(ma_gate)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 10g
* i(vinject) flows from ma_gate to vgs, so the current into Ma's gate is its negative
let current_ratio = (1 + i(vinject))/(-i(vinject))

* loop gain from both runs
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_phase[0]

* Neither measure is given a start value, so a failed one leaves no vector and voids the run.
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase_deg find loop_phase at=unity_hz
let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + unity_phase_deg
print dc_gain_db dc_phase_deg unity_mhz phase_margin_deg
.endc

.end
