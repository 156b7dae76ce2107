Design review
=============

The plan was reviewed before any design work, and its later sections again
once the first cut was built. Each row below is a failing case worked through
the plan, the fix that the design carries, and the bench or test that covers
it.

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

Second round
------------

The sections of the plan on the layout, the sign-off configurations, the
model, the logic flow and the datasheet were read once more against the
built netlists, and the first cut's benches were run at single corners.
The numbers follow on from the first round.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Once lna_core has its layout in the models configuration, sign-off
       simulates the extracted GDS and reads the netlist only for its port
       order. A fault that removes C_L1 from the netlist alone leaves it in
       the layout, so the phase error stays low and the fault is missed.
     - high
     - A circuit fault in a drawn block patches the netlist and the layout
       script together and rebuilds the GDS (``make -B gds``).
     - The faults check of the models configuration, with C_L1 left out
       of both views (``tests/faults/no_cl1.patch``).
   * - 10
     - A model bench that probes devices by name fails on the extracted
       netlist, whose devices are renumbered and split into fingers, and
       stage gains read as ratios of the whole run would agree with the
       transistors by construction.
     - high
     - Device parameters come from an operating-point deck on the
       schematic lna_core, node capacitances from the extraction, and no
       ratio of the compared figure feeds the model.
     - The model bench (``model/``) at every corner, whose parameter deck
       runs on the schematic macro and whose gain deck on the extracted
       one. ``tests/test_model.py`` checks a matched and a mismatched first
       stage with known G1 and S11, the balance equation with the sides
       swapped, Friis and the IIP3 cascade with known answers.
   * - 11
     - The first stage's transconductance taken as 1/(w0 Ls) is exact only
       at a perfect match, and is off by up to 1.9 dB at an S11 of -14 dB.
     - medium
     - The model computes it from the whole input network.
     - model_agreement at every corner. At tt the model's G1 is 71.8 mS
       against 92.7 mS from 1/(w0 Ls), and the shortcut is 1.6 to 3.2 dB
       off over the corners.
   * - 12
     - The planned layout fault, RL_N drawn at RL_P's length, is caught by
       LVS, which compares each resistor's width and length, so it tests
       nothing that LVS does not.
     - medium
     - The layout fault draws RL_N as two series segments of half its
       length joined at a contacted head. LVS merges them to the right
       length, while the extra head resistance raises RL_N by about 30%.
       One run on the extracted netlist read an imbalance of 1.99, 1.38,
       2.10 and 2.27 dB at tt, ss_hot, ss_cold and ff_cold.
     - The faults check of the models configuration
       (``tests/faults/split_load.patch``, row imbalance).
   * - 13
     - A plain A B B A A B B A A B B A row gives M3 four drain strips to
       M4's three, and puts both end strips on M3's drain.
     - low
     - The pair is two source-ended islands of drain-sharing finger pairs,
       A B B and A A B, the second shifted by one pair pitch, so the
       centroids coincide and each half has three inner drain strips.
       Dummies sit on their own diffusion, tied wholly to VSS.
     - LVS, the extracted junction totals (equal for M3 and M4) and the
       extracted imbalance and phase error at every corner.
   * - 14
     - With lna_core drawn, sign-off may still label every row
       "schematic" because other blocks are schematic, and the ideal wire
       capacitors in lna_core would fail LVS.
     - medium
     - lna_core has lost its wire estimates. The README says for each row
       which blocks were extracted, and a make target (``make schematic``)
       gives the schematic figures beside them.
     - The results table generator, read against the run's report.
   * - 15
     - The p1db levels were read before the gate bias networks and the
       output coupling had settled, 0.08 to 0.12 dB high at -22 and -20 dBm
       at ss_cold.
     - low
     - Each level runs 160 ns with the step set by truncation error and a
       breakpoint clock over the record alone.
     - The comparison with a 300 ns record in the design notes.
   * - 16
     - The noise bench's formula had no test with a known answer.
     - low
     - A unit test runs the bench's own source line and formula on a
       series resistor. It showed that the source was at 317 K, so the
       source is now noiseless and its 290 K noise is added in the formula.
     - ``tests/test_noise_formula.py`` in ``make check``.
   * - 17
     - The datasheet's curves of NF against frequency and of start-up have
       no data, because the benches run one frequency and write no
       waveform.
     - low
     - The datasheet's make target runs its own sweeps outside CI.
     - ``make curves`` runs the NF, detector and start-up sweeps outside
       CI, and ``make plots`` draws them with the run named on each figure.

