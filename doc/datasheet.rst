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
       range (3.875 to 3.879 mA at ff_cold, ``.ci/run`` on a clean clone of commit 0bc44b3).
   * - Supply impedance
     - Low, as in every bench of the macro: 1 ohm, no series inductance.
       The macro holds about 20 pF of its own decoupling (two MIM
       capacitors of 70 by 70 um in lna_core), which resonates with about
       1 nH near 1.227 GHz. Fed through a bond wire of about 1 nH with no
       further decoupling, the phase error of the schematic fails its
       8-degree limit at ff_cold with BAND low; no bench runs that case,
       and L1 was not run with it.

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

Each cell gives the figure with lna_core extracted and the rest schematic (bash .ci/run (make check) on a clean clone of commit 0bc44b3, 2026-12-25), then on the schematics (signoff sim signoff/overt_balun.toml sp noise p1db --schematic at commit 9caca24, whose netlists and benches are those of 0bc44b3, 2026-12-25; the other benches were not run on the schematics), then the model's, from the model bench of the same sign-off run. A sampled row stands under the corner where it ran, with the worst of its samples or the statistic that it is judged by. A dash is a figure that the run does not make.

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
     - 24.97 / 25.86 / 25.14
     - 24.04 / 25.11 / 24.26
     - 26.97 / 27.95 / 27.19
     - 24.84 / 25.56 / 24.94
   * - nf
     - ≤ 5
     - dB
     - 3.099 / 2.873 / 3.146
     - 4.816 / 4.428 / 4.874
     - 2.478 / 2.283 / 2.525
     - 2.022 / 1.915 / 2.066
   * - nf_typical (stretch)
     - ≤ 3.5
     - dB
     - 3.099 / 2.873 / 3.146
     - 
     - 
     - 
   * - s11
     - ≤ -8
     - dB
     - -14.64 / -15.89 / -14.43
     - -12.43 / -15.18 / -12.12
     - -14.93 / -18.17 / -14.71
     - -14.77 / -13.56 / -14.69
   * - stability
     - ≥ 1
     - 
     - 1.038 / 1.037
     - 1.05 / 1.049
     - 1.048 / 1.047
     - 1.03 / 1.029
   * - imbalance
     - ≤ 1
     - dB
     - 0.162 / 0.09116 / 0.1364
     - 0.5752 / 0.4902 / 0.5488
     - 0.1276 / 0.06246 / 0.107
     - 0.04388 / 0.1052 / 0.0665
   * - phase_error
     - ≤ 8
     - deg
     - 0.7445 / 1.565 / 1.308
     - 3.417 / 2.275 / 2.542
     - 2.921 / 2.008 / 2.285
     - 3.786 / 4.379 / 4.123
   * - imbalance_mismatch
     - ≤ 1
     - dB
     - 0.3531 (worst of 20 samples) / 0.2561 (worst of 20 samples)
     - 
     - 
     - 
   * - phase_error_mismatch
     - ≤ 8
     - deg
     - 1.035 (worst of 20 samples) / 1.731 (worst of 20 samples)
     - 
     - 
     - 
   * - ip1db
     - ≥ -28
     - dBm
     - -20.8 / -21.47 / -20.32
     - -21.3 / -22.12 / -21.24
     - -21.13 / -21.79 / -20.61
     - -20.52 / -21.02 / -19.93
   * - detector
     - ≤ 3
     - dB
     - 0.01864 / -
     - 0.5426 / -
     - 0.741 / -
     - 0.1391 / -
   * - test_shift
     - ≤ 0.3
     - dB
     - 0.004179 / -
     - 0.004671 / -
     - 0.004897 / -
     - 0.003815 / -
   * - power
     - ≤ 8
     - mW
     - 6.999 / -
     - 
     - 
     - 
   * - function_typical
     - ≥ 18
     - dB
     - 24.94 / -
     - 
     - 
     - 
   * - function
     - ≥ 18
     - dB
     - 24.94 / -
     - 24.01 / -
     - 26.95 / -
     - 24.82 / -
   * - startup
     - ≤ 10
     - us
     - 1.901 / -
     - 2.101 / -
     - 2.025 / -
     - 1.935 / -
   * - model_agreement
     - ≤ 1
     - dB
     - 0.1711 / -
     - 0.2193 / -
     - 0.2212 / -
     - 0.0979 / -
   * - model_iip3 (stretch)
     - ≥ -18
     - dBm
     - -10.72 / -
     - -11.64 / -
     - -11.01 / -
     - -10.33 / -
   * - gain_l1
     - ≥ 18
     - dB
     - 25.78 / 26.97 / 25.98
     - 25.3 / 26.75 / 25.57
     - 27.97 / 29.24 / 28.25
     - 25.35 / 26.29 / 25.43
   * - nf_l1
     - ≤ 5
     - dB
     - 2.431 / 2.219 / 2.476
     - 3.586 / 3.207 / 3.655
     - 1.791 / 1.629 / 1.818
     - 1.689 / 1.588 / 1.73
   * - nf_typical_l1 (stretch)
     - ≤ 3.5
     - dB
     - 2.431 / 2.219 / 2.476
     - 
     - 
     - 
   * - s11_l1
     - ≤ -8
     - dB
     - -18.12 / -13.61 / -17.05
     - -16.07 / -13.97 / -14.68
     - -18.66 / -13.59 / -17.9
     - -18.12 / -12.05 / -17.35
   * - stability_l1
     - ≥ 1
     - 
     - 1.038 / 1.037
     - 1.05 / 1.049
     - 1.048 / 1.047
     - 1.03 / 1.029
   * - imbalance_l1
     - ≤ 1
     - dB
     - 0.3485 / 0.405 / 0.3663
     - 0.1212 / 0.1902 / 0.1405
     - 0.348 / 0.4056 / 0.3623
     - 0.4649 / 0.5131 / 0.4797
   * - phase_error_l1
     - ≤ 8
     - deg
     - 0.2797 / 1.175 / 0.398
     - 3.609 / 1.696 / 2.604
     - 3.024 / 1.539 / 2.281
     - 2.042 / 3.21 / 2.476
   * - imbalance_mismatch_l1
     - ≤ 1
     - dB
     - 0.5674 (worst of 20 samples) / 0.5805 (worst of 20 samples)
     - 
     - 
     - 
   * - phase_error_mismatch_l1
     - ≤ 8
     - deg
     - 0.6781 (worst of 20 samples) / 1.388 (worst of 20 samples)
     - 
     - 
     - 
   * - ip1db_l1
     - ≥ -28
     - dBm
     - -21.94 / -22.85 / -21.57
     - -22.94 / -23.96 / -22.91
     - -22.72 / -23.52 / -22.32
     - -21.41 / -21.91 / -20.85
   * - detector_l1
     - ≤ 3
     - dB
     - 0.09641 / -
     - 0.6798 / -
     - 0.6675 / -
     - 0.07968 / -
   * - test_shift_l1
     - ≤ 0.3
     - dB
     - 0.00516 / -
     - 0.006067 / -
     - 0.006301 / -
     - 0.004435 / -
   * - function_l1
     - ≥ 18
     - dB
     - 25.75 / -
     - 25.24 / -
     - 27.94 / -
     - 25.33 / -
   * - model_agreement_l1
     - ≤ 1
     - dB
     - 0.1994 / -
     - 0.2666 / -
     - 0.2783 / -
     - 0.0871 / -
   * - s11_lower_band (stretch)
     - ≤ -8
     - dB
     - -13.3 / -12.97
     - -12.13 / -13.67
     - -14.59 / -15.26
     - -12.32 / -10.95
   * - s11_upper_band (stretch)
     - ≤ -8
     - dB
     - -17.88 / -13.31
     - -15.61 / -13.64
     - -18.51 / -13.3
     - -17.83 / -11.81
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
     - 2.662 / -
     - 
     - 
     - 
   * - flow_hold_slack
     - ≥ 0
     - ns
     - 0.1519 / -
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
     - 79.86 / -
     - 73.98 / -
     - 92.45 / -
     - 85.69 / -
   * - psrr
     - ≤ -13
     - dB
     - -14.26 / -
     - -14.97 / -
     - -14.44 / -
     - -13.3 / -
   * - stack_spread
     - ≤ 0.045
     - 
     - 
     - 
     - 0.03593 (sigma/mean of 20 samples) / 0.02248 (sigma/mean of 20 samples)
     - 
   * - startup_low_supply
     - ≤ 10
     - us
     - 
     - 
     - vdd=1.55: 2.458 (worst of 20 samples) / -
     - 
   * - function_modes_mismatch
     - ≤ 0
     - 
     - 
     - 
     - 0 (worst of 20 samples) / -
     - 
   * - restart_peak
     - ≤ 1.3
     - 
     - 1 / -
     - 1 / -
     - 1 / -
     - 1 / -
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
     - vdd=1.71: 6.57; vdd=1.8: 6.999; vdd=1.89: 7.433 / -
     - vdd=1.71: 6.057; vdd=1.8: 6.43; vdd=1.89: 6.805 / -
     - vdd=1.71: 5.778; vdd=1.8: 6.154; vdd=1.89: 6.533 / -
     - vdd=1.71: 7.353; vdd=1.8: 7.897; vdd=1.89: 8.447 / -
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
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
   * - f0_test_mode_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
   * - f0_function_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
   * - f0_model_l1
     - ≥ 1575.4 and ≤ 1575.5
     - MHz
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
     - 1575.42 / -
   * - model_s11
     - ≤ -8
     - dB
     - -14.43 / -
     - -12.12 / -
     - -14.71 / -
     - -14.69 / -
   * - model_s11_l1
     - ≤ -8
     - dB
     - -17.05 / -
     - -14.68 / -
     - -17.9 / -
     - -17.35 / -
   * - band_state_model
     - ≥ 0.9
     - 
     - 1 / -
     - 1 / -
     - 1 / -
     - 1 / -
   * - band_state_model_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 0 / -
     - 0 / -
     - 0 / -
     - 0 / -
   * - band_state_sp
     - ≥ 0.9
     - 
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - band_state_sp_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 2.59e-09 / 2.59e-09
     - 6.679e-09 / 6.678e-09
     - 1.864e-09 / 1.864e-09
     - 2.64e-09 / 2.64e-09
   * - band_state_noise
     - ≥ 0.9
     - 
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - band_state_noise_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 2.59e-09 / 2.59e-09
     - 6.679e-09 / 6.678e-09
     - 1.864e-09 / 1.864e-09
     - 2.64e-09 / 2.64e-09
   * - band_state_p1db
     - ≥ 0.9
     - 
     - 0.9999 / 0.9999
     - 0.9999 / 1
     - 0.9997 / 1
     - 0.9998 / 1
   * - band_state_p1db_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 0.0012 / 0.00297
     - 0.0003342 / 0.001116
     - 0.0007937 / 0.001898
     - 0.002817 / 0.002754
   * - band_state_detector
     - ≥ 0.9
     - 
     - 0.9769 / -
     - 0.9769 / -
     - 0.9742 / -
     - 0.9777 / -
   * - band_state_detector_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 0.01227 / -
     - 0.01277 / -
     - 0.0137 / -
     - 0.0116 / -
   * - band_state_test_mode
     - ≥ 0.9
     - 
     - 1 / -
     - 1 / -
     - 1 / -
     - 1 / -
   * - band_state_test_mode_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 2.59e-09 / -
     - 6.679e-09 / -
     - 1.864e-09 / -
     - 2.64e-09 / -
   * - band_state_function
     - ≥ 0.9
     - 
     - 0.9927 / -
     - 0.9927 / -
     - 0.9919 / -
     - 0.9929 / -
   * - band_state_function_l1
     - ≥ -0.1 and ≤ 0.1
     - 
     - 0.00395 / -
     - 0.004135 / -
     - 0.004379 / -
     - 0.003726 / -

