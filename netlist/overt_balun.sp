* overt_balun top level
.include inductors.sp
.include lna_core.sp
.include gm_bias.sp
.include rf_detector.sp
.include test_mux.sp
.include ../build/mode_logic.spice

.subckt overt_balun RF_IN RF_OUTP RF_OUTN ATEST EN TEST_EN BAND VDD VSS

* controls
Xlogic EN TEST_EN BAND bias_en bias_en_b det_en det_en_b sel_det sel_det_b sel_mon sel_mon_b bank_in bank_tail VDD VSS mode_logic

* bias
Xbias iref_m1 iref_b2 idet iped ibias_mon bias_en bias_en_b sel_mon_b VDD VSS gm_bias

* amplifier
Xcore RF_IN RF_OUTP RF_OUTN ls x s iref_m1 iref_b2 bias_en_b bank_in bank_tail VDD VSS lna_core
* Ls 1.4 nH, Q 8, its DC resistance ls_rdc
Xls ls VSS inductor_ls l=1.4n q=8
* L1 24 nH, Q 4
Xl1 x s inductor l=24n q=4

* test path
Xdet RF_OUTP RF_OUTN det_out idet iped det_en det_en_b VDD VSS rf_detector
Xmux det_out ibias_mon ATEST sel_det sel_det_b sel_mon sel_mon_b VDD VSS test_mux

.ends overt_balun
