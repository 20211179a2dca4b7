Design review
=============

This is the project's record of the design review of the plan and of a second review of cases that came after it. For each finding it gives the failing case, the fix in the design and the test or run that covers it, or the step of the order of work that will cover it.

Findings of the plan review
---------------------------

The twelve findings, their failing cases and their severities are those of *Design review of the dewgm plan*. The steps are those of *dewgm architecture*, section Order of work. Step 1 is half done. The NMOS mirror bank CM3 (``pta_mirror_n``) is drawn, and the PMOS mirror bank CM1, the mirrorgain bench and the fault ``d9_half`` come in the second half of step 1.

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
     - Step 3, with a bench test that prints D[11:6] in ``.op`` for all 16 words and compares them with the Icarus table.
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
     - Step 5, with the prediction checked against the psrr bench and the fault entry.
   * - R4
     - The tail leaves saturation at ss 125 C
     - The replicas hold the tail current, so code 63 needs 0.73 V of overdrive and 0.52 V of saturation voltage against 0.35 V of room under the pair. The tail loses 17 % of its current, the overlap falls to 3.5 to 7.9 % and the tail follows the input common mode.
     - serious
     - Headroom is worked from the device tables, with one of three ways out (isolated p-well, smaller tail overdrive, or a V-to-I replica into a cascoded tail). The tool refuses a margin below 0.1 V at every corner and crossing.
     - Steps 2 and 4, with the margin table of the bias sheet and its pytest check. Step 7 runs the crossings.
   * - R5
     - gm_error against headroom at the extremes
     - The pair overdrive at (10, 0), ff -40 C is a third of that at (10, 63), ss 125 C, so a pair that spans +/-0.2 V at the first loses its tail at the second.
     - serious
     - Both codes are named in the headroom table and in the linearity bench.
     - Step 5, with the linearity bench at c = 10, f = 0 and 63, at every corner.
   * - R6
     - Drawn widths are not current gains
     - A 0.8 um pfet finger carries 32 % to 128 % more current per micron than a 5 um finger. Word 0 then has 1.32 to 1.86 times its nominal gain and 37 to 82 mV of offset, while a drawn-width check passes.
     - serious
     - Every mirror device is one unit finger, and the legs have the Fibonacci counts 8, 13, 34, 89, 233 and 610 against 987, which give all 11 gains within 0.32 %. The current ratios are simulated at every corner.
     - Now, the tool draws every device of CM3 (``pta_mirror_n``) from one unit finger with these counts, and ``dewgm check designs/pta.tcl`` prints the 11 gains from the drawn finger counts within 1 % (largest 0.311 %). The study *CM3 mirror study* simulates the current ratios of CM3 alone at tt, ss and ff, see its section Word gains. CM1 and the signed-off ratios at every corner (mirrorgain bench, row ``mirror_gain``) come in the second half of step 1.
   * - R7
     - Bottom-word offset against mirror pole
     - A1 has 1/987 of the matching area of the reference. Meeting ``offset_bottom`` needs about 18,000 um2 of gate, which puts the mirror pole near 0.25 MHz, below the 0.39 to 0.73 MHz integrator crossover.
     - serious
     - Two budget limits are checked before drawing. The predicted mean plus 3 sigma at (0, 63) is at most 8 mV, and every mirror pole is at least twice the crossover at (10, 63), ss 125 C. A pre-scaled sub-mirror for A1 to A3 is the first option. The pole limit is too weak for the biquad, see case S1.
     - Step 2, with the budget in the bias sheet and its pytest check. Step 4 runs the AC of the mirror at (10, 63), and step 5 the offset bench. The study *CM3 mirror study* already shows the conflict on the drawn CM3. Its unit fingers (W = 1 um, L = 2 um) run in weak inversion at 2 to 10 nA each, where gm/Id is 17 /V at tt, so the 8-finger A1 leg has a current sigma of 2.97 % (40 samples at tt and 5 uA on the revision before the steering switches, with the same mirror fingers, Pelgrom estimate 3.53 %). With ``I1/g_md`` of 0.11 V that alone is 9.8 mV of 3-sigma offset from CM3, above the 8 mV budget before CM1 adds its share. The unit finger has to change when the budget is built.
   * - R8
     - Off legs leak at 125 C
     - About 1.3 nA flows from the off drains, 11 % of the A1 current at fine code 0, which gives 3.5 mV of offset at (0, 63). The mismatch rows run at tt and do not see it.
     - serious
     - A series switch cuts each off leg from OUT. The nominal offset is recorded at every corner.
     - Now, in part. The series switch alone did not close the finding: an off CM3 leg still conducts, pulls its switch source to VSS and leaves the switch at ``V_GS = 0`` with AVDD/2 across it. The study *CM3 mirror study* measured 1.50 nA into OUT at ss with every leg off, and word 0 at +7.47 % with 2 uA. Each CM3 leg of ``pta_mirror_n`` is therefore cut from OUT by its series switch and steered to AVDD by a second switch on the complement bit, with OUT on the shared middle diffusion of the series switch. The same study then gives 28 pA into OUT at ss on the extracted netlist, and a largest word error of 0.43 % there. The switches of CM1 come with the PMOS mirror in the second half of step 1, and the offset bench without samples at every corner comes in step 5.
   * - R9
     - The builds of ``d9_half`` and ``negative_root``
     - ``dewgm size`` refuses the halved leg, so a fault build that resizes fails, and a failed build is no catch.
     - serious
     - ``d9_half`` patches the committed netlist and Magic script and only redraws and extracts. ``negative_root`` has no build step and runs ``dewgm check``.
     - Now, ``negative_root`` is a patch under ``tests/faults/`` with no build step. ``./dewgm check designs/pta.tcl`` catches it, prints "positive root" and exits non-zero. It is a ``[[fault]]`` entry of ``signoff/dewgm.toml`` that ``signoff run`` runs. ``d9_half`` comes with the PMOS mirror in the second half of step 1.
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

