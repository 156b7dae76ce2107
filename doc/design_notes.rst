Design notes
============

These are the failures we met while building the macro and drawing
lna_core, each with its cause and the fix that the design now carries.
Figures are from ``signoff sim`` runs of the named bench, on the schematic
for the first cut and on the extracted lna_core once it was drawn, unless a
note says otherwise.

lna_core
--------

Stack current off by 10% between our own decks and sign-off
   Our first sizing decks ran plain ngspice, while signoff starts ngspice
   with ``set ngbehavior=hsa``. The same netlist then read 3.38 mA in one and
   3.74 mA in the other. Every design deck now carries an ``.spiceinit`` with
   that line, and sizes were redone under it.

VB34 replica had no headroom at 1.71 V
   The plan sets VB34 with a diode-connected replica fed from a PMOS current
   source. With the lvt pair's VGS of about 0.9 V at a source voltage near
   0.7 V (body effect included), VB34 comes to about 1.64 V at ss and -40 C,
   which leaves 70 mV for the current source at 1.71 V. The pair's gates are
   now taken to VDD through 5.5 kohm and bypassed with 5 pF, so S sits one VGS
   below the supply and takes all the headroom that the pair leaves. The
   stack current is still set by M1 alone.

Mirror ratio moved with the finger width
   The diode M1D first had fingers of a different width than M1, and the two
   landed in different model bins. M1D now has the same 5.6 to 6 um fingers
   as M1. The ratio still moves from 32.0 to 34.5 over the corners, because
   M1's 1.75 ohm of Ls series resistance and its drain voltage are not
   replicated exactly.

Noise figure at ss and 125 C was 4.6 dB with Ls of 1.8 nH
   M1's share of the noise goes as Ls squared for a matched input, and R_X's
   share goes as Ls for a fixed gain to X. Ls is now 1.4 nH, with C1 reduced
   to 0.9 pF and Lg raised to 11.5 nH to keep the match. NF at ss_hot went
   from 4.61 dB to 3.9 dB.

Input compression at -27.7 dBm with a gm/ID 12 pair
   A wider pair (gm/ID 12) gave 1.1 dB more gain and 0.14 dB less noise, but
   the pair itself compressed first: at ss and -40 C the gain to X stayed
   flat while the stage from X to the outputs fell 1 dB at 116 mV on X. The
   pair is now 36 um (gm/ID 8.5), as the plan asked.

Imbalance of 1.05 dB at ss and 125 C
   Loads of 288 and 324 ohm left the pair's drains about 0.35 V above S at
   ss, 1.71 V and 125 C with the resistors at their high corner. The N side
   then lost output resistance and gain. The loads are now 210 and 243 ohm.
   The imbalance spread over corners fell from 1.2 dB to 0.47 dB and the
   input 1 dB point at ss and -40 C rose from -25.1 to -22.3 dBm.

Gain to X above the plan's window
   The plan holds the gain from half the EMF to X at 16.5 to 18.5 dB so that
   M2 limits compression. With the fixes above, compression is set by the
   pair and the output headroom, not by M2, and the 1 dB point is about
   -22 dBm at every corner. We kept R_X at 155 ohm (about 20 dB to X),
   which keeps the noise figure at ss_hot below 4 dB.

Stability figure near 1 at 100 MHz
   mu is least at the bottom of the band, where the output coupling caps and
   the mixer's 10 kohm gate bias make the output port nearly lossless, so mu
   tends to 1/abs(S22). S12 is below -78 dB over the band. This is no failure,
   but it leaves no room for the plan's target of 1.2.

Supply ripple reached the mixer differentially
   g3 reached VDD through 5.5 kohm onto 5 pF and g4 through a further
   22 kohm onto C4 and X, so the two gates saw the supply unequally. The
   psrr bench (supply to V(RF_OUTP - RF_OUTN) from 1 to 100 MHz, mixer loads
   in place) read -6.54, -7.13, -5.66 and -5.99 dB at tt, ss_hot, ss_cold
   and ff_cold, at 8 to 13 MHz. Both gates now take their DC from one node,
   gate_bias, filtered by 64 kohm from VDD onto a 5.2 pF MIM, through equal
   2 kohm resistors. With C4 the 2 kohm puts g4's corner near 40 MHz, so g4
   follows X's ripple only above it. At tt the worst figure went from
   -9.7 dB with 22 kohm gate resistors to -11.6, -13.2, -14.7 and -16.0 dB
   with 8, 4, 2 and 1 kohm, while the gain fell from 27.0 to 26.4 dB. We
   took 2 kohm, which costs 0.4 dB of gain and 0.1 to 0.2 dB of NF at
   ss_hot. The four corners then read -14.67, -15.15, -15.14 and -13.78 dB,
   at 52 to 79 MHz, and the project's row psrr holds -13 dB. What is left
   comes through the drains: S and X ride VDD at -10 to -14 dB. These are
   ``signoff sim ... psrr --schematic`` runs on the circuit work at commit
   c488f41.

   One further remedy was tried at tt. A low-frequency path from X to VSS
   (about 300 ohm in series with a 5.2 pF MIM) improved the figure from
   -14.5 to -15.2 dB but cost 2.6 dB of gain, so it was not kept. Holding
   gate_bias ideally quiet in a scratch deck read -13.8 dB, slightly worse,
   which shows that a supply-independent gate bias would not help either.

lna_core layout
---------------

Magic adds a capacitance across every MIM
   Magic keeps capm on a plane of its own, so its extraction sees met4 over
   met3 through the capm and adds 84 aF/um2 across each capacitor, 4.3 to
   4.8% of its value under a full met4 top plate. The real capm shields the
   two metals, so we take the added part as an artefact of the extraction. The top plate is now a comb of 1.2 um met4 fingers about
   10 um apart, which leaves 1.4 to 2.1% (32.6 fF on a 31.5 um square,
   14.1 fF on C_L1), as read from ``signoff extract`` of single capacitors.

Phase error of 6.7 degrees at ss_hot on the extracted core
   With C_L1 at 18 um the extracted core read 1.8, 6.7, 5.3 and 1.6 degrees
   at tt, ss_hot, ss_cold and ff_cold (``signoff sim`` of the sp bench at
   commit e12994b with the first layout uncommitted), against 0.1 to
   4.5 degrees on the schematic with its wire estimates. The error is
   mostly L1 against C_L1, and moves by about 4.4 degrees per um of C_L1's
   side. Signed, it ran from -1.6 degrees at ff_cold (low capacitors) to
   +6.7 degrees at ss_hot (high capacitors). Runs of the same decks with
   C_L1's size edited in a copy of the extracted netlist gave:

   .. list-table::
      :header-rows: 1

      * - C_L1 side (um)
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - 17.0
        - -1.5
        - +2.3
        - +2.0
        - -4.2
      * - 17.5
        - +0.2
        - +4.5
        - +3.6
        - -2.9
      * - 18.0
        - +1.8
        - +6.7
        - +5.3
        - -1.6

   C_L1 is now 17.25 um in both views, which reads 0.67, 3.37, 2.80 and
   3.56 degrees on the extracted core at commit 0d17008.

Lg retuned on the extracted core
   The extracted core at tt read its least S11 over the band, -14.61 dB,
   with Lg at 11.0 nH, from a ``signoff sim --at lg=...`` sweep of 10.6 to
   12.0 nH (-14.20 dB at the old 11.5 nH). After the change to C_L1 the
   same sweep still put the least S11 at 11.0 nH (-14.54 dB). Lg is held at
   11.0 nH in every bench and corner.

Lg retuned after the layout repairs
   With C_B's plates swapped, the 1:8 mirror drawn in M1's rows and the
   pair's filtered gate bias, we swept Lg again on the extracted core at tt
   in the L2 state, in 0.1 nH steps from 10.0 to 12.0 nH with ``signoff sim
   ... sp --at lg=...``. gm_bias came from the circuit branch at 40ea2c6,
   whose reference feeds the 1:8 mirror (a 3.40 mA stack). The worst S11
   from 1.217 to 1.237 GHz was least at 10.8 nH, and the curve is flat near
   it:

   .. list-table::
      :header-rows: 1

      * - Lg (nH)
        - Worst S11 over the band (dB)
        - Gain (dB)
      * - 10.7
        - -13.79
        - 25.90
      * - 10.8
        - -13.84
        - 25.89
      * - 10.9
        - -13.83
        - 25.89
      * - 11.0
        - -13.78
        - 25.88

   Lg is now 10.8 nH in every bench and corner.

Layout fault candidates
   One half of the pair drawn with narrower fingers of the same total
   width passes LVS, but moved no row: with M4 as 12 fingers of 3 um, 36 of
   1 um or 72 of 0.5 um in a copy of the extracted netlist, the imbalance at
   ss_hot went from 0.27 to at most 0.40 dB and the phase error by at most
   0.1 degree. A coupling from outn to X needs about 25 fF to push the phase
   error at ss_hot past 8 degrees (7.9 degrees at 20 fF, 10.2 at 30 fF), more
   than a plausible route over the X strap gives. RL_N drawn as two series
   segments of half its length passes LVS, which merges them to the right
   length, while the second pair of heads adds about 73 ohm. One run of the
   sp bench on that extraction (commit 0d17008 with the patch) read an
   imbalance of 1.99, 1.38, 2.10 and 2.27 dB at tt, ss_hot, ss_cold and
   ff_cold, so that is the planted layout fault. Redrawn against the
   repaired layout, the same patch reads 2.01 dB at tt (commit 9644889 with
   the patch, gm_bias from the circuit branch at 40ea2c6), against 0.04 dB
   without it.

Extracted node capacitance
   From the tt extraction at commit a545d65, X carries 133 fF in all, 59 fF
   of it to d1 inside the cascode. S carries 46 fF, and the pair's drains
   56.0 and 55.8 fF. M1's gate carries 38 fF to VSS.

