Design review
=============

This is the project's record of the design review of the plan and of a second review of cases that came after it. For each finding it gives the failing case, the fix in the design and the test or run that covers it, or the step of the order of work that will cover it.

Findings of the plan review
---------------------------

The twelve findings, their failing cases and their severities are those of *Design review of the dewgm plan*. The steps are those of *dewgm architecture*, section Order of work. Steps 1, 2 and 3 are done, and step 4 has its first half: the input stage ``pta_input`` is drawn and benched with its guard ring check and its fault. The mirror budget is in the tool, and all three coarse mirrors are drawn with the units that the budget chose and benched in sign-off: CM3 with the NMOS turnaround in ``pta_mirror_n``, and CM1 and CM2 in one n-well in ``pta_mirror_p``. The fault ``d9_half`` is planted and caught.

.. list-table::
   :header-rows: 1
   :widths: 5 15 28 8 22 22

   * - Row
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The ``d_cosim`` decoder is dead in DC and AC
     - In ngspice 45 all six ``d_cosim`` outputs stay at 0 in ``.op``, ``.dc`` and ``.ac``, so gmsweep, psrr, offset and linearity would see every leg off.
     - serious
     - The decoder is written once in Verilog, mapped by Yosys to gates and written as native XSPICE gates for every bench. Icarus tests the Verilog alone.
     - Now. ``tests/python/test_decoder.py`` runs ``benches/decoderop.sp`` in ``.op`` for all 16 words at DVDD 1.62, 1.8 and 1.98 V and compares D[11:6] with the Icarus table (see doc/coarse_decoder.md). Sign-off includes the model in every run, and the bench ``levelshift`` drives its level shifter through it.
   * - R2
     - gm_error measured the offset
     - With ``I(0)`` kept in the figure, 2 mV of systematic offset reads as a 10 % error at 20 mV.
     - serious
     - ``I(0)`` is subtracted. INN is held at AVDD/2 and INP is swept, as the integrator drives the cell.
     - Step 5, with unit tests of the figure. A pure offset with an ideal slope gives 0 %, and a known cubic gives its known error.
   * - R3
     - ``cascode_short`` cannot fail the 40 dB row
     - Without the CM1 output cascode a 2 to 4 um pfet leg still gives 44 to 53 dB at (10, 63), and an uncascoded CM2 would cancel much of the CM1 term.
     - serious
     - CM2 is cascoded. The bias sheet predicts the PSRR with and without the CM1 output cascode at every corner, and the row ``psrr_design`` sits between the two. The fault is listed as a miss if the gap is too small.
     - CM2 is drawn cascoded in ``pta_mirror_p``, and every CM1 leg has its cascode. The PSRR prediction, the psrr bench, the row ``psrr_design`` and the fault come in step 5.
   * - R4
     - The tail leaves saturation at ss 125 C
     - The replicas hold the tail current, so code 63 needs 0.73 V of overdrive and 0.52 V of saturation voltage against 0.35 V of room under the pair. The tail loses 17 % of its current, the overlap falls to 3.5 to 7.9 % and the tail follows the input common mode.
     - serious
     - Headroom is worked from the device tables, with one of three ways out (isolated p-well, smaller tail overdrive, or a V-to-I replica into a cascoded tail). The tool refuses a margin below 0.1 V at every corner and crossing.
     - Now, in part. ``dewgm tables`` sweeps both devices at tt, ss and ff and at the crossings ss -40 C and ff 125 C at 3.0 V. ``dewgm size`` prints ``V_DS - V_DSAT`` of every mirror and cascode finger of CM1, CM2, CM3 and the turnaround at codes (10, 0) and (10, 63) at all five, with each cascode gate at its mirror gate plus the design file's cascode shift, and of every saturated device of ``pta_dac`` at all five. It refuses a sizing with a margin below 0.1 V. The reference design's smallest mirror margin is 0.112 V (CM3 sub-bank mirror finger, ss and ff 125 C, (10, 63)) after the CM3 shifts were lowered from 0.40 V and 0.28 V to 0.30 V and 0.24 V, which share the room between mirror and cascode fingers (the old shifts left 0.106 V on the main reference cascode at ff 125 C). The three mirror benches and the study *Mirror pair study* use the new shifts. That study's closed-loop operating points of both extracted cells put the least finger at 0.125 V (tt), 0.110 V (ss) and 0.135 V (ff), a CM3 sub-bank mirror finger, against 0.128 V, 0.112 V and 0.138 V in the table. A first version of the tables interpolated the current linearly in V_SB, which put the cascode's body effect 45 mV low and this margin 43 mV high; the current is now interpolated on a log scale on every axis, and ``tests/tcl/tables.test`` checks that. The smallest DAC margin is 0.677 V, and the switch tree keeps 0.676 V of ``V_GS - V_T`` at code 63 at ss 125 C against the 0.5 V that the architecture asks. For CM1, CM2 and the turnaround, whose shifts did not change, operating-point runs of the schematic cells at 8.8 uA made before the tables gave the mirror margins within 7 mV of the table at tt, ss and ff (cell guides, section Biasing). ``tests/python/test_fine.py`` checks the table from the bias sheet (every corner and crossing, both codes, every bank, every margin at least 0.1 V), ``tests/python/test_design_input.py`` has a shift that puts the CM3 main mirror finger below 0.1 V refused, and ``tests/tcl/fine.test`` covers the margin code with square-law devices by hand, a margin just under the limit and the smallest picked in either order. The input stage takes two of the ways out at once: its pair sits in an isolated p-well on a deep n-well, tied to its sources, and V_TAIL sets the current of a V-to-I copy of the tail device, which the stage mirrors into a wide tail of low saturation voltage. ``dewgm size`` adds the stage's tail, pair and follower sinks to the headroom table at codes (10, 0) and (10, 63), at rest and at INP +/-0.2 V, at all five corners, and refuses any device of the stage below 0.1 V. The least is 0.108 V, the tail at ss -40 C, (10, 63), INP -0.2 V. The bench ``inputstage`` reads the tail's ``V_DS - V_DSAT`` on the extracted cell over the sweep at three fine codes: 0.270 V (tt), 0.110 V (ss) and 0.437 V (ff), against 0.269 V, 0.115 V and 0.392 V predicted at code 63. ``tests/tcl/stage.test`` covers the stage's refusals (a margin just below 0.1 V at either code refused, 0.1 V taken) and ``tests/python/test_input_stage.py`` checks the rows from the bias sheet. Step 7 runs the crossings on the drawn cells.
   * - R5
     - gm_error against headroom at the extremes
     - The pair overdrive at (10, 0), ff -40 C is a third of that at (10, 63), ss 125 C, so a pair that spans +/-0.2 V at the first loses its tail at the second.
     - serious
     - Both codes are named in the headroom table and in the linearity bench.
     - Now for the input stage, and step 5 for the whole PTA. ``dewgm size`` refuses a stage whose falling side keeps less than 10 % of its rest current at +/-0.2 V at ff, (10, 0), and prints that share at every corner and fine code. The reference design keeps 14 % (tables) and the extracted cell 14.6 % (``inputstage``, ff, f = 0), while its tail keeps 0.11 V at ss (see R4). The pair that the budget's 8.8 uA allows would switch fully at f = 0 (section Input stage below). Step 5 runs the linearity bench on the whole PTA at c = 10, f = 0 and 63.
   * - R6
     - Drawn widths are not current gains
     - A 0.8 um pfet finger carries 32 % to 128 % more current per micron than a 5 um finger. Word 0 then has 1.32 to 1.86 times its nominal gain and 37 to 82 mV of offset, while a drawn-width check passes.
     - serious
     - Every mirror device is one unit finger, and the legs have the Fibonacci counts 8, 13, 34, 89, 233 and 610 against 987, which give all 11 gains within 0.32 %. The current ratios are simulated at every corner.
     - Now, for CM1 and CM3. Every unit of a bank of ``pta_mirror_n`` and ``pta_mirror_p`` is that bank's unit finger, and ``dewgm check designs/pta.tcl`` prints the 11 gains of each mirror from the drawn counts, with the turnaround in CM1's sub path and CM2's output and feed legs in CM3's (largest 0.313 % in both). The locked row ``mirror_gain`` is measured by the ``mirrorgain`` bench on both extracted cells, CM1 and CM3 apart: 0.299 % at tt, 0.303 % at ss and 0.304 % at ff, set by CM1's word 1 (CM3 alone 0.268 %, 0.262 % and 0.268 %).
   * - R7
     - Bottom-word offset against mirror pole
     - A1 has 1/987 of the matching area of the reference. Meeting ``offset_bottom`` needs about 18,000 um2 of gate, which puts the mirror pole near 0.25 MHz, below the 0.39 to 0.73 MHz integrator crossover.
     - serious
     - Each coarse mirror is split into a main bank (A4 to A6 and a feed leg) and a sub-bank (A1 to A3), and each bank gets its own unit finger from a sweep at its own unit current. ``dewgm size`` checks the budget before it draws: mean plus 3 sigma of the offset at (0, 63) and (10, 63) at most 8 mV, phase margin of the integrator at least 60 degrees at every word at ss 125 C, overlap less 3 sigma at least 5 %. The study *CM3 mirror study* had shown the conflict on the one-bank CM3 (2.97 % A1 sigma, 9.8 mV from CM3 alone, a pole near 1 MHz).
     - Now. The budget of the reference design gives 7.52 mV at (0, 63), 6.29 mV at (10, 63), 64.4 degrees at word 4 and 9.59 % at boundary 4/5 (``build/pta/bias.md`` of ``dewgm size designs/pta.tcl``, with the mismatch constants of the device tables). ``tests/tcl/budget.test`` covers the budget code with a case just past each limit, the worst picked in both orders and missing inputs, ``tests/python/test_bias.py`` recomputes the (0, 63) sigma and every group sigma from the bias sheet, and ``make compare`` checks the predicted word-0 sigma and bank poles against the extracted cell (rows M2 and M3). Since step 2 the budget takes its mismatch constants from the device tables rather than the kit's single constants: ``dewgm tables`` runs 500 samples of single devices of the ``tt_mm`` library (seed 11) at W/L = 1/1 and 4/4 um and gives A_VT of 8.09 mV um (nfet) and 11.80 mV um (pfet) and A_beta of 0.13 % um and 0.43 % um, and each group sigma is ``hypot(g_m/I_D A_VT, A_beta) / sqrt(n W L)``. ``tests/tcl/tables.test`` compares the A_VT estimate with the kit's model parameters within 25 %, and ``tests/tcl/budget.test`` the sigma with a hand value. With these constants the budget chose the same units, so both mirror cells are unchanged. The pole budget still reads ``g_m/I_D``, ``C_gg`` and the node capacitances from the unit sweep of ``dewgm size``, a diode-connected finger at each bank's exact unit current at tt, ss and ff, rather than from the device tables, because the tables would give the same figures by interpolation between 50 mV steps of ``V_GS``.
   * - R8
     - Off legs leak at 125 C
     - About 1.3 nA flows from the off drains, 11 % of the A1 current at fine code 0, which gives 3.5 mV of offset at (0, 63). The mismatch rows run at tt and do not see it.
     - serious
     - A series switch cuts each off leg from OUT. The nominal offset is recorded at every corner.
     - Now, in part. The series switch alone did not close the finding: an off CM3 leg still conducts, pulls its switch source to VSS and leaves the switch at ``V_GS = 0`` with AVDD/2 across it. The study *CM3 mirror study* measured 1.50 nA into OUT at ss with every leg off, and word 0 at +7.47 % with 2 uA, on the one-bank cell. Each CM3 leg of ``pta_mirror_n`` is therefore cut from OUT by its series switch and steered to AVDD by a second switch on the complement bit, with OUT on the shared middle diffusion of the series switch, as in the two-bank cell. The study then gave 28 pA into OUT at ss on the extracted one-bank netlist. Each CM1 leg of ``pta_mirror_p`` has the same pair in pfets: the series switch to OUT on the complement bit and the steering switch to VSS on the bit. The leakage of the two-bank cells is not measured on its own yet; the ``mirrorgain`` runs at ss (CM3 0.262 %, CM1 0.303 %) show no sign of it. The offset bench without samples at every corner comes in step 5.
   * - R9
     - The builds of ``d9_half`` and ``negative_root``
     - ``dewgm size`` refuses the halved leg, so a fault build that resizes fails, and a failed build is no catch.
     - serious
     - ``d9_half`` patches the committed netlist and Magic script and only redraws and extracts. ``negative_root`` has no build step and runs ``dewgm check``.
     - Now. ``negative_root`` is a patch under ``tests/faults/`` with no build step. ``./dewgm check designs/pta.tcl`` catches it, prints "positive root" and exits non-zero before it reads the plan. ``d9_half`` is a patch that turns four of the eight D9 stacks of CM1 and of CM3 into dummy stacks in both committed netlists and layout scripts. Its build is ``make layouts``, which only redraws, and sign-off extracts the redrawn cells and fails the row ``mirror_gain`` on them. ``tests/faults/d9_half.py`` writes the patch from the committed views, and ``tests/python/test_faults.py`` fails when the committed patch differs from what it would write, so a change of the views cannot leave a patch that no longer applies. The same test applies the patch to a copy, where ``dewgm check`` gives word 5 of both mirrors at -50.2 %. Both are ``[[fault]]`` entries of ``signoff/dewgm.toml``, and ``signoff run`` caught both. The catch of ``d9_half`` by ``spec:overlap`` comes with the whole cell.
   * - R10
     - The settle bench steps a harmless pair
     - Word 5 to 6 toggles three decoder outputs, and all stay on.
     - minor
     - The bench steps 7 to 8 (all four word bits) and 8 to 9 (all six outputs).
     - Step 5, with the settle bench.
   * - R11
     - ``fine_resolution`` sits on its own limit
     - B = 1.01 gives fine steps of exactly 1.00 % against the 1.0 % stretch limit.
     - minor
     - B is chosen after the corner spread of the fine range is measured, and the overlap row comes first (B = 1.0095 gives 0.95 % steps and 12.1 % overlap). Case S2 adds leg mismatch to this choice.
     - Step 5, with the fine ladders of gmsweep.
   * - R12
     - The PSRR cross-check used DC physics
     - ``g_out/g_m`` predicts 97 dB where the 100 kHz bench gives 60 dB, because 72 fF of drain to n-well junction dominates.
     - minor
     - The cross-check uses ``g_m / |g_ds + j w C_dw|`` with the capacitance read from the extracted netlist.
     - Step 5, with the second-method test of the psrr figure.