.. results end

Supply, start-up and bias
-------------------------

Supply ripple reaches the mixer mostly through the pair's drains, because S
and X follow VDD. The pair's gates take their DC from one node filtered to
the supply, so ripple reaches both gates alike. The table gives the worst
gain from the supply to V(RF_OUTP - RF_OUTN) from 1 to 100 MHz with the
mixer loads in place, and the worst gain from the supply to S and to X, all
from the psrr bench with lna_core extracted (``.ci/run`` on a clean clone of commit 0bc44b3), with BAND low. The project holds the differential figure at -13 dB or better at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential (dB)
     - At (MHz)
     - S (dB)
     - X (dB)
   * - tt
     - -14.3
     - 60
     - -12.4
     - -12.2
   * - ss_hot
     - -15.0
     - 48
     - -14.4
     - -14.1
   * - ss_cold
     - -14.4
     - 48
     - -13.7
     - -13.0
   * - ff_cold
     - -13.3
     - 76
     - -10.4
     - -10.3

The stack current is 3.36 mA at tt, 3.06 mA at ss_hot, 2.92 mA at ss_cold
and 3.87 mA at ff_cold, the same in both bands because the banks carry no
DC. Over 20 mismatch samples at ss_cold its spread is 3.6% of the mean
(the project holds it at 4.5%), and every sample stays in the function
bench's window of 2.64 to 3.96 mA. The bias starts from a supply of 1.55 V
at ss_cold and settles in 2.26 to 2.46 us in each of 20 mismatch samples,
and from the nominal supply in 1.90 to 2.10 us at the four corners. After
EN-low pulses of 20 ns, 100 ns, 500 ns and 2 us with VDD up, the stack
never exceeds its settled value by more than 0.02% (restart_peak 1.0001 at
every corner), because gm_bias holds M1's reference low until M2's cascode
bias is up. The pair's gate node comes back within 5 mV of its settled
value 1.88 to 3.36 us after EN. A change of BAND moves only the two bank
switch gates, and the gain read 0.3 us after each edge lies within 0.02 dB
of the new band's steady gain (function bench). All from ``.ci/run`` on a clean clone of commit 0bc44b3.

