Design review
=============

The plan was reviewed before any design work, and once more later. Each row
below is a failing case that a reviewer worked through the plan, the fix that
the design carries, and the bench or test that covers it. The second group
came from a later reading of the plan, with no simulation behind it.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RF_IN reached M1's gate directly. The 50 ohm source and Lg conduct DC,
       so the gate sits near 0 V, M1 is off and every row fails. An active
       antenna's DC feed would also land on the gate oxide.
     - high
     - C_B (8 pF MIM) in lna_core between RF_IN and the gate. M1's bias comes
       through 10 kohm on the gate side, and C_B is part of the match.
     - The sp bench prints the stack current (``stack_ma``) from its
       operating point. The startup bench prints the branch current at every
       corner.
   * - 2
     - A gain read as S21 with a 50 or 100 ohm port across the outputs is
       loaded by the port and reads 12 to 17 dB low.
     - high
     - Gain, balance and S11 come from ``.ac`` with only the mixer loads. The
       two-port for mu is built from two ``.ac`` excitations (EMF at the
       input, then a current into the output), so no port ever loads the
       outputs.
     - Unit test of the two-port reduction, whose open and port-loaded gains
       are known and differ by more than a factor of 2.
   * - 3
     - The first stage's transconductance was written per volt of the whole
       EMF beside a gain window per half EMF, which oversizes the gain to X
       by 6 dB and fails compression.
     - medium
     - Both forms are kept apart. The gain to X is set by R_X and printed.
     - The sp bench prints ``gain_x_db``.
   * - 4
     - At ss, 1.71 V and -40 C a constant-gm bias cuts the stack current to
       0.56 to 0.70 of typical, and the input 1 dB point lands near -28 to
       -32 dBm. At 125 C the current rises by half and eats headroom.
     - high
     - The core reference sums a beta-multiplier current and a VGS/R current.
       R_X to ground through a 10 pF MIM sets the gain to X. The pair runs
       near gm/ID 8.5.
     - The p1db bench at every corner, which also prints the swing at X and
       the pair's least drain-source voltage at the 1 dB point. The startup
       bench prints the branch current at every corner.
   * - 5
     - Bias monitor mode (EN low, TEST_EN high) had every bias node pulled to
       its rail by EN low, so IBIAS_MON read 0 A from a good part.
     - medium
     - mode_logic decodes one enable per function, and gm_bias has its own
       enable, set by EN or TEST_EN.
     - The logic testbench's truth table, and the function bench through all
       four modes and every transition, which reads IBIAS_MON into 0.9 V.
   * - 6
     - A strong-inversion detector's conversion constant goes as mobility
       times R_det and drifts past the 3 dB error limit at the corners.
     - medium
     - Detector and replica in weak inversion on the beta-multiplier current,
       with MIM dividers that keep each gate's swing below n U_T at -35 dBm.
     - The detector bench at every corner.
   * - 7
     - DET_OUT into the tester's 10 pF needed R_det of at most 2.1 kohm to
       settle in 100 ns, which leaves a -45 dBm reading below 0.5 mV and the
       subtracting mirror in triode.
     - medium
     - A pedestal current idles DET_OUT above 0.25 V, and each reading is
       held at least 1 us within one transient.
     - The detector bench, whose run time is counted in the CI budget.
   * - 8
     - A whole-circuit transient at a fixed step of 1/40 of the RF period
       from power-up takes 2.4 to 7.2 minutes a corner.
     - medium
     - The RF source stays off until its window, TSTEP is coarse with no
       TMAX, and the RF window is short.
     - The function bench's time at each corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The rows that bind on extracted transistors (gain, NF, S11, power) are
       judged only on the schematic, because the one configuration is of kind
       models. Layout capacitance at X and at the outputs could cost 5 dB of
       gain or detune S11 while every row still reads as met.
     - high
     - A second configuration, of kind analog, for the drawn lna_core that
       holds gain, NF, S11 and power to the same limits on the extracted
       netlist. Until it passes, these rows stay open.
     - Not built yet: the layout of lna_core is later work. The pending list
       carries the configuration and the four rows.