Second review of cases
----------------------

A second reading of the plan found two more cases. Case S1 has been run as a study with ideal elements, and both are now figures of the mirror budget.

.. list-table::
   :header-rows: 1
   :widths: 5 15 25 20 15 20

   * - Case
     - Finding
     - Failing case
     - Study
     - State
     - Rule for the design
   * - S1
     - The mirror-pole limit of R7 lets the Q = 10 biquad oscillate
     - Half the current of each PTA passes one mirror (CM1) and half passes two (CM2 and CM3), so the mean excess delay is ``tau = 1.5/(2 pi p)``. Two integrators in the loop lower the damping by ``2 w0 tau``. At the allowed ``p = 1.46`` MHz the hand formula gives ``1/Q_eff = 0.1 - 3 (0.1/1.46) = -0.105``.
     - The study *Biquad Q with mirror delay* gives ``Q_eff = -9.80`` at 1.46 MHz, and the ring grows. Q stays within 10 % of 10 only above 32.9 MHz and within 0.5 % only above 602 MHz. The hand formula matches the simulated deficit within 1.7 %.
     - Printed by the budget, not met. ``build/pta/bias.md`` gives ``2 w0 tau`` of 0.082 at word 5 and 0.55 at word 6 at tt, 0.61 at word 6 at ss and 0.069 at word 5 at ff, against ``1/Q`` = 0.1. The study *Mirror pair study* measured 0.072, 0.56, 0.71 and 0.060 on the extracted mirror cells, the ss figure 16 % above the budget's. Word 6 takes 38 % of its current through the sub-banks, whose -45 degree points lie near 0.1 MHz (0.127 MHz measured on the extracted CM3 sub-bank at ss). ``tests/tcl/budget.test`` checks the figure against the hand formula ``3 w0/wp`` for equal poles. The biquad (step 8) is not built.
     - The biquad must hold ``2 w0 tau`` well below ``1/Q`` at the words that its integrators reach, with a phase-lead resistor at each integrating capacitor, a choice of capacitors that keeps the integrators off word 6, and the tuning.
   * - S2
     - B is chosen from the nominal overlap, so leg mismatch can open a gap in the gm range
     - The offset budget lets the A1 legs of CM1 and CM3 differ by 7.3 %. Then ``gm(0, 63)/gm(1, 0)`` varies by about 6.5 % at 3 sigma, and a design with 5 % nominal overlap leaves a 3-sigma chip at -1.5 %.
     - The one-bank CM3 gave a 3-sigma spread of 13.1 % of word 1 over word 0 (study *CM3 mirror study*, section Mismatch).
     - Now, as a budget figure. The tool predicts the overlap less 3 sigma of ``g_m(k, 63)/g_m(k+1, 0)`` at every boundary from the leg mismatch of CM1, CM2 and CM3 and refuses a sizing below 5 %. The reference design has 9.50 % at boundary 4/5, where the path changes from the sub-banks to the main banks. The corner spread of the fine range is not in the figure yet, because the DAC (step 2) is not built, and the project row with mismatch samples belongs to step 5.
     - Choose B so that the worst-corner overlap less 3 sigma of leg mismatch is at least 5 %. A row runs ``gm(0, 63)/gm(1, 0)`` with mismatch samples.