C_B's bottom plate on M1's gate
   C_B's bottom plate, which alone faces the substrate, sat on g1, where it
   couples substrate noise into the most sensitive node and adds to the
   fixed capacitance that the input bank works against. Its bottom plate is
   now on RF_IN and its top plate on g1, in the layout and in the netlist,
   where the kit's model and Magic both take the top plate as the first
   terminal. ``signoff extract`` at tt gave g1 86.0 fF to VSS and 268 fF in
   all before the swap (commit 8430ac1), and 38.2 fF to VSS and 226 fF in
   all after it (commit a545d65), while RF_IN's capacitance to VSS rose
   from 7.5 to 61.4 fF. What g1 keeps is its own wiring, from C_B's last
   finger to C1, RB1 and the gate bars in M1's rows.

Current density at 125 C
   The kit gives its DCCURRENTDENSITY limits at a junction temperature of
   90 C and no rule for other temperatures, while the specification runs to
   125 C. We derate the limits by Black's law, MTTF in proportion to
   J^-n exp(Ea/kT), with n = 2. For the same life at 125 C the density must
   fall by exp(Ea/(2k) (1/363.15 K - 1/398.15 K)), which is 2.67 at
   Ea = 0.7 eV and 3.30 at 0.85 eV, the usual range for aluminium-copper.
   We take the worst case, 3.30, and every limit below is the techlef's
   divided by it. The factor and the branch currents are held in
   ``layout/currents.py``, which the layout script and
   ``scripts/em_table.py`` both read.

   .. list-table::
      :header-rows: 1

      * - Branch
        - Current (mA)
      * - Stack (M1, M2, the pair, L1 and the loads)
        - 4.4
      * - Each half of the pair and its load
        - 2.2
      * - M1D
        - 0.55
      * - LS and its straps (the stack and M1D, 9/8 of the stack)
        - 4.95

   The stack's 4.4 mA is the highest over corners and crossings. With
   M1D's source on LS, LS carries the reference as well, so its spines,
   bar and plate are sized for 4.95 mA.

   At this factor the met3 VDD rail and the met4 VDD and X routes widen
   from 1.295 to 2.14 um, M1's met2 source spines from 1.575 to 2.92 um,
   the pair's met1 drain tracks from 1.05 to 1.73 um and its met2 exits
   from 1.575 to 2.595 um. The d1 bridge takes 8 via3 cuts instead of 6. A
   met3 strap as wide as the S band runs over it from the S pin to the far
   end of the pair, with via2 along its whole length, and the S pin moves
   onto it. The pair's drain risers carry met3 over their met2, because a
   0.64 um met2 riser is the widest that the drains' pitch allows and
   carries only 0.54 mA at 125 C against 0.73 mA. The taller tracks moved
   the loads up by 1.36 um. The VDD route along the top and down to the
   pin widens away from the decoupling capacitors, so that it stays clear
   of their capm.

   Where two metals run stacked with vias along their whole length, the
   table shares the current between them by the techlef's sheet
   resistances (0.125 ohm/sq on met2, 0.047 ohm/sq on met3), so the met3
   strap over the S band carries 3.20 of the 4.4 mA. The table below is
   printed by ``python3 scripts/em_table.py build/gds/lna_core.gds`` at
   commit 89e7d01. The script exits with an error when a segment reads
   below 1 or a probe finds no shape.

   .. list-table::
      :header-rows: 1

      * - Segment
        - Net
        - Layer
        - Current (mA)
        - Width (um) or cuts
        - Limit at 125 C (mA)
        - Ratio
      * - M1 source strip, via1 in the band
        - LS
        - via
        - 0.092
        - 8
        - 0.70
        - 7.67
      * - M1 source strip, mcon
        - LS
        - mcon
        - 0.092
        - 16
        - 1.75
        - 19.04
      * - M1 source strip, licon
        - LS
        - licon
        - 0.092
        - 17
        - none in the techlef
        - 0.005 mA a cut
      * - M1 source strip, met1
        - LS
        - met1
        - 0.092
        - 0.26
        - 0.22
        - 2.41
      * - M1D source strip, via1 in the band
        - LS
        - via
        - 0.092
        - 8
        - 0.70
        - 7.67
      * - M1D source strip, mcon
        - LS
        - mcon
        - 0.092
        - 16
        - 1.75
        - 19.04
      * - M1D source strip, licon
        - LS
        - licon
        - 0.092
        - 17
        - none in the techlef
        - 0.005 mA a cut
      * - M1D source band, beside the mirror
        - LS
        - met2
        - 0.138
        - 2.85
        - 2.42
        - 17.59
      * - M1 source band, half a row
        - LS
        - met2
        - 1.238
        - 2.85
        - 2.42
        - 1.95
      * - M1 source spine, one side
        - LS
        - met2
        - 2.475
        - 2.92
        - 2.48
        - 1.00
      * - LS spine onto the bar, left, via2
        - LS
        - via2
        - 2.475
        - 35
        - 5.09
        - 2.06
      * - LS spine onto the bar, right, via2
        - LS
        - via2
        - 2.475
        - 35
        - 5.09
        - 2.06
      * - LS bar under the cascode
        - LS
        - met3
        - 2.475
        - 2
        - 4.12
        - 1.67
      * - LS through C1's bottom plate to the pin
        - LS
        - met3
        - 4.950
        - 22.9
        - 47.19
        - 9.53
      * - M1 drain band, half a row
        - d1
        - met2
        - 1.100
        - 2.85
        - 2.42
        - 2.20
      * - d1 strap onto the band, via2
        - d1
        - via2
        - 1.100
        - 14
        - 2.04
        - 1.85
      * - d1 strap
        - d1
        - met3
        - 1.100
        - 1
        - 2.06
        - 1.87
      * - d1 strap onto the plate, via2
        - d1
        - via2
        - 1.100
        - 14
        - 2.04
        - 1.85
      * - d1 bridge, via3
        - d1
        - via3
        - 1.100
        - 8
        - 1.16
        - 1.06
      * - M2 drain strip, via1 in the band
        - X
        - via
        - 0.183
        - 8
        - 0.70
        - 3.83
      * - M2 drain strip, mcon
        - X
        - mcon
        - 0.183
        - 16
        - 1.75
        - 9.52
      * - M2 drain band, one side
        - X
        - met2
        - 2.200
        - 2.85
        - 2.42
        - 1.10
      * - M2 drain stack, left, via2
        - X
        - via2
        - 2.200
        - 35
        - 5.09
        - 2.31
      * - M2 drain stack, left, via3
        - X
        - via3
        - 2.200
        - 35
        - 5.09
        - 2.31
      * - M2 drain stack, right, via2
        - X
        - via2
        - 2.200
        - 35
        - 5.09
        - 2.31
      * - M2 drain stack, right, via3
        - X
        - via3
        - 2.200
        - 35
        - 5.09
        - 2.31
      * - X bar between the stacks
        - X
        - met4
        - 2.200
        - 2.85
        - 5.87
        - 2.67
      * - X route to the pin
        - X
        - met4
        - 4.400
        - 2.14
        - 4.41
        - 1.00
      * - S strap from the pin
        - S
        - met2
        - 1.202
        - 3.15
        - 2.67
        - 2.22
      * - S strap from the pin, met3
        - S
        - met3
        - 3.198
        - 3.15
        - 6.49
        - 2.03
      * - pair source band
        - S
        - met2
        - 1.202
        - 3.15
        - 2.67
        - 2.22
      * - pair source band, met3 strap
        - S
        - met3
        - 3.198
        - 3.15
        - 6.49
        - 2.03
      * - S strap onto the band, via2
        - S
        - via2
        - 3.198
        - 357
        - 51.93
        - 16.24
      * - pair source strip, via1
        - S
        - via
        - 0.733
        - 9
        - 0.79
        - 1.08
      * - pair source strip, mcon
        - S
        - mcon
        - 0.733
        - 16
        - 1.75
        - 2.38
      * - pair source strip, licon
        - S
        - licon
        - 0.733
        - 17
        - none in the techlef
        - 0.043 mA a cut
      * - pair source strip, met1 over the band's edge
        - S
        - met1
        - 0.336
        - 0.34
        - 0.29
        - 0.86
      * - pair drain strip, met1 at its band's edge
        - outp, outn
        - met1
        - 0.434
        - 0.34
        - 0.29
        - 0.66
      * - pair drain strip, mcon
        - outp, outn
        - mcon
        - 0.733
        - 16
        - 1.75
        - 2.38
      * - pair drain strip, licon
        - outp, outn
        - licon
        - 0.733
        - 17
        - none in the techlef
        - 0.043 mA a cut
      * - pair drain strip, via1
        - outp, outn
        - via
        - 0.733
        - 7
        - 0.62
        - 0.84
      * - pair drain riser
        - outp, outn
        - met2
        - 0.200
        - 0.64
        - 0.54
        - 2.71
      * - pair drain riser, met3
        - outp, outn
        - met3
        - 0.533
        - 0.64
        - 1.32
        - 2.47
      * - pair drain riser onto its met3, via2
        - outp, outn
        - via2
        - 0.533
        - 18
        - 2.62
        - 4.91
      * - pair drain riser onto its track, via1
        - outp, outn
        - via
        - 0.733
        - 10
        - 0.88
        - 1.20
      * - pair drain track
        - outp, outn
        - met1
        - 1.467
        - 1.73
        - 1.47
        - 1.00
      * - pair drain track onto the exit, outp, via1
        - outp
        - via
        - 1.467
        - 40
        - 3.52
        - 2.40
      * - pair drain track onto the exit, outn, via1
        - outn
        - via
        - 1.467
        - 40
        - 3.52
        - 2.40
      * - pair drain exit
        - outp
        - met2
        - 2.200
        - 2.595
        - 2.20
        - 1.00
      * - exit onto RL_P's head, via1
        - outp
        - via
        - 2.200
        - 48
        - 4.22
        - 1.92
      * - exit onto RL_N's head, via1
        - outn
        - via
        - 2.200
        - 48
        - 4.22
        - 1.92
      * - RL_P's head at outp, mcon
        - outp
        - mcon
        - 2.200
        - 96
        - 10.47
        - 4.76
      * - RL_P's head at outp, licon slots
        - outp
        - licon
        - 2.200
        - 8
        - none in the techlef
        - 0.275 mA a cut
      * - RL_P's head at VDD, mcon
        - VDD
        - mcon
        - 2.200
        - 96
        - 10.47
        - 4.76
      * - RL_P's head at VDD, licon slots
        - VDD
        - licon
        - 2.200
        - 8
        - none in the techlef
        - 0.275 mA a cut
      * - RL_N's head at VDD, mcon
        - VDD
        - mcon
        - 2.200
        - 96
        - 10.47
        - 4.76
      * - RL_P's head onto the rail, via1
        - VDD
        - via
        - 2.200
        - 72
        - 6.33
        - 2.88
      * - RL_P's head onto the rail, via2
        - VDD
        - via2
        - 2.200
        - 45
        - 6.55
        - 2.98
      * - RL_N's head onto the rail, via1
        - VDD
        - via
        - 2.200
        - 72
        - 6.33
        - 2.88
      * - RL_N's head onto the rail, via2
        - VDD
        - via2
        - 2.200
        - 45
        - 6.55
        - 2.98
      * - VDD rail
        - VDD
        - met3
        - 4.400
        - 2.14
        - 4.41
        - 1.00
      * - VDD rail onto met4, via3
        - VDD
        - via3
        - 4.400
        - 36
        - 5.24
        - 1.19
      * - VDD riser from the rail
        - VDD
        - met4
        - 4.400
        - 2.14
        - 4.41
        - 1.00
      * - VDD route along the top
        - VDD
        - met4
        - 4.400
        - 2.14
        - 4.41
        - 1.00
      * - VDD route down to the pin
        - VDD
        - met4
        - 4.400
        - 2.14
        - 4.41
        - 1.00

   The widened routes sit at 1.00 (the met3 and met4 routes at 2.14 um,
   M1's spines, the pair's drain tracks and exits), and the next lowest are
   the d1 bridge at 1.06, the pair's source strip via1 at 1.08 and M2's
   drain band at 1.10. At this first cut three rows stayed below 1, all
   inside the pair's strips, and the script failed. A strip at the pair's 0.48 um pitch
   holds one 0.34 um met1 line and one via1 column, and a strip shared by
   two fingers carries 0.73 mA. The drain strip's 7 via1 cuts read 0.84
   (9 are needed), its met1 at the edge of its via band 0.66 and the source
   strip's met1 0.86. Moving the via bands cannot close them, because both
   bands at full count would need about 6.1 um of the 6 um finger and the met1
   at each band's edge would still carry more than its 0.29 mA. Shorter
   fingers do not help, because a strip's current and its room for cuts
   both scale with the finger's width. The rows close with wider contacted
   strips in the pair (about 0.6 um of diffusion, with two via1 columns and
   met1 as wide), which changes the pair's sd, its drain junctions and its
   extracted capacitance. The pair is now drawn so (the balun pair's
   strips at 125 C, below).