Curves
------

Each figure names the run that made its data on its face. Gain and S11 in
both band states, compression, imbalance and phase error (BAND low), and
the drawn core come from the sign-off run of ``.ci/run`` on a clean clone of commit 0bc44b3, and the model's
curves from the model's records (``make model-records``) of that run. NF, the
detector's transfer curve and the start-up come from ``make curves`` on a
clean clone of commit 056cf84, which runs sweeps of its own outside CI
(22 minutes). They show the L2 core before the last three rounds of
changes (the mirror, the filtered gate bias, the start-up, the restart
hold, the resized reference and the band banks), and were not run again, so
the performance table above is the reference for those figures. The sign-off run's S-parameter sweep has
40 points a decade, so the balance figure marks the simulated points and
draws a spline between them.

In the performance table the model's entry in the ip1db rows is its IIP3
less 9.6 dB, the rule for a memoryless cubic, and not a compression figure
of its own. In the sign-off run of commit 0bc44b3 it reads 0.03 to
0.59 dB above the extracted p1db row (0.48, 0.06, 0.52 and 0.59 dB at tt,
ss_hot, ss_cold and ff_cold with BAND low, and 0.37, 0.03, 0.41 and
0.57 dB with BAND high). The model's NF in the nf rows is its closed form
from each source's density, 0.03 to 0.07 dB above the noise bench on the
extracted core in that run. model_iip3 is the model's own figure and is never measured on
the transistors. The transistors' IIP3 from a two-tone transient at tt
(tones of -40 dBm at 1226 and 1228 MHz, ``make two-tone`` at commit 647a742,
before the last two rounds of repairs) was -11.23 dBm as the mean of its two
sides. The reduction now reports the lower side, and ``make two-tone`` was
not run again.

