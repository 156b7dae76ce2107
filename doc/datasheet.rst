overt_balun datasheet
=====================

overt_balun amplifies a 1.227 GHz GPS L2 signal from a 50 ohm antenna feed
and splits it into a balanced drive for the mixer. The results table in the
README holds every measured figure, with the corner and the run that made
it. This page gives the conditions behind those figures and how the test
mode is used.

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
     - 50 ohm at 290 K, through the off-chip Lg of 11.5 nH (Q 25)
   * - Load on each output
     - one gate of the mixer driver's nfet_01v8 pair (W 24 um, L 0.15 um),
       biased at 0.9 V through 10 kohm, drain into about 240 ohm
   * - Ls and L1
     - 1.4 nH (Q 8) and 24 nH (Q 4), lumped, inside the macro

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

Mismatch runs use 20 fixed-seed samples at tt.

How the figures are taken
-------------------------

Gain is V(RF_OUTP - RF_OUTN) over half the source EMF, from ``.ac`` with only
the mixer loads on the outputs. Phase error is the deviation of the output
phase difference from 180 degrees. S11 is the worst value from 1.217 to
1.237 GHz, seen from the source through Lg. NF comes from ``.noise`` with the
source resistor held at 290 K and every other element at the corner's
temperature. The stability factor mu is built from two ``.ac`` excitations,
so no port loads the outputs. The input 1 dB point comes from 25 ns
transients at eleven input levels. Power is averaged from a transient in
normal mode.

Test mode
---------

With EN and TEST_EN high the detector reads the outputs through MIM
dividers and drives DET_OUT onto ATEST. The tester applies a CW tone at
1.227 GHz at -45 dBm and then at -35 dBm, holds each for at least 1 us and
reads ATEST with a high-impedance meter. The gain in dB is

   G = 10 log10( (V(-45 dBm) - V(-35 dBm)) / (k (A(-35)^2 - A(-45)^2)) ) + 6 dB

where A is the peak source EMF at each level and k the conversion constant
in ``bench/detector_constant.sp`` (volts of DET_OUT drop per square volt of
differential output peak), which is fixed at the typical corner. With EN low
and TEST_EN high, ATEST carries IBIAS_MON, a 10 uA copy of the core's
reference, to be read as a current into 0.9 V.