Mirror context
   M1D was a three-finger island of 5.6 um fingers 79 um from M1, 0.31 to
   1.27 um from its diffusion edges, while M1's fingers sat up to 23 um in.
   The extraction writes no sa or sb, so no bench saw the kit's stress
   terms. M1D is now 6 fingers in the middle of each M1 row and M2D 6
   fingers in the middle of M2's row, each row one diffusion of 64 gates
   with a dummy gate on VSS between each half and the mirror and 4 dummies
   at each end. ``bench/checks/mirror_context.sp`` gives each device its
   drawn sa, sb and sd at tt, with an ideal reference at 3.5 mA over the
   size ratio, against the same stacks with the stress terms left out, as
   the extraction sees them. The ratio is M1's current over the reference
   times the size ratio (one plain ngspice run at commit 62daf9c):

   .. list-table::
      :header-rows: 1

      * - Geometry
        - M1 with stress (mA)
        - M1 without (mA)
        - Ratio with stress
        - Ratio without
        - Context factor
      * - M1D on its own island, 1:34.3
        - 5.40
        - 3.67
        - 1.543
        - 1.048
        - 1.473
      * - M1D in M1's rows, 1:8
        - 3.53
        - 3.56
        - 1.010
        - 1.017
        - 0.993

   The old geometry put M1 47% high, as the review found with the real
   bias (4.96 against 3.50 mA). The new one leaves it 0.7% low. The rest of
   the ratio's distance from 1 is the cascodes' drain voltages (d1 and dd1
   differ by 13 to 14 mV in the deck), not the layout.

M1D's source on LS
   M1D's twelve fingers stay in the middle of the two M1 rows, with the
   same 6 um fingers, the same neighbours and the same 4 dummies at each row
   end, so every finger keeps its drawn sa, sb and sd. Its source strips are
   now LS strips, and each M1 row's met2 source band runs whole from one LS
   spine to the other, over M1D's fingers. M1D's 0.55 mA reaches the
   spines through that band, 0.14 mA on each side of the mirror in each
   row. The met3 column and the met2 drop that took M1D's sources to VSS
   are gone.

   The dummy gate between each M1 half and M1D now has LS on both sides.
   In the lower M1 row its gate stays on VSS. In the upper row it took its
   gate from the mirror's outer source strip, which is now LS, so every
   terminal of those two dummies is on LS. The netlist follows the drawing:

   .. list-table::
      :header-rows: 1

      * - Instance
        - Terminals (d g s)
        - Drawn
      * - XMDLS
        - LS VSS VSS
        - row-end dummies of both M1 rows, 24 um
      * - XMDLL
        - LS VSS LS
        - beside M1D in the lower M1 row, 12 um
      * - XMDLU
        - LS LS LS
        - beside M1D in the upper M1 row, 12 um

   The LVS drops a device whose every terminal is on one net, in the
   layout and in the schematic alike, so XMDLU is dropped on both sides. A
   dummy with LS on both sides and its gate on VSS is kept and compared by
   size: with all four such dummies written as one 24 um line, the match
   failed against the 12 um drawn in the lower row (``signoff extract
   signoff/lna_core.toml lna_core``). With the three lines above it passes.

   The mirror check deck (``bench/checks/mirror_context.sp``, one plain
   ngspice run at tt, commit 89e7d01) now also gives the rows an LS node
   through Ls's DC resistance, with M1D's sources on VSS as first drawn in
   the rows and on LS as drawn now. The ratio is M1's current over the
   reference times the size ratio, 1 for an exact copy:

   .. list-table::
      :header-rows: 1

      * - M1D's source
        - Ls at its Q-8 DC resistance (1.35 ohm)
        - Ls at 0.1 ohm
      * - VSS
        - 0.933
        - 1.003
      * - LS
        - 1.009
        - 1.010

   With M1D on VSS the ratio moved by 7.0% between the two resistances
   (7.46 against 8.03 in terms of the 1:8 ratio). With M1D on LS it moves by
   0.03%. The stress terms are unchanged, since no finger moved: the deck's
   context factor still reads 0.993 and the ratio with the ideal, grounded
   sources 1.010.

Antenna check
   signoff runs no antenna rules, so we ran Magic's own once on the drawn
   core (the GDS of commit 89e7d01 read into Magic with the kit's magicrc,
   flattened, extracted and ``antennacheck``). It found no violation. To
   see that the check acts, the same script on a test cell with a 200 um
   met2 line on a 0.15 um2 gate reported a ratio of 496 against the limit
   of 400. The kit's rule for met1 to met4 is a sidewall ratio of 400 (2200
   with a diode). g4's largest antenna is C4's met3 bottom plate, whose
   sidewall (about 131 um of perimeter, 0.845 um thick) is about 20 times
   M4's 5.4 um2 of gate.

Extracted figures after the changes
   ``signoff sim signoff/overt_balun.toml sp --corner CORNER`` and ``noise
   --corner tt`` on the extracted core at commit 89e7d01, in the L2 state,
   with gm_bias as at c34c206 (its reference not yet resized for the exact
   ratio):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - Stack (mA)
        - 3.67
        - 3.35
        - 4.22
      * - Gain (dB)
        - 25.94
        - 25.31
        - 25.51
      * - Worst S11, 1.217 to 1.237 GHz (dB)
        - -14.34
        - -12.16
        - -14.32
      * - mu
        - 1.037
        - 1.049
        - 1.029
      * - Imbalance (dB)
        - 0.032
        - 0.296
        - 0.194
      * - Phase error (deg)
        - 0.73
        - 3.41
        - 3.71

   NF at tt reads 2.70 dB. The stack rose from about 3.40 to 3.67 mA at tt
   because the mirror now copies at 8 where the Ls drop held it at 7.3 to 7.5,
   and at ff_cold it reads 4.22 mA, above the function window until the
   reference is resized. The better S11 at tt comes with that larger gm.
   A sweep of Lg at tt (``signoff sim ... sp --corner tt --at lg=...``,
   same commit) read a worst S11 over the band of -14.07, -14.34, -14.53,
   -14.66 and -14.57 dB at 10.6, 10.8, 11.0, 11.2 and 11.4 nH, with the
   gain within 0.02 dB, so the best Lg moved up by about 0.4 nH for 0.3 dB.
   Lg stays at 10.8 nH until the resized reference sets the stack again. The
   planted split-load fault, redrawn against this layout, still passes LVS
   and reads an imbalance of 1.94 dB at tt (``signoff sim ... sp --corner
   tt`` on a patched copy).