A case from the first cut's configuration
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The rows that bind on extracted transistors (gain, NF, S11, power)
       were judged only on the schematic. Layout capacitance at X and at
       the outputs could cost gain or detune S11 while every row still read
       as met.
     - high
     - lna_core is drawn and has its layout in the models configuration,
       so every bench simulates its extraction. A configuration of kind
       analog holds the gain row on the extracted core alone, with DRC,
       LVS and extraction.
     - ``signoff run`` of both configurations in CI.

The drawn core read for silicon
-------------------------------

The signed-off design was read again as a designer would read it for
silicon, with decks of the readers' own, and the band-select and macro
sections of the plan were reviewed. No row of the specification failed,
but fourteen faults were shown that no sign-off check sees.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The pair's drain tracks joined their risers through single via1
       cuts at 1.16 mA against the kit's 0.29 mA a cut, the exit riser
       carried 4.4 mA/um against 2.8, and M1's source spine was 1 um of met2
       at 3.5 mA. The branch reaches 4.4 mA over corners and crossings.
     - high
     - Every strap and via on the DC branch is sized in the layout script
       from one table of branch currents at 4.4 mA against the kit's
       techlef limits, with 2x margin where room allows.
     - The current-density table in the design notes, read from the GDS by
       ``scripts/em_table.py``.
   * - 19
     - M1D sat in its own 3-finger island 79 um from M1, its fingers 0.31 to
       1.27 um from their diffusion edges against up to 23 um for M1's. The
       kit's stress terms then put M1 at 4.96 mA instead of 3.50 mA at tt.
       The extraction writes no sa or sb, so no bench saw it.
     - high
     - M1D and M2D are drawn as fingers of M1's and M2's own rows, with the
       same finger width and neighbours and dummies at the row ends.
     - ``bench/checks/mirror_context.sp``, run once with the drawn sa, sb and
       sd, with its ratio in the design notes.
   * - 20
     - C_B's bottom plate, with about 86 fF to the substrate, sat on M1's
       gate, where substrate noise reaches the most sensitive node and the
       L1 bank loses room.
     - medium
     - C_B's plates are swapped in both views and Lg was retuned once on the
       extracted typical netlist.
     - The extraction's capacitance on g1, and s11 and nf at every corner.
   * - 21
     - g3 and g4 reached VDD through unequal networks, so supply ripple
       reached the mixer differentially, peaking at -6.6 dB near 11 MHz at
       tt (47 mV p-p across the mixer gates for 100 mV of ripple).
     - medium
     - Both gates take their DC from one filtered node through equal
       resistors. The S and X path that remains is measured, and one
       further remedy was tried and recorded in the design notes.
     - The psrr bench (supply to differential output, 1 to 100 MHz, with
       probes at S, X, g3 and g4) and its project row psrr at every corner.
   * - 22
     - The start-up injector needed VSG plus VGS, about 1.62 V at ss and
       -40 C, so at 1.61 V some mismatch samples sat in the zero-current
       state.
     - medium
     - An injector that needs one VGS of headroom.
     - The project row startup_low_supply: the startup bench at 1.55 V at
       ss_cold with 20 mismatch samples.
   * - 23
     - The stack current's sigma over mismatch was 8.5% at ss_cold, and some
       samples fell below the function bench's branch window.
     - medium
     - Twenty samples at ss_cold split the spread between M1D and gm_bias's
       PTAT diode. The M1 mirror now runs at 1:8 with M1D in M1's rows, and
       the beta multiplier has twice the units, sized by the area law. The
       window is not widened.
     - The project rows stack_spread (sigma/mean at ss_cold, 20 samples)
       and function_modes_mismatch.
   * - 24
     - The model's planted fault, C_B typed smaller in the netlist than
       drawn, is caught by LVS of the lna_core configuration anyway.
     - medium
     - Replaced by the input bank's drive taken from the BAND pin in place
       of its complement (``tests/faults/bank_polarity.patch``). Both views
       share the slip and LVS of lna_core cannot see it. The model reads the
       switch's operating point, so the bank runs open in its L2 figures.
     - The faults check: the project rows model_s11 and s11 each fail with
       the patch. Its margin on the extracted core is in the design notes
       (Band select).
   * - 25
     - The model solved nodal networks, so a reader found no gain equation,
       and its cubic was fitted about 1 dB from the 1 dB point.
     - medium
     - The model reads as closed-form steps along the signal path with
       named terms where a closed form misses. a3 is fitted at least 10 dB
       below each stage's 1 dB point.
     - The model's unit tests, model_agreement at every corner, and
       ``make two-tone`` recorded beside the model's IIP3 in the datasheet.
   * - 26
     - A row at band = 1 appends a parameter that no deck read, so every L1
       row would read the L2 figure and pass.
     - high
     - Every deck derives f0 and its band edges from band and prints
       f0_mhz.
     - The f0 rows of every L1 run (1575.42), beside the band-state rows of
       finding 39.
   * - 27
     - An input bank of 0.5 pF centres the L2 resonance at 1.30 to 1.33 GHz,
       and a tail switch on the S side reads 30 to 43 ohm.
     - low
     - 0.73 pF of input bank with Lg held at 10.8 nH, C1 cut to about
       0.19 pF, and the tail switch on the X side. The input switch is
       180 um, because at 90 um its resistance cost 0.5 dB of NF at ss_hot.
     - sp, noise and p1db in both bands at every corner.
   * - 28
     - Once gm_bias is drawn, the bias-loop bench would still simulate the
       schematic gm_bias_break.
     - low
     - gm_bias_break is the drawn leaf with VGS and MA_GATE as separate
       pins, joined one level up.
     - Not built yet: bias_loop_phase_margin in gm_bias's own configuration
       once it is drawn.
   * - 29
     - gm_bias and rf_detector carried no wire estimates, and IBIAS_MON
       floated to VDD while deselected, so ATEST leaked 33 nA at ss_hot.
     - low
     - Estimated wire loads on their long nets and the detector's divider
       nodes, and IBIAS_MON pulled to VSS while deselected.
     - The detector bench at every corner, and the function bench's ATEST
       checks.
   * - 30
     - Documents stated figures that their runs did not show (the branch
       current, the core-only table, the model's NF offset, a gain quoted
       at the wrong corner, the P1dB record, a cut plot caption).
     - low
     - Each statement corrected from its run.
     - A read of the README, datasheet and design notes against the run's
       values.csv.
   * - 31
     - Equal gate networks alone cannot reach the -30 dB supply rejection
       first planned: with the gate node held ideally quiet the figure
       still peaks at -11.3 dB.
     - medium
     - The row holds what the psrr bench shows after the fix.
     - As 21.

