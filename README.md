# overt_balun

overt_balun is a GPS low-noise amplifier with an active balun, for L2
(1.227 GHz) or L1 (1.57542 GHz) chosen by its BAND pin, a hard macro on
SKY130 at transistor level. It takes a single-ended 50 ohm
antenna feed through an off-chip Lg and drives the mixer's input pair
differentially with at least 18 dB of gain from one 1.8 V supply. The balun
stage sits on the first stage's cascode through the choke L1, so one branch
of about 3.5 mA carries both stages. A test mode lets a production tester read the
gain as a DC voltage with a CW source and a meter.

Two commands set the project up on a machine that has the tools listed under
Use, and check it:

```
python3 -m pip install -r requirements.txt && make
make check
```

The first installs the pinned Python packages that the project imports, the
same list that CI installs, and runs the main job. The second runs the unit
tests, the logic testbench and the sign-off.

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
 EN, TEST_EN, BAND --> mode_logic --> one enable per function, one drive per bank
```

lna_core, the amplifier from C_B to C_out with its mirror, replica, band
banks and enable devices, is drawn (`layout/lna_core.py`, 314 by 180 um). Lg is
off-chip, and Ls and L1 stay lumped beside the core. gm_bias, rf_detector
and test_mux are schematics. mode_logic is placed and routed by the kit's
OpenROAD flow (`flow/`), and its routed cells are simulated as transistors
in every whole-circuit bench. A behavioural model in Python (`model/`) is
the design's closed-form equations along the signal path, with parameters
from block simulations at each corner, and is compared with the extracted
macro's gain.

The drawn core carries its DC branch on straps and via arrays sized for
4.4 mA, and LS for 4.95 mA, against the kit's current-density limits derated
from 90 to 125 C by Black's law (3.3 times, `scripts/em_table.py`). M1's
mirror (1:8) is drawn as fingers of M1's and M2's own rows, with M1D's
source on LS beside M1's, so the ratio does not depend on the board's Ls.
gm_bias holds M1's reference low after any power-down until M2's cascode
bias is up, so the core restarts without overshoot. The pair's gates take
their DC from one node filtered to the supply, and the bias starts from
1.55 V. In off and normal modes an open ATEST draws at most 5 nA from a
0.9 V force, and in off mode after power-up it reads at most 5 mV on a
1 Mohm meter, as the function bench checks at every corner. Held near VDD
at 125 C it leaks well over 5 nA in schematic operating points, through the
deselected pfet halves of test_mux's two transmission gates; no bench runs
that case and no requirement limits the pin's leakage.
Two switched-capacitor banks in lna_core retune the input match and the
balun's tail with the same off-chip Lg: closed for L2 with BAND low, open
for L1 with BAND high. Every bench takes a band parameter, prints the
frequency that it ran at and the two bank switches' gate voltages that its
own run saw, and rows hold both in each band.

## Results

Every bench simulates lna_core from its layout, extracted with capacitance
only, and the other blocks from their schematics. signoff labels such rows
"schematic" because some blocks are, so the tables below say which blocks
were extracted. The schematic figures come from the run named in their
table's caption (`make schematic` runs every bench), where lna_core is its
netlist without wire estimates. The model's rows compare the
behavioural model with the macro's gain simulated in the same bench, and its
other figures stand beside the transistors' in the datasheet. The flow's rows
are the worst slack over the flow's slow and fast corners with a 5% derate,
and the routing, antenna and unrouted-net count, from the OpenROAD flow that
`make logic` runs.

<!-- results start -->
<!-- written by scripts/results_table.py; do not edit by hand -->
Whole macro, from bash .ci/run (make check) on a clean clone of commit 0bc44b3, 2026-12-25. A sampled row stands under the corner where it ran, with the worst of its samples or the statistic that it is judged by.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Netlists |
|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 24.97 | 24.04 | 26.97 | 24.84 | dB | lna_core extracted, the rest schematic |
| nf | ≤ 5 | 3.099 | 4.816 | 2.478 | 2.022 | dB | lna_core extracted, the rest schematic |
| nf_typical (stretch) | ≤ 3.5 | 3.099 |  |  |  | dB | lna_core extracted, the rest schematic |
| s11 | ≤ -8 | -14.64 | -12.43 | -14.93 | -14.77 | dB | lna_core extracted, the rest schematic |
| stability | ≥ 1 | 1.038 | 1.05 | 1.048 | 1.03 |  | lna_core extracted, the rest schematic |
| imbalance | ≤ 1 | 0.162 | 0.5752 | 0.1276 | 0.04388 | dB | lna_core extracted, the rest schematic |
| phase_error | ≤ 8 | 0.7445 | 3.417 | 2.921 | 3.786 | deg | lna_core extracted, the rest schematic |
| imbalance_mismatch | ≤ 1 | 0.3531 (worst of 20 samples) |  |  |  | dB | lna_core extracted, the rest schematic |
| phase_error_mismatch | ≤ 8 | 1.035 (worst of 20 samples) |  |  |  | deg | lna_core extracted, the rest schematic |
| ip1db | ≥ -28 | -20.8 | -21.3 | -21.13 | -20.52 | dBm | lna_core extracted, the rest schematic |
| detector | ≤ 3 | 0.01864 | 0.5426 | 0.741 | 0.1391 | dB | lna_core extracted, the rest schematic |
| test_shift | ≤ 0.3 | 0.004179 | 0.004671 | 0.004897 | 0.003815 | dB | lna_core extracted, the rest schematic |
| power | ≤ 8 | 6.999 |  |  |  | mW | lna_core extracted, the rest schematic |
| function_typical | ≥ 18 | 24.94 |  |  |  | dB | lna_core extracted, the rest schematic |
| function | ≥ 18 | 24.94 | 24.01 | 26.95 | 24.82 | dB | lna_core extracted, the rest schematic |
| startup | ≤ 10 | 1.901 | 2.101 | 2.025 | 1.935 | us | lna_core extracted, the rest schematic |
| model_agreement | ≤ 1 | 0.1711 | 0.2193 | 0.2212 | 0.0979 | dB | the model, against the macro with lna_core extracted |
| model_iip3 (stretch) | ≥ -18 | -10.72 | -11.64 | -11.01 | -10.33 | dBm | the model alone |
| gain_l1 | ≥ 18 | 25.78 | 25.3 | 27.97 | 25.35 | dB | lna_core extracted, the rest schematic |
| nf_l1 | ≤ 5 | 2.431 | 3.586 | 1.791 | 1.689 | dB | lna_core extracted, the rest schematic |
| nf_typical_l1 (stretch) | ≤ 3.5 | 2.431 |  |  |  | dB | lna_core extracted, the rest schematic |
| s11_l1 | ≤ -8 | -18.12 | -16.07 | -18.66 | -18.12 | dB | lna_core extracted, the rest schematic |
| stability_l1 | ≥ 1 | 1.038 | 1.05 | 1.048 | 1.03 |  | lna_core extracted, the rest schematic |
| imbalance_l1 | ≤ 1 | 0.3485 | 0.1212 | 0.348 | 0.4649 | dB | lna_core extracted, the rest schematic |
| phase_error_l1 | ≤ 8 | 0.2797 | 3.609 | 3.024 | 2.042 | deg | lna_core extracted, the rest schematic |
| imbalance_mismatch_l1 | ≤ 1 | 0.5674 (worst of 20 samples) |  |  |  | dB | lna_core extracted, the rest schematic |
| phase_error_mismatch_l1 | ≤ 8 | 0.6781 (worst of 20 samples) |  |  |  | deg | lna_core extracted, the rest schematic |
| ip1db_l1 | ≥ -28 | -21.94 | -22.94 | -22.72 | -21.41 | dBm | lna_core extracted, the rest schematic |
| detector_l1 | ≤ 3 | 0.09641 | 0.6798 | 0.6675 | 0.07968 | dB | lna_core extracted, the rest schematic |
| test_shift_l1 | ≤ 0.3 | 0.00516 | 0.006067 | 0.006301 | 0.004435 | dB | lna_core extracted, the rest schematic |
| function_l1 | ≥ 18 | 25.75 | 25.24 | 27.94 | 25.33 | dB | lna_core extracted, the rest schematic |
| model_agreement_l1 | ≤ 1 | 0.1994 | 0.2666 | 0.2783 | 0.0871 | dB | the model, against the macro with lna_core extracted |
| s11_lower_band (stretch) | ≤ -8 | -13.3 | -12.13 | -14.59 | -12.32 | dB | lna_core extracted, the rest schematic |
| s11_upper_band (stretch) | ≤ -8 | -17.88 | -15.61 | -18.51 | -17.83 | dB | lna_core extracted, the rest schematic |
| logic_bench | ≤ 0 | 0 |  |  |  |  | RTL, mapped and routed cells in Icarus |
| flow_setup_slack | ≥ 0 | 2.662 |  |  |  | ns | mode_logic routed by the OpenROAD flow |
| flow_hold_slack | ≥ 0 | 0.1519 |  |  |  | ns | mode_logic routed by the OpenROAD flow |
| flow_violations | ≤ 0 | 0 |  |  |  |  | mode_logic routed by the OpenROAD flow |
| function_modes | ≤ 0 | 0 | 0 | 0 | 0 |  | lna_core extracted, the rest schematic |
| bias_loop_phase_margin | ≥ 45 | 79.86 | 73.98 | 92.45 | 85.69 | deg | lna_core extracted, the rest schematic |
| psrr | ≤ -13 | -14.26 | -14.97 | -14.44 | -13.3 | dB | lna_core extracted, the rest schematic |
| stack_spread | ≤ 0.045 |  |  | 0.03593 (sigma/mean of 20 samples) |  |  | lna_core extracted, the rest schematic |
| startup_low_supply | ≤ 10 |  |  | vdd=1.55: 2.458 (worst of 20 samples) |  | us | lna_core extracted, the rest schematic |
| function_modes_mismatch | ≤ 0 |  |  | 0 (worst of 20 samples) |  |  | lna_core extracted, the rest schematic |
| restart_peak | ≤ 1.3 | 1 | 1 | 1 | 1 |  | lna_core extracted, the rest schematic |
| stack_low_ls_resistance | ≥ 2.64 and ≤ 3.96 |  |  |  | ls_rdc=0.1: 3.879 | mA | lna_core extracted, the rest schematic |
| power_supply_range (stretch) | ≤ 8 | vdd=1.71: 6.57; vdd=1.8: 6.999; vdd=1.89: 7.433 | vdd=1.71: 6.057; vdd=1.8: 6.43; vdd=1.89: 6.805 | vdd=1.71: 5.778; vdd=1.8: 6.154; vdd=1.89: 6.533 | vdd=1.71: 7.353; vdd=1.8: 7.897; vdd=1.89: 8.447 | mW | lna_core extracted, the rest schematic |
| f0_sp_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_noise_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_p1db_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_detector_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_test_mode_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_function_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| f0_model_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | lna_core extracted, the rest schematic |
| model_s11 | ≤ -8 | -14.43 | -12.12 | -14.71 | -14.69 | dB | the model, against the macro with lna_core extracted |
| model_s11_l1 | ≤ -8 | -17.05 | -14.68 | -17.9 | -17.35 | dB | the model, against the macro with lna_core extracted |
| band_state_model | ≥ 0.9 | 1 | 1 | 1 | 1 |  | lna_core extracted, the rest schematic |
| band_state_model_l1 | ≥ -0.1 and ≤ 0.1 | 0 | 0 | 0 | 0 |  | lna_core extracted, the rest schematic |
| band_state_sp | ≥ 0.9 | 1 | 1 | 1 | 1 |  | lna_core extracted, the rest schematic |
| band_state_sp_l1 | ≥ -0.1 and ≤ 0.1 | 2.59e-09 | 6.679e-09 | 1.864e-09 | 2.64e-09 |  | lna_core extracted, the rest schematic |
| band_state_noise | ≥ 0.9 | 1 | 1 | 1 | 1 |  | lna_core extracted, the rest schematic |
| band_state_noise_l1 | ≥ -0.1 and ≤ 0.1 | 2.59e-09 | 6.679e-09 | 1.864e-09 | 2.64e-09 |  | lna_core extracted, the rest schematic |
| band_state_p1db | ≥ 0.9 | 0.9999 | 0.9999 | 0.9997 | 0.9998 |  | lna_core extracted, the rest schematic |
| band_state_p1db_l1 | ≥ -0.1 and ≤ 0.1 | 0.0012 | 0.0003342 | 0.0007937 | 0.002817 |  | lna_core extracted, the rest schematic |
| band_state_detector | ≥ 0.9 | 0.9769 | 0.9769 | 0.9742 | 0.9777 |  | lna_core extracted, the rest schematic |
| band_state_detector_l1 | ≥ -0.1 and ≤ 0.1 | 0.01227 | 0.01277 | 0.0137 | 0.0116 |  | lna_core extracted, the rest schematic |
| band_state_test_mode | ≥ 0.9 | 1 | 1 | 1 | 1 |  | lna_core extracted, the rest schematic |
| band_state_test_mode_l1 | ≥ -0.1 and ≤ 0.1 | 2.59e-09 | 6.679e-09 | 1.864e-09 | 2.64e-09 |  | lna_core extracted, the rest schematic |
| band_state_function | ≥ 0.9 | 0.9927 | 0.9927 | 0.9919 | 0.9929 |  | lna_core extracted, the rest schematic |
| band_state_function_l1 | ≥ -0.1 and ≤ 0.1 | 0.00395 | 0.004135 | 0.004379 | 0.003726 |  | lna_core extracted, the rest schematic |

The lna_core configuration, from bash .ci/run (make check) on a clean clone of commit 0bc44b3, 2026-12-25. Its gain row runs the whole-macro sp bench with lna_core drawn and extracted and the other blocks schematic.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Netlists |
|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 24.97 | 24.04 | 26.97 | 24.84 | dB | lna_core extracted, the rest schematic |

Whole macro on the schematics, from signoff sim signoff/overt_balun.toml sp noise p1db --schematic at commit 9caca24, whose netlists and benches are those of 0bc44b3, 2026-12-25; the other benches were not run on the schematics.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Unit | Netlists |
|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 25.86 | 25.11 | 27.95 | 25.56 | dB | every block schematic |
| nf | ≤ 5 | 2.873 | 4.428 | 2.283 | 1.915 | dB | every block schematic |
| nf_typical (stretch) | ≤ 3.5 | 2.873 |  |  |  | dB | every block schematic |
| s11 | ≤ -8 | -15.89 | -15.18 | -18.17 | -13.56 | dB | every block schematic |
| stability | ≥ 1 | 1.037 | 1.049 | 1.047 | 1.029 |  | every block schematic |
| imbalance | ≤ 1 | 0.09116 | 0.4902 | 0.06246 | 0.1052 | dB | every block schematic |
| phase_error | ≤ 8 | 1.565 | 2.275 | 2.008 | 4.379 | deg | every block schematic |
| imbalance_mismatch | ≤ 1 | 0.2561 (worst of 20 samples) |  |  |  | dB | every block schematic |
| phase_error_mismatch | ≤ 8 | 1.731 (worst of 20 samples) |  |  |  | deg | every block schematic |
| ip1db | ≥ -28 | -21.47 | -22.12 | -21.79 | -21.02 | dBm | every block schematic |
| detector | ≤ 3 |  |  |  |  | dB | not run on the schematics |
| test_shift | ≤ 0.3 |  |  |  |  | dB | not run on the schematics |
| power | ≤ 8 |  |  |  |  | mW | not run on the schematics |
| function_typical | ≥ 18 |  |  |  |  | dB | not run on the schematics |
| function | ≥ 18 |  |  |  |  | dB | not run on the schematics |
| startup | ≤ 10 |  |  |  |  | us | not run on the schematics |
| model_agreement | ≤ 1 |  |  |  |  | dB | not run on the schematics |
| model_iip3 (stretch) | ≥ -18 |  |  |  |  | dBm | not run on the schematics |
| gain_l1 | ≥ 18 | 26.97 | 26.75 | 29.24 | 26.29 | dB | every block schematic |
| nf_l1 | ≤ 5 | 2.219 | 3.207 | 1.629 | 1.588 | dB | every block schematic |
| nf_typical_l1 (stretch) | ≤ 3.5 | 2.219 |  |  |  | dB | every block schematic |
| s11_l1 | ≤ -8 | -13.61 | -13.97 | -13.59 | -12.05 | dB | every block schematic |
| stability_l1 | ≥ 1 | 1.037 | 1.049 | 1.047 | 1.029 |  | every block schematic |
| imbalance_l1 | ≤ 1 | 0.405 | 0.1902 | 0.4056 | 0.5131 | dB | every block schematic |
| phase_error_l1 | ≤ 8 | 1.175 | 1.696 | 1.539 | 3.21 | deg | every block schematic |
| imbalance_mismatch_l1 | ≤ 1 | 0.5805 (worst of 20 samples) |  |  |  | dB | every block schematic |
| phase_error_mismatch_l1 | ≤ 8 | 1.388 (worst of 20 samples) |  |  |  | deg | every block schematic |
| ip1db_l1 | ≥ -28 | -22.85 | -23.96 | -23.52 | -21.91 | dBm | every block schematic |
| detector_l1 | ≤ 3 |  |  |  |  | dB | not run on the schematics |
| test_shift_l1 | ≤ 0.3 |  |  |  |  | dB | not run on the schematics |
| function_l1 | ≥ 18 |  |  |  |  | dB | not run on the schematics |
| model_agreement_l1 | ≤ 1 |  |  |  |  | dB | not run on the schematics |
| s11_lower_band (stretch) | ≤ -8 | -12.97 | -13.67 | -15.26 | -10.95 | dB | every block schematic |
| s11_upper_band (stretch) | ≤ -8 | -13.31 | -13.64 | -13.3 | -11.81 | dB | every block schematic |
| logic_bench | ≤ 0 |  |  |  |  |  | not run on the schematics |
| flow_setup_slack | ≥ 0 |  |  |  |  | ns | not run on the schematics |
| flow_hold_slack | ≥ 0 |  |  |  |  | ns | not run on the schematics |
| flow_violations | ≤ 0 |  |  |  |  |  | not run on the schematics |
| function_modes | ≤ 0 |  |  |  |  |  | not run on the schematics |
| bias_loop_phase_margin | ≥ 45 |  |  |  |  | deg | not run on the schematics |
| psrr | ≤ -13 |  |  |  |  | dB | not run on the schematics |
| stack_spread | ≤ 0.045 |  |  | 0.02248 (sigma/mean of 20 samples) |  |  | every block schematic |
| startup_low_supply | ≤ 10 |  |  |  |  | us | not run on the schematics |
| function_modes_mismatch | ≤ 0 |  |  |  |  |  | not run on the schematics |
| restart_peak | ≤ 1.3 |  |  |  |  |  | not run on the schematics |
| stack_low_ls_resistance | ≥ 2.64 and ≤ 3.96 |  |  |  | ls_rdc=0.1: 3.867 | mA | every block schematic |
| power_supply_range (stretch) | ≤ 8 |  |  |  |  | mW | not run on the schematics |
| f0_sp_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | every block schematic |
| f0_noise_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | every block schematic |
| f0_p1db_l1 | ≥ 1575.4 and ≤ 1575.5 | 1575.42 | 1575.42 | 1575.42 | 1575.42 | MHz | every block schematic |
| f0_detector_l1 | ≥ 1575.4 and ≤ 1575.5 |  |  |  |  | MHz | not run on the schematics |
| f0_test_mode_l1 | ≥ 1575.4 and ≤ 1575.5 |  |  |  |  | MHz | not run on the schematics |
| f0_function_l1 | ≥ 1575.4 and ≤ 1575.5 |  |  |  |  | MHz | not run on the schematics |
| f0_model_l1 | ≥ 1575.4 and ≤ 1575.5 |  |  |  |  | MHz | not run on the schematics |
| model_s11 | ≤ -8 |  |  |  |  | dB | not run on the schematics |
| model_s11_l1 | ≤ -8 |  |  |  |  | dB | not run on the schematics |
| band_state_model | ≥ 0.9 |  |  |  |  |  | not run on the schematics |
| band_state_model_l1 | ≥ -0.1 and ≤ 0.1 |  |  |  |  |  | not run on the schematics |
| band_state_sp | ≥ 0.9 | 1 | 1 | 1 | 1 |  | every block schematic |
| band_state_sp_l1 | ≥ -0.1 and ≤ 0.1 | 2.59e-09 | 6.678e-09 | 1.864e-09 | 2.64e-09 |  | every block schematic |
| band_state_noise | ≥ 0.9 | 1 | 1 | 1 | 1 |  | every block schematic |
| band_state_noise_l1 | ≥ -0.1 and ≤ 0.1 | 2.59e-09 | 6.678e-09 | 1.864e-09 | 2.64e-09 |  | every block schematic |
| band_state_p1db | ≥ 0.9 | 0.9999 | 1 | 1 | 1 |  | every block schematic |
| band_state_p1db_l1 | ≥ -0.1 and ≤ 0.1 | 0.00297 | 0.001116 | 0.001898 | 0.002754 |  | every block schematic |
| band_state_detector | ≥ 0.9 |  |  |  |  |  | not run on the schematics |
| band_state_detector_l1 | ≥ -0.1 and ≤ 0.1 |  |  |  |  |  | not run on the schematics |
| band_state_test_mode | ≥ 0.9 |  |  |  |  |  | not run on the schematics |
| band_state_test_mode_l1 | ≥ -0.1 and ≤ 0.1 |  |  |  |  |  | not run on the schematics |
| band_state_function | ≥ 0.9 |  |  |  |  |  | not run on the schematics |
| band_state_function_l1 | ≥ -0.1 and ≤ 0.1 |  |  |  |  |  | not run on the schematics |
<!-- results end -->

![Gain and S11 over frequency](doc/gain_s11.png)

![Gain against input level](doc/compression.png)

![lna_core as drawn](doc/lna_core_layout.png)

The datasheet (`doc/datasheet.rst`) gives the conditions behind these
figures, the design notes (`doc/design_notes.rst`) the failures met on the
way, and the design review (`doc/design_review.rst`) the faults found in the
plan and what covers each.

## Use

| Command | What it does |
|---|---|
| `make` | synthesises mode_logic, draws lna_core and runs every bench at the typical corner (`build/characterise/`) |
| `make gds` | writes `build/gds/lna_core.gds` from the gdstk script in `layout/` |
| `python3 scripts/em_table.py build/gds/lna_core.gds` | every DC-branch strap and cut of the drawn core against the kit's current-density limits derated to 125 C; exits non-zero below 1 |
| `make logic` | runs mode_logic through the stock OpenROAD flow (`build/flow/`) and writes `build/mode_logic.spice` from the routed netlist |
| `make check` | the unit tests, the logic testbench, then `signoff run` on `signoff/overt_balun.toml` and on `signoff/lna_core.toml`, each whole |
| `make schematic` | every bench on the schematics, for the schematic table (`build/schematic/`) |
| `make crossings` | each block's shortest bench at the crossings outside the sign-off corners (`build/crossings/table.md`) |
| `make tables` | the gm/ID tables in `tables/`, from ngspice sweeps |
| `make calibrate` | the detector's conversion constant in `bench/detector_constant.sp`, from the detector bench at tt |
| `make model-records` | the model's input sweep, band and detector records (`build/model_records/`), from the last sign-off run's model bench |
| `make two-tone` | a two-tone transient of the extracted macro at tt, for the transistors' IIP3 beside the model's (`build/two_tone/result.txt`) |
| `make curves` | the datasheet's own sweeps outside CI: NF against frequency, the detector's transfer curve and the start-up (`build/curves/`) |
| `make plots RUN="..."` | the plots in `doc/`, from the last sign-off run, `make curves` and the model's records, and the picture of the drawn core |
| `make results RUN="..." SCHEMATIC_RUN="..."` | the README's results tables, from the last sign-off and schematic runs |

`make check` is the test command that CI runs. It needs `signoff`, the
project's sign-off tool, which is installed on the machine. signoff runs
DRC in Magic and in the kit's KLayout deck, LVS in netgen and the
extraction in Magic on the drawn core. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`, which CI prints.