Review of the two-bank mirror revision
--------------------------------------

The four findings are those of *Design review of the dewgm plan*, section Review of the two-bank mirror revision.

.. list-table::
   :header-rows: 1
   :widths: 5 15 25 8 22 25

   * - Row
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - M1
     - Feed leg of the wrong polarity
     - A PMOS feed leg into a PMOS sub-bank diode sources into a sourcing node, so words 0 to 4 carry nothing. A feed from the other mirror gives ``a (I2 - I1)``, the wrong sign.
     - serious
     - CM3's sub-bank reference is the port INS, fed by a feed leg of CM2 that sources ``13/89`` of ``I2``. CM1's sub-bank is planned through a cascoded NMOS 1:1 turnaround, which is in the budget with its own unit.
     - Now. CM2's feed leg FEED2 (13 units of CM2's bank) feeds CM3's INS, and CM1's feed leg FEED1 drives the cascoded NMOS turnaround of ``pta_mirror_n`` (13 units a side), whose output TOUT sinks CM1's sub-bank reference IN1S. The ``mirrorgain`` bench joins the two cells so and measures words 0 to 4 of both mirrors within 0.31 % at tt, ss and ff on the extracted cells.
   * - M2
     - Sub-bank in weak inversion
     - The sub-bank unit carries a few nA, at ``g_m/I_D`` of about 15 /V rather than 8.5, so the word-0 sigma and the offset at (0, 63) are far above a hand sizing.
     - serious
     - Each bank is sized from an ngspice sweep of 28 candidate fingers at its own unit current (``dewgm::units``), and the sigma of a word sums every device of its path at its own ``g_m/I_D``.
     - Now. The sub-bank units run at 8.93 nA at f = 63. Over 40 samples on the extracted cells, the project row ``mirror_sigma`` gives 1.308 % for CM3's word 0 through CM2's feed, ``mirror_sigma_cm1`` 1.518 % for CM1's word 0 through the turnaround (both against 1.59 %), and the stretch row ``mirror_sigma_cm2`` 0.490 % for CM2's ratio. ``make compare`` finds the predictions (1.417 %, 1.579 % and 0.541 %) 4 % to 10 % above the measured, within the 25 % bound. CM1's word 0 has only 4.5 % of room.
   * - M3
     - Main-bank pole below three times the crossover
     - A 293-unit pfet main bank lags 45 degrees at 2.0 to 2.4 MHz against a 1.27 MHz crossover, and the phase margin falls to 56 to 60 degrees with CM2 and wiring.
     - serious
     - The budget takes every bank's transfer at its real unit current at ss 125 C, with the gate line, the cascode nodes (source and drain capacitances with their junctions), the wiring fitted to the extracted CM3, CM2 and the turnaround, and refuses a phase margin below 60 degrees at any word. A first version of the model, with the gate line alone, put the CM3 main bank at 25.8 MHz where the schematic AC gave 14.6 MHz at ss, and was replaced.
     - Now. The predicted -45 degree points of all six banks lie within 25 % of the ``mirrorpole`` bench at every corner (``make compare``): CM3 main 13 % to 16 % above, CM3 sub 12 % to 14 % below, CM1 main 10 % to 12 % below, CM1 sub 21 % to 22 % below, CM2 14 % below and the turnaround 3 % to 12 % below. The budget closes at 64.4 degrees (word 4) at ss. The study *Mirror pair study* closes the integrator around both extracted cells and measures phase margins within 7.6 degrees of the budget's at words 0, 5, 6, 8 and 10 at tt and ss, checked within 10 degrees by ``tests/python/test_mirror_pair.py``.
   * - M4
     - Biquad integrators leave word 5
     - The ss codes need 1.43 times the tt transconductance and the ff codes 0.72 times, so at ss the integrators land on word 6, which takes 38 % of its current through the sub-banks.
     - serious (stretch rows)
     - ``2 w0 tau`` is printed at every word that the integrators reach at any corner.
     - Now, as a printed figure (see S1). The biquad (step 8) is not built.

