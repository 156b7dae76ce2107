* gm_bias: weak-inversion beta multiplier plus a VGS/R branch, with start-up and power-down

* The VGS/R loop is opened at Ma's gate, between the ports VGS and MA_GATE,
* so that its loop gain can be simulated with the rest of the block in place.
.subckt gm_bias_break IREF_M1 IREF_B2 IDET IPED IMON BIAS_EN BIAS_EN_B SEL_MON_B VDD VSS VGS MA_GATE

* beta multiplier
* Each branch runs four units, 22 uA, because the PMOS diode's threshold
* mismatch reaches every output: at two units it gave 3.2% of the stack
* current's sigma at ss and -40 C.
* 0.27 uA/um, gm/ID 21, weak inversion so the current goes as n*U_T*ln(8)/R_B
Xm1 beta_gate beta_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=23.2 as=23.2 pd=171.6 ps=171.6
* eight times M1, 74 mV across R_B
Xm2 ptat_gate beta_gate beta_source VSS sky130_fd_pr__nfet_01v8 W=640 L=1 nf=128 ad=185.6 as=185.6 pd=1372.8 ps=1372.8
* R_B 3.4 kohm, four of R_det's width in parallel so the detector's ratio holds
XRB1 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.6
XRB2 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.6
XRB3 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.6
XRB4 beta_source VSS VSS sky130_fd_pr__res_high_po w=0.69 l=27.6
* PMOS unit is W 4 L 1, 2.7 uA at gm/ID 12, the density of every mirror below
Xm3 ptat_gate ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
Xm4 beta_gate ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* start-up
* The pull-up is two long devices in series, 0.8 uA, because it runs all the time.
* The sense device copies M1, so it holds the startup node low once the loop
* carries current, and the pull-down is then off.
Xstart_p1 startup_mid BIAS_EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_p2 startup BIAS_EN_B startup_mid VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xstart_sense startup beta_gate VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=1 nf=16 ad=23.2 as=23.2 pd=171.6 ps=171.6
* Pulling the PMOS gates down lets M4 drive M1's diode, which takes one VGS
* of supply. The earlier injector from the PMOS diode into M1's gate needed
* VSG plus VGS and left the core off at 1.55 V, ss and -40 C.
Xstart_pull ptat_gate startup VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGS/R branch
* The loop forces the VGS of Ma across R_V. Ma takes the PTAT copy less the
* loop current, and the difference flows in the diode Mc, so every node is
* low impedance and the 3 pF on vgs alone sets the loop's dominant pole.
* four units, 11 uA
Xpa sense ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* M1's density, gm/ID 21
Xma sense MA_GATE VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* 6 uA, 1.5 uA/um
Xmc sense sense VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mc2 and Pe run four times Mc's current, 24 uA, because vgs_gate carries
* the wide IREF_M1 output, and at 6 uA its pole fell near the loop's unity gain.
Xmc2 vgs_gate sense VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
Xpe vgs_gate vgs_gate VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
* two units, 6 uA
Xmp vgs vgs_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* R_V 98 kohm
XRV vgs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=207
* 3.3 pF, below 2 pF the loop rings at ff and 125 C
XCV vgs VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* power-down
Xoff_ptat ptat_gate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_vgs_gate vgs_gate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_beta beta_gate BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_vgs vgs BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_sense sense BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoff_startup startup BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* core reference outputs
* Each output sums PTAT units and VGS/R units. Both parts go as 1/R, so the
* resistor corners alone move every output by -13 and +19%.
* 420 uA for lna_core's exact 1:8 mirror, 61 PTAT to 85 VGS/R units, the
* ratio that holds the stack within 5% from ss_cold to ss_hot.
Xiref_m1_ptat IREF_M1 ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=244 L=1 nf=61 ad=70.76 as=70.76 pd=523.38 ps=523.38
Xiref_m1_vgs IREF_M1 vgs_gate VDD VDD sky130_fd_pr__pfet_01v8 W=340 L=1 nf=85 ad=98.6 as=98.6 pd=729.3 ps=729.3
* 20 uA
Xiref_b2_ptat IREF_B2 ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
Xiref_b2_vgs IREF_B2 vgs_gate VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
* 10 uA, 1.1 and 2.2 units once the narrow fingers lose their share
Ximon_ptat imon_drain ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=4.4 L=1 nf=2 ad=1.28 as=1.28 pd=9.96 ps=9.96
Ximon_vgs imon_drain vgs_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8.8 L=1 nf=2 ad=2.55 as=2.55 pd=18.76 ps=18.76
* monitor switch, open while IBIAS_MON is deselected so the 10 uA is not spent
* in test_mux's pull-down. Its gate sits at VSS when selected, so it runs as a
* cascode with the mirror's drain about one VSG above ATEST.
Xmon_switch IMON SEL_MON_B imon_drain VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restart hold
* IREF_M1 is held at VSS until vb2 is most of the way up, because IREF_M1
* returns within nanoseconds of BIAS_EN while vb2 refills through R_V2, and
* M1's gate would run far ahead of its mirror. IREF_B2 sits within 0.1 V of
* vb2 while it charges, so it serves as the sense.
* sinks the whole reference while holding
Xhold IREF_M1 hold VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.1 to 2.2 uA, always on, so power-up starts held
Xhold_pull hold VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sets the hold within a few ns of BIAS_EN falling, for off pulses too short for the weak pull-up
Xhold_set hold BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trips at 0.71 to 0.84 of vb2's settled value over the corners
Xhold_sense hold IREF_B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector outputs, PTAT alone
* 5.5 uA
Xidet IDET ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 27 uA
Xiped IPED ptat_gate VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8

* wire estimates, about 0.1 fF per um of route
* outputs run 200 to 300 um to lna_core, rf_detector and test_mux
Cw_iref_m1 IREF_M1 VSS 30f
Cw_iref_b2 IREF_B2 VSS 30f
Cw_idet IDET VSS 20f
Cw_iped IPED VSS 20f
Cw_imon IMON VSS 20f
* mirror gate buses across the output rows
Cw_ptat_gate ptat_gate VSS 15f
Cw_vgs_gate vgs_gate VSS 15f
Cw_beta_gate beta_gate VSS 5f
Cw_vgs vgs VSS 5f
Cw_imon_drain imon_drain VSS 2f
Cw_hold hold VSS 2f

.ends gm_bias_break

.subckt gm_bias IREF_M1 IREF_B2 IDET IPED IMON BIAS_EN BIAS_EN_B SEL_MON_B VDD VSS
* loop closed
Xbody IREF_M1 IREF_B2 IDET IPED IMON BIAS_EN BIAS_EN_B SEL_MON_B VDD VSS vgs vgs gm_bias_break
.ends gm_bias