The balun pair's strips at 125 C
   The pair's inner strips are now 0.6 um of diffusion between gates, with
   one licon and mcon column, met1 0.6 um wide and two via1 columns. The
   outer strips keep the 0.31 um end, 0.34 um met1 and one via1 column,
   since each carries one finger. The dummies take the same 0.75 um gate
   pitch. The common centroid is unchanged, so the islands and dummies now
   stand 1.48 um apart and the pair is 5.67 um wider, about its own centre
   line, so the loads, the output risers' capacitors and the VDD heads stay
   where they were. C_L1 and RG4 move out by 2.835 um on the left and RG3 on
   the right, and the g3, g4, gate_bias and S straps follow the pair's
   edges. The drain exits stop 0.3 um short of the other net's next riser,
   and the met4 risers to C_OP and C_ON moved inside the exits. At the first
   try they sat on the exits, whose via1 then overlapped the riser stacks'
   via1 (36 via.2 errors in ``signoff run signoff/lna_core.toml --only
   drc``).

   M3 and M4 in the netlist now carry the drawn junctions, which the
   extracted fingers sum to exactly (``signoff extract
   signoff/overt_balun.toml lna_core``, commit 871a481): ad = 10.8 um2,
   as = 10.92 um2, pd = 39.6 um and ps = 51.64 um, against 5.22, 6.96, 37.74
   and 50.32 before. ``python3 scripts/em_table.py build/gds/lna_core.gds``
   at 871a481 exits 0. The pair's rows read 1.68 for the drain strip's 14
   via1 cuts, 1.17 for its met1 at the band's edge, 1.51 for the source
   strip's met1 and 2.16 for its 18 via1 cuts. The lowest rows are the eight
   routes sized to the limit at 1.00, then the d1 bridge at 1.06 and M2's
   drain band at 1.10. DRC, LVS and PEX pass (``signoff run
   signoff/lna_core.toml --only drc,lvs,pex``, same commit).

   The wider strips moved the phase error by 0.21 degrees at most with C_L1
   at 17.25 um (``signoff sim signoff/overt_balun.toml sp --corner CORNER``
   on the extracted core, the work tree of 871a481 before the trim). C_L1 is
   now 17.3 um in both views, which brings ss_hot and ff_cold within 0.25
   degrees of each other. The stack reads 3.67 mA at tt because gm_bias's
   reference is not yet resized.

   .. list-table::
      :header-rows: 1

      * - Run
        - Imbalance tt / ss_hot / ff_cold (dB)
        - Phase error tt / ss_hot / ff_cold (deg)
      * - 89e7d01, C_L1 17.25 um
        - 0.032 / 0.296 / 0.194
        - 0.73 / 3.41 / 3.71
      * - wider strips, C_L1 17.25 um
        - 0.028 / 0.303 / 0.192
        - 0.86 / 3.20 / 3.80
      * - 871a481, C_L1 17.3 um
        - 0.027 / 0.306 / 0.192
        - 0.70 / 3.42 / 3.67

   At 871a481 the gain reads 25.90, 25.26 and 25.49 dB and the worst S11
   in the band -14.34, -12.16 and -14.33 dB at tt, ss_hot and ff_cold. The
   no_cl1 and split_load fault patches were regenerated against the new
   lines, and all three layout and netlist faults apply and build with
   ``make -B gds``.

gm_bias
-------

pfet of W 0.42 um and L 20 um stopped ngspice at ss
   BSIM4 reported that Pclm is not positive. The start-up pull-up is now two
   W 0.5 um, L 8 um devices in series.

Start-up injector stayed on at -40 C
   A quarter-size sense device let the start-up node sit at 0.86 V. The
   sense device is now a full copy of the loop's M1.

VGS/R loop rang at ff and 125 C
   The two-transistor VGS/R loop needs more headroom than 1.71 V leaves at
   ss and -40 C. We use a current-difference loop instead, with a 3.3 pF MIM
   on its VGS node, because with 0.8 pF it rang at ff and 125 C.

Branch current over the resistor corners
   Both parts of the reference go as 1/R, so the resistor corners alone move
   every output by -13% and +19%. No sum of V/R currents holds 3.3 mA within
   10% there. IREF_M1 is set 6% above nominal, which keeps the four sign-off
   corners within 8% (3.06 mA at ss_cold, 3.56 mA at ff_cold). The fast, hot,
   low-resistor crossing at 1.71 V reads 4.05 mA and 22.8 dB of gain.

Restart
-------

A short power-down used to overdrive the core. With VDD up, EN low for
20 ns took the stack from 3.06 to 7.33 mA at ss_hot, a peak of 2.39 times
its settled value, and 100 ns, 500 ns and 2 us gave 2.27, 1.20 and 1.14
(startup bench at ss_hot on the schematic, commit 13c96f7 with the hold
device removed in a scratch copy). IREF_M1
comes back within nanoseconds of BIAS_EN, while vb2 refills through R_V2
with only IREF_B2's 20 uA into lna_core's 2 pF. Until vb2 is up M2D cannot
conduct, IREF_M1 rises towards 1.5 V and M1 restarts with far too much gate
drive.

gm_bias now holds IREF_M1 at VSS until vb2 is most of the way up. The hold
device (Xhold, W 2 um) is driven by a node that a weak, always-on long pfet
pulls up and a sense nfet on IREF_B2 pulls down. IREF_B2 sits within 0.1 V
of vb2 while vb2 charges, because R_V2 is about 4.9 kohm, so the sense
sees vb2 without touching lna_core. A small pfet on BIAS_EN (Xhold_set)
sets the node within a few nanoseconds of power-down, so a 20 ns pulse
starts held too. Nothing flows in off mode, because IREF_B2 is low then, and
the pull-up draws 1.1 to 2.2 uA in normal mode. The trip point (the hold
node at half the supply, from a DC sweep of the sense and pull-up at each
corner) against vb2's settled value from the operating point:

========  ===========  ==============  =====
Corner    Trip (V)     vb2 settled (V) Ratio
========  ===========  ==============  =====
tt        0.876        1.075           0.81
ss_hot    0.904        1.075           0.84
ss_cold   0.811        1.138           0.71
ff_cold   0.839        1.066           0.79
========  ===========  ==============  =====

The startup bench keeps settle_us as before (the branch current within 2%
from the supply ramp and from EN) and adds EN-low pulses of 20 ns, 100 ns,
500 ns and 2 us with VDD up, each followed by at least 5.5 us. A chain of
pulse sources puts a breakpoint every 5 ns from each EN-low edge to 2 us
after EN returns, so the peak is read at that step while the rest of the
run stays coarse. restart_peak is the largest stack current over its
settled value over all four pulses, and a project row holds it to 1.3 at
every corner. gate_settle_us is the pair's gate node (gate_bias) back within
5 mV after EN returns, a figure of its own with a 6 us target. One corner
takes about 30 s on one core.

================  =====  ======  =======  =======
Figure            tt     ss_hot  ss_cold  ff_cold
================  =====  ======  =======  =======
settle_us         1.87   2.11    2.01     1.93
restart_peak      1.000  1.000   1.000    1.000
gate_settle_us    2.46   3.31    2.86     1.84
================  =====  ======  =======  =======

These are ``signoff sim signoff/overt_balun.toml startup --schematic`` runs
at commit 13c96f7. At 1.55 V and ss_cold the 20 samples of
startup_low_supply settle in 2.19 to 2.38 us, and their restart peaks read
1.000 to 1.022.

In the 20 ns case at ss_hot the hold node reaches 1.68 V within 5 ns of
BIAS_EN falling, IREF_M1 stays below 0.06 V while it is held, vb2 passes
0.96 V about 300 ns after EN returns, and the stack then rises to its
settled value in about 0.7 us without overshoot. The stack itself stops
within 20 ns of EN falling, because vb2 is pulled down and M2 opens the
branch.

The function bench now takes the largest stack current over each whole on
dwell as well as the end of each dwell, and holds it to the window's top,
3.96 mA. Its own 20 ns TEST_EN pulse in monitor mode is a restart too. The
stack is read in L1, because Ls now carries M1's reference as well. The RF
burst swings L1's current by about 0.1 mA, so the peak skips the burst. A
logic edge moves the stack by about 0.07 mA for a nanosecond, which sets
the highest peak at ff_cold (3.936 mA in the gain-test dwell).

Mirror against the board
------------------------

M1D's source is on LS beside M1's, so Ls's DC drop is common to both and
the 1:8 ratio is exact. The lumped Ls takes its DC resistance as the
parameter ls_rdc, which defaults to its Q-8 series value at 1.227 GHz
(1.349 ohm), so every bench reads as before. The loss above ls_rdc sits
across 100 nH, 770 ohm at f0, so it acts at f0 and vanishes at DC.

With the exact ratio the old reference put the stack at 3.67 mA at tt. We
cut IREF_M1 from 67 PTAT and 93 VGS/R units to 61 and 85, which keeps their
ratio and so the shape over temperature. The stack then sits as follows,
with Ls's DC resistance at its Q-8 value and at 0.1 ohm (sp bench,
schematic, commit 13c96f7, the 0.1 ohm runs with ``--at ls_rdc=0.1``):

===========  ============  =============  ======
Corner       Q-8 (mA)      0.1 ohm (mA)   Change
===========  ============  =============  ======
tt           3.362         3.363          +0.06%
ss_hot       3.064
ss_cold      2.931
ff_cold      3.862         3.867          +0.11%
===========  ============  =============  ======

Before the ratio was corrected the same change moved the stack by +7.4% at
tt and +10% at ff_cold. The ff_cold stack is set 2.5% below the window's
top rather than back at its old 3.76 mA, because the mismatch spread at
ss_cold needs the lower edge's margin. A project row holds the ff_cold
stack with 0.1 ohm between 2.64 and 3.96 mA.

M1D's drain noise now enters at LS. At ss_hot the noise figure reads
3.81 dB at L2 and 6.37 dB at L1 with M1D on VSS (commit c7fab25), 3.78 and
6.26 dB with M1D on LS and the old reference (commit c34c206, 3.67 mA at
tt), and 3.96 and 6.52 dB with the resized reference (commit 13c96f7). So
the move and the resize cost 0.15 dB in each band against c7fab25, of
which the lower stack is part. The L1 figures are of the core without its
band banks. All are noise bench runs on the schematic.

