=============
Design review
=============

The table holds the findings of "Design review of the plan", section 1, as rows 1 to 8, and its cases of section 3 as rows 9 to 11. Rows 12 to 18 come from the review of the first-cut block, whose changes against "pownoise architecture", sections 2.1 and 2.2, are a third port on tia_feedback, the bias drawn as two branches with the reference diode as the cascode bias, and R_F as nine segments. That review read the plan, the locked specification and the schematics and ran ngspice on the schematics at the seven locked corners. Rows 19 and 20 come from the swing and margin benches on the extracted block. Rows 21 to 26 come from the review of the noise model and the flicker fit, whose changes against "pownoise architecture", sections 1 and 3.2, are a flicker fit kept to gm/ID from 7.5 to 20 1/V, a width factor on the fitted flicker, and the model's own forms of the mirror's and the tail's shaping. That review read the model, the fit and check-model and ran the pair bench in ngspice at points the grid does not hold, at every MOS corner. Figures marked "review run" come from those runs.

Rows 27 to 31 come from the review of the tables over V_SB, the flicker fit over a wider span of gm/ID and the pair read at its own V_SB, whose changes against "pownoise architecture", section 3.3.1, are noise runs from 1 Hz, a flicker fit with ln KF quadratic in ln gm/ID and one set per length, the points above V_SB = 0 compared with the fit rather than fitted, and a second form of the model's small-signal circuit for the pair's well at ``vdd``. That review read the plan, the documents and the code, and ran single devices and the pair bench in ngspice at the five MOS corners against the built tables. Its figures are marked "review run". The span of 2.5 to 35 1/V, wider than the plan's 3 to 25 1/V, is the fix of its row 27.

Rows 32 to 46 come from the review of design.py, the whole OTA from a design point, and of check-design, which holds its predictions against the first cut's sign-off. Its changes against "pownoise architecture", section 3.3.2, are a V_SB axis in the sg13_hv_nmos tables as well, for the cascodes, and rules for the bias branches, R_B and R_F that the plan leaves open. That review read the plan, design.py and check-design in full and ran the project's benches in ngspice on netlists written from design files at points the first cut does not cover. Its figures are marked "review run". The figures after each fix come from ``make check-design`` and tests/test_design.py on the sources of that change.

Rows 47 to 60 come from the review of ``pownoise size`` and check-optimizer, whose changes against "pownoise architecture", section 3.3.3, are constraints on the cascodes and the mirror staying in saturation, margins on every constraint for the rounding of the written design, and a dense model grid as the second calculation of the optimiser's point. That review read optimize.py and the parts of design.py it calls in full, ran size on the two cases and on requests beyond them, and ran check-optimizer on designs it changed. Its figures are marked "review run", and the figures after each fix come from ``make check-optimizer`` and tests/test_optimize.py on the sources of that change.

Row 61 holds case R2.3 of "Design review of the plan", section 5, with the run that covers it. Row 62 holds a gap in the documents of the block.

