* lna_core: current-reuse CS-CG cascode and active balun

.subckt lna_core RF_IN RF_OUTP RF_OUTN LS X S IREF_M1 IREF_B2 BIAS_EN_B BANK_IN BANK_TAIL VDD VSS

* input DC block
* 8 pF, 16 ohm at f0, kept inside the match
* top plate on the gate, bottom plate and its substrate capacitance on the pad side
XCB g1 RF_IN sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* first stage
* gm/ID 15 at 3.5 mA, gm 50 mS, Cgs about 0.38 pF
XM1 d1 g1 LS VSS sky130_fd_pr__nfet_01v8 W=576 L=0.15 nf=96 ad=95.04 as=95.04 pd=607.68 ps=607.68
* C1 trims the L1 state: with the open bank's residue and g1's wiring it centres S11 near
* 1.58 GHz on the extracted core at tt, where 9.5 um left it at 1.49 GHz
XC1 g1 LS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* input bank, closed for L2
* about 0.89 pF brings the resonance down to L2
XCBI g1 bi sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* The switch's resistance in series with the bank loads g1 like a shunt resistor. At 90 um it
* cost 0.5 dB of NF at ss_hot in L2, at 180 um 0.25 dB.
XMBI bi gbi LS VSS sky130_fd_pr__nfet_01v8 W=180 L=0.15 nf=36 ad=29.7 as=31.15 pd=191.88 ps=202.46
* 30 kohm lets the gate follow the RF on its channel and still settles in nanoseconds
XRBIG BANK_IN gbi VSS sky130_fd_pr__res_high_po w=0.35 l=30
* holds the open plate at LS's DC, 100 kohm so it adds no noise at f0
XRBIH bi LS VSS sky130_fd_pr__res_high_po w=0.35 l=100
* cascode, gm/ID 12 and half of M1's width keeps the pole at d1 above 15 GHz
XM2 X vb2 d1 VSS sky130_fd_pr__nfet_01v8 W=288 L=0.15 nf=48 ad=47.52 as=47.52 pd=303.84 ps=303.84

* X-node damping to ground, never across L1
* 163 ohm with its heads holds the gain from half the EMF to X near 20 dB
XRX X rx VSS sky130_fd_pr__res_high_po w=5.73 l=1.6
* 10 pF block, 13 ohm at f0
XCX rx VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* C_L1 resonates L1 at f0 so the tail admittance is nearly real
* 13.8 um with the open bank's residue tunes the choke at GPS L1. The phase error then
* sits about 1 degree low in both bands on the schematic, which the extraction adds back.
XCL1 X S sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8

* tail bank, closed for L2
* switch on the X side, where VGS is largest
XMBT X gbt bt VSS sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=18 ad=16.3 as=14.85 pd=106.52 ps=95.94
* 0.23 pF with C_L1 makes up the 0.61 pF that tunes L1 at L2
XCBT bt S sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* 30 kohm lets the gate follow the RF on its channel and still settles in nanoseconds
XRBTG BANK_TAIL gbt VSS sky130_fd_pr__res_high_po w=0.35 l=30
* holds the open plate at X's DC, 100 kohm so it adds no noise at f0
XRBTH bt X VSS sky130_fd_pr__res_high_po w=0.35 l=100