Phase margin of the bias loop, supply rejection, power and spread after the
resize (schematic, commit 13c96f7):

=========================  =====  ======  =======  =======
Figure                     tt     ss_hot  ss_cold  ff_cold
=========================  =====  ======  =======  =======
Bias-loop phase margin     79.9   74.0    92.4     85.7
psrr (dB)                  -14.4  -15.0   -14.6    -13.4
Power (mW)                 7.00
=========================  =====  ======  =======  =======

The stack's sigma over mean at ss_cold is 3.21% over the row's 20 samples
(2.767 to 3.105 mA), and the function bench reports no error in any of
them. Input compression reads -21.91, -22.94, -22.48 and -21.33 dBm at tt,
ss_hot, ss_cold and ff_cold (p1db bench, schematic), against -21.5,
-22.5, -21.7 and -20.9 dBm before the resize with lna_core extracted. psrr at ff_cold reads -13.11 dB at commit c34c206
already, so its margin to the -13 dB row was lost by moving M1D and not by
the resize.

ATEST
-----

gm_bias's IBIAS_MON output now goes through a pfet switch (Xmon_switch) on
the mirror's drain side, driven by SEL_MON_B from mode_logic, so its 10 uA
is no longer spent in test_mux's pull-down in normal and gain-test modes.
The switch's gate sits at VSS when selected, so it runs as a cascode with
the mirror's drain about one VSG above ATEST. test_mux keeps its pull-down,
so IBIAS_MON never floats.

The design's own leak at ss_hot, the worst corner, in the function bench
(schematic, commit 13c96f7): in off mode after power-up, on the meter
alone, ATEST reads 2.67 mV. That is mostly charge from the supply ramp
still decaying through the meter's 10 us time constant, since tt and
ss_cold read 2.48 and 2.45 mV. With the tester's 0.9 V force in off and
normal modes, ATEST draws -0.46 nA. The open-ATEST checks are therefore
held at 5 nA and 5 mV, where they were 0.5 uA and 50 mV.

Two runs at ss_hot on scratch copies test the tighter checks. With test_mux's
pull-down removed alone, the bench reports no error (-0.18 nA in normal
mode), because the switched-off mirror no longer drives IBIAS_MON towards
VDD. With the pull-down removed and the mirror output wired straight to
IBIAS_MON again, as before either fix, it reports 4 errors: 9.67 nA in each
normal dwell against 5 nA. The old 0.5 uA check passed that leak.

Bias loop
---------

The VGS/R loop in gm_bias (Xpa, Xma, Xmc, Xmc2, Xpe, Xmp, R_V and C_V) is
opened at Ma's gate. gm_bias_break holds the whole block with that point
brought out as two ports, VGS and MA_GATE, and gm_bias ties them together.
The bias_loop bench wires the top level's blocks around gm_bias_break, so
the loop sees its own beta multiplier, the mirror outputs and their loads in
lna_core, rf_detector and test_mux. It injects a series voltage and then a
shunt current at the break, both zero at DC, and combines the two runs by
Middlebrook's double-injection formula. The operating point is the closed
loop's (a 3.486 mA stack at tt, as the sp bench reads).

The figures are from ``signoff sim signoff/overt_balun.toml bias_loop`` at
commit 0d17008 with uncommitted changes, and the crossings from the make
crossings run above.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain, dB
     - Unity gain, MHz
     - Phase margin, deg
   * - tt
     - 20.0
     - 4.66
     - 76.7
   * - ss_hot
     - 22.4
     - 4.51
     - 70.6
   * - ss_cold
     - 15.2
     - 2.27
     - 91.1
   * - ff_cold
     - 17.3
     - 4.61
     - 82.8
   * - xss_cold_low
     - 15.0
     - 3.69
     - 88.2
   * - xff_hot_low
     - 22.4
     - 6.98
     - 64.4
   * - xff_hot_high
     - 22.8
     - 4.54
     - 69.4
   * - xss_hot_low
     - 22.5
     - 7.24
     - 64.3

The margin is least at 125 C, where Ma carries the most current and the
crossover moves up to about 7 MHz. A single injection through 1 MH and 1 F
at the same point read the same margins within 0.6 degrees at the sign-off
corners (schematic lna_core, commit e12994b with uncommitted changes).

Stack current spread over mismatch
   At ss_cold the stack current's sigma over 60 mismatch samples was 5.92%
   of its mean on the schematic (the extracted core read about 7%, and the
   review 8.5%). We split it by zeroing one group's mismatch at a time in a
   scratch copy: without M1D and M2D it fell to 3.29%, without gm_bias to
   4.72%, without the PTAT diode Xm3 alone to 4.99%, and without the
   IREF_M1 output devices it stayed at 5.91%. So the 1:34 M1D carried about
   4.9% and gm_bias about 3.6%, nearly all of it Xm3. M1D and M2D are now
   1:8 copies drawn in M1's and M2's rows, and the beta multiplier has four
   units a branch (Xm3 and Xm4 at W 32) instead of two. IREF_M1 grew to 67
   PTAT and 93 VGS/R units, which keeps the old shape over temperature, and
   Xmc2 and Xpe went to four times Mc's current, because the wide outputs
   had pulled vgs_gate's pole near the loop's unity gain (52 degrees of
   phase margin at ss_hot). The spread at ss_cold is now 3.34% over the
   row's 20 samples (2.745 to 3.115 mA) and 2.59% over 60, and power at tt
   rose from 6.57 to 7.15 mW.

   With the mirror ratio now held at about 7.4 at every corner (it used to
   swing from 28.8 to 34.3 with the finger geometry), gm_bias's resistor
   spread reaches the stack directly: 3.40 mA at tt, 3.14 at ss_hot, 2.95 at
   ss_cold and 3.83 at ff_cold, inside the function bench's 2.64 to 3.96 mA
   window. These are schematic runs on the circuit work at commit 3d1936a.

Start-up bench passed a core that never started
   At 1.55 V and ss_cold the old core sat at 0.19 to 0.24 mA in every
   sample, yet settle_us read 3.5 to 4.4 us and passed, because the bench
   measured settling to whatever final value it found. The startup bench
   now reports the whole 30 us run when the final current is outside the
   function bench's window, so a stuck core fails the row.

Start-up needed more than the minimum supply
   The injector tied the PMOS diode's gate to the NMOS diode's gate, so it
   drew current only above VSG plus VGS, about 1.62 V at ss and -40 C. It is
   replaced by Xstart_pull, an nfet from ptat_gate to VSS gated by the
   startup node, which pulls the PMOS gates down so that they drive M1's
   diode, and needs one VGS. At 1.55 V and ss_cold all 20 samples settle in
   2.09 to 2.34 us at 2.70 to 3.03 mA (the row startup_low_supply), and from
   a 1 ms ramp to 1.55 V all 20 start (a scratch deck). The startup row at
   1.8 V reads 1.76 to 2.02 us at the four corners against 1.3 to 1.8 us
   before.

rf_detector
-----------

Detector signal half of the estimate
   At gm/ID 21.6 n U_T is about 46 mV, not the 38 mV first assumed, and the
   gate capacitance was larger than planned. The devices moved to L 0.25 um
   and the divider to 28 fF over 30 fF, which passes 0.36 of each output.

Detector bench took 2 min 15 s a corner
   A breakpoint clock at a twelfth of the RF period made ngspice cut its step
   to a tenth of the breakpoint spacing. Without it the bench takes about
   65 s, and a fixed 16 ps step reads the gain 0.1 dB higher at tt.

ATEST leaked through the deselected monitor gate
   IBIAS_MON floated to VDD while it was not selected, so both open switches
   saw the full supply, and ATEST leaked 36 nA at 0 V and 9.7 nA at 0.9 V at
   ss_hot in normal mode (the comment claimed 10 nA). test_mux now pulls
   IBIAS_MON to VSS through a small nfet driven by SEL_MON_B, and the
   leakage is 0.34 and 0.39 nA. The monitor current is unchanged.

Wire estimates on the schematic blocks
   gm_bias and rf_detector had no wire loads. They now carry estimates: 20
   to 30 fF on gm_bias's outputs, 15 fF on the mirror gate buses and 5 fF on
   beta_gate and vgs, and in rf_detector 10 fF on each output tap, 3 fF on
   gate_p, gate_n and gate_r and 20 fF on DET_OUT. On the schematic the
   detector error moved from 0.03 to 0.30 dB at tt and from 0.80 to 0.48 dB
   at ss_cold. The conversion constant was then recalibrated at tt with
   ``make calibrate`` on the repaired macro, from 0.5138 to 0.4757.

mode_logic and the function bench
---------------------------------

Equal outputs merged in synthesis
   ``read_slang`` flattens by default and ABC merges equal functions, so
   DET_EN and SEL_DET came out on one net. The first synthesis script kept
   the hierarchy through mapping and ran no ``opt_merge`` after flattening.
   In the OpenROAD flow ``SYNTH_HIERARCHICAL = 1`` keeps each output gate a
   module of its own, and ``scripts/spice_from_yosys.py`` now fails if one
   cell drives two outputs.

Port order of the written netlist
   Yosys' ``write_spice`` writes Liberty pin order with no power pins, so a
   short script writes the subcircuit in the kit's SPICE port order.

Die of 40 by 40 um would not take the power grid
   The platform's met5 straps need a core about 29 um tall (PDN-0185), so
   the die is 50 by 50 um for ten cells. The flow itself runs in about 20 s
   of the 50 s that ``make logic`` takes (``make logic`` at commit 55258fc
   with the flow scripts uncommitted).

Two buffers added by the flow
   nor2_2 and nor2b_2 may drive at most 86 fF at the slow corner in the
   kit's Liberty, below the 100 fF that the SDC puts on every output. repair_design buffered
   BIAS_EN_B, whose real load on the two start-up pfets is about 75 fF, and
   SEL_MON, whose real load is about 20 fF. The buffers are kept, because
   the routed netlist is what every whole-circuit bench simulates.