Figures marked "signoff run" come from ``signoff run signoff/tia.toml`` in .ci/run on a clean clone, and figures marked "signoff sim" from ``signoff sim signoff/tia.toml BENCH --corner C`` on the extracted cells of the same build.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 18 8

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covering test or run
     - Status
   * - 1
     - An earlier plan took the output from M2's drain, with M2's gate at ``vref`` and the mirror diode on M1's side. Then i_out = +gm (v(in) - v(vref)), the DC loop gain through R_F is about +375 and the block latches at power-up. The small-signal rows still pass on the unstable balance point, with zt at 100.3 kOhm and 98 degrees read by a Tian probe.
     - critical
     - The output is the drain of M1, whose gate is ``in``, and the mirror diode sits on M2's side (pownoise architecture, section 2.1). The loop bench checks the sign of the loop gain at 10 Hz. The binding powerup row requires the output within 10 mV of ``vref`` 100 us after ``vdd`` ramps up.
     - powerup bench at every corner. Fault pair_gates_swapped must fail spec:powerup. A unit test requires a negative open-loop d(out)/d(inn) of tia_ota.
     - covered: powerup met at every corner, 0.95 to 1.00 mV (signoff run). pair_gates_swapped latches the output at 0 V, 1650 mV, and is caught (signoff run). The loop bench reads a gain of +671 to +737 at 10 Hz (signoff run). test_ota_sign gives -70.4 for tia_ota loaded by tia_feedback and +72.3 with the gates swapped.
   * - 2
     - check-model compared total noise, in which the 0.41 pA/rtHz of R_F dominates. At the first-cut sizes, dropping the flicker term moves the total at 50 kHz by 0.08 to 0.35 dB, and a 2x error in the amplifier's noise moves it by 0.48 dB. Only pair gate areas of 12 um2 or less give a 2 dB shift, so the flicker_dropped fault would pass.
     - major
     - R_F is noiseless in the pair bench and the amplifier's own noise is compared. The grid starts at W = 2 um and holds three lengths. check-model fails when no grid point has a modelled flicker part at least 6 dB above its thermal part (pownoise architecture, section 3.2).
     - ``make check-model`` on a clean copy and with the flicker_dropped patch, printing the dB difference of each point, and one point compared with a hand calculation.
     - covered: ``make check-model`` compares the amplifier's own noise, R_F noiseless, at 80 grid points (pair W from 2 um, L of 0.4, 1.0 and 4.0 um, four large pairs up to 3000/4 um and six optima up to 17507/0.4 um with the bulk on the source, and ten of them again with the well at ``vdd``) and meets ngspice within 0.11, 0.16 and 0.25 dB at 50 kHz, 500 kHz and 5 MHz at every point, the model's optima among them. 16 more points vary the mirror (row 61). At the grid's most flicker-bound point (W = 2 um, L = 0.4 um, 3.5 uA, gate area 0.8 um2, flicker 8.4 dB over thermal) dropping the flicker term moves the amplifier noise at 50 kHz from 1.3715 to 0.4875 pA/rtHz, by -8.98 dB, and the total with R_F by -7.05 dB (check-model on the sources of the tables over V_SB and on a copy with tests/faults/flicker_dropped.patch). That copy fails check-model with 55 of 240 comparisons more than 2 dB off, 9 of them with the well at ``vdd``. The fault flicker_dropped is caught (signoff run). The hand calculation meets the model within 0.0001 dB at the grid point W = 5 um, L = 1 um, 1.05 uA (tests/test_model.py).
   * - 3
     - The optimiser's 1 dB proof was made on total noise. A design whose amplifier adds less than 19 nV/rtHz at 50 kHz lies within 1 dB of the best total, so the hand first cut (8 to 14 nV/rtHz) passes without any optimisation.
     - major
     - The 1 dB limit is judged on the amplifier's own noise with R_F noiseless. A second case with R_F = 10 MOhm, where the amplifier dominates, is swept as well (pownoise architecture, section 3.3).
     - ``make check-sizing``. Fault optimizer_start_point, in which the optimiser returns its start point, must fail it.
     - not yet run: needs the optimiser and the sweep
   * - 4
     - The first plan drew the reference current from rhigh. At ss_low_hot (1020 ohm/sq, -2300 ppm/K, 85 C) the bias is 1.53 times typical, so a design sized to the 1.5 mA budget draws 2.3 mA. Raising the current from 0.14 to 0.95 mA gains less than 0.2 dB at 50 kHz, so an optimiser bounded by current alone settles on that bound.
     - major
     - The reference uses rppd (10% over the corners, +170 ppm/K). The optimiser holds the supply current at the worst locked corner within a budget given on the command line, and the block is sized with 0.3 mA (pownoise architecture, sections 2.1 and 3.3).
     - supply bench at ss_low_hot with ``signoff sim``. optimize.py unit tests with a case just past the budget.
     - covered: supply bench 0.142 mA at ss_low_hot and 0.163 mA at its worst corner, ff_low_cold (signoff run). design.py predicts 0.1436 and 0.1644 mA there, within 1.3% at every corner (make check-design). pownoise size holds the supply at every corner within the budget less 5%, and its tests put a margin just past the budget and a pair current past it on the wrong side (tests/test_optimize.py)
   * - 5
     - With the pair's well tied to its source, the output ceiling is 2.18 V at tt and 2.13 V at ss_low_hot. The positive peak of 1 Vpp about 1.65 V is 2.15 V and drives M1 into triode.
     - minor
     - The pair's NWell and its guard ring are tied to ``vdd``, which lifts the ceiling to about 2.4 V. The tail is 70/2 so that it stays saturated at the highest tail current (pownoise architecture, sections 2.1 and 2.2).
     - thd bench at tt and ss_low_hot. A DC sweep of input current that prints the output level at which the loop gain has fallen by 6 dB.
     - covered: thd -82.8 dB at tt and -81.1 dB at ss_low_hot at 1 Vpp (signoff sim thd). The loop gain has fallen by 6 dB at 2.30 V and 0.57 V at tt, and at 2.27 V and 0.64 V at ss_low_hot (signoff sim swing).
   * - 6
     - The loop budget assumed 3.6 pF at the output. The node carries about 1.5 pF (1.32 pF from C_F in series with the input node, plus drains and wiring), so crossover lies near 9.6 MHz (12.6 MHz at ff_low_cold) and the mirror pole only five times above it. A GBW constraint built on 3.6 pF asks for 2.4 times the gm needed.
     - minor
     - design.py takes the output load as C_F in series with the input capacitance, plus drains and wiring, and constrains crossover and phase margin with the mirror pole included (pownoise architecture, sections 2.3 and 3.3).
     - loop bench at tt and ff_low_cold, with the unity-gain frequency compared with the hand values of 9.6 and 12.6 MHz.
     - covered: unity-gain frequency 9.74 MHz at tt and 12.68 MHz at ff_low_cold against 9.6 and 12.6 MHz (signoff sim loop). design.py's loop, with the mirror pole and every device's capacitances, predicts 10.43 and 13.59 MHz, 6.2 to 7.9% above the sign-off at every corner (make check-design, row 42)
   * - 7
     - The output is M1's drain, so its C_GD of about 69 fF lies across R_F. C_F is then 1.57 pF in effect, the closed-loop pole moves from 1.06 to 1.01 MHz, and the model's Y changes.
     - minor
     - M1's C_GD is added to C_F in the model and in the bandwidth budget (pownoise architecture, section 1).
     - ac bench at tt, with f3db compared with the model's figure.
     - covered: f3db 1014.5 kHz at tt (signoff run), against 1015.2 kHz for 1/(2 pi R_F (C_F + C_GD)) of the noise model, whose C_GD of M1 is 67.8 fF at the first cut (test_feedback_pole_holds_m1_c_gd_beside_c_f). Without C_GD the pole would be 1061 kHz.
   * - 8
     - A row with mismatch samples and no corners runs at the typical corner alone, so the offset at ss_low_hot, with the tail at its highest current and 85 C, was never sampled.
     - minor
     - A stretch row, offset_3sigma_corners, with 40 samples at the four extreme corners is locked beside the specification's offset row.
     - ``signoff run``, row offset_3sigma_corners.
     - covered: offset_3sigma_corners met, mean plus or minus 3 sigma from -2.41 to +0.26 mV (signoff run)
   * - 9
     - No gated check compares the amplifier noise of the extracted block with the model. The model and the optimiser meet only the bare pair bench, which has no cascodes, an ideal buffer and an ideally filtered tail gate, and the block is judged on total noise against 1.2 pA/rtHz. Beside the 0.41 pA/rtHz of R_F the amplifier may add 1.13 pA/rtHz, which is 103 nV/rtHz at abs(Y) = 1.09e-5 S, against an estimate of 8 to 30 nV/rtHz. An amplifier at 40 nV/rtHz where the model predicts 8 gives 0.60 pA/rtHz in total and passes every row, 14 dB away from its prediction.
     - major
     - Rule for when it is built. A gated project check on the extracted tia at the design point sums the ngspice noise contributions without that of R_F, and requires agreement with the model's amplifier noise within 2 dB at 50 kHz. The rule stands on the pending list with the model's row.
     - that check at 50 kHz on the extracted tia, with a test case just past 2 dB.
     - not yet run: the model meets the bare pair bench (row 2), and check-block-noise waits for the block built from a design point. The rule stands in the row pownoise:r1:model_vs_pair of signoff/pending.
   * - 10
     - check-sizing compares the optimiser with an unconstrained sweep, so it passes an optimiser that ignores the supply budget. At ``--idd 0.3m``, with the 1.2 corner spread and 40 uA of bias, a correct point has at most about 105 uA per side. An optimiser that lost its supply constraint and returned 250 uA per side lands near the grid's best and passes, while the block draws about 0.65 mA at the worst corner, over twice the budget but within the 1.5 mA row. The correct 105 uA point can have up to 3.8 dB more thermal noise than the 250 uA grid point, and so fail the 1 dB limit.
     - major
     - Rule for when it is built. The sweep's best point is chosen only among grid points that meet all the optimiser's constraints, and check-sizing fails when the optimiser's own point breaks one of them. The rule stands on the pending list with the sweep's row.
     - ``make check-sizing`` at ``--idd 0.3m``, with a test whose optimiser point breaks the supply constraint and must fail.
     - not yet run: needs the optimiser and the sweep
   * - 11
     - With a low-impedance sensor, R_DUT = 1 kOhm from ``in`` to VREF, the unbuffered OTA drives R_F in series with R_DUT. The DC loop gain is then at most gm R_DUT = 0.75 mS x 1 kOhm = 0.75 even with infinite output resistance, and the transimpedance falls to about 43 kOhm or less instead of 100 kOhm. The optimiser's loop model has a purely capacitive sensor and a feedback factor of 1 at DC, the pair bench's ideal buffer hides the loading by R_F, and every sign-off bench has a capacitive sensor, so nothing shows the fault.
     - major
     - Rule for when it is built. The optimiser's loop model includes R_DUT and the loading by R_F and constrains the minimum DC loop gain, and ``pownoise size`` reports no solution when this topology can't reach it. The rule stands on the pending list with the optimiser's row.
     - ``pownoise size --rdut 1k`` must report no solution. optimize.py unit tests with a case just past the minimum loop gain.
     - covered: ``pownoise size --rdut 1k`` finds no design and names the minimum loop gain of 40 dB, the highest found being 13.8 dB, and writes nothing. The margin of the loop gain is tested just past 40 dB on either side (tests/test_optimize.py)
   * - 12
     - The fault cf_removed was to fail spec:phase_margin, and the plan puts the phase margin without C_F near 14 degrees. Above the feedback pole R_F loads the OTA output, so the second pole lies near the output's own small capacitance and the loop keeps its margin. With C_F removed from layout and schematic alike, the extracted loop reads 49.9 to 53.5 degrees at 10 pF over the seven corners and 33.5 to 38.4 degrees at 1 pF. The row would catch the fault at ff_high_cold alone, by 0.06 degrees.
     - major
     - C_F sets the closed-loop pole and the noise bandwidth, and the loop does not need it for stability. The fault now leaves C_F out of the layout alone and must fail lvs, which sees the missing capacitor for certain.
     - fault cf_removed in signoff run; the loop bench on a copy with C_F removed from both views (signoff sim loop)
     - covered: cf_removed caught by lvs (signoff run)
   * - 13
     - R_F is 101.4 kOhm at tt and the transimpedance 100.0 kOhm. The single-stage OTA supplies the signal current, so zt is near R_F - 1/gm, 1.4% low at tt and 1.6% low at ss_high_hot, with a DC loop gain of 702. A DC loop gain of 40 dB does not by itself hold the transimpedance error under 1%.
     - minor
     - None for the row, whose limits are 75 to 125 kOhm. design.py is to constrain gm R_F (at least 100 for 1%) beside the loop gain.
     - ac bench zt against R_F of the extracted tia_feedback; a unit test of the design.py rule just past gm R_F = 100
     - covered for the row: zt 100.02 kOhm at tt (signoff sim ac) against 101.444 kOhm from an .op of the extracted tia_feedback. design.py predicts the transimpedance within 0.01% at every corner (make check-design), and tests/test_design.py holds it to R_F - 1/g_m1 within 0.2%. pownoise size holds the transimpedance within 25% of R_F at every corner, as "pownoise architecture", section 3.3.3, asks, and no rule on g_m R_F was added, since the predicted transimpedance already holds it
   * - 14
     - The supply current is highest at ff_low_cold (0.163 mA), not at ss_low_hot (0.142 mA), since rppd is lowest and the threshold voltages smallest there. Finding 4 checks ss_low_hot alone.
     - minor
     - design.py evaluates the supply current at every locked corner, and the test of finding 4 runs at ff_low_cold too.
     - supply bench at every corner
     - covered: 0.122 to 0.163 mA (signoff run), and design.py's prediction at every corner within 1.3% of it, with ff_low_cold the highest in both (make check-design)
   * - 15
     - In the extracted netlist the devices are renumbered, and the segments of R_F and R_B have the same size, so check-block-noise cannot find R_F by name or size. Leaving out one segment of nine instead of all reads the amplifier noise 12.3 dB high at tt.
     - minor
     - Rule for when it is built. check-block-noise finds R_F by its nets, the chain from in to out, and prints the sum it leaves out.
     - check-block-noise, with the left-out sum within 0.2 dB of R_F's group in a .noise run (0.409 pA/rtHz at tt)
     - not yet run: needs check-block-noise, which waits for the block built from a design point
   * - 16
     - tia_feedback has a third port, vss, which the plan does not list. A loop bench written to two ports stops with too few subcircuit parameters, which is loud rather than silent.
     - minor
     - The ports are a b vss in the schematic, the layout and signoff/tia.toml. Every rppd body and the p-tap ring are on vss, so the cell alone has no floating node.
     - lvs of tia_feedback; the loop bench, which places tia_feedback alone
     - covered: lvs and the loop bench (signoff run)
   * - 17
     - The cascode bias is MREF's gate-source voltage, not a wide-swing bias. vcas spans 1.37 V (ff_high_cold) to 1.64 V (ss_low_hot), and the margin of MC2 above saturation falls to 0.098 V at ss_low_hot, 0.086 V with 1 Vpp at the output.
     - minor
     - None for the rows. A bias that tracks the mirror's saturation voltage would centre the margins of ML and MC near 0.14 V.
     - the swing bench at the corners, which prints the output levels where the loop gain has fallen by 6 dB
     - covered: the loop gain has fallen by 6 dB at 0.49 to 0.64 V over tt and the four extreme corners, where MC1 leaves saturation (signoff sim swing), so the floor keeps 0.51 V to spare below 1.15 V. design.py predicts the floor within 0.01 V and MC2 0.118 V above its vdss at ss_low_hot, and flags a cascode that falls out of saturation (row 38)
   * - 18
     - The figures first given for the change differ from the benches. The phase margin at 1 pF was put at 65 degrees, and the crossover at tt at 10.4 MHz.
     - minor
     - The documents quote the bench figures at every corner.
     - loop bench at every corner
     - covered: 83.1 to 83.9 degrees at 10 pF and 62.1 to 64.6 degrees at 1 pF, crossover 9.74 MHz at tt (signoff run, signoff sim loop)
   * - 19
     - The plan puts the output ceiling near 2.4 V, about 0.25 V above the 2.15 V peak of 1 Vpp. The loop gain has fallen by 6 dB at 2.27 V at ss_low_hot and at 2.34 V at ff_high_cold, so the top keeps 115 to 190 mV. M1 is still saturated there, and the gain falls gradually as M1's output conductance doubles.
     - minor
     - None for the rows, since thd at 1 Vpp stays below -81 dB at every corner. A larger ceiling would need a lower V_SG of the pair or a lower vref.
     - the swing bench at the corners; thd at every corner
     - covered: high 2.27 to 2.34 V (signoff sim swing), thd -81.1 dB or less at 1 Vpp (signoff run). design.py predicts the high level within 0.01 V at every corner (make check-design)
   * - 20
     - The phase margin rests on the Tian probe alone, and the step and ac rows cannot show a margin above about 76 degrees, where a two-pole loop neither overshoots nor peaks. A probe placed or signed wrongly would go unseen.
     - minor
     - The margin bench finds the loop gain a second way, as T = r / (1 - r), where r is the closed-loop transimpedance over the ideal one of the extracted tia_feedback with ``a`` held at ``vref``. That form leaves out the direct path from ``in`` to ``out`` through C_F, which it prints as a share of the ideal gain at crossover. A capacitive divider of C_F, about 11.5 pF at ``in`` and about 1 pF at ``out`` puts that share near -0.08.
     - margin bench at every corner; step overshoot and ac peaking at every corner
     - covered: at tt the Tian probe gives 83.7 degrees at 9.74 MHz and the closed loop 78.8 degrees at 8.76 MHz, with a direct share of -0.12. Over the seven corners the two differ by 4.1 to 5.6 degrees, and the closed loop stays 0.10 to 0.15 dB below its ideal gain (signoff sim margin). Overshoot is 0% and the ac peaking 0 dB at every corner (signoff sim step, signoff sim ac), as expected above 76 degrees.
   * - 21
     - The model leaves out the noise of the kit's substrate resistances (rbulk, rwell). The model card sets them from ng/w, so they keep their value for any number of fingers of one width, and their noise, referred to the gate through gmb/gm, does not fall with the pair's width as the channel noise does. Where the model is least noisy, wide pairs in weak inversion, it reads low against the bench, and a search would take twice the gate area for nothing.
     - major
     - The model takes each finger's own substrate and gate-resistance noise out of the tables' gamma and adds each device's, for its own fingers, from the model card, with M1's substrate noise weighted through C_GB as well, and adds induced gate noise ("Noise model of the TIA's amplifier", section 2.1). The model's optima moved to narrower pairs, and its earlier optima stay in check-model as cases.
     - check-model, present and earlier optima at 100, 300 and 700 uA a side; tests/test_model.py against single wide devices in ngspice
     - covered: the earlier optima read -0.30, -1.13 and -2.35 dB at 50 kHz and -1.08, -2.83 and -4.96 dB at 5 MHz before the change, and +0.10 to +0.19 dB and +0.04 to +0.06 dB after it, and the present optima +0.08 to +0.19 dB and +0.02 to +0.04 dB (make check-model). The model's substrate share of M1 at the 700 uA earlier optimum is 53.41% at 500 kHz against 53.61% in ngspice (make test)
   * - 22
     - check-model's grid kept every pair inside the flicker fit's span, at 122 uA a side or less and at tt, while the model's optimum at tt lies outside the span at every current. The check never met the model where a search goes.
     - major
     - The three optima join the grid. The grid stays at tt with R_F = 100 kOhm, since the listed-miss form names W, L, I and f only.
     - check-model; tests/test_check_model.py checks that each optimum beats its neighbours in W and L
     - partly covered: optima in check-model (row 21). The 64 small and large pairs lie within 0.48 dB at ss, ff, sf and fs, and at 100 uA a side the model stays within 1.21 dB at every corner (review run), outside check-model
   * - 23
     - The model's documents said that it extrapolates the flicker fit by up to 1.9 dB outside the span. That figure belongs to a fit over the whole span. The fit kept lies up to 5.2 dB above the .noise runs at gm/ID = 25 1/V (sg13_hv_pmos at fs), so the model overstates a weak-inversion pair's flicker at low frequency.
     - minor
     - The documents give the fit kept's residuals outside the span. A fit over the whole span needs a form with curvature, which equation 5.16 does not have.
     - the residual table of "Flicker fit of sg13_hv_nmos and sg13_hv_pmos", section 4
     - covered: a single device at gm/ID 25 (tt) and 33 (ff) read +3.89 and +4.79 dB at 100 Hz against ngspice with the fit of that review (review run). The fit that replaced it has curvature in gm/ID and spans 2.5 to 35 1/V (row 27).
   * - 24
     - The held-out check of the flicker fit runs at the tables' width of 10 um, where the width factor (10 um / W)^(AF - 1) is exactly 1, so it does not test that factor.
     - minor
     - None needed for the figure, which holds. A test of one narrow device at ss, where AF is largest, guards the exponent.
     - tests/test_flicker_spice.py, a 40 um device at tt and a 1 um device at ss
     - covered: 40 um at tt within 0.10 dB, and 1 um at ss (L = 1 um, AF = 1.75, a width factor of 7.5 dB) within 0.37 dB at 1 kHz and 0.07 dB at 100 kHz (make test). Single devices of 1, 2, 10 and 40 um at tt, ss and ff, L of 0.4, 1 and 4 um lie within 0.27 dB at 100 Hz (review run)
   * - 25
     - The tables hold V_SB = 0, while the block's pair has its NWell at ``vdd``, about 0.7 V above its source. V_SG is then 0.24 to 0.35 V higher than the tables say, and a headroom limit read from them would overstate the tail's room by about 0.3 V. The noise moves by up to 0.75 dB.
     - major for the optimiser, minor for the noise
     - The sg13_hv_pmos tables hold V_SB = 0, 0.4, 0.8 and 1.2 V. The model solves the pair's own V_SB, vdd - vref - V_SG, between them and reads the pair there, and its small-signal circuit puts M1's C_GB to ground and gm + gmb at the common source when the well is at ``vdd``. The pair bench has a form with the well at ``vdd``, and check-model runs ten points in it. design.py is to take the headroom from the same V_SB and V_SG.
     - tests/test_cross_checks.py (the V_SB axis against a deck with the source lifted); tests/test_model.py (the solve against a root found by brentq, the first cut against an .op of the bench with the well at ``vdd``, the small-signal circuit with the well at ``vdd`` in ngspice); check-model
     - covered for the noise and the operating point: the table's V_GS rises by 0.336 V from V_SB = 0 to 0.8 V at gm/ID 10 1/V, L = 1 um (make test). At the first cut the model puts V_SB at 0.6729 V and gm/ID at 15.619 1/V against 0.6728 V and 15.609 1/V from the bench's .op (make test). The ten points with the well at ``vdd`` lie within -0.07, +0.02 and +0.20 dB at 50 kHz, 500 kHz and 5 MHz (check-model on the sources of the tables over V_SB). design.py reads the pair and the tail's headroom at the same V_SB, and the tail's V_SD less its vdss is 0.32 to 0.42 V for the first cut (make check-design on the sources of design.py).
   * - 26
     - The model departs from the thesis in form: the admittance is abs(G + j omega C)^2 rather than (omega C + 1/R)^2, the mirror sees (C_GG + C_GD)/2 of the pair with its bulk on the source and C_GD + C_GB + (1 + gmb/(gm + gmb)) C_GS/2 with its well at ``vdd``, and a share of the tail's noise reaches the input at high frequency, a quarter with the bulk on the source.
     - none
     - None. The thesis form would read about 2.3 dB high at 50 kHz. The other two follow the small-signal circuit.
     - tests/test_model.py against the small-signal circuit in ngspice, in both forms; check-model
     - covered: within 0.00012 dB of the small-signal circuit except 0.0077 dB for a long pair at 5 MHz (make test), and every grid point within 0.25 dB (check-model on the sources of the tables over V_SB)
   * - 27
     - The model's flicker was wrong where the tables reach past the fit's span of 3 to 25 1/V, since KF was held at its edge value there. The tables reach 2 to 38 1/V, the pair at its own V_SB reaches 28.5 1/V at tt, and check-model's 100 and 300 uA optima sit at 27.2 and 25.6 1/V. Against single-device .noise runs the fit read 3.32 dB low for sg13_hv_pmos at ff, L = 0.4 um, V_SB = 0.85 V, 34.7 1/V, 3.89 dB low for sg13_hv_nmos at ff, L = 1 um, 35 1/V, and 1.30 dB high for sg13_hv_nmos at ss, L = 2 um, 2.5 1/V. A pair bench with a mirror at 22 1/V read 2.52 dB low at 10 Hz at ff, and check-model runs at tt alone (review run).
     - major
     - The noise points reach gm/ID 2.5 to 35 1/V wherever a device reaches them, the fit takes that span, and beyond it the quadratic in ln gm/ID is carried on rather than KF held. The residual table of "Flicker fit of sg13_hv_nmos and sg13_hv_pmos", section 4, gives every gm/ID the tables hold.
     - tests/test_flicker_spice.py at the ends of the span, each within 1 dB at 100 Hz and 1 kHz. make fit.
     - covered: sg13_hv_pmos at ff, L = 0.4 um, V_SB = 0.8 V, 35 1/V reads -0.13 dB, sg13_hv_nmos at ff, L = 1 um, 34 1/V -0.01 dB and sg13_hv_nmos at ss, L = 2 um, 2.5 1/V -0.03 dB at 100 Hz (make test). The fit meets its points within 0.17 dB, the 2 um length within 0.08 dB and the points above V_SB = 0 within 0.32 dB (make flicker).
   * - 28
     - No test held the pair's g_mb, C_GS or C_GB at its own V_SB against ngspice. The small-signal tests of the well-at-``vdd`` form take the model's own operating point, and the hand check and the bench breakdown keep the bulk on the source. check-model's 2 dB would pass C_GB doubled (+1.41 dB), g_mb halved (-1.27 dB) or C_GS and C_GB swapped (+1.45 dB) (review run).
     - minor
     - A test runs the pair bench with the well at ``vdd``, then M1 alone at the bench's gate, drain and bulk voltages, and holds the model's g_m, g_mb, C_GS, C_GB and C_GD of M1 within 2% of ngspice's operating point, at the first cut and at the 100 uA optimum. Doubling or halving g_mb or C_GB fails it.
     - tests/test_model.py
     - covered: at the first cut, V_SB = 0.673 V, g_mb 301.10 against 299.81 uS and C_GB 308.73 against 307.51 fF, and every value within 0.43% at both points (make test)
   * - 29
     - At the tables' edges a working device reads as outside them. The tables keep only the part of each sweep where gm/ID falls strictly, and at ss the weak-inversion plateau rises by 0.01 1/V, so sg13_hv_pmos at L = 2 um ends at 0.97 nA/um (20.2 1/V) while ngspice holds 20.23 to 20.25 1/V down to 0.38 nA/um. A tail sized at 25 1/V at tt with L of 2 um or more is NaN at ss. A device at ff, L = 8 um, 2 uA/um lies below the grid's 2.0 1/V and is NaN too. At fs the refusal of a strongly inverted pair blamed its current density rather than its V_SB (review run).
     - minor
     - The refusal now names the pair's V_SB where its root lies outside the table, with a bound where the look-up ends first. The edges stay: such a point counts as infeasible, which loses designs and never admits a wrong one, and the optimiser's row of signoff/pending names it.
     - tests/test_model.py, the refusal at fs and the bound just past and just within on both sides
     - covered for the message (make test); the edges stand as stated in signoff/pending, pownoise:r2:optimizer
   * - 30
     - Near the fs edge a point inside the tables need not be biasable. Pair benches with strongly inverted pairs put the tail at 0.065 to 0.18 V of V_SD, in triode, where the model still gives finite noise within 0.52 dB and a V_SB 22 to 33 mV below the bench's (review run). An optimiser that took a finite figure as feasible would keep them.
     - minor
     - None in the model. design.py's headroom rule must reject a tail whose V_SD, the pair's V_SB, leaves it out of saturation at any locked corner, and the optimiser must not read ``in_tables`` as headroom.
     - a test of design.py with a point whose V_SB root lies near 0.05 V at fs
     - covered: a pair of 40/2 um at 100 uA a side at fs leaves the tail with less than 0.1 V above its vdss, and design.py names the rule it breaks. A pair of 20/4 um at 60 uA a side leaves the tail 0.011 V of V_SD, below the tables, and the prediction fails naming MT (tests/test_design.py). A root near 0.05 V of V_SB was not found among the points tried; the nearest, 20/4 um at 40 uA, lies at 0.21 V with its tail in triode
   * - 31
     - Documents carried figures of the earlier fit and tables. "Noise model of the TIA's amplifier" put the end of the noise points at 22.5 1/V at ss, where sg13_hv_pmos at V_SB = 0 ends at 20 1/V. Row 23 described the fit of 7.5 to 20 1/V, and no document gave the fit's error beyond its span.
     - minor
     - The documents give the new fit, its residuals at every gm/ID the tables hold and the ends of the noise points per corner, and every figure names the run on these sources that made it.
     - "Device tables of sg13_hv_nmos and sg13_hv_pmos", section 9; "Flicker fit of sg13_hv_nmos and sg13_hv_pmos", section 4; "Noise model of the TIA's amplifier", section 3
     - covered for the documents of this change
   * - 32
     - With R_DUT, design.py gave v(in) - vref as the output offset. The output error is that times about 1 + R_F/R_DUT. The first cut at tt with R_DUT = 100 kOhm reads -1.933 mV at the output in the bench against a prediction of -0.984 mV (review run).
     - major
     - The offset at the output is the input's times (1 + R_F/R_DUT) T/(1 + T), with T the loop gain at 10 Hz, and the swing's loop gain holds R_DUT.
     - tests/test_design.py, the first cut with R_DUT = 100 kOhm
     - covered: -1.931 mV predicted against -1.933 mV from the review's bench
   * - 33
     - The offset's sensitivity to L stepped L by 2% either way, so a pair at the kit's shortest length of 0.40 um and a mirror at 0.45 or 8 um could not be predicted at all. A mirror at 9 um failed with a look-up message of NaN bounds (review run).
     - major
     - The step is one-sided at the ends of the tables, and a length outside the tables or the kit is refused naming the part and the range.
     - tests/test_design.py at pair L = 0.40 um and mirror L = 0.45 and 8 um, and lengths of 9 and 0.35 um
     - covered
   * - 34
     - design.py reported the tail's headroom but judged no rule, so a tail in triode printed every figure. The saturation voltage 2/(gm/ID) read 0.541 V for the first cut's tail at ss_low_hot against PSP's vdss of 0.348 V, leaving 0.022 V over the 0.1 V rule where 0.32 V is there (review run).
     - major
     - The tables hold PSP's vdss, and the headroom is the tail's V_SD less its vdss. Each prediction names the rules it breaks: tail headroom under 0.1 V, a cascode below its vdss, a swing level inside 1 Vpp about ``vref``, no crossover.
     - tests/test_design.py; tests/test_cross_checks.py (vdss against the op of its own run)
     - covered: the first cut keeps 0.320 to 0.415 V over vdss at every corner and breaks no rule (pownoise design on design/first_cut.json). vdss of the tables meets the op of its own run within the test's 0.2% for both devices, with a ratio that prints as 1.00000 (make test)
   * - 35
     - Between two swept V_SB, design.py interpolated log I_D at a fixed V_GS, which misses the current of a pmos at V_SB = 0.672 V by 14% and its gm by 13.5%. M1's gm/ID read 15.01 against 15.63 in the bench, and the loop gain 0.33 dB low at every corner (review run).
     - minor
     - Each swept V_SB is read at its own shift of V_GS, taken where gm/ID is 10 1/V, and the two are blended at equal distance from those shifts.
     - tests/test_cross_checks.py, a pmos at V_SB = 0.6 V and V_DS = 0.85 V against a device with its source lifted; make check-design
     - covered: I_D within 1.4%, gm within 0.7% and gds within 5% of ngspice (make test), and the loop gain at 10 Hz within 0.05 dB of the sign-off at every corner (make check-design)
   * - 36
     - With V_DS at 0.2, 0.4, 0.7 and 1.0 V only, gds between them read 24 to 51% high at 0.25 to 0.35 V, and the predicted high swing level lay 33 to 66 mV below the bench at every corner (review run).
     - minor
     - The DC sweeps run at 0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.7, 1.0, 1.3, 1.65, 2.5 and 3.3 V.
     - make check-design
     - covered: the high and low levels within 0.015 V at every corner
   * - 37
     - A level at which a device leaves the tables counts as a loop gain below half, so the swing stops there without saying so. At a pair of 2000/0.42 um at 105 uA a side with a mirror at L = 2 um and gm/ID 10, the low level read 0.545 V against 0.276 V in the bench (review run).
     - minor
     - The tables now reach V_DS = 0.05 V. The rule errs on the safe side, as it can only put the edge nearer ``vref``.
     - none beyond make check-design
     - open: that point now reads 0.39 V, still 0.11 V above the review's bench, outside the 0.1 V that check-design holds the first cut to. No test holds it, as the bench runs on a netlist that no design file emits yet
   * - 38
     - The cascode bias is MREF's V_GS and does not follow the mirror, so a weakly inverted mirror puts MC2 in triode. That point with the mirror at gm/ID 20 was refused at both ss corners with a message that named MC2 but not the cause, and the bench gives offsets of -10.49 and -10.48 mV there (review run).
     - minor
     - The prediction holds each cascode's V_DS less its vdss and names a cascode in triode as a broken rule. A refusal names the device, the corner and the current density.
     - the review's point, run by hand
     - covered: the point with the mirror at gm/ID 20 breaks the cascode rule at tt, ss_high_hot and ss_low_hot, with offsets of -10.36, -10.79 and -10.77 mV against -10.11 (tt) and -10.49 mV (ss) in the review's bench
   * - 39
     - R_B rounded to whole segments of 11.27 kOhm, so the block ran at another current than the design point: 79.9 uA a side for 75, 137.8 for 150 and 210.6 for 250 (review run).
     - minor
     - R_B and R_F take the nearest whole count of 43.6 um segments where that lands within 2% of the value, as for the first cut, and otherwise one segment more, each shortened to give the value at tt.
     - tests/test_design.py, the resistor rule at 101.43, 90, 95 and 18 kOhm
     - covered: the current a side at tt is 75.1, 105.1, 150.2 and 250.1 uA for 75, 105, 150 and 250 uA
   * - 40
     - MREF and MBN at 0.1 um per uA reach 0.3 um, where the per-width tables miss the narrow-width effect, and below 7.5 uA a side derive failed with the kit's error type rather than the design's (review run).
     - minor
     - bias_n is at least 2 um wide, the first cut's width, and every size refusal is a design error naming the part.
     - tests/test_design.py at 5 uA a side
     - covered
   * - 41
     - check-design compared the size of the offset alone, so a prediction of the wrong sign passed.
     - minor
     - The mean of the offset rows is a figure of its own, against the signed prediction, within 0.5 mV.
     - tests/test_check_design.py
     - covered: -0.936 to -1.011 mV predicted against -1.037 to -1.083 mV signed off, within 0.11 mV (make check-design)
   * - 42
     - The loop model holds no wiring capacitance, so crossover and phase margin read high against the extracted block.
     - minor
     - None in design.py. A wiring estimate would be fitted to one layout. The optimiser's phase-margin and crossover constraints carry margins that the design file records.
     - make check-design
     - covered: crossover 6.2 to 7.9% and phase margin 1.8 to 2.2 degrees above the sign-off, within 10% and 5 degrees
   * - 43
     - With R_DUT = 1 kOhm the loop gain never reaches 1 and design.py stopped with an error rather than giving its figures.
     - minor
     - A loop without a crossover gives its figures with the crossover and the phase margin as none, and names the rule it breaks.
     - tests/test_design.py, the first cut with R_DUT = 1 kOhm
     - covered: loop gain 0.705 at 10 Hz against 0.702 in the review's bench
   * - 44
     - Strongly inverted pairs were refused with messages that did not name the device or the cause, and the fixed-point loop had no test of convergence, 2 mV off at 24/2 um at fs (review run).
     - minor
     - The refusals name the device, the corner and the cause, and the operating point fails when the common source still moves by more than 10 uV on the last of eight passes.
     - tests/test_design.py, the tail left without room at fs
     - covered
   * - 45
     - M2's source junction is left off the common source.
     - none
     - None. Adding it moves crossover by -0.03% and phase margin by +0.02 degrees (review run).
     - none
     - closed
   * - 46
     - design.py's bandwidth reads 2.6 to 3.4% below the sign-off, and row 7's agreement pairs the noise model's nominal R_F and C_F with the extracted layout.
     - none
     - None for design.py, whose R_F of 101.44 kOhm and C_F of 1.5029 pF give a pole of 998.9 kHz at tt. The ac bench on the schematics reads 991.8 kHz (review run), so the rest is the layout.
     - make check-design, bandwidth shown without a limit
     - closed
   * - 47
     - The step of the forward differences was clipped to the box's upper edge and still divided by the whole step, so at the edge every slope read zero. In the block case two of three searches ended at W = 20,000 um, 1.48 dB above the third, and SLSQP reported success (review run).
     - major
     - The step turns inward at the upper edge and is divided by its signed length.
     - tests/test_optimize.py, the steps at the edge
     - covered: the three searches of the block case end within 0.01 dB of each other (make check-optimizer)
   * - 48
     - A search end that missed a tightened bound by 0.79 uV was dropped, and with ``--rdut 1M`` the design written was another start's edge point, 0.83 dB above feasible grid points (review run).
     - major
     - The kept point is the quietest point that any search read and that meets every constraint, whatever end each search reached.
     - make check-optimizer
     - covered for the two cases; the ``--rdut 1M`` request is not run in CI
   * - 49
     - The search read the DC loop gain at 100 Hz and the transimpedance at 116 Hz, where design.py reads 10 Hz and 1 kHz. At R_F = 100 MOhm M1's C_GD puts a pole near 70 Hz into the loop, so the loop gain bound bound falsely and the optimum was 3.6 dB too noisy (review run).
     - major
     - The loop gain is read at 1 mHz, below that pole, in design.py and the search alike, the swing's loop gains at 10 Hz on both sides of the ratio, and the transimpedance at 1 kHz as the ac bench reads it.
     - tests/test_optimize.py; make check-optimizer
     - covered for the two cases; R_F = 100 MOhm is not run in CI
   * - 50
     - check-optimizer never judged the optimiser's own point, so a design whose point was moved past the supply budget passed (review run).
     - major
     - check-optimizer first holds the design file's point to the command's own bounds at the corners it was sized at, which the file records, and fails where it breaks one.
     - tests/test_optimize.py, a point at 120 uA a side against 0.3 mA
     - covered
   * - 51
     - The search reached sizes that design.py refuses: MREF and MBN need more than one finger of 10 um above 250 uA a side, so ``--idd 2m`` searched for minutes and then failed, and pareto plotted optima that cannot be built (review run).
     - major
     - A point whose sizes break a rule reads as outside the tables and is infeasible, and every pareto point is derived before it is plotted.
     - tests/test_optimize.py; make pareto
     - covered for the rule; ``--idd 2m`` now ends near 250 uA a side
   * - 52
     - The grid's currents were 26% apart, so the nearest feasible grid current lay 9% below the optimiser's and a result 0.4 dB off the optimum would pass (review run).
     - minor
     - The grid gains the current at which the optimum's other variables use up the supply budget.
     - tests/test_optimize.py, a poor point beaten by the grid
     - covered
   * - 53
     - The grid's pruning by current dropped every current whose probe left the tables, whatever its supply (review run).
     - minor
     - A current whose probe could not be read is kept.
     - make check-optimizer
     - covered
   * - 54
     - Nothing kept the mirror in saturation. The optimum lay at the box's corner, the mirror at L = 8 um and gm/ID 3 1/V, with ML1 and ML2 0.003 to 0.027 V below vdss at every corner. The noise there meets a single-device .noise run within 0.25 dB (review run).
     - minor
     - ML1 and ML2 must stay at or above their vdss, as the cascodes must, and design.py names a mirror in triode as a broken rule.
     - tests/test_optimize.py, the mirror margin just past zero
     - covered: the optimum moves to gm/ID 3.29 1/V with the mirror 10 mV above vdss at its worst corner
   * - 55
     - The least-current figures differed in the tenth digit between one and two BLAS threads (review run).
     - minor
     - They are rounded as the point is.
     - none
     - covered by reading
   * - 56
     - A request beyond the two cases ran for minutes: 538 s at R_F = 100 MOhm (review run).
     - minor
     - The search reads at most 20,000 design-corners and says where it stops.
     - make bench-size
     - open: one size call of the block's case takes 102.4 s against the goal of 10 s (make bench-size), as "Sizing the amplifier for the least noise", section 8, gives
   * - 57
     - A folder as ``--out`` gave a traceback after the whole search, huge values printed numpy warnings before the one-line error, the loop gain's message could read a placeholder, and ``--cfb 1f`` was drawn as 1.66 fF without a word (review run).
     - minor
     - ``--out`` is checked before the search and an unwritable one fails in one line, the warnings are silenced, the placeholder is never printed, and a C_F that needs a cap_cmim side outside 1 to 1000 um is refused.
     - tests/test_optimize.py
     - covered
   * - 58
     - Below about 7 uA a side every design leaves the tables, as the 2 um MREF puts ``x2`` below them, and size then blames the supply budget.
     - minor
     - None in the rules, which keep the first cut's MREF. "Sizing the amplifier for the least noise", section 3, says where the range ends.
     - none
     - closed by the documentation
   * - 59
     - The pair's gm/ID at the optimum, 25.9 1/V at tt, lies beyond the tables' noise points, so gamma is held at the last one, and nothing said so.
     - minor
     - size prints which devices have gamma held.
     - the size report
     - covered
   * - 60
     - "pownoise architecture", section 3.3.3, says that within 0.5 dB the current spans four to nine times. With the amplifier's own noise as the objective the block case's least current within 0.5 dB is 0.85 of the optimum's (review run).
     - minor
     - None in the tool. The plan's figure holds for the total noise with R_F, and "Sizing the amplifier for the least noise", section 7, gives the figure for the amplifier's own noise.
     - the size report
     - closed
   * - 61
     - check-model never varied the mirror, while ``pownoise size`` searches its L and gm/ID, and the mirror carries 40 to 58% of the amplifier noise at the model's optima ("Design review of the plan", R2.3).
     - minor
     - check-model's grid gains 16 points with the pair's well at ``vdd``: the mirror 2 or 8 um long at gm/ID 3, 6, 10 and 25 1/V, at a pair of 100/1 um at 10 uA and at the block case's optimum of ``pownoise size``, under the same 2 dB.
     - make check-model; tests/test_check_model.py (each mirror width holds its gm/ID within 2%)
     - covered: within 0.41 dB at 50 kHz at every mirror point. A mirror of 2377/8 um at gm/ID 25 1/V reads 2.64 dB low at 5 MHz at the 100 um pair, since the model gives the mirror no pole, and stands as a listed miss in pownoise:r1:model_vs_pair. The optimum's own mirror, 28.94/8 um at gm/ID 3, reads -0.02 dB at 50 kHz (make check-model)
   * - 62
     - "pownoise", section 1.1, gave the block's figures without naming the load on ``out`` and the sensor under which they hold.
     - minor
     - That section names both, and why another load or sensor differs.
     - none
     - closed by the documentation