The budget itself took three attempts to close, each recorded here. With a feed of ``r^-5`` and the gate-line model alone it closed at 65.2 degrees. With the cascode nodes, the junctions and the fitted wiring (0.85 fF a unit and um, fitted to the first extraction) it missed by a hair, 8.05 mV at (0, 63) and 59.98 degrees at word 10, and a search over every pair of units of four pairs of mirrors (CM1 main with CM2, with the turnaround and with the CM1 sub-bank, and CM2 with the CM3 sub-bank) found no better than 8.00 mV with 60.2 degrees. With the same model and a feed of ``r^-4``, whose feed legs have 13 units rather than 8 and whose plan has the fewest units of all, it closed with 7.62 mV and 63.8 degrees, and a feed of ``r^-3`` with more margin (7.21 mV, 66.6 degrees) but 482 units. The plan takes the fewest units, so the feed is ``r^-4``. After the second extraction the wiring fit was 0.8 fF, and the budget closed with 7.62 mV and 63.9 degrees.

With CM1 and CM2 drawn, the bias sheet takes their wiring from the drawn cells. The 0.8 fF fit over-predicted the extracted gate lines of ``pta_mirror_p`` by 20 % (IN1 and IN2) and 14 % (IN1S) and under-predicted IN by 9 %, because a unit of short L carries a larger fixed share of wire. The model is now ``0.62 fF (L + 1.9 um)`` a unit, the least worst-case fit to the six extracted gate lines of both cells, all within 7 %. The budget chose the same units with it. No prediction moved by more than its bound: the phase margin rose from 63.9 to 64.4 degrees, the predicted -45 degree points moved by 4 % at most, and the offsets, sigmas and overlaps, which do not depend on wiring, stayed the same.