Other tools: ngspice 45, Magic, Netgen and KLayout (through signoff),
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and Yosys with
`read_slang` for mode_logic, Icarus Verilog, Python 3.11 with numpy, scipy,
scikit-rf, spicelib, gdstk, matplotlib and pytest (pinned in `requirements.txt`), and
KLayout's Python module (`$PYTHON_EXE`) for the picture of the layout. The
kit is sky130A under `$PDK_ROOT`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN | input | from the 50 ohm source through the off-chip Lg (10.8 nH, Q 25), DC-blocked inside |
| RF_OUTP, RF_OUTN | output | AC-coupled balanced outputs, each into one gate of the mixer's nfet_01v8 pair (W 24 um, L 0.15 um, biased at 0.9 V) |
| EN | input | 1.8 V CMOS enable |
| TEST_EN | input | 1.8 V CMOS test select, held low in the application |
| BAND | input | 1.8 V CMOS band select, low for GPS L2 (1.227 GHz), high for GPS L1 (1.57542 GHz); it may change while the amplifier runs |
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
| `layout/` | the gdstk script that draws lna_core, with its device shapes |
| `rtl/`, `flow/` | mode_logic, and its OpenROAD flow script, configuration, SDC and flow bench |
| `model/` | the behavioural model, its model bench and its long records |
| `bench/` | the ngspice decks, one a group of rows, and their shared fixture; `bench/curves/` holds the datasheet's own sweeps |
| `python/overt_balun/` | measurement code that reduces raw files and two-ports |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | unit tests, the logic testbench and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