A second reading of the plan found two more cases. Nothing was simulated when they were found. Case S1 has since been run as a study with ideal elements, and case S2 in part on the drawn CM3.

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
     - The mirror-delay rule belongs to the mirror budget of the second half of step 1 and to the biquad of step 8. Neither is built yet. The drawn CM3 is far from the rule: the study *CM3 mirror study*, section Small-signal response, gives a delay of 155 ns at 100 kHz on the extracted netlist at tt and word 10 with 5 uA (a delay-equivalent pole of 1.03 MHz), against about 4.8 ns for each mirror that Q within 10 % would need.
     - The tool limits the total mirror delay at the codes the biquad uses, so that ``2 w0 tau`` stays well below ``1/Q``. Twice the integrator crossover is not enough.
   * - S2
     - B is chosen from the nominal overlap, so leg mismatch can open a gap in the gm range
     - The offset budget lets the A1 legs of CM1 and CM3 differ by 7.3 %. Then ``gm(0, 63)/gm(1, 0)`` varies by about 6.5 % at 3 sigma, and a design with 5 % nominal overlap leaves a 3-sigma chip at -1.5 %.
     - Run on CM3 alone in the study *CM3 mirror study*, section Mismatch. The ratio of word 1 to word 0 has a sigma of 4.37 % and a 3-sigma spread of 13.1 % (40 samples at tt and 5 uA on the revision before the steering switches), twice the 6.5 % of the case, because the drawn unit finger does not meet the offset budget (see R7). CM1 and the whole cell are not simulated yet.
     - The overlap row with mismatch samples and its bench belong to step 5. Neither is built yet.
     - Choose B so that the worst-corner overlap less 3 sigma of leg mismatch is at least 5 %. A row runs ``gm(0, 63)/gm(1, 0)`` with mismatch samples.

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
