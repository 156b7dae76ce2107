# overt_balun

overt_balun is a 1.227 GHz (GPS L2) low-noise amplifier with an active balun,
a hard macro on SKY130 at transistor level. It takes a single-ended 50 ohm
antenna feed through an off-chip Lg and drives the mixer's input pair
differentially with at least 18 dB of gain from one 1.8 V supply. The balun
stage sits on the first stage's cascode through the choke L1, so one 3.3 mA
branch carries both stages. A test mode lets a production tester read the
gain as a DC voltage with a CW source and a meter.

```
 50 ohm --Lg--> RF_IN --C_B--> M1 (CS, Ls, C1) --> M2 (cascode) --> X --R_X--||-- gnd
                                                                   |
                                          L1 || C_L1 --------------+---C4---+
                                                |                           |
                              VDD --RL_P-- M3 (CG) --S-- M4 (CS) --RL_N-- VDD
                                            |                 |
                                   RF_OUTP <-C_out        C_out-> RF_OUTN
 gm_bias --> lna_core bias, detector bias, IBIAS_MON
 rf_detector (RF_OUTP, RF_OUTN) --> DET_OUT --+
 IBIAS_MON ------------------------------------+--> test_mux --> ATEST
 EN, TEST_EN --> mode_logic --> one enable per function
```

## Results

Every figure below is simulated on the schematic, with junction areas and
estimated wire loads. No layout is drawn yet, so no figure comes from an
extracted netlist, although the specification holds gain, NF, S11 and power
to extracted transistors.

<!-- results start -->
<!-- written by scripts/results_table.py; do not edit by hand -->
Figures from `bash .ci/run` (make check) on a clean clone of commit 250c5d1, 2026-12-24. Mismatch columns give the worst of the samples.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | mismatch | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 26.89 | 26.34 | 29.07 | 26.13 |  | dB | schematic |
| nf | ≤ 5 | 2.679 | 3.895 | 2.179 | 2 |  | dB | schematic |
| nf_typical (stretch) | ≤ 3.5 | 2.679 |  |  |  |  | dB | schematic |
| s11 | ≤ -8 | -17.81 | -14.11 | -17.96 | -16.81 |  | dB | schematic |
| stability | ≥ 1 | 1.037 | 1.048 | 1.047 | 1.029 |  |  | schematic |
| imbalance | ≤ 1 | 0.06708 | 0.2663 | 0.1077 | 0.2105 | 0.2523 | dB | schematic |
| phase_error | ≤ 8 | 0.1247 | 4.541 | 3.667 | 2.974 | 0.3387 | deg | schematic |
| ip1db | ≥ -28 | -21.96 | -23.19 | -22.57 | -20.84 |  | dBm | schematic |
| detector | ≤ 3 | 6.282e-07 | 0.5639 | 0.7717 | 0.1757 |  | dB | schematic |
| test_shift | ≤ 0.3 | 0.004132 | 0.004397 | 0.004681 | 0.003975 |  | dB | schematic |
| power | ≤ 8 | 6.565 |  |  |  |  | mW | schematic |
| function_typical | ≥ 18 | 26.87 |  |  |  |  | dB | schematic |
| function | ≥ 18 | 26.87 | 26.31 | 29.05 | 26.12 |  | dB | schematic |
| startup | ≤ 10 | 1.323 | 1.498 | 1.827 | 1.301 |  | us | schematic |
| model_agreement | ≤ 1 |  |  |  |  |  | dB | not measured, see signoff/pending |
| model_iip3 (stretch) | ≥ -18 |  |  |  |  |  | dBm | not measured, see signoff/pending |
| logic_bench | ≤ 0 | 0 |  |  |  |  |  | RTL and cells in Icarus |
| flow_setup_slack | ≥ 0 |  |  |  |  |  | ns | not measured, see signoff/pending |
| flow_hold_slack | ≥ 0 |  |  |  |  |  | ns | not measured, see signoff/pending |
| flow_violations | ≤ 0 |  |  |  |  |  |  | not measured, see signoff/pending |
| function_modes | ≤ 0 | 0 | 0 | 0 | 0 |  |  | schematic |
<!-- results end -->

![Gain and S11 over frequency](doc/gain_s11.png)

![Gain against input level](doc/compression.png)

The datasheet (`doc/datasheet.rst`) gives the conditions behind these
figures, and the design notes (`doc/design_notes.rst`) the failures met on
the way.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises mode_logic from its RTL and runs every bench at the typical corner (`build/characterise/`) |
| `make check` | the unit tests, then `signoff run signoff/overt_balun.toml` at every corner with mismatch and planted faults |
| `make tables` | the gm/ID tables in `tables/`, from ngspice sweeps |
| `make calibrate` | the detector's conversion constant in `bench/detector_constant.sp`, from the detector bench at tt |
| `make plots` | the plots in `doc/`, from the last sign-off run |

`make check` is the test command that CI runs. It needs `signoff`, the
project's sign-off tool, which is installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`, which CI prints.

Other tools: ngspice 45, Yosys with `read_slang`, Icarus Verilog, Python 3.11
with numpy, scipy, scikit-rf, spicelib, matplotlib and pytest (pinned in
`.ci/run`). The kit is sky130A under `$PDK_ROOT`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN | input | from the 50 ohm source through the off-chip Lg (11.5 nH, Q 25), DC-blocked inside |
| RF_OUTP, RF_OUTN | output | AC-coupled balanced outputs, each into one gate of the mixer's nfet_01v8 pair (W 24 um, L 0.15 um, biased at 0.9 V) |
| EN | input | 1.8 V CMOS enable |
| TEST_EN | input | 1.8 V CMOS test select, held low in the application |
| ATEST | analog output | DET_OUT or IBIAS_MON, else high impedance |
| VDD | supply | 1.71 to 1.89 V |
| VSS | ground | |

| EN | TEST_EN | Mode | ATEST |
|---|---|---|---|
| 0 | 0 | off | open |
| 1 | 0 | normal | open |
| 1 | 1 | gain test | DET_OUT, read with a high-impedance meter |
| 0 | 1 | bias monitor | IBIAS_MON (10 uA), read as a current into 0.9 V |

In gain test the tester reads DET_OUT at -45 and -35 dBm of CW input. The
difference of the two readings, over the conversion constant in
`bench/detector_constant.sp` and the 10 dB power step, is the square of the
differential gain.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, and the top level `overt_balun.sp` |
| `rtl/`, `flow/` | mode_logic and its synthesis to kit cells |
| `bench/` | the ngspice decks, one a group of rows, and their shared fixture |
| `python/overt_balun/` | measurement code that reduces raw files and two-ports |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | unit tests, the logic testbench and the planted faults |
| `doc/` | design review, design notes and plots |