The model's detector record uses the conversion constant fixed at tt. In
the records of the sign-off run of commit 0bc44b3 its fall from -45 to
-35 dBm differs from the detector bench's by +0.16, +0.72, -0.55 and
-0.07 dB at tt, ss_hot, ss_cold and ff_cold with BAND low, and by +0.25,
+0.89, -0.44 and -0.03 dB with BAND high, which is the constant's own drift
over the corners.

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

As an example, the detector bench at tt (bash .ci/run (make check) on a clean clone of commit 0bc44b3, 2026-12-25) read these values:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - ATEST at -45 dBm
     - 426.112 mV
   * - ATEST at -35 dBm
     - 421.891 mV
   * - difference
     - 4.221 mV
   * - A(-45 dBm), EMF peak of 50 ohm at -45 dBm
     - 3.557 mV
   * - A(-35 dBm)
     - 11.247 mV
   * - A(-35)^2 - A(-45)^2
     - 1.1384e-04 V^2
   * - k
     - 0.47506 V/V^2

The ratio is 4.221e-3 / (0.47506 x 1.1384e-04) = 78.0, or 18.92 dB, and the reported gain is 24.94 dB. The gain simulated in ``.ac`` in the same run is 24.96 dB.

.. example end

With EN low
and TEST_EN high, ATEST carries IBIAS_MON, a 10 uA copy of the core's
reference, to be read as a current into 0.9 V.

Layout
------

lna_core is drawn as a hard macro of 314 by 180 um (0.056 mm2), most of it
MIM capacitance. mode_logic is a block of 50 by 50 um from the OpenROAD flow,
sized by the platform's power grid rather than by its twelve cells. Its worst
setup slack is 2.66 ns and its worst hold slack 0.15 ns over the slow and
fast corners, against a 10 ns virtual control clock with a 5% derate,
with no routing, antenna or unrouted-net violation (``.ci/run`` on a clean clone of commit 0bc44b3). Ls, L1 and Lg are not part of the layout. The pins of the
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