ORFS keeps old stages
   The flow reruns a stage only when its inputs change, and the design
   configuration is not one of them, so ``flow/run_flow.sh`` starts from an
   empty work folder each time.

RF sine aliased in the function bench
   With no TMAX a SIN source sets no breakpoints, and ngspice stepped over
   whole periods (about 50 points in a 1 us burst). A bench-side pulse source
   now puts a breakpoint every fortieth of a period during the burst only.
   Against a fixed 20 ps step to 12.1 us (5 min 52 s), the bench read
   26.646 dB and the fixed step 26.642 dB at tt.

Transmission gates weak at mid-rail at ss and -40 C
   Both halves of a gate are near threshold at 0.9 V. The IBIAS_MON path
   drops 0.15 V at 8.8 uA, which gm_bias tolerates, so the gates are sized
   10/20 um and not larger.

Band select
-----------

BAND low closes both banks for GPS L2 and BAND high opens them for GPS L1,
with Lg held at 10.8 nH. The input bank (XCBI, about 0.89 pF, in series with
the 180 um switch XMBI whose source sits on LS) lies across C1, and the tail
bank (the 90 um lvt switch XMBT on the X side, then XCBT, 0.23 pF) across
C_L1. mode_logic drives each switch gate through 30 kohm, and 100 kohm holds
each open bank's inner node at its switch's DC. Unless a note names another
run, figures are from ``signoff sim signoff/overt_balun.toml BENCH --corner
CORNER --samples 0``, with L2 / L1 in each cell.

Input switch noise at ss_hot
   The closed switch's resistance in series with the bank loads g1 like a
   shunt resistor. At 90 um NF at ss_hot in L2 read 4.56 dB on the
   schematic, against 4.08 dB with no bank at all, so the switch is 180 um
   (4.33 dB on the schematic, 4.72 dB extracted). The plan had put the
   switch's cost below 0.1 dB. The model's split gives the switch 5.5% of
   F - 1 at ss_hot, about 0.17 dB.

Phase error at the first sizes
   With C_L1 at its L2 size and the tail bank beside it the tail resonated
   too low in both states, and the phase error read 10.2 / 11.8 deg at tt on
   the schematic. C_L1 is now 13.8 um, so that with the open bank's residue
   it resonates L1 at 1.57542 GHz, and XCBT (10.5 um) makes up the rest at
   L2. RL_P went from l 2.4 to 2.45 um, because L2 reads high on RF_OUTP and
   L1 high on RF_OUTN. On the extracted core the phase error then reads 0.74
   / 0.28 deg at tt and at most 3.79 deg (ff_cold, L2).

The extraction tuned the L1 state low
   With C1 at 9.5 um the extracted wiring on g1 put the L1 state's S11
   minimum at 1.489 GHz at tt (1.460 at ss_hot), 86 MHz below f0, where the
   schematic had it centred. S11 still met -8 dB in the L1 band (-14.6 dB),
   but the planted bank fault (the input bank open in L2) then read s11 at
   -7.95 dB at tt and -8.01 dB at ss_hot, so its catch was a matter of a few
   hundredths of a dB. C1 is now 4 um and XCBI 21 um, so the sum at L2 is
   kept and the L1 state moves up: its minimum sits at 1.581 GHz at tt and
   1.565 GHz at ss_hot, S11 in the L1 band reads -18.1 and -16.1 dB, and the
   fault reads -6.24, -6.07 and -5.98 dB at tt, ss_hot and ff_cold (runs on
   the extracted core of the working tree that became commit 5086a13, whose
   netlist comments alone changed after the runs, and in a copy of it with
   the patch applied for the fault). The cost is NF at ss_hot in L2, 4.72 to 4.82 dB, because
   more of Ct now comes through the switch. The model bench with the patch
   reads model_s11 at -6.18 dB at tt against the transistors' -6.24 dB.

The p1db bench read a closed tail bank as partly open
   At the top input levels the tail switch's gate follows X through its own
   capacitance by about a quarter of the supply, so the extremes of the gate
   over the record read 0.745 of VDD in L2. The p1db bench now takes each
   record's mean gate voltage for its band state (0.99999 and 0.0010 at
   ss_cold). The startup bench's tail gate reaches 1.14 of the supply for a
   moment when the stack restarts, which no row holds.

The model without the banks
   Before the banks were in the model, its gain at L2 was 2.64 dB off the
   transistors and its S11 read -7.18 dB against -16.5 dB (tt, schematic).
   The model now takes each switch's channel conductance and capacitances
   from its operating point and removes the bank's inner node, which leaves
   an admittance across the bank's ends and one from each end to ground. It
   never reads the band parameter, so a switch whose gate sits at VSS is an
   open bank in the model too.

Rows at band 0
   A row written with ``at = {band = 0}`` makes signoff run the bench a third
   time at each corner, beside the plain run and the band 1 run, with the
   same figures as the plain run. The model's rows are therefore written
   without ``at`` for L2 and with ``at = {band = 1}`` for L1.

Band state in every deck
   Each bench prints bank_gate_min and bank_gate_max, the lower and the higher
   of the two switch gates over the supply, from its own run. Because the
   banks close for L2, the rows hold the lower gate at 0.9 or above with
   BAND low and the higher within 0.1 of VSS with BAND high. The plan's
   Benches section and the design review's finding on band state give the
   opposite thresholds, written for gates that rise with BAND. One recorded
   run of the sp deck with its Vband line tied low, ``sp --corner tt
   --schematic --samples 0 --at band=1`` on the circuit branch's commit
   5bdfb5a, failed band_state_sp_l1 (1.0) while f0_sp_l1 passed at
   1575.42 MHz. The same run read a phase error of 12.87 deg and S11 of
   -8.58 dB. Note that ``--at band=1`` also judges the L2 row
   band_state_sp at band 1, where it misses by design.

Band switching in the function bench
   After the last normal dwell BAND flips at 80.5 us and returns at 83 us. A
   burst starts 0.3 us after each edge and its gain is read over its last 20
   periods, so the gain must have settled within about 0.4 us. A burst 2 us
   after the first edge gives the other band's steady gain. A gain below
   18 dB or more than 1 dB from the steady gain, or a bank gate on the wrong
   rail, counts in mode_errors. At tt on the schematic the gains after each
   edge were within 0.02 dB of the steady ones.

The function bench's run time
   The band switching adds 3.5 us with three more bursts, each with a
   breakpoint every fortieth of a period, and a function run now takes
   about 9 minutes of one core. The clean-clone ``.ci/run`` of commit
   0bc44b3 took 99 minutes of wall time on 8 cores with nothing else
   running (overt_balun's spec check 5261 s, its faults 346 s), against 68
   minutes for commit 408ca7f. The 20 mismatch samples of the function
   bench at ss_cold are the largest share.

Drawing the banks
   The input bank sits under the cascode in the space that C1 gave up, the
   switch beside C1 with its LS band directly under the LS bar, so the LS
   side of Ron is a few microns of met3. It is one row of 36 fingers, because
   a second row would have put half its LS strips a row away from the bar.
   The hold resistor stands under the switch and the gate resistor beside
   it. The tail switch stands on the cascode's X bar with its drain dropping
   onto X on met4, and XCBT's bottom plate runs to the pair's source band
   beside C_L1 without touching C_L1's plate, so the C_L1 fault still leaves
   the tail bank in place. The first DRC runs failed on the MIM rules
   (capm.2b between bottom plates of different nets, capm.11 from a MIM to
   foreign met3) and on wide-metal spacing between the switch's bands
   (m3.3cd, m4.5ab). Each switch has its own tap ring strapped to the
   cascode's, and both MIMs sit away from the pair. The banks carry no DC
   current, and scripts/em_table.py still reads at least 1.00 on every DC
   segment with the LS pin moved off C1's plate.

Behavioural model
-----------------

The model (``model/``) is a chain of closed forms along the signal path,
each a short function with its equation: Zin, S11 and G1 from the series
input network, the cascode's share alpha of M1's current into Z_X, the pair's
currents from the KCL at S, then the loads and the output couplings. Device
operating points come from a deck on the schematic macro at the run's corner
and band, the resistors and MIM capacitors from the kit's models at their
netlist sizes (each placed alone in the same deck), the inductors from their
L and Q, and the wire capacitance at the core's nets from the extraction.
The gain it is compared with is simulated on the extracted macro in the same
bench. The whole bench takes about 45 s a corner and band.

Named terms the plain closed forms lacked
   With the plan's forms and the devices' gate-row capacitances alone, the
   model read 0.56 dB above the transistors at tt (a scratch comparison on
   the parameters of one tt run). We found each missing piece by removing it
   both from the closed forms and from a nodal solution of the same
   parameters, and added it as a named term: M1's gds working into d1, which
   swings 1.3 times the gate; M2's gate held by C_V2 alone, 63 ohm at f0, so
   that vb2 follows d1 and X (0.3 dB); the pair's source diffusion of 1.8 ohm
   (0.2 dB); Miller Cgd4 on the C4 divider (0.1 dB) and Cgd4's feedforward
   into outn (1.6 degrees of phase error); and the extracted capacitance
   across M1 (119 fF from LS to d1), M2 and the tail. BSIM4's
   transcapacitance matrix is not symmetric, but taking each node's own
   charge row moved the gain by less than 0.05 dB. The model then reads
   0.01 to 0.16 dB from the extracted macro at the four corners in both
   bands.

G1 from the input network
   At tt the model's G1 is 72.7 mS, the plan's 2 Rin / abs(Rs + Zin) times
   1/(w0 Ls) with Rin the real part of Zin gives 75.2 mS, and 1/(w0 Ls)
   alone 92.7 mS. The shortcut is 1.5 to 3.1 dB off over the corners and the
   plan's form up to 0.7 dB (ss_hot), where Cgb1, Miller Cgd1 and gmb1 take
   their share, so the model keeps the series network.

Model IIP3 against two tones
   The model fits each stage's a1 and a3 from -48 to -36 dBm, at least
   12.4 dB below the stage's own 1 dB point at every corner, and gives
   -11.86 dBm at tt. ``make two-tone`` drives the extracted macro at tt with
   two tones of -40 dBm at 1226 and 1228 MHz, reads IM3 56.2 to 56.4 dB
   below the tones and gives -11.85 dBm (265 s), both on the core before
   this round's repairs (the model's work at commit e572766). The earlier fit
   from -40 to -23 dBm read -12.9 dBm, because its top level sat 1 dB from
   the 1 dB point. On the repaired macro the two tones give -11.23 dBm
   (``make two-tone`` at commit 647a742, 502 s) against the model's
   -11.16 dBm at tt (``make check`` at commit b347b80).

