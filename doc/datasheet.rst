overt_balun datasheet
=====================

overt_balun is a low-noise amplifier for the GPS L2 band at 1.227 GHz with an
active balun, built as a hard macro on SKY130. It takes a single-ended 50 ohm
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
by mode_logic, ten sky130_fd_sc_hd cells placed and routed by the kit's
OpenROAD flow. The routed netlist is what every whole-circuit bench
simulates. The branch current settles within 2% in at most 2.10 us after
the supply ramp or EN (ss_hot, the startup row below).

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
1.237 GHz, seen from the source through Lg. NF comes from ``.noise`` with a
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

Each cell gives the figure with lna_core extracted and the rest schematic (bash .ci/run (make check) on a clean clone of commit a6a89fd, 2026-12-24), then on the schematics (make schematic at commit 503d014, 2026-12-24), then the model's, from the model bench of the same sign-off run. Mismatch rows give the worst of their samples (stack_spread its sigma over mean). A dash is a figure that the run does not make.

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
     - 25.83 / 26.55 / 25.97
     - 25.25 / 26.1 / 25.4
     - 27.98 / 28.75 / 28.15
     - 25.47 / 26.05 / 25.58
   * - nf
     - ≤ 5
     - dB
     - 2.711 / 2.527 / 2.635
     - 4.134 / 3.811 / 3.989
     - 2.124 / 1.964 / 2.038
     - 1.807 / 1.72 / 1.788
   * - nf_typical (stretch)
     - ≤ 3.5
     - dB
     - 2.711 / 2.527 / 2.635
     - 
     - 
     - 
   * - s11
     - ≤ -8
     - dB
     - -13.84 / -15.62 / -13.77
     - -11.27 / -13.96 / -11.2
     - -13.77 / -17.51 / -13.78
     - -15.06 / -14.32 / -14.96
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
     - 0.03886 / 0.09467 / 0.0594
     - 0.2776 / 0.2131 / 0.252
     - 0.07947 / 0.1339 / 0.1018
     - 0.2017 / 0.2505 / 0.2164
   * - phase_error
     - ≤ 8
     - deg
     - 0.7735 / 1.659 / 1.224
     - 3.307 / 2.126 / 2.634
     - 2.775 / 1.815 / 2.245
     - 3.728 / 4.397 / 3.992
   * - imbalance_mismatch
     - ≤ 1
     - dB
     - 0.2468 / 0.266
     - 
     - 
     - 
   * - phase_error_mismatch
     - ≤ 8
     - deg
     - 1.006 / 1.83
     - 
     - 
     - 
   * - ip1db
     - ≥ -28
     - dBm
     - -21.46 / -21.97 / -20.76
     - -22.49 / -23.24 / -22.46
     - -21.72 / -22.36 / -20.84
     - -20.85 / -21.25 / -19.92
   * - detector
     - ≤ 3
     - dB
     - 3e-06 / 0.03665
     - 0.5234 / 0.4991
     - 0.7751 / 0.8129
     - 0.1548 / 0.1868
   * - test_shift
     - ≤ 0.3
     - dB
     - 0.004056 / 0.003666
     - 0.00448 / 0.003888
     - 0.004728 / 0.004142
     - 0.003747 / 0.00354
   * - power
     - ≤ 8
     - mW
     - 7.151 / 7.151
     - 
     - 
     - 
   * - function_typical
     - ≥ 18
     - dB
     - 25.81 / 26.53
     - 
     - 
     - 
   * - function
     - ≥ 18
     - dB
     - 25.81 / 26.53
     - 25.23 / 26.08
     - 27.96 / 28.74
     - 25.45 / 26.04
   * - startup
     - ≤ 10
     - us
     - 1.782 / 1.763
     - 2.027 / 2.01
     - 1.885 / 1.86
     - 1.863 / 1.858
   * - model_agreement
     - ≤ 1
     - dB
     - 0.1347 / -
     - 0.1562 / -
     - 0.1666 / -
     - 0.1122 / -
   * - model_iip3 (stretch)
     - ≥ -18
     - dBm
     - -11.16 / -
     - -12.86 / -
     - -11.24 / -
     - -10.32 / -
   * - gain_l1
     - ≥ 18
     - dB
     - 22.06 / 23.19
     - 20.7 / 21.97
     - 23.75 / 24.91
     - 22.39 / 23.38
   * - nf_l1
     - ≤ 5
     - dB
     - 4.659 / 4.165
     - 7.03 / 6.369
     - 3.992 / 3.589
     - 2.981 / 2.661
   * - nf_typical_l1 (stretch)
     - ≤ 3.5
     - dB
     - 4.659 / 4.165
     - 
     - 
     - 
   * - s11_l1
     - ≤ -8
     - dB
     - -6.367 / -7.841
     - -5.164 / -6.255
     - -6.026 / -7.247
     - -7.984 / -10.09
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
     - 0.1368 / 0.1924
     - 0.3719 / 0.3128
     - 0.06717 / 0.1166
     - 0.3761 / 0.428
   * - phase_error_l1
     - ≤ 8
     - deg
     - 14.35 / 12.91
     - 22.43 / 20.67
     - 17.53 / 16.06
     - 9 / 7.81
   * - imbalance_mismatch_l1
     - ≤ 1
     - dB
     - 
     - 
     - 
     - 
   * - phase_error_mismatch_l1
     - ≤ 8
     - deg
     - 
     - 
     - 
     - 
   * - ip1db_l1
     - ≥ -28
     - dBm
     - -17.89 / -18.92
     - -18.32 / -19.49
     - -17.74 / -18.78
     - -17.89 / -18.73
   * - detector_l1
     - ≤ 3
     - dB
     - 0.05645 / 0.05195
     - 0.5584 / 0.5229
     - 0.7206 / 0.7313
     - 0.06136 / 0.08654
   * - test_shift_l1
     - ≤ 0.3
     - dB
     - 0.004987 / 0.004365
     - 0.005738 / 0.004847
     - 0.006017 / 0.005122
     - 0.004364 / 0.004004
   * - function_l1
     - ≥ 18
     - dB
     - 22.04 / 23.18
     - 20.68 / 21.95
     - 23.73 / 24.89
     - 22.38 / 23.37
   * - model_agreement_l1
     - ≤ 1
     - dB
     - 0.0576 / -
     - 0.0928 / -
     - 0.107 / -
     - 0.0334 / -
   * - s11_lower_band (stretch)
     - ≤ -8
     - dB
     - -12.85 / -12.88
     - -10.99 / -12.74
     - -13.38 / -15.1
     - -12.67 / -11.42
   * - s11_upper_band (stretch)
     - ≤ -8
     - dB
     - -6.038 / -7.393
     - -4.908 / -5.917
     - -5.726 / -6.854
     - -7.545 / -9.457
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
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - bias_loop_phase_margin
     - ≥ 45
     - deg
     - 79.05 / 79.05
     - 73.01 / 73.01
     - 92.05 / 92.05
     - 85.05 / 85.04
   * - psrr
     - ≤ -13
     - dB
     - -14.75 / -14.67
     - -15.25 / -15.15
     - -15.19 / -15.14
     - -13.87 / -13.78
   * - stack_spread
     - ≤ 0.045
     - 
     - 
     - 
     - 
     - 
   * - startup_low_supply
     - ≤ 10
     - us
     - 
     - 
     - 
     - 
   * - function_modes_mismatch
     - ≤ 0
     - 
     - 0 / 0
     - 
     - 
     - 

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

As an example, the detector bench at tt (make calibrate at commit 04fdec6, lna_core extracted, the rest schematic) read these values:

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

lna_core is drawn as a hard macro of 313 by 180 um (0.056 mm2), most of it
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
     - met4
     - left edge, top
   * - IREF_M1, BIAS_EN_B, IREF_B2
     - met2
     - left edge
   * - LS
     - met3
     - C1's bottom plate, beside M1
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
