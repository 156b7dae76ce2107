overt_balun datasheet
=====================

overt_balun is a low-noise amplifier with an active balun for GPS L2
(1.227 GHz) or GPS L1 (1.57542 GHz), chosen by the BAND pin, built as a hard
macro on SKY130. It takes a single-ended 50 ohm
antenna feed through an off-chip inductor Lg and drives the mixer's input
pair differentially, with at least 18 dB of voltage gain from one 1.8 V
supply and 3.36 mA (tt, extracted lna_core, in the sign-off run named
under Performance). The balun stage is stacked on the first stage's cascode
through the choke L1, so both stages share one branch current. A test mode
lets a production tester read the gain as a DC voltage on one analog pin,
with a CW source and a meter.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RF_IN
     - input
     - from the 50 ohm source through Lg (10.8 nH, Q 25, off-chip),
       DC-blocked inside
   * - RF_OUTP, RF_OUTN
     - output
     - AC-coupled balanced outputs, each into one gate of the mixer
       driver's pair
   * - EN
     - input
     - 1.8 V CMOS enable
   * - TEST_EN
     - input
     - 1.8 V CMOS test select, held low in the application
   * - BAND
     - input
     - 1.8 V CMOS band select, low for GPS L2 (1.227 GHz), high for GPS L1
       (1.57542 GHz)
   * - ATEST
     - analog output
     - DET_OUT or IBIAS_MON, else high impedance
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - ground
     -

Modes
-----

.. list-table::
   :header-rows: 1

   * - EN
     - TEST_EN
     - Mode
     - Bias and amplifier
     - Detector
     - ATEST
   * - 0
     - 0
     - off
     - off
     - off
     - open
   * - 1
     - 0
     - normal
     - on
     - off
     - open
   * - 1
     - 1
     - gain test
     - on
     - on
     - DET_OUT
   * - 0
     - 1
     - bias monitor
     - on
     - off
     - IBIAS_MON

EN alone switches the amplifier in the application. The enables are decoded
by mode_logic, twelve sky130_fd_sc_hd cells placed and routed by the kit's
OpenROAD flow. The routed netlist is what every whole-circuit bench
simulates. The branch current settles within 2% in at most 2.10 us after
the supply ramp or EN (ss_hot, the startup row below).

Bands
-----

One board serves both GPS bands with the same Lg. BAND low closes two
switched-capacitor banks inside lna_core and tunes the input match and the
balun's tail to L2. BAND high opens them for L1. The input bank (a MIM in
series with an nfet_01v8 switch whose source sits on LS) adds to C1 between
M1's gate and LS, and the tail bank (an nfet_01v8_lvt switch on the X side
in series with a MIM) adds to C_L1 between X and S. Each switch gate is
driven by its own mode_logic output through a res_high_po, in every mode,
so BAND can be set before EN and may change while the amplifier runs.

.. list-table::
   :header-rows: 1

   * - BAND
     - Band
     - f0
     - S11 band
     - Banks
   * - 0
     - GPS L2
     - 1.227 GHz
     - 1.217 to 1.237 GHz
     - closed
   * - 1
     - GPS L1
     - 1.57542 GHz
     - 1.5652 to 1.5856 GHz
     - open

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - Source
     - 50 ohm at 290 K, through the off-chip Lg of 10.8 nH (Q 25)
   * - Load on each output
     - one gate of the mixer driver's nfet_01v8 pair (W 24 um, L 0.15 um),
       biased at 0.9 V through 10 kohm, drain into about 240 ohm
   * - Ls and L1
     - 1.4 nH (Q 8) and 24 nH (Q 4), outside the macro (Ls a bond wire or
       package trace to ground, L1 an off-chip choke). The netlist's top
       level holds them as lumped models for simulation.
   * - DC resistance of Ls
     - 0.1 ohm up to its Q-8 loss at 1.227 GHz (1.35 ohm). M1's mirror has
       its source on LS too, so the stack moves by about 0.1% over that
       range (3.875 to 3.879 mA at ff_cold, ``.ci/run`` on a clean clone of commit 408ca7f).

Sign-off corners
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors and MIM capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.71 V
     - 125 C
     - high
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.89 V
     - -40 C
     - low

Mismatch runs use 20 fixed-seed samples, at tt for the balance rows and at
ss_cold for the stack current, the function bench's window and the start-up
at 1.55 V.

How the figures are taken
-------------------------