Decks run by hand read another operating point
   signoff runs ngspice with ``ngbehavior=hsa``. A deck run by hand without
   it read a stack of 3.32 mA at tt instead of 3.49 mA (schematic macro,
   the model's parameter deck run with ``ngspice -b`` and under signoff,
   while the model was built, before commit 2131861). The model bench's
   own decks run under signoff and inherit the setting, and
   ``scripts/gmid.py`` sets it for the gm/ID tables.

Model noise and compression
   The model's noise comes from a ``.noise`` run on the schematic, grouped
   per stage, so its NF reads 0.02 to 0.15 dB below the extracted core's
   (2.64 from the model against 2.71 dB from the noise bench on the
   extracted core at tt, and 3.99 against 4.13 dB at ss_hot, both in
   ``make check`` at commit b347b80). A cubic has no AM-PM, so the model's input
   sweep has a flat phase, and its gain is held at the cubic's peak above
   about -10 dBm rather than turning over.

The model's planted fault
   ``tests/faults/cb_not_drawn.patch`` types C_B with a side of 6.3 um in the
   netlist and leaves the layout as drawn, as happens when a schematic edit
   never reaches the layout. The model, which reads C_B from the netlist,
   predicts a gain near 9 dB while the extracted macro reads 26.4 dB at tt,
   and model_agreement failed by 16.3 to 17.4 dB at the four corners (the
   faults check of ``.ci/run`` on a clean clone of commit 056cf84). After the
   model's rewrite the patched run at ss_cold stopped with an infinite fit
   margin, because stage one's cubic now expands there, so the fault was not
   caught (``make check`` at commit b347b80). An expanding stage's margin is
   now taken to a 1 dB rise in gain. On a patched
   copy at commit 2131861, ``signoff extract`` of the lna_core configuration
   stopped on the LVS mismatch of XCB's area. The fault entry reruns the
   model row alone.