* balun pair, lvt, gm/ID 8.5 at 1.65 mA each, gm 14 mS
* wider pairs lose their own 1 dB point at X before M2 does at ss and -40 C
XM3 outp g3 S VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=10.8 as=10.92 pd=39.6 ps=51.64
XM4 outn g4 S VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=10.8 as=10.92 pd=39.6 ps=51.64
* common-gate half, gate bypassed
* 5 pF, 26 ohm at f0
XCG3 g3 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* common-source half driven from X
* 2 pF against about 60 fF of Cgs4
XC4 X g4 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* gates sit at VDD, so S takes the most headroom that the pair's VGS leaves
* One node filtered to the supply feeds both gates through equal resistors,
* so supply ripple reaches g3 and g4 alike.
* 64 kohm onto 5.2 pF is a pole near 0.5 MHz, and C_G3 and C4 behind the
* gate resistors lower it to about 0.2 MHz
XRGF VDD gate_bias VSS sky130_fd_pr__res_high_po w=0.35 l=64
XCGF gate_bias VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 2 kohm each: with C4 the corner sits near 40 MHz, so g4 follows X's
* ripple only above it, for 0.4 dB of gain. 22 kohm peaked at -9.5 dB near 18 MHz.
XRG3 gate_bias g3 VSS sky130_fd_pr__res_high_po w=0.69 l=4
XRG4 gate_bias g4 VSS sky130_fd_pr__res_high_po w=0.69 l=4

* loads
* 213 and 243 ohm: the ratio splits the tail's systematic imbalance between the bands,
* L2 reading high on RF_OUTP and L1 high on RF_OUTN
* larger loads push the pair toward triode at ss and 125 C, where balance then fails
XRLP VDD outp VSS sky130_fd_pr__res_high_po w=5.73 l=2.45
XRLN VDD outn VSS sky130_fd_pr__res_high_po w=5.73 l=3.0

* output coupling
* 2 pF against the mixer gate's 60 fF
XCOP outp RF_OUTP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCON outn RF_OUTN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* M1 bias: cascoded diode at 1/8 of M1 and of M2
* 12 and 6 fingers of M1's and M2's own 6 um, drawn in their rows, so the ratio
* keeps M1's stress and density. At 1:34 this pair gave most of the stack
* current's 5.9% sigma at ss and -40 C.
* M2D at M2's density sets dd1 at d1's voltage.
* M1D's source sits on LS beside M1's, so Ls's DC drop is common to both and
* the ratio holds at 8 whatever the board's Ls resistance.
XM1D dd1 IREF_M1 LS VSS sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=12 ad=11.88 as=11.88 pd=75.96 ps=75.96
XM2D IREF_M1 vb2 dd1 VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15 nf=6 ad=5.94 as=5.94 pd=37.98 ps=37.98
* dummy gates on VSS that join two nets: at the M1 rows' ends beside M1's sources,
* beside d1 at the M2 row's ends and beside d1 and IREF_M1 inside it
XMDLS LS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.96 as=3.96 pd=25.32 ps=25.32
* between each M1 half and M1D, with LS on both sides, gated from VSS in the lower M1 row and
* from the LS strips beside them in the upper one; LVS drops the upper pair, every terminal on LS
XMDLL LS VSS LS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.98 as=1.98 pd=12.66 ps=12.66
XMDLU LS LS LS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.98 as=1.98 pd=12.66 ps=12.66
XMDD1 d1 VSS VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.98 as=1.98 pd=12.66 ps=12.66
XMDIR d1 VSS IREF_M1 VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.98 as=1.98 pd=12.66 ps=12.66
* 2 pF bypass, then 10.4 kohm to the gate keeps mirror noise off M1
XCB1 IREF_M1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRB1 IREF_M1 g1 VSS sky130_fd_pr__res_high_po w=0.69 l=21

* VB2 replica: M2 density on 12.7 kohm sets M1's drain near 0.25 V
XM2R IREF_B2 IREF_B2 sb2 VSS sky130_fd_pr__nfet_01v8 W=1.8 L=0.15 nf=1 ad=0.52 as=0.52 pd=4.2 ps=4.2
XRB2 sb2 VSS VSS sky130_fd_pr__res_high_po w=1 l=38
XRV2 IREF_B2 vb2 VSS sky130_fd_pr__res_high_po w=0.69 l=10.5
* 2 pF holds M2's gate at AC ground
XCV2 vb2 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* power-down
XMOFF1 IREF_M1 BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFF2 vb2 BIAS_EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply decoupling, 20 pF
XCDEC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCDEC2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends lna_core