Review of the budget coverage
-----------------------------

The findings are those of *Design review of the dewgm plan*, section Review of the budget coverage and the cascode biases. This record covers the four that the mirror budget answers. T1 and T4 belong to the cascode biases and to gmsweep.

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - Row
     - Finding
     - Fix in the design
     - Covered by
   * - O1
     - The offset was checked at two words only
     - The budget takes the offset of every word at f = 63, and the locked row ``offset_mid`` measures (5, 63).
     - Now, as a printed figure. ``dewgm size`` prints the offset of all 11 words, and ``tests/tcl/budget.test`` (budget-4.3.1, 4.5) refuses a miss at one middle word and finds the worst in either order. For the drawn cells the budget predicts 13.89 mV at (5, 63), because the CM3 main unit (W = 2 um, L = 1 um, 18 /V) makes A4 carry 3.89 % alone. ``offset_mid`` stays pending with that figure.
   * - T2
     - The fine range moves the mirror currents by K, not by ``B^63``
     - Every mirror current at f = 0 is 1/K of that at f = 63, with K from the DAC's sizing (3.810), and the phase margin is taken at both fine ends.
     - Now, but for the sigmas. The unit sweep runs every bank at both currents, and budget-1.2 holds the f = 0 currents at 1/K. For the drawn cells the budget predicts 35.2 degrees at (4, 0), ff (40.9 at tt, 48.5 at ss). ``mirrorgain`` measures the word gains at 2.31 uA as well (``mirror_gain`` 0.321 % at ff), ``mirrorpole`` the bank poles, and ``make compare`` holds those within 25 % of the budget. No bench measures the word sigmas at 2.31 uA yet.
   * - T3
     - The phase margin was checked at ss only
     - The phase margin is taken at tt, ss and ff. The ff crossover is 1/0.72 of tt (architecture, section Code space), with the kit's low MIM capacitance (1.778 against 2.00 fF/um2).
     - Now. budget-3.1.2 checks the f = 0 and ff crossovers by hand, and budget-4.3.2 refuses a miss at f = 0 alone and at ff alone.
   * - T5
     - Word 7 over the limit, with no row on it
     - The budget takes every word, and the mirror rows measure the word above 4 with the largest predicted sigma.
     - Now, as a printed figure. For the drawn cells the budget predicts 9.50 mV at (7, 63) and 9.23 mV at (6, 63).