Gain is V(RF_OUTP - RF_OUTN) over half the source EMF, from ``.ac`` with only
the mixer loads on the outputs. Phase error is the deviation of the output
phase difference from 180 degrees. S11 is the worst value from 1.217 to
1.237 GHz with BAND low and from 1.5652 to 1.5856 GHz with BAND high, seen
from the source through Lg. An L1 row is the same bench run with BAND high
at 1.57542 GHz, and every run prints the frequency that it ran at and both
bank switches' gate voltages. NF comes from ``.noise`` with a
noiseless source resistor, whose 290 K noise is added in the formula, and
every other element at the corner's temperature. The stability factor mu is
built from two ``.ac`` excitations, so no port loads the outputs. The input
1 dB point comes from transients at eleven input levels, each settled for
140 ns and recorded for 20 ns, of which the last 10 ns are reduced. Power is averaged from a transient in normal
mode.

Every bench simulates lna_core from its layout, extracted with capacitance
only, and the other blocks from their schematics, with mode_logic as its
routed cells. The model's figures come from the behavioural model in
``model/``, whose parameters are taken from block simulations at the same
corner in the same run (the design notes say how).

Performance
-----------

.. results start

.. written by scripts/results_table.py; do not edit by hand

Each cell gives the figure with lna_core extracted and the rest schematic (bash .ci/run (make check) on a clean clone of commit 408ca7f, 2026-12-24), then on the schematics (make schematic at commit 408ca7f, 2026-12-24, run beside the sign-off run at low priority, so its p1db and detector runs and three of its function runs reached signoff's 30-minute time-out, and those cells are blank), then the model's, from the model bench of the same sign-off run. A sampled row stands under the corner where it ran, with the worst of its samples or the statistic that it is judged by. A dash is a figure that the run does not make.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain
     - ≥ 18
     - dB
     - 25.57 / 26.36 / 25.72
     - 24.94 / 25.89 / 25.14
     - 27.73 / 28.58 / 27.92
     - 25.24 / 25.88 / 25.32
   * - nf
     - ≤ 5
     - dB
     - 2.834 / 2.642 / 2.868
     - 4.303 / 3.961 / 4.343
     - 2.224 / 2.058 / 2.251
     - 1.9 / 1.813 / 1.932
   * - nf_typical (stretch)
     - ≤ 3.5
     - dB
     - 2.834 / 2.642 / 2.868
     - 
     - 
     - 
   * - s11
     - ≤ -8
     - dB
     - -13.62 / -14.59 / -13.48
     - -11.44 / -13.58 / -11.22
     - -14.06 / -16.57 / -13.93
     - -13.97 / -12.86 / -13.91
   * - stability
     - ≥ 1
     - 
     - 1.038 / 1.037
     - 1.049 / 1.048
     - 1.048 / 1.047
     - 1.029 / 1.029
   * - imbalance
     - ≤ 1
     - dB
     - 0.02782 / 0.09327 / 0.0535
     - 0.2878 / 0.2143 / 0.2599
     - 0.06769 / 0.1292 / 0.091
     - 0.1927 / 0.2508 / 0.214
   * - phase_error
     - ≤ 8
     - deg
     - 0.705 / 1.712 / 1.322
     - 3.379 / 2.012 / 2.461
     - 2.863 / 1.76 / 2.166
     - 3.668 / 4.418 / 4.055
   * - imbalance_mismatch
     - ≤ 1
     - dB
     - 0.1588 (worst of 20 samples) / 0.3076 (worst of 20 samples)
     - 
     - 
     - 
   * - phase_error_mismatch
     - ≤ 8
     - deg
     - 0.9434 (worst of 20 samples) / 1.83 (worst of 20 samples)
     - 
     - 
     - 
   * - ip1db
     - ≥ -28
     - dBm
     - -21.37 / - / -20.88
     - -22.07 / - / -22.11
     - -21.79 / - / -21.3
     - -20.93 / - / -20.28
   * - detector
     - ≤ 3
     - dB
     - 4.335e-06 / -
     - 0.5302 / -
     - 0.7682 / -
     - 0.155 / -
   * - test_shift
     - ≤ 0.3
     - dB
     - 0.004169 / 0.003714
     - 0.004656 / 0.003975
     - 0.004889 / 0.004219
     - 0.003809 / 0.003561
   * - power
     - ≤ 8
     - mW
     - 6.999 / 6.999
     - 
     - 
     - 
   * - function_typical
     - ≥ 18
     - dB
     - 25.55 / -
     - 
     - 
     - 
   * - function
     - ≥ 18
     - dB
     - 25.55 / -
     - 24.92 / -
     - 27.71 / -
     - 25.23 / -
   * - startup
     - ≤ 10
     - us
     - 1.9 / 1.872
     - 2.099 / 2.078
     - 2.026 / 1.989
     - 1.944 / 1.923
   * - model_agreement
     - ≤ 1
     - dB
     - 0.1492 / -
     - 0.1981 / -
     - 0.1959 / -
     - 0.0777 / -
   * - model_iip3 (stretch)
     - ≥ -18
     - dBm
     - -11.28 / -
     - -12.51 / -
     - -11.7 / -
     - -10.68 / -
   * - gain_l1
     - ≥ 18
     - dB
     - 21.8 / 23.05 / 21.88
     - 20.36 / 21.77 / 20.51
     - 23.48 / 24.77 / 23.63
     - 22.19 / 23.28 / 22.21
   * - nf_l1
     - ≤ 5
     - dB
     - 4.797 / 4.282 / 4.891
     - 7.228 / 6.53 / 7.348
     - 4.107 / 3.686 / 4.191
     - 3.075 / 2.748 / 3.152
   * - nf_typical_l1 (stretch)
     - ≤ 3.5
     - dB
     - 4.797 / 4.282 / 4.891
     - 
     - 
     - 
   * - s11_l1
     - ≤ -8
     - dB
     - -6.813 / -8.381 / -6.684
     - -5.474 / -6.54 / -5.313
     - -6.483 / -7.774 / -6.352
     - -8.672 / -11.17 / -8.656
   * - stability_l1
     - ≥ 1
     - 
     - 1.038 / 1.037
     - 1.049 / 1.048
     - 1.048 / 1.047
     - 1.029 / 1.029
   * - imbalance_l1
     - ≤ 1
     - dB
     - 0.1296 / 0.1796 / 0.1234
     - 0.3744 / 0.3305 / 0.395
     - 0.0597 / 0.09928 / 0.045
     - 0.3685 / 0.4202 / 0.3706
   * - phase_error_l1
     - ≤ 8
     - deg
     - 14.47 / 12.83 / 13.52
     - 22.53 / 20.45 / 21.17
     - 17.67 / 15.97 / 16.62
     - 9.105 / 7.777 / 8.456
   * - imbalance_mismatch_l1
     - ≤ 1
     - dB
     - 0.2168 (worst of 20 samples) / 0.3894 (worst of 20 samples)
     - 
     - 
     - 
   * - phase_error_mismatch_l1
     - ≤ 8
     - deg
     - 14.68 (worst of 20 samples) / 13.15 (worst of 20 samples)
     - 
     - 
     - 
   * - ip1db_l1
     - ≥ -28
     - dBm
     - -18.14 / -19.12 / -17.75
     - -18.11 / -19.31 / -18.13
     - -18.45 / -19.33 / -18.03
     - -18.44 / -19.19 / -17.95
   * - detector_l1
     - ≤ 3
     - dB
     - 0.0639 / 0.05023
     - 0.5378 / 0.5699
     - 0.7103 / 0.7234
     - 0.05812 / 0.08518
   * - test_shift_l1
     - ≤ 0.3
     - dB
     - 0.005156 / 0.004442
     - 0.005998 / 0.004986
     - 0.006251 / 0.005238
     - 0.004462 / 0.004041
   * - function_l1
     - ≥ 18
     - dB
     - 21.78 / 23.03
     - 20.34 / 21.75
     - 23.47 / 24.76
     - 22.18 / 23.26
   * - model_agreement_l1
     - ≤ 1
     - dB
     - 0.0864 / -
     - 0.1444 / -
     - 0.1491 / -
     - 0.0196 / -
   * - s11_lower_band (stretch)
     - ≤ -8
     - dB
     - -12.35 / -12.02
     - -11.23 / -12.18
     - -13.56 / -14.01
     - -11.71 / -10.43
   * - s11_upper_band (stretch)
     - ≤ -8
     - dB
     - -6.462 / -7.898
     - -5.207 / -6.187
     - -6.16 / -7.347
     - -8.188 / -10.45
   * - logic_bench
     - ≤ 0
     - 
     - 0 / -
     - 
     - 
     - 
   * - flow_setup_slack
     - ≥ 0
     - ns
     - 2.672 / -
     - 
     - 
     - 
   * - flow_hold_slack
     - ≥ 0
     - ns
     - 0.2781 / -
     - 
     - 
     - 
   * - flow_violations
     - ≤ 0
     - 
     - 0 / -
     - 
     - 
     - 
   * - function_modes
     - ≤ 0
     - 
     - 0 / -
     - 0 / -
     - 0 / -
     - 0 / -
   * - bias_loop_phase_margin
     - ≥ 45
     - deg
     - 79.86 / 79.86
     - 73.98 / 73.98
     - 92.45 / 92.44
     - 85.69 / 85.69
   * - psrr
     - ≤ -13
     - dB
     - -14.42 / -14.37
     - -15.12 / -15.05
     - -14.63 / -14.6
     - -13.43 / -13.36
   * - stack_spread
     - ≤ 0.045
     - 
     - 
     - 
     - 0.03283 (sigma/mean of 20 samples) / 0.03209 (sigma/mean of 20 samples)
     - 
   * - startup_low_supply
     - ≤ 10
     - us
     - 
     - 
     - vdd=1.55: 2.44 (worst of 20 samples) / vdd=1.55: 2.367 (worst of 20 samples)
     - 
   * - function_modes_mismatch
     - ≤ 0
     - 
     - 
     - 
     - 0 (worst of 20 samples) / 0 (worst of 20 samples)
     - 
   * - restart_peak
     - ≤ 1.3
     - 
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - stack_low_ls_resistance
     - ≥ 2.64 and ≤ 3.96
     - mA
     - 
     - 
     - 
     - ls_rdc=0.1: 3.879 / ls_rdc=0.1: 3.867
   * - power_supply_range (stretch)
     - ≤ 8
     - mW
     - vdd=1.71: 6.57; vdd=1.8: 6.999; vdd=1.89: 7.433 / vdd=1.71: 6.57; vdd=1.8: 6.999; vdd=1.89: 7.433
     - vdd=1.71: 6.057; vdd=1.8: 6.43; vdd=1.89: 6.806 / vdd=1.71: 6.069; vdd=1.8: 6.443; vdd=1.89: 6.82
     - vdd=1.71: 5.778; vdd=1.8: 6.154; vdd=1.89: 6.533 / vdd=1.71: 5.794; vdd=1.8: 6.171; vdd=1.89: 6.551
     - vdd=1.71: 7.353; vdd=1.8: 7.897; vdd=1.89: 8.447 / vdd=1.71: 7.332; vdd=1.8: 7.875; vdd=1.89: 8.423
   * - f0_sp_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_noise_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_p1db_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_detector_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_test_mode_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_function_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
     - 1575.42 / 1575.42
   * - f0_model_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -

.. results end

Supply, start-up and bias
-------------------------

Supply ripple reaches the mixer mostly through the pair's drains, because S
and X follow VDD. The pair's gates take their DC from one node filtered to
the supply, so ripple reaches both gates alike. The table gives the worst
gain from the supply to V(RF_OUTP - RF_OUTN) from 1 to 100 MHz with the
mixer loads in place, and the worst gain from the supply to S and to X, all
from the psrr bench with lna_core extracted (``.ci/run`` on a clean clone of commit 408ca7f). The project holds the differential figure at -13 dB or better at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential (dB)
     - At (MHz)
     - S (dB)
     - X (dB)
   * - tt
     - -14.4
     - 60
     - -12.4
     - -12.2
   * - ss_hot
     - -15.1
     - 46
     - -14.4
     - -14.1
   * - ss_cold
     - -14.6
     - 48
     - -13.7
     - -13.0
   * - ff_cold
     - -13.4
     - 72
     - -10.4
     - -10.3

The stack current is 3.36 mA at tt, 3.06 mA at ss_hot, 2.92 mA at ss_cold
and 3.87 mA at ff_cold. Over 20 mismatch samples at ss_cold its spread is
3.3% of the mean (the project holds it at 4.5%), and every sample stays in
the function bench's window of 2.64 to 3.96 mA. The bias starts from a
supply of 1.55 V at ss_cold and settles in 2.23 to 2.44 us in each of 20 mismatch
samples, and from the nominal supply in 1.90 to 2.10 us at the four
corners. After EN-low pulses of 20 ns, 100 ns, 500 ns and 2 us with VDD up,
the stack never exceeds its settled value by more than 0.02% (restart_peak
1.0001 at every corner), because gm_bias holds M1's reference low until
M2's cascode bias is up. The pair's gate node comes back within 5 mV of its
settled value 1.91 to 3.37 us after EN. All from ``.ci/run`` on a clean clone of commit 408ca7f.

Curves
------

Each figure names the run that made its data on its face. Gain and S11,
compression, imbalance and phase error, and the drawn core come from the
sign-off run of ``.ci/run`` on a clean clone of commit 408ca7f, and the
model's curves from the model's records (``make model-records``) of that
run. NF, the
detector's transfer curve and the start-up come from ``make curves`` on a
clean clone of commit 056cf84, which runs sweeps of its own outside CI
(22 minutes). They show the core before the last two rounds of repairs
(the mirror, the filtered gate bias, the start-up, the restart hold and the
resized reference), and were not run again, so the performance table above
is the reference for those figures. The sign-off run's S-parameter sweep has
40 points a decade, so the balance figure marks the simulated points and
draws a spline between them.

In the performance table the model's entry in the ip1db rows is its IIP3
less 9.6 dB, the rule for a memoryless cubic, and not a compression figure
of its own. In the sign-off run of commit 408ca7f it reads -0.03 to
0.64 dB above the extracted p1db row (0.49, -0.03, 0.50 and 0.64 dB at tt,
ss_hot, ss_cold and ff_cold). The model's NF in the nf rows is its closed
form from each source's density, 0.03 to 0.04 dB above the noise bench on
the extracted core in that run. model_iip3 is the model's own figure and is never measured on
the transistors. The transistors' IIP3 from a two-tone transient at tt
(tones of -40 dBm at 1226 and 1228 MHz, ``make two-tone`` at commit 647a742,
before the last two rounds of repairs) was -11.23 dBm as the mean of its two
sides. The reduction now reports the lower side, and ``make two-tone`` was
not run again.

The model's detector record uses the conversion constant fixed at tt. In
the records of the sign-off run of commit 408ca7f its fall from -45 to
-35 dBm differs from the detector bench's by +0.11, +0.68, -0.61 and
-0.11 dB at tt, ss_hot, ss_cold and ff_cold, which is the constant's own
drift over the corners.

.. image:: gain_s11.png

.. image:: nf.png

.. image:: balance.png

.. image:: compression.png

.. image:: detector.png

.. image:: startup.png

Test mode
---------

With EN and TEST_EN high the detector reads the outputs through MIM
dividers and drives DET_OUT onto ATEST. The tester applies a CW tone at
1.227 GHz at -45 dBm and then at -35 dBm, holds each for at least 1 us and
reads ATEST with a high-impedance meter. The gain in dB is

   G = 10 log10( (V(-45 dBm) - V(-35 dBm)) / (k (A(-35)^2 - A(-45)^2)) ) + 6 dB

where A is the peak source EMF at each level and k the conversion constant
in ``bench/detector_constant.sp`` (volts of DET_OUT drop per square volt of
differential output peak), which is fixed at the typical corner. The 6 dB
turns the output peak per EMF peak into gain per half EMF.

.. example start

.. written by scripts/results_table.py; do not edit by hand

As an example, the detector bench at tt (bash .ci/run (make check) on a clean clone of commit 408ca7f, 2026-12-24) read these values:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ATEST at -45 dBm
     - 426.037 mV
   * - ATEST at -35 dBm
     - 421.165 mV
   * - difference
     - 4.873 mV
   * - A(-45 dBm), EMF peak of 50 ohm at -45 dBm
     - 3.557 mV
   * - A(-35 dBm)
     - 11.247 mV
   * - A(-35)^2 - A(-45)^2
     - 1.1384e-04 V^2
   * - k
     - 0.47506 V/V^2

The ratio is 4.873e-3 / (0.47506 x 1.1384e-04) = 90.1, or 19.55 dB, and the reported gain is 25.57 dB. The gain simulated in ``.ac`` in the same run is 25.57 dB.

.. example end

With EN low
and TEST_EN high, ATEST carries IBIAS_MON, a 10 uA copy of the core's
reference, to be read as a current into 0.9 V.

Layout
------

lna_core is drawn as a hard macro of 314 by 180 um (0.056 mm2), most of it
MIM capacitance. mode_logic is a block of 50 by 50 um from the OpenROAD flow,
sized by the platform's power grid rather than by its ten cells. Its worst
setup slack is 2.67 ns at the slow corner and its worst hold slack 0.28 ns
at the fast corner, against a 10 ns virtual control clock with a 5% derate,
with no routing, antenna or unrouted-net violation (``.ci/run`` on a clean
clone of commit 056cf84). Ls, L1 and Lg are not part of the layout. The pins of the
drawn core are:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - RF_IN
     - met3
     - left edge, top
   * - IREF_M1, BIAS_EN_B, IREF_B2
     - met2
     - left edge
   * - LS
     - met3
     - the LS bar's left end, over M1's rows
   * - BANK_IN, BANK_TAIL
     - met2
     - bottom edge, away from the RF pins
   * - X
     - met4
     - the X strap, beside C_L1
   * - S
     - met2
     - the S strap, beside C_L1
   * - RF_OUTN, RF_OUTP
     - met3
     - top edge, on the output capacitors
   * - VDD
     - met4
     - right edge
   * - VSS
     - met3
     - bottom edge

.. image:: lna_core_layout.png