Model noise from the device densities
   The model's noise figure is now built from each source's own density,
   carried along the signal path by the same equations that give the gain.
   Each model device (M1, M1D, M2, M3, M4 and both mixer devices) is simulated
   alone at the terminal voltages that it has in the macro, with its drain
   held, and a ``.noise`` run reads its short-circuit drain noise at f0. We
   use that density as it is, not gamma times gm, because the kit's BSIM4
   noise (``tnoimod = 1``) also holds body-resistance and 1/f parts that a
   gamma would miss. At tt, M1's density is 1.69 times 4kT·gm1. BSIM4
   reports its terminal voltages inside the diffusion resistors, so the deck
   adds the drain current's drop on those back. Each device alone then draws
   its current in the macro to better than 0.1% at tt. The resistors
   contribute 4kTR at the run's temperature (R_Lg, R_Ls, R_B1, R_X, the loads,
   R_L1's loss, both pair gate resistors and the mixer bias resistors).

   Stage one's noise factor is taken from the short-circuit currents into X.
   Every source in front of M1's drain (R_Lg, R_Ls, R_B1, M1D and M1
   itself) enters as a voltage or a current in M1's gate loop, and a current
   into LS (from R_Ls or M1D) acts in that loop as Z_S times itself. The
   cascode's alpha then takes M1's drain current to X. M1D's source is on LS,
   so it loads LS with its gm (divided by 1 + gm1D/Y_ref, because its gate
   is held by C_B1 alone), and that load is also in Zin, S11 and G1. Stage
   two's noise is taken with X grounded, and the current that the pair pushes
   into X is then applied through stage one's output admittance and the
   pair's gain. The two stages are joined by Friis, with stage two's noise
   factor taken from a source of stage one's output impedance.

   Two named terms were missing from the first closed form. M2's channel
   noise leaves through d1's whole admittance, C_d1 together with M1's drain,
   which is degenerated by LS and fed back through Cgd1, and not through C_d1
   alone. This raised M2's share of F - 1 from 0.010 to 0.034 at tt against
   0.033 in the macro's own ``.noise``. R_G4's noise reaches the outputs
   through M4's gate (0.009 against 0.008). We also take stage one's noise
   with X shorted and not open. On an open X, M2's drain conductance shares
   R_X's current differently from M1's, so R_X read 0.096 where the macro
   reads 0.078. With X shorted it reads 0.078.

   The macro's own ``.noise`` is still run on the schematic in the same bench.
   It is kept in each run's record beside the model's term-by-term shares,
   and no figure of it enters the model. The model reads 0.01 to 0.06 dB
   below the noise bench at every corner and band. Most of the gap is M1's
   term, 3 to 9% below the macro's and largest at L1, which we have not
   traced. M1D on LS costs 0.12 dB of NF and 0.19 dB of gain at L2, and
   0.11 dB of each at L1 (the model at tt with M1D's terms removed).

   .. list-table:: NF (dB), the model bench against the noise bench, both on the schematic
      :header-rows: 1

      * - Corner
        - Model, L2
        - Noise bench, L2
        - Model, L1
        - Noise bench, L1
      * - tt
        - 2.510
        - 2.527
        - 4.055
        - 4.096
      * - ss_hot
        - 3.758
        - 3.782
        - 6.230
        - 6.257
      * - ss_cold
        - 1.941
        - 1.967
        - 3.464
        - 3.519
      * - ff_cold
        - 1.741
        - 1.749
        - 2.605
        - 2.643

   The model's figures are from ``signoff sim signoff/overt_balun.toml model
   --corner CORNER --schematic`` at commit fb6e651. The noise bench's figures
   are from ``signoff sim signoff/overt_balun.toml noise --corner CORNER
   --schematic`` on the netlists of commit c34c206, which fb6e651 leaves as
   they are. model_agreement then reads 0.14, 0.19, 0.17 and 0.08 dB at L2
   and 0.13, 0.18, 0.18 and 0.07 dB at L1 (tt, ss_hot, ss_cold, ff_cold,
   schematic core).

Model runs on the schematic
   A netlist whose lna_core has no capacitors is taken as the schematic, with
   no wire capacitance, only when that lna_core is the schematic's line for
   line. Any other netlist without capacitors still stops the bench, so an
   extraction that has lost its capacitors cannot pass as a schematic.

The model's IP1dB is a rule
   The model prints its 1 dB point as model_ip1db_rule_dbm, which is IIP3
   less 9.6 dB, the rule for a memoryless cubic. It is not a compression
   figure of its own. On the extracted core the rule read 0.70, 0.03, 0.88
   and 0.93 dB above the p1db bench at tt, ss_hot, ss_cold and ff_cold (the
   design review's fourth round, at main c7fab25). model_iip3 is the model's
   own figure and is never measured on the transistors.

Two-tone reduction, side by side
   The two-tone reduction pairs each tone with the IM3 product beside it
   (2 f_low - f_high with f_low, 2 f_high - f_low with f_high) and prints
   the IIP3 of each side. iip3_dbm is now the lower side, not the mean,
   and iip3_side_spread_db gives the difference. The earlier tests all had
   equal sides, so a tone read against the other side's product would have
   passed. The new test gives the tones unequal gains and products 8 dB
   apart, in both orders of the tone file and with either product the
   stronger. Swapping the products, or the tones, between the sides fails
   four of its cases (checked on a patched copy of the reduction).
   ``make two-tone`` has not been rerun with the new reduction.

Benches
-------

Every deck ran at 1.227 GHz whatever the band
   The decks and the p1db post script typed 1.227 GHz as a literal, so a row
   run at band = 1 would have measured L2 and passed. bench/band.sp now
   derives f0, the S11 band and the wide band from the band parameter, each
   deck sets band=0 ahead of it and prints f0_mhz, and the p1db deck writes
   f0 to f0_hz.txt for its post script, which fails without it. In the CI
   run at commit a6a89fd all 48 runs at band = 1 printed f0_mhz = 1575.42,
   and every L2 figure read as before the change at tt (the sp bench at
   commit 8430ac1 against the run at 056cf84).

Source resistor read 317 K in the noise bench
   The fixture's source resistor carried ``temp=16.85`` to hold it at 290 K.
   In ngspice 45 a resistor's ``temp=`` sets its noise temperature to that
   value plus 300.15 K, whatever the circuit temperature (a plain deck read
   317.0 K at 27 C and at 125 C, and ``temp=-100`` read 200.15 K). Every NF
   so far was therefore read about 0.1 to 0.2 dB high. The source resistor
   is now noiseless (``noisy=0``) and the bench adds its 290 K noise in the
   formula, F = 1 + v_in^2 / (4 k T0 50). A unit test runs the bench's own
   source line and formula on a series resistor at 290 K and reads
   10 log10(1 + R/50) within 0.01 dB for 10 and 200 ohm. With the fix,
   ``signoff sim`` of the noise bench read 2.46 dB at tt (2.68 dB before)
   and 3.73 dB at ss_hot (3.90 dB before).

p1db levels read before they settled
   Each level ran 25 ns from the operating point at a fixed 20 ps step. The
   mixer gate bias (10 kohm into C_out), RG4 into C4 and RG3 into CG3 move
   with the signal and settle over about 50 ns, so the highest levels read
   high. Each level now runs 160 ns with the step set by truncation error,
   and a breakpoint clock every fortieth of a period over the last 20 ns,
   whose second half is the record. The table compares the gain at ss_cold
   from three decks run with ``signoff sim`` on the schematic (the old deck
   at commit 2e29750, the new deck and the new deck stretched to 300 ns).
   The new bench takes about 100 s a corner.

   .. list-table::
      :header-rows: 1

      * - Level (dBm)
        - 25 ns record (dB)
        - 160 ns record (dB)
        - 300 ns record (dB)
      * - -30
        - 28.908
        - 28.912
        - 28.913
      * - -26
        - 28.656
        - 28.651
        - 28.651
      * - -22
        - 27.875
        - 27.808
        - 27.805
      * - -20
        - 27.082
        - 26.980
        - 26.974
      * - -16
        - 24.561
        - 24.455
        - 24.440
      * - Input 1 dB point (dBm)
        - -22.57
        - -22.80
        - -22.81

Frequency rows read the L1 runs
   Every deck prints the frequency that it ran at, but only the model bench
   used to check its own. A deck that slipped back to a literal 1.227 GHz
   would let every L1 row read the L2 figure and pass. Project rows now hold
   f0_mhz between 1575.4 and 1575.5 MHz in the L1 runs of every bench that
   has L1 rows (sp, noise, p1db, detector, test_mode, function and model),
   read from the same runs. To show that they catch such a slip, we ran a
   copy of the sp deck with ``.param f0=1.227e9`` and ``.csparam f0=1.227e9``
   after the fixture, from a copy of the configuration (``signoff sim ... sp
   --corner tt --schematic --at band=1``, at commit c34c206). f0_sp_l1
   missed at 1227 MHz, while gain_l1, s11_l1, stability_l1, imbalance_l1,
   phase_error_l1 (1.66 degrees, the L2 figure) and their mismatch rows all
   passed. The frequency still does not prove the band state, which comes
   with the banks.

Sampled rows in the tables
   The table writer used to read only rows named ``_mismatch`` and put them
   under tt, so stack_spread, startup_low_supply and the L1 mismatch rows
   were blank in the datasheet (phase_error_mismatch_l1 among them, while it
   failed), and function_modes_mismatch, run at ss_cold, stood under tt. It
   now reads each entry's place as signoff writes it (corner, conditions such
   as vdd=1.55, sample number or statistic) and prints it under its corner,
   as the worst of its samples or with the statistic it is judged by. A unit
   test feeds it one entry of each form. The datasheet's test-mode example
   is written by the same script from the detector run at tt and the
   constant in ``bench/detector_constant.sp``, and a unit test holds the
   datasheet's constant to the deck's (the example used 0.5138 against the
   deck's 0.4757, which read the gain 0.33 dB low).

Crossings
---------

The sign-off corners take low resistors only with fast transistors at -40 C
and 1.89 V, and high resistors only with slow ones. ``make crossings`` runs
each block's shortest bench at four more points that the specification's
ranges allow, from a configuration that it writes under ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - xss_cold_low
     - ss
     - -40 C
     - 1.71 V
     - low
   * - xff_hot_low
     - ff
     - 125 C
     - 1.71 V
     - low
   * - xff_hot_high
     - ff
     - 125 C
     - 1.71 V
     - high
   * - xss_hot_low
     - ss
     - 125 C
     - 1.89 V
     - low

The figures below are from make crossings at commit 0d17008 with uncommitted
changes, with the extracted lna_core and every other block on its schematic.
The p1db bench runs at xss_cold_low alone, because the slow, cold corner sets
compression.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - xss_cold_low
     - xff_hot_low
     - xff_hot_high
     - xss_hot_low
   * - gain, dB (sp)
     - at least 18
     - 26.80
     - 22.21
     - 23.47
     - 24.49
   * - S11, dB (sp)
     - at most -8
     - -17.33
     - -12.55
     - -9.32
     - -15.35
   * - mu (sp)
     - at least 1
     - 1.032
     - 1.029
     - 1.044
     - 1.032
   * - imbalance, dB (sp)
     - at most 1
     - 0.214
     - 0.269
     - 0.514
     - 0.105
   * - phase error, deg (sp)
     - at most 8
     - 3.62
     - 5.22
     - 4.13
     - 4.93
   * - input 1 dB point, dBm (p1db)
     - at least -28
     - -21.38
     -
     -
     -
   * - settling, us (startup)
     - at most 10
     - 1.53
     - 1.30
     - 1.59
     - 1.09
   * - bias loop phase margin, deg (bias_loop)
     - at least 45
     - 88.2
     - 64.4
     - 69.4
     - 64.3
   * - detector error, dB (detector)
     - at most 3
     - 0.05
     - 1.33
     - 0.62
     - 1.20
   * - gain, dB (function)
     - at least 18
     - 26.78
     - 22.19
     - 23.45
     - 24.47
   * - mode errors (function)
     - at most 0
     - 10
     - 10
     - 0
     - 10
   * - stack current, mA (startup)
     - none
     - 4.00
     - 4.08
     - 3.10
     - 4.37
   * - IBIAS_MON, uA (function)
     - none
     - 11.89
     - 11.37
     - 8.37
     - 12.24

Every row of the specification holds at all four crossings. The closest are
S11 at xff_hot_high, 1.3 dB inside its limit, and the imbalance there. A
20-sample mismatch run of the sp bench at xff_hot_high (``signoff sim`` on
the crossings configuration, same tree) read S11 from -9.59 to -8.97 dB and
the imbalance up to 0.654 dB.

Branch current outside the function bench's window at low resistors
   The function bench counts a mode error when the branch current leaves
   2.64 to 3.96 mA in a dwell with the bias on. At the three low-resistor
   crossings the stack reads 4.00 to 4.37 mA, and every one of the ten mode
   errors at each of them is this check. Nothing else in the macro misses.
   Both parts of the core reference go as 1/R, so the resistor corner alone
   moves it by -13 and +19%. In operating points at the eight corners and
   crossings (a probe deck on the schematic lna_core, at commit 2e29750 with
   uncommitted changes) IREF_M1 ran from 88 uA (xff_hot_high) to 131 uA
   (xss_cold_low, xss_hot_low), and lna_core's mirror ratio from 28.8
   (ff_cold) to 34.8 (xff_hot_high). Over all eight points the stack runs
   from 3.03 to 4.37 mA, a ratio of 1.44 against the window's 1.5.

   Re-centring IREF_M1 cannot fix this with any margin. With 10 PTAT units
   and 23 VGS/R units in place of 12 and 25 (9.5% less current) the stack
   ran from 2.79 to 3.93 mA at the crossings and every mode check passed,
   but S11 at xff_hot_high fell to -8.83 dB (``signoff sim`` of sp and
   function on a scratch copy of gm_bias, same tree). At the sign-off corners
   on the schematic lna_core, at commit 2e29750 with uncommitted changes, it
   cost 0.4 to 0.5 dB of gain and up to 0.23 dB of NF (3.96 dB at ss_hot).
   The 20-sample mismatch run of the sp bench at ss_hot alone spreads the
   stack current with a sigma of about 0.15 mA.

   Two more attempts tilted the reference's temperature coefficient, since
   lna_core's mirror ratio rises with temperature while IREF_M1 is flat.
   Each ran the startup and sp benches at the eight points (``signoff sim``
   on a scratch copy of gm_bias at commit 215fbbe, extracted lna_core).

   .. list-table::
      :header-rows: 1

      * - IREF_M1 units, PTAT + VGS/R
        - Stack over the eight points (mA)
        - Stack at tt (mA)
        - S11 at xff_hot_high (dB)
        - S11 at ss_hot (dB)
        - Gain at tt (dB)
      * - 12 + 25, as built
        - 3.03 to 4.37
        - 3.49
        - -9.32
        - -11.74
        - 26.37
      * - 7 + 28
        - 2.86 to 4.05
        - 3.35
        - -8.94
        - -11.13
        - 26.20
      * - 7 + 27
        - 2.79 to 3.95
        - 3.26
        - -8.83
        - -10.94
        - 26.09

   The tilt flattens the stack over temperature (2.99 mA at ss_cold and
   3.00 mA at ss_hot with 7 + 28), but the supply and the resistor corner
   still take xss_hot_low past the window. With 7 + 27 the function bench
   passes every mode check at xss_hot_low and xff_hot_high, with 3.954 mA
   against the window's 3.96 mA, so no mismatch or supply margin is left,
   and S11 at xff_hot_high gives up half of its margin. The resistor corner
   alone spans 1.37 of the window's ratio of 1.5. gm_bias is therefore
   unchanged, the window stays as it is, and the case is listed on
   signoff/pending with these three attempts.

Mismatch where balance is worst
   Twenty fixed-seed samples of the sp bench at ss_hot (``signoff sim ...
   sp --corner ss_hot --samples 20`` at commit 0d17008 with uncommitted
   changes) read a worst imbalance of 0.431 dB and a worst phase error of
   3.65 degrees on the extracted lna_core, against 0.268 dB and 3.37 degrees
   nominal. With ``--schematic`` the same samples read 0.328 dB and 2.47
   degrees, against 0.212 dB and 2.32 degrees nominal.

Crossings on the repaired macro
   ``make crossings`` ran again on the netlists and layout of commit 408ca7f
   (outside CI, beside other runs). The stack reads 3.93 mA at xff_hot_low,
   3.96 mA at xss_cold_low, 4.22 mA at xss_hot_low and 2.93 mA at
   xff_hot_high. The exact 1:8 mirror and the resized reference leave the
   worst crossing 0.15 mA lower than the 4.37 mA of the first cut, but
   xss_hot_low still sits above the function bench's 3.96 mA window, so its
   startup bench reports the core outside the window (30 us) although the
   current settles and its restart peak is 1.0001. ip1db (-20.86 dBm) and
   the detector (0.10 dB) hold at xss_cold_low. The function runs and three
   of the detector runs had not finished when this note was written. The
   script copies each row without its band, so its L1 rows measure L2 at
   the crossings, and its f0 rows report exactly that (1227 MHz).