The repaired core read for silicon and for its mode changes
-----------------------------------------------------------

The repaired design was read once more with the readers' own decks, on the
circuits and their waveforms, the drawn core and its extraction, and the
model, measurement code and documents. No row of the specification failed,
but twelve faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With VDD up, EN low for 20 ns took the stack from 3.13 to 7.34 mA at
       ss_hot and from 3.76 to 11.2 mA at ff_cold for about 0.5 us. IREF_M1
       came back at once while vb2 refilled about 20 times slower, so M2D
       could not conduct and M1 restarted with too much gate drive. The
       function bench's own 20 ns TEST_EN pulse did the same unseen.
     - medium
     - gm_bias holds IREF_M1 at VSS until a sense device on IREF_B2 sees
       vb2 most of the way up, so M1's gate never runs ahead of its mirror
       after any off time.
     - The startup bench's EN-low pulses of 20 ns, 100 ns, 500 ns and 2 us
       and the project row restart_peak (at most 1.3, every corner); the
       function bench reads the largest branch current over each whole
       dwell.
   * - 33
     - M1's source sat on LS and M1D's on VSS, so the mirror read 7.3 to
       7.5 through Ls's DC drop. With 0.1 ohm of DC resistance in Ls the
       stack rose 7 to 10%, past the branch window at ff_cold.
     - medium
     - M1D's source on LS in M1's own rows, the reference resized for the
       exact ratio, and Ls's DC resistance a parameter of the lumped model
       with its loss at f0 kept.
     - The project row stack_low_ls_resistance (sp.stack_ma at ff_cold with 0.1 ohm,
       inside the branch window), and the design notes' stack change
       between 0.1 ohm and the Q-8 value at tt and ff_cold.
   * - 34
     - The layout took 2x of the kit's current-density limits, which are
       given at Tj = 90 C. Black's law asks 2.7 to 3.3x at 125 C for the
       same life, and eleven branch segments sat at exactly 2x.
     - medium
     - Every DC-branch segment sized against the limit derated to 125 C
       (n = 2, Ea = 0.85 eV, 3.30x), with wider VDD and X routes and a
       met3 strap over the S band.
     - scripts/em_table.py, which reads at least 1 on every branch segment
       against the derated limit.
   * - 35
     - The model's NF agreed with the transistors by construction: F1 and
       stage two's output noise were the macro's own ``.noise`` grouped by
       stage.
     - medium
     - Each stage's noise factor in closed form from its sources'
       densities.
     - A unit test in which doubling R_Lg moves F1 by the computed amount,
       and the model's NF beside the transistors' at every corner in the
       datasheet.
   * - 36
     - Every deck printed f0_mhz, but nothing read it outside the model
       bench, so a deck back on a literal 1.227 GHz would let every L1 row
       read the L2 figure.
     - medium
     - Project rows hold f0_mhz between 1575.4 and 1575.5 in the L1 runs
       of every bench that has L1 rows.
     - Those rows. A recorded run with the sp deck's f0 fixed at 1.227 GHz
       fails f0_sp_l1 while every other L1 row of that run passes (design
       notes).
   * - 37
     - The open-ATEST checks flagged only 0.5 uA and 50 mV, while the leak
       before the pull-down was 36 nA, and IBIAS_MON's 10 uA flowed into the
       pull-down in normal and gain-test modes.
     - low
     - gm_bias's monitor output is switched off on its drain side while
       deselected, test_mux keeps its pull-down, and the function bench
       holds an open ATEST to 5 nA from its 0.9 V force in off and normal
       modes, and to 5 mV on its 1 Mohm meter in off mode after power-up.
     - The function bench at every corner. Two recorded runs at ss_hot:
       with the pull-down alone reverted it reports no error, because the
       switched-off output no longer drives IBIAS_MON; with the pull-down
       and the switch both reverted it reports 4 errors (9.67 nA in each
       normal dwell).
   * - 38
     - The datasheet's table dropped or misplaced sampled rows, its test
       example used a superseded constant, and several figures came from
       superseded runs.
     - medium
     - Each sampled entry keeps its corner and statistic, the example is
       written from the run with the deck's constant, and the figures are
       taken from the landed run.
     - Unit tests of the table writer on a small values file with one
       entry of each form, and of the example's constant against the deck.
   * - 39
     - The f0 rows prove the frequency, not the band state: with the banks
       in L2 state most L1 rows still pass.
     - medium
     - Each deck prints the band state that its circuit saw, the lower and
       the higher of the two bank switches' gates over VDD in its own run.
       The banks close for L2, so rows hold the lower gate above 0.9 with
       BAND low and the higher within 0.1 of VSS with BAND high.
     - band_state_BENCH and band_state_BENCH_l1 for sp, noise, p1db,
       detector, test_mode, function and the model. One recorded run with
       the sp deck's BAND line tied low at band 1 failed band_state_sp_l1
       while f0_sp_l1 passed (design notes, Band select).
   * - 40
     - With M1D's source on LS, LS carries 9/8 of the stack, about 5.0 mA at
       the fast, low-resistor crossing, against the 4.4 mA that LS was
       sized for.
     - medium
     - LS and its straps sized at their own current, and M1D's new
       connection for about 0.56 mA.
     - scripts/em_table.py with the LS rows at their own current.
   * - 41
     - M1D on LS adds its drain noise at LS, about 0.1 dB of NF at ss_hot,
       and the model had no term for it.
     - low
     - F1's closed form includes M1D's drain noise at LS.
     - The noise bench at ss_hot in both bands, and a model unit test in
       which M1D's gm moves F1 by the computed amount.
   * - 42
     - Folding the pair's gate node into the start-up figure would break
       the 2 us target of the branch current's settling.
     - low
     - startup.settle_us stays on the branch current, and the gate node's
       settling within 5 mV is a figure of its own.
     - The startup bench prints both at every corner.
   * - 43
     - The model's 1 dB rule reads 0.0 to 0.9 dB above the extracted p1db
       row, not 0.7 to 0.9 dB.
     - low
     - The datasheet labels the model's IP1dB as IIP3 less 9.6 dB and
       gives its offset from the run's values.
     - A read of the datasheet against the run's values.csv.
   * - 44
     - Two claims held only as benched: open ATEST leaks well over 5 nA
       near VDD at 125 C; about 1 nH supply inductance fails phase error at
       ff_cold.
     - medium
     - README and datasheet name the conditions.
     - A read of both documents.