The drawn cells were sized against the offsets at words 0 and 10 and the phase margin at f = 63, ss, and ``dewgm size`` still refuses a sizing that misses those. Over the whole code space the budget does not close. The tool therefore prints every figure of the whole code space in the bias sheet, names the worst miss of each kind in its output, and keeps its refusal at the figures that the drawn cells were sized against.

Attempts to close the whole code space
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three attempts were made, each searched by the tool over the whole code space (every word, both fine ends, tt, ss and ff) with the unit sweep widened to the kit's narrowest thick-oxide finger (W = 0.42 um, L up to 20 um). The study *Budget coverage* (``studies/budget_coverage``, ``run.sh``) reruns all three and writes the table of each run. The figures below are from that run on the device tables of ``dewgm tables``.

.. list-table::
   :header-rows: 1
   :widths: 10 40 25 25

   * - Attempt
     - Structure
     - Best offset
     - Best phase margin
   * - Drawn
     - Feed ``r^-4``, CM2 on CM1's counts, the drawn units
     - 13.89 mV at (5, 63)
     - 35.2 degrees at (4, 0), ff
   * - 1
     - The drawn structure with the widened unit sweep
     - 8.56 mV at (0, 63)
     - 54.9 degrees at (10, 0), ff
   * - 2
     - Feed ``r^-5``, ``r^-4`` and ``r^-3``, with CM2 on CM1's counts or on its own fewest counts within the 0.5 % word tolerance
     - 8.13 mV at (0, 63) (``r^-3``, shared counts, 54.3 degrees)
     - 57.8 degrees at (10, 0), ff (``r^-3``, CM2 38/9, 8.39 mV)
   * - 3
     - As attempt 2, with CM3's A4 leg moved into its own bank (reference 21, leg 8) fed ``r^-3`` of I2 from a CM2 leg
     - 8.13 mV at (0, 63) (``r^-3``, shared counts, 57.7 degrees)
     - 58.8 degrees at (4, 0), ff (``r^-3``, CM2 38/9/9, 8.29 mV)

