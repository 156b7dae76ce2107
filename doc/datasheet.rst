overt_balun datasheet
=====================

overt_balun is a low-noise amplifier for the GPS L2 band at 1.227 GHz with an
active balun, built as a hard macro on SKY130. It takes a single-ended 50 ohm
antenna feed through an off-chip inductor Lg and drives the mixer's input
pair differentially, with at least 18 dB of voltage gain from one 1.8 V
supply and 3.5 mA. The balun stage is stacked on the first stage's cascode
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
     - from the 50 ohm source through Lg (11.0 nH, Q 25, off-chip),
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
simulates. The branch current settles within 2% in at most 1.8 us after the
supply ramp or EN (start-up row below).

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
     - 50 ohm at 290 K, through the off-chip Lg of 11.0 nH (Q 25)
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
1.237 GHz, seen from the source through Lg. NF comes from ``.noise`` with a
noiseless source resistor, whose 290 K noise is added in the formula, and
every other element at the corner's temperature. The stability factor mu is
built from two ``.ac`` excitations, so no port loads the outputs. The input
1 dB point comes from transients at eleven input levels, each settled for
140 ns before a 20 ns record. Power is averaged from a transient in normal
mode.

Every bench simulates lna_core from its layout, extracted with capacitance
only, and the other blocks from their schematics, with mode_logic as its
routed cells. The model's figures come from the behavioural model in
``model/``, whose parameters are taken from block simulations at the same
corner in the same run (the design notes say how).

Performance
-----------

.. results start
.. results end

Curves
------

Each figure names the run that made its data on its face. Gain and S11,
compression, and imbalance and phase error come from the sign-off run and
the model bench's records. NF, the detector's transfer curve and the start-up
come from ``make curves``, which runs sweeps of its own outside CI.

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
differential output peak), which is fixed at the typical corner. With EN low
and TEST_EN high, ATEST carries IBIAS_MON, a 10 uA copy of the core's
reference, to be read as a current into 0.9 V.

Layout
------

lna_core is drawn as a hard macro of 313 by 180 um (0.056 mm2), most of it
MIM capacitance. Ls, L1 and Lg are not part of the layout. The pins of the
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
