* mirror_context: M1 against its cascoded diode with each finger's drawn diffusion context, at tt

* The extraction writes no sa, sb or sd, so no bench sees the kit's length-of-diffusion stress terms.
* Here each device carries its drawn sa and sb (gate edge to diffusion edge of its first and last
* finger, in um) and sd (strip between fingers), against the same stack with the terms left out.
* wnflag bins each device on its finger width, as the sign-off runs do.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option wnflag=1

.param pitch=0.48 edge=0.31 strip=0.33

* bias
* vb2 puts d1 near 0.25 V, as the replica does; X sits near its DC in the stack
Vx x 0 1.0
Vb vb2 0 1.05
Vdd vdd 0 1.8

* before: M1 in two rows of 48 fingers with no dummies, M1D three fingers of 5.6 um and
* M2D two of 5.5 um on islands of their own, a ratio of 576 to 16.8
.param iref_old={3.5m*16.8/576}
Iold vdd ir_old {iref_old}
Vold x x_old 0
Xm1_old_a d1_old ir_old 0 0 sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48 sa={edge} sb={edge} sd={strip}
Xm1_old_b d1_old ir_old 0 0 sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48 sa={edge} sb={edge} sd={strip}
Xm2_old x_old vb2 d1_old 0 sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48 sa={edge} sb={edge} sd={strip}
Xm1d_old dd1_old ir_old 0 0 sky130_fd_pr__nfet_01v8 W=16.8 L=0.15 nf=3 sa={edge} sb={edge} sd={strip}
Xm2d_old ir_old vb2 dd1_old 0 sky130_fd_pr__nfet_01v8 W=11 L=0.15 nf=2 sa={edge} sb={edge} sd={strip}

* the same, with no stress terms
Iold_equal vdd ir_old_equal {iref_old}
Vold_equal x x_old_equal 0
Xm1_old_equal d1_old_equal ir_old_equal 0 0 sky130_fd_pr__nfet_01v8 W=576 L=0.15 nf=96
Xm2_old_equal x_old_equal vb2 d1_old_equal 0 sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48
Xm1d_old_equal dd1_old_equal ir_old_equal 0 0 sky130_fd_pr__nfet_01v8 W=16.8 L=0.15 nf=3
Xm2d_old_equal ir_old_equal vb2 dd1_old_equal 0 sky130_fd_pr__nfet_01v8 W=11 L=0.15 nf=2

* after: each row holds 64 gates on one diffusion, 4 dummies, 24 fingers, a dummy, the mirror's 6,
* a dummy, 24 fingers and 4 dummies, so gate j sits edge + j pitch from the left end; M1 takes two
* such rows and M2 one, a ratio of 576 to 72
.param iref_new={3.5m*72/576}
.param half_in={edge+4*pitch} half_out={edge+36*pitch} middle={edge+29*pitch}
Inew vdd ir_new {iref_new}
Vnew x x_new 0
Xm1_new_al d1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_new_ar d1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1_new_bl d1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_new_br d1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm2_new_l x_new vb2 d1_new 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm2_new_r x_new vb2 d1_new 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1d_new_a dd1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm1d_new_b dd1_new ir_new 0 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm2d_new ir_new vb2 dd1_new 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}

* the same, with no stress terms
Inew_equal vdd ir_new_equal {iref_new}
Vnew_equal x x_new_equal 0
Xm1_new_equal d1_new_equal ir_new_equal 0 0 sky130_fd_pr__nfet_01v8 W=576 L=0.15 nf=96
Xm2_new_equal x_new_equal vb2 d1_new_equal 0 sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48
Xm1d_new_equal dd1_new_equal ir_new_equal 0 0 sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=12
Xm2d_new_equal ir_new_equal vb2 dd1_new_equal 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6

* M1D's source: the rows above with M1's sources on LS through Ls's DC resistance, M1D's on VSS as
* first drawn in the rows and on LS as drawn now
.param rls=1.35
Ivss vdd ir_vss {iref_new}
Vvss x x_vss 0
Rvss ls_vss 0 {rls}
Xm1_vss_al d1_vss ir_vss ls_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_vss_ar d1_vss ir_vss ls_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1_vss_bl d1_vss ir_vss ls_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_vss_br d1_vss ir_vss ls_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm2_vss_l x_vss vb2 d1_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm2_vss_r x_vss vb2 d1_vss 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1d_vss_a dd1_vss ir_vss 0 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm1d_vss_b dd1_vss ir_vss 0 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm2d_vss ir_vss vb2 dd1_vss 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}

Ils vdd ir_ls {iref_new}
Vls x x_ls 0
Rls ls_ls 0 {rls}
Xm1_ls_al d1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_ls_ar d1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1_ls_bl d1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm1_ls_br d1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm2_ls_l x_ls vb2 d1_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_in} sb={half_out} sd={strip}
Xm2_ls_r x_ls vb2 d1_ls 0 sky130_fd_pr__nfet_01v8 W=144 L=0.15 nf=24 sa={half_out} sb={half_in} sd={strip}
Xm1d_ls_a dd1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm1d_ls_b dd1_ls ir_ls ls_ls 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}
Xm2d_ls ir_ls vb2 dd1_ls 0 sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 sa={middle} sb={middle} sd={strip}

.control
set num_threads=1
op

* M1's current against M1D's times the size ratio, 1 for a true copy
let m1_old_ma = 1000*i(vold)
let m1_old_equal_ma = 1000*i(vold_equal)
let m1_new_ma = 1000*i(vnew)
let m1_new_equal_ma = 1000*i(vnew_equal)
let ratio_old = i(vold)/3.5m
let ratio_old_equal = i(vold_equal)/3.5m
let ratio_new = i(vnew)/3.5m
let ratio_new_equal = i(vnew_equal)/3.5m
let context_old = ratio_old/ratio_old_equal
let context_new = ratio_new/ratio_new_equal
print m1_old_ma m1_old_equal_ma m1_new_ma m1_new_equal_ma
print ratio_old ratio_old_equal ratio_new ratio_new_equal context_old context_new
print v(d1_old) v(dd1_old) v(d1_new) v(dd1_new) v(d1_new_equal) v(dd1_new_equal)

* M1D's source on VSS and on LS, with Ls at its Q-8 DC resistance and at 0.1 ohm
let ratio_vss_q8 = i(vvss)/3.5m
let ratio_ls_q8 = i(vls)/3.5m
print ratio_vss_q8 ratio_ls_q8
alterparam rls=0.1
reset
op
let ratio_vss_low = i(vvss)/3.5m
let ratio_ls_low = i(vls)/3.5m
print ratio_vss_low ratio_ls_low
.endc
.end