No attempt meets both limits, so the issue was left blocked and the cells were not redrawn. The A4 bank does what the finding T3 asked of it: the (5, 63) offset is no longer the worst, and the CM3 main unit can shrink to W = 0.42 um, L = 4 um. What remains is the pull between the offset at (0, 63) and the phase margin of the sub-bank path at (4, 0), ff. At a fixed sigma of its smallest leg, a bank's pole scales with the leg's current times the square of its sigma over its ``g_m/I_D``, so neither the feed power nor the counts move it much, and at f = 0 the sub-bank units carry 2.3 nA, where even the narrowest, longest single finger (W = 0.42 um, L = 20 um) still runs at 17.0 /V (nfet) and 15.0 /V (pfet) in the study's tt sweep. The options not tried are series-stacked units longer than 20 um for the sub-banks (the narrow-device bins stop there), a split input drain in place of the turnaround, which takes the turnaround's sigma and pole out of CM1's sub path but needs the input stage, and a lower ``V_I = I1/g_md``, which is also the input stage's.

Level shifter and decoder
-------------------------

The plan review did not examine the level shifters (*Design review of the dewgm plan*, section Review of the budget coverage and the cascode biases). The architecture gives one requirement for them in its section Headroom at the worst corner: the NMOS pull-downs see DVDD at 1.62 V against a latch at AVDD 3.6 V at the worst crossing. Three cases were found while the cell was designed, and each is answered in the cell.

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - Case
     - Finding
     - Fix in the design
     - Covered by
   * - L1
     - Pull-down against the latch at the worst crossing
     - Pull-downs of W = 4 um against latch devices of 1 um and 0.5 um, all L = 0.5 to 1 um, in thick oxide.
     - The bench ``levelshift`` in sign-off at three corners, and *dewgm corner crossings*, section pta_levelshift: the extracted cell switches at every crossing, and at ss, -40 C and AVDD 3.6 V down to DVDD 1.3 V.
   * - L2
     - A latch of cross-coupled PMOS alone leaves its low node floating while DVDD is off, because both pull-downs are off then. In ngspice that node settled near 1.8 V, and the output inverter on it drew about 70 uA.
     - NMOS keepers cross-coupled with the latch, so that the latch is two cross-coupled inverters and both nodes sit at a rail.
     - The deck ``benches/char/levelshift_powerup.sp`` through ``signoff/char.toml``: OUT within 0.12 uV of VSS and OUTB at AVDD at five corners and temperatures with DVDD off, and 3.2 nA from AVDD at most (cell guide *pta_levelshift*, section Power-up).
   * - L3
     - A latch whose sides differ only by its pull-downs powers up in a state that leakage picks. In ngspice that state changed with the corner and with the speed of the AVDD ramp.
     - latch_x twice latch_y and keeper_y eight times keeper_x, so the latch powers up with OUT low and every mirror leg steered to its rail.
     - The same deck: all 40 mismatch samples at tt and every corner and temperature power up with OUT low (row ``powerup_state``), and OUT stays below 0.5 uV while DVDD comes up.
   * - L4
     - DVDD removed after IN has been high: both pull-downs are off and the latch keeps its last state.
     - None; no requirement sets the state with DVDD off.
     - No deck; cell guide *pta_levelshift*, sections Ports and Power-up.

The ngspice runs that showed L2 and L3 were made on the schematic while the cell was sized and are not kept. The power-up deck covers the design that answers them.

Mirror delay in the biquad
--------------------------

