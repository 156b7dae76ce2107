* test_mux: DET_OUT and IBIAS_MON to ATEST through transmission gates

.subckt test_mux DET_OUT IBIAS_MON ATEST SEL_DET SEL_DET_B SEL_MON SEL_MON_B VDD VSS

* DET_OUT gate
* 0.1 to 0.4 kohm from 0.3 to 0.7 V at ss cold, small against the 15 kohm detector load
XNDET DET_OUT SEL_DET ATEST VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* twice the nfet width for equal conduction above mid-rail
XPDET DET_OUT SEL_DET_B ATEST VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* IBIAS_MON gate
* at 0.9 V both halves are near threshold at ss cold, and 10 uA then drops 0.16 V
XNMON IBIAS_MON SEL_MON ATEST VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XPMON IBIAS_MON SEL_MON_B ATEST VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* IBIAS_MON held at VSS while deselected. Floating at VDD, it let the open
* pfet leak 36 nA into ATEST at 0 V and 10 nA at 0.9 V, ss hot. Held, both
* read 0.4 nA. gm_bias switches its monitor output off while deselected, so
* this device carries only leakage.
XMON_OFF IBIAS_MON SEL_MON_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cw_atest ATEST VSS 30f

.ends test_mux
