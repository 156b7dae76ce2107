# overt_balun

overt_balun is a 1.227 GHz (GPS L2) low-noise amplifier with an active balun,
a hard macro on SKY130 at transistor level. It takes a single-ended 50 ohm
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
 EN, TEST_EN --> mode_logic --> one enable per function
```

lna_core, the amplifier from C_B to C_out with its mirror, replica and
enable devices, is drawn (`layout/lna_core.py`, 313 by 180 um). Lg is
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
1.55 V. An open ATEST is held to 5 nA and 5 mV in off and normal modes.
Every bench takes a band parameter and prints the frequency that it ran
at. The GPS L1 state (BAND high, two switched-capacitor banks) is not built
yet, so the L1 rows measure the L2-tuned core at 1.57542 GHz and the ones
that miss stand on `signoff/pending`.

## Results

Every bench simulates lna_core from its layout, extracted with capacitance
only, and the other blocks from their schematics. signoff labels such rows
"schematic" because some blocks are, so the tables below say which blocks
were extracted. The schematic figures come from `make schematic`, where
lna_core is its netlist without wire estimates. The model's rows compare the
behavioural model with the macro's gain simulated in the same bench, and its
other figures stand beside the transistors' in the datasheet. The flow's rows
are the worst slack over the flow's slow and fast corners with a 5% derate,
and the routing, antenna and unrouted-net count, from the OpenROAD flow that
`make logic` runs.

<!-- results start -->
<!-- written by scripts/results_table.py; do not edit by hand -->
Whole macro, from bash .ci/run (make check) on a clean clone of commit a6a89fd, 2026-12-24. Mismatch columns give the worst of the samples, or their sigma over mean for stack_spread.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | mismatch | Unit | Netlists |
|---|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 25.83 | 25.25 | 27.98 | 25.47 |  | dB | lna_core extracted, the rest schematic |
| nf | ≤ 5 | 2.711 | 4.134 | 2.124 | 1.807 |  | dB | lna_core extracted, the rest schematic |
| nf_typical (stretch) | ≤ 3.5 | 2.711 |  |  |  |  | dB | lna_core extracted, the rest schematic |
| s11 | ≤ -8 | -13.84 | -11.27 | -13.77 | -15.06 |  | dB | lna_core extracted, the rest schematic |
| stability | ≥ 1 | 1.038 | 1.049 | 1.048 | 1.029 |  |  | lna_core extracted, the rest schematic |
| imbalance | ≤ 1 | 0.03886 | 0.2776 | 0.07947 | 0.2017 | 0.2468 | dB | lna_core extracted, the rest schematic |
| phase_error | ≤ 8 | 0.7735 | 3.307 | 2.775 | 3.728 | 1.006 | deg | lna_core extracted, the rest schematic |
| ip1db | ≥ -28 | -21.46 | -22.49 | -21.72 | -20.85 |  | dBm | lna_core extracted, the rest schematic |
| detector | ≤ 3 | 3e-06 | 0.5234 | 0.7751 | 0.1548 |  | dB | lna_core extracted, the rest schematic |
| test_shift | ≤ 0.3 | 0.004056 | 0.00448 | 0.004728 | 0.003747 |  | dB | lna_core extracted, the rest schematic |
| power | ≤ 8 | 7.151 |  |  |  |  | mW | lna_core extracted, the rest schematic |
| function_typical | ≥ 18 | 25.81 |  |  |  |  | dB | lna_core extracted, the rest schematic |
| function | ≥ 18 | 25.81 | 25.23 | 27.96 | 25.45 |  | dB | lna_core extracted, the rest schematic |
| startup | ≤ 10 | 1.782 | 2.027 | 1.885 | 1.863 |  | us | lna_core extracted, the rest schematic |
| model_agreement | ≤ 1 | 0.1347 | 0.1562 | 0.1666 | 0.1122 |  | dB | the model, against the macro with lna_core extracted |
| model_iip3 (stretch) | ≥ -18 | -11.16 | -12.86 | -11.24 | -10.32 |  | dBm | the model, against the macro with lna_core extracted |
| gain_l1 | ≥ 18 | 22.06 | 20.7 | 23.75 | 22.39 |  | dB | lna_core extracted, the rest schematic |
| nf_l1 | ≤ 5 | 4.659 | 7.03 | 3.992 | 2.981 |  | dB | lna_core extracted, the rest schematic |
| nf_typical_l1 (stretch) | ≤ 3.5 | 4.659 |  |  |  |  | dB | lna_core extracted, the rest schematic |
| s11_l1 | ≤ -8 | -6.367 | -5.164 | -6.026 | -7.984 |  | dB | lna_core extracted, the rest schematic |
| stability_l1 | ≥ 1 | 1.038 | 1.049 | 1.048 | 1.029 |  |  | lna_core extracted, the rest schematic |
| imbalance_l1 | ≤ 1 | 0.1368 | 0.3719 | 0.06717 | 0.3761 |  | dB | lna_core extracted, the rest schematic |
| phase_error_l1 | ≤ 8 | 14.35 | 22.43 | 17.53 | 9 |  | deg | lna_core extracted, the rest schematic |
| imbalance_mismatch_l1 | ≤ 1 |  |  |  |  | 0.3375 | dB | lna_core extracted, the rest schematic |
| phase_error_mismatch_l1 | ≤ 8 |  |  |  |  | 14.79 | deg | lna_core extracted, the rest schematic |
| ip1db_l1 | ≥ -28 | -17.89 | -18.32 | -17.74 | -17.89 |  | dBm | lna_core extracted, the rest schematic |
| detector_l1 | ≤ 3 | 0.05645 | 0.5584 | 0.7206 | 0.06136 |  | dB | lna_core extracted, the rest schematic |
| test_shift_l1 | ≤ 0.3 | 0.004987 | 0.005738 | 0.006017 | 0.004364 |  | dB | lna_core extracted, the rest schematic |
| function_l1 | ≥ 18 | 22.04 | 20.68 | 23.73 | 22.38 |  | dB | lna_core extracted, the rest schematic |
| model_agreement_l1 | ≤ 1 | 0.0576 | 0.0928 | 0.107 | 0.0334 |  | dB | the model, against the macro with lna_core extracted |
| s11_lower_band (stretch) | ≤ -8 | -12.85 | -10.99 | -13.38 | -12.67 |  | dB | lna_core extracted, the rest schematic |
| s11_upper_band (stretch) | ≤ -8 | -6.038 | -4.908 | -5.726 | -7.545 |  | dB | lna_core extracted, the rest schematic |
| logic_bench | ≤ 0 | 0 |  |  |  |  |  | RTL, mapped and routed cells in Icarus |
| flow_setup_slack | ≥ 0 | 2.672 |  |  |  |  | ns | mode_logic routed by the OpenROAD flow |
| flow_hold_slack | ≥ 0 | 0.2781 |  |  |  |  | ns | mode_logic routed by the OpenROAD flow |
| flow_violations | ≤ 0 | 0 |  |  |  |  |  | mode_logic routed by the OpenROAD flow |
| function_modes | ≤ 0 | 0 | 0 | 0 | 0 | 0 |  | lna_core extracted, the rest schematic |
| bias_loop_phase_margin | ≥ 45 | 79.05 | 73.01 | 92.05 | 85.05 |  | deg | lna_core extracted, the rest schematic |
| psrr | ≤ -13 | -14.75 | -15.25 | -15.19 | -13.87 |  | dB | lna_core extracted, the rest schematic |
| stack_spread | ≤ 0.045 |  |  |  |  | 0.03338 |  | lna_core extracted, the rest schematic |
| startup_low_supply | ≤ 10 |  |  |  |  | 2.367 | us | lna_core extracted, the rest schematic |

The lna_core configuration, from bash .ci/run (make check) on a clean clone of commit a6a89fd, 2026-12-24. Its gain row runs the whole-macro sp bench with lna_core drawn and extracted and the other blocks schematic.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | mismatch | Unit | Netlists |
|---|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 25.83 | 25.25 | 27.98 | 25.47 |  | dB | lna_core extracted, the rest schematic |

Whole macro on the schematics, from make schematic at commit 503d014, 2026-12-24.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | mismatch | Unit | Netlists |
|---|---|---|---|---|---|---|---|---|
| gain | ≥ 18 | 26.55 | 26.1 | 28.75 | 26.05 |  | dB | every block schematic |
| nf | ≤ 5 | 2.527 | 3.811 | 1.964 | 1.72 |  | dB | every block schematic |
| nf_typical (stretch) | ≤ 3.5 | 2.527 |  |  |  |  | dB | every block schematic |
| s11 | ≤ -8 | -15.62 | -13.96 | -17.51 | -14.32 |  | dB | every block schematic |
| stability | ≥ 1 | 1.037 | 1.048 | 1.047 | 1.029 |  |  | every block schematic |
| imbalance | ≤ 1 | 0.09467 | 0.2131 | 0.1339 | 0.2505 | 0.266 | dB | every block schematic |
| phase_error | ≤ 8 | 1.659 | 2.126 | 1.815 | 4.397 | 1.83 | deg | every block schematic |
| ip1db | ≥ -28 | -21.97 | -23.24 | -22.36 | -21.25 |  | dBm | every block schematic |
| detector | ≤ 3 | 0.03665 | 0.4991 | 0.8129 | 0.1868 |  | dB | every block schematic |
| test_shift | ≤ 0.3 | 0.003666 | 0.003888 | 0.004142 | 0.00354 |  | dB | every block schematic |
| power | ≤ 8 | 7.151 |  |  |  |  | mW | every block schematic |
| function_typical | ≥ 18 | 26.53 |  |  |  |  | dB | every block schematic |
| function | ≥ 18 | 26.53 | 26.08 | 28.74 | 26.04 |  | dB | every block schematic |
| startup | ≤ 10 | 1.763 | 2.01 | 1.86 | 1.858 |  | us | every block schematic |
| model_agreement | ≤ 1 |  |  |  |  |  | dB | not run by make schematic |
| model_iip3 (stretch) | ≥ -18 |  |  |  |  |  | dBm | not run by make schematic |
| gain_l1 | ≥ 18 | 23.19 | 21.97 | 24.91 | 23.38 |  | dB | every block schematic |
| nf_l1 | ≤ 5 | 4.165 | 6.369 | 3.589 | 2.661 |  | dB | every block schematic |
| nf_typical_l1 (stretch) | ≤ 3.5 | 4.165 |  |  |  |  | dB | every block schematic |
| s11_l1 | ≤ -8 | -7.841 | -6.255 | -7.247 | -10.09 |  | dB | every block schematic |
| stability_l1 | ≥ 1 | 1.037 | 1.048 | 1.047 | 1.029 |  |  | every block schematic |
| imbalance_l1 | ≤ 1 | 0.1924 | 0.3128 | 0.1166 | 0.428 |  | dB | every block schematic |
| phase_error_l1 | ≤ 8 | 12.91 | 20.67 | 16.06 | 7.81 |  | deg | every block schematic |
| imbalance_mismatch_l1 | ≤ 1 |  |  |  |  | 0.3637 | dB | every block schematic |
| phase_error_mismatch_l1 | ≤ 8 |  |  |  |  | 13.1 | deg | every block schematic |
| ip1db_l1 | ≥ -28 | -18.92 | -19.49 | -18.78 | -18.73 |  | dBm | every block schematic |
| detector_l1 | ≤ 3 | 0.05195 | 0.5229 | 0.7313 | 0.08654 |  | dB | every block schematic |
| test_shift_l1 | ≤ 0.3 | 0.004365 | 0.004847 | 0.005122 | 0.004004 |  | dB | every block schematic |
| function_l1 | ≥ 18 | 23.18 | 21.95 | 24.89 | 23.37 |  | dB | every block schematic |
| model_agreement_l1 | ≤ 1 |  |  |  |  |  | dB | not run by make schematic |
| s11_lower_band (stretch) | ≤ -8 | -12.88 | -12.74 | -15.1 | -11.42 |  | dB | every block schematic |
| s11_upper_band (stretch) | ≤ -8 | -7.393 | -5.917 | -6.854 | -9.457 |  | dB | every block schematic |
| logic_bench | ≤ 0 |  |  |  |  |  |  | not run by make schematic |
| flow_setup_slack | ≥ 0 |  |  |  |  |  | ns | not run by make schematic |
| flow_hold_slack | ≥ 0 |  |  |  |  |  | ns | not run by make schematic |
| flow_violations | ≤ 0 |  |  |  |  |  |  | not run by make schematic |
| function_modes | ≤ 0 | 0 | 0 | 0 | 0 | 0 |  | every block schematic |
| bias_loop_phase_margin | ≥ 45 | 79.05 | 73.01 | 92.05 | 85.04 |  | deg | every block schematic |
| psrr | ≤ -13 | -14.67 | -15.15 | -15.14 | -13.78 |  | dB | every block schematic |
| stack_spread | ≤ 0.045 |  |  |  |  | 0.03167 |  | every block schematic |
| startup_low_supply | ≤ 10 |  |  |  |  | 2.318 | us | every block schematic |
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