The study of case S1 is a two-integrator-loop biquad at 100 kHz and Q = 10 with 10 pF capacitors and ideal transconductors of 6.28 uS and 0.628 uS, whose currents pass through ideal mirror poles. It takes Q from a ring-down, which gives the sign, and checks its size against the AC peak and -3 dB bandwidth. You can rerun it in ``studies/biquad_mirror_delay`` with ``ngspice -b mirror_delay.cir``, which printed the figures below. The study *Biquad Q with mirror delay*, section Results, lists the whole sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated
     - Hand formula
   * - Q at p = 1.46 MHz
     - -9.80
     - -9.48
   * - Q with no mirror poles
     - 10.00
     - 10
   * - Smallest p for Q within 10 % of 10
     - 32.9 MHz
     - 33 MHz
   * - Smallest p for Q within 0.5 % of 10
     - 602 MHz
     - 603 MHz

The ratio of the simulated deficit ``1/10 - 1/Q`` to the hand value ``2 w0 tau`` is 0.983 at 1.46 MHz and between 0.9977 and 0.9997 from 3 MHz to 1000 MHz. The study uses ideal elements and leaves out the tuning of step 8. It is not a signed-off block.

Input stage
-----------

The stage was sized and drawn in step 4 (see *pta_input: linearised input stage*). Four cases came up while it was designed.

.. list-table::
   :header-rows: 1
   :widths: 5 15 34 8 19 19

   * - Case
     - Finding
     - Failing case
     - Severity
     - Fix or record
     - Covered by
   * - I1
     - The budget's input current leaves the pair no linear range at f = 0
     - The tail carries 3.8 times less current at f = 0 than at f = 63, while ``g_md`` falls only by 1.87, so ``V_I = I1/g_md`` at f = 0 is half of that at f = 63. With the budget's I1 of 8.8 uA at f = 63 (``V_I`` 0.11 V), ``g_md0`` of 43 uS puts the pair at a ``g_m/I_D`` of about 19 /V at f = 0. Exploratory ngspice runs of the schematic stage with such a pair gave about 40 % of error at +/-0.2 V at f = 0; those runs are not kept.
     - serious
     - The search takes the least current that keeps R5 and the headroom. The reference stage carries I1 = 15.6 uA at tt, f = 63 (``V_I`` 0.173 V). The mirror budget still takes the design's 8.8 uA and must take the stage's current when the mirrors are sized again.
     - The bias sheet prints both currents. The study ``studies/input_pairs`` (``run.sh``) gives every pair of the search with its own tail (section Pair study below).
   * - I2
     - The fine range follows the pair, not equation (9)
     - The DAC's tail ratio ``K`` = 3.81 came from equation (9), a square law. The pair runs in moderate inversion, where ``g_md`` grows faster than the square root of the current, so ``g_md`` rises by 2.04 from f = 0 to f = 63 at tt against ``B^63`` = 1.87.
     - minor
     - Recorded. The mean fine step is about 1.1 %, inside the 2 % of ``fine_step``, and the overlap grows. The stretch row ``fine_resolution`` (1 %) will miss.
     - ``input_gmd_f0`` to ``input_gmd_f63`` at three corners, and ``make compare`` against the bias sheet. Step 5 measures the fine ladders.
   * - I3
     - The stage alone misses the 1 % transconductance error
     - The squarer's gain that suits one fine end does not suit the other, and the pair's overdrive at f = 0 is small. The extracted stage gives 2.7 % (tt), 1.0 % (ss) and 7.0 % (ff) at f = 0 and 2.4 to 4.7 % at f = 63.
     - serious
     - The search takes the squarer length with the least error at tt. The locked row ``gm_error`` stays pending with these figures.
     - ``input_gm_error_f0`` and ``input_gm_error_f63``, with the step deck ``inputstep`` as their second method (within 0.02 points).
   * - I4
     - The trapezoidal rule rings in the currents of ideal sources
     - A step of INP in time with the outputs held by voltage sources read currents that moved by up to 4 % on a settled plateau, while every node voltage had settled.
     - minor
     - ``benches/inputstep.sp`` runs with Gear integration and says why.
     - The step deck agrees with the DC sweep within 0.02 points at every corner.

Pair study
~~~~~~~~~~

``studies/input_pairs/run.sh`` sizes the tail of every pair of the search and prints the stage's figures from the device tables, in the order of the search. The table is in ``studies/input_pairs/results.md``, written by that script. Of the twelve pairs only the reference pair (6 fingers a side of W = 4 um, L = 8 um, I1 15.6 uA) holds every limit. The three pairs that draw less current (8 x 4/4, 6 x 4/4 and 8 x 4/8 um, 9.4 to 12.5 uA) leave the falling side 3.5 to 7.6 % of its rest current at ff, f = 0, below the 10 % of R5, and their error at f = 0 is 22 to 38 %. The pairs that draw 15.5 uA or more lose the tail's margin at ss, (10, 63): 0.088 V for 8 x 4/12 um and below zero for the rest.
