Design review
=============

The plan was reviewed before any design work by reviewers who read only the
specification and the plan, worked concrete cases through it without simulation and
reported faults they could show with a failing case. A second reading of the
plan added two cases (O1 and O2). Each row gives the failing case, its
severity, what the design does about it, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The ramp slope set for the clamped load gives 2.9 mV a step once the
       clamp opens, because the coupling capacitor is then in series with the
       comparator input's 20 to 40 fF. Full scale shrinks to about 175 codes.
     - serious
     - The ramp capacitor equals the column line's 1 pF and the current is set
       for the open-clamp load of about 1.03 pF. The pre-run is 32 steps into
       the clamped load.
     - The column bench prints lsb_mv at every corner. The ramp bench loads
       the ramp through a coupling capacitor into a floating 30 fF node.
   * - R2
     - A ramp_rst pulse inside the counted reset ramp starts that ramp a step
       late, so every code reads 1 LSB low.
     - serious
     - Both ramps start on the count-0 edge, with ramp_rst falling and cmp_en
       rising together, and the decision on that edge is ignored in both.
     - Controller testbench: exact code for a known difference at zero
       offset, code 0 for equal samples, ramp_rst falling on the count-0 edge
       in both phases.
   * - R3
     - With delta-reset sampling the first flash lands on a photodiode that
       was never reset, so the first conversion saturates or never crosses.
     - serious
     - The bench row driver resets the pixel once before the first flash, and
       flashes fall between rows.
     - function_typical and function need all three conversions.
   * - R4
     - At 0.2 V common mode, slow corner, both devices of the input gates are
       below threshold, and the offset change sigma is estimated at 16 to
       18 mV against 12 mV.
     - serious
     - Forward body bias of the comparator n-well (vpb), separate input
       units (six, see the comparator changes below), offset against common
       mode characterised at slow on the schematic. Still open: at 0.2 V and
       slow the comparator decides the wrong way round.
     - offset_change (50 samples at slow), and the slow common-mode sweep in
       the comparator note.
   * - R5
     - Near 0.24 V common mode at slow the feedback gates regenerate at their
       own switching point with a few nA a unit; hand estimate 180 to 330 ns
       against 160 ns.
     - serious
     - vpb forward bias, small loads on x and y, feedback units set by the
       common-mode sweep. Still open: at slow no decision is made between
       about 0.1 V and 0.6 V, and vrst is now 0.5 V (case V1).
     - resolution at cm_frac 0.25 at every corner.
   * - R6
     - At 0.95 V common mode the input NMOS are about fifteen times stronger a
       unit than the hvt feedback PMOS, so the feedback may not hold the
       winning node.
     - serious
     - vpb forward bias and the feedback count from the common-mode sweep.
     - resolution at cm_frac 1.0. Runs at the skewed process corners are not
       done yet and stand in the pending list.
   * - R7
     - A saturated pixel pulls the column to about 0.1 V at the signal sample,
       so after the reset the coupled input reaches about 2.1 V, above the
       1.8 V rating of the NAND2 inputs and the clamp drain.
     - serious
     - A floor device in the bias block keeps the column line above about
       0.8 V.
     - The overload bench and the project's own rows on inp and inn.
   * - R8
     - A raw offset sigma of 15 to 17 mV against a reset window of about
       plus or minus 32 mV clips the reset count of about 5 % of columns.
     - serious
     - The levers of R4 also reduce the raw offset. The reset count is
       centred at 16 by the pre-run length.
     - offset_raw is reported beside offset_change. A mismatch run of the
       column's reset count is not done yet and stands in the pending list.
   * - R9
     - Unequal capacitance behind the coupling capacitors made the kickback
       of the NAND2 inputs partly differential.
     - minor
     - The ramp capacitor equals the column line's capacitance.
     - The offset and resolution benches drive the comparator through the
       coupling network with both source capacitances.
   * - R10
     - With equal inputs during the clamp the comparator never splits and the
       done detector never ends evaluation.
     - minor
     - cmp_en is low outside the ramps.
     - The power row, and the controller testbench's phase table.
   * - R11
     - The CPU budget left out the agreement bench, the model's
       characterisation, the drawn blocks and the faults.
     - minor
     - The plan's CPU table was redone.
     - CI's measured wall time, given in the README.
   * - R12
     - The LSB moves with the MIM corner by about 11 %.
     - minor
     - The column bench prints the measured LSB at each corner and the
       datasheet gives the full scale there.
     - lsb_mv in the column bench.
   * - R13
     - Delta-reset sampling takes the reset kT/C twice, and the dark column
       level at slow is about 1.6 V.
     - minor
     - Both figures corrected in the plan.
     - The noise bench and the column bench.
   * - R14
     - Clamp leakage at 70 C on 1 pF gives up to 0.25 LSB over a row.
     - minor
     - Minimum clamp switches.
     - code_error at the fast corner.
   * - O1
     - An overexposed pixel never crosses in the signal ramp. A controller
       that captures a count only at a crossing keeps a cleared signal count
       of 0 or the previous pixel's, and the brightest pixel reads black.
     - serious
     - A ramp with no crossing counts as its full length: 288 for the signal
       ramp, 31 for the reset ramp, with over raised. An overexposed pixel
       reads 255.
     - Controller testbench cases with no crossing in either ramp. The
       model is not built yet; its case stands in the pending list.
   * - O2
     - The plan defined the outputs only for the 370 active steps. Left at 0
       in idle, the clamp is open and the ramp is not reset, so the ramp
       charges to vdd18 and the floating inn follows to about 2.2 V at the
       fast corner, above the 1.8 V gate rating. A falling row_sel with an
       open clamp pushes inp below ground.
     - serious
     - In idle and reset the controller holds row_sel 0, row_rst 0, clamp 1,
       ramp_rst 1, cmp_en 0, and returns to idle with the clamp closing in
       the same edge as row_sel falls.
     - Controller testbench idle levels. The overload bench watches both
       inputs through a conversion and its first 20 us of idle in CI, and
       the overload idle record through a 1 ms idle at fast.

Comparator changes
------------------

The comparator moved away from the plan while it was designed: four input
units on pin A with the clock on pin B, six times as many feedback units, the
latch behind two inverting stages, and the n-well bias held near 0.3 V. A
fresh reviewer, given only the specification and the plan with a description
of these changes, ran ten short ngspice runs of the comparator behind stand-in
coupling, clamp and level-shifter devices (tt and ss, 0.20 V to 0.95 V common
mode) and reasoned through the rest. The design then changed again: six input
and twelve feedback units, and vrst raised from 0.3 V to 0.5 V. A second fresh
reviewer took the vrst change alone (cases V1 to V5 below), with operating
points of single devices and a plain follower, under a minute of CPU.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - At typical and 0.30 V common mode, -20, -6 and -2 mV gave q = 1 and
       the opposite signs q = 0. At slow, 0.20 V and 0.25 V were inverted for
       every input up to 40 mV. The wrong split is set about 2 ns after ck
       rises, before the input gates' current can act. With vrst = 0.3 V the
       reset conversion sits in this band, so the reset count reads 0.
     - serious
     - Open. The inversion band at typical lies below about 0.45 V for six
       input units. vrst is raised to 0.5 V so that typical conversions run
       from 0.47 V up, where the comparator decides correctly. Slow is not
       mended, see C2.
     - The resolution bench fails a decision of the wrong sign. The column
       bench at typical.
   * - C2
     - At slow, 0.25 V to 0.30 V, no decision splits within 200 ns and the
       latch keeps its last state.
     - serious
     - Open, recorded with the attempts in the design failures note.
     - resolution at cm_frac 0.25 and 0.5 at slow, listed pending.
   * - C3
     - Four input units and 24 feedback units raise the input pair's and the
       feedback's share of the offset, and at 0.2 V the search has no valid
       crossing.
     - moderate
     - Six input and twelve feedback units. The offset row stays open.
     - offset_change, listed pending.
   * - C4
     - An 80-step offset sweep costs 3 to 6 CPU minutes a sample, 150 to 300
       minutes for 50 samples.
     - moderate
     - The sweep is now 24 steps of 2 mV a common mode, about 50 s a sample
       at typical.
     - CI's measured wall time.
   * - C5
     - q and qb are both high for up to 36 ns while x and y fall together at
       slow, so the level shifter sees both inputs high.
     - minor
     - None. The final state settles long before the sampling edge.
     - The resolution measurement times the moment both outputs are correct.
   * - V1
     - At slow the comparator decides correctly only between about 0.45 V and
       its 0.95 V rail, a window narrower than the 576 mV that the signal ramp
       sweeps, so no vrst serves slow. The resolution row (0 V to the supply)
       and the offset row (0.2 V) fail whatever vrst is.
     - serious
     - Open. vrst = 0.5 V serves typical and fast only. The comparator's low
       common mode needs mending, see the design failures note.
     - resolution, resolution_low_cm, offset_change and function at slow,
       listed pending.
   * - V2
     - From a plain follower, the column's reset level at fast is about
       2.08 V, so an overexposed pixel held at the 0.8 V floor takes inp to
       about 0.5 + 2.08 - 0.8 = 1.78 V, close to the 1.8 V rating.
     - serious
     - Open. The overload bench gives 1.88 V at fast (1.69 V at tt), so the
       case held. The floor or vrst must change.
     - overload at fast, listed pending.
   * - V3
     - Top codes at slow cross above the 0.95 V rail, where the input
       pull-down outruns a feedback pull-up by 15 to 22 times, and no row
       covers 0.95 V to 1.05 V.
     - serious
     - Open with the rest of slow.
     - function and code_error at slow, listed pending.
   * - V4
     - The reset ramp starts 18 mV above the 0.45 V limit measured at
       typical. A shift of the limit with temperature puts the reset crossing
       in the region of low gain.
     - moderate
     - Open. The limit has not been mapped at the corners.
     - function and code_error at fast, and reset_count in the column bench.
   * - V5
     - With the column-side input near 1.0 V through a whole signal ramp,
       each input unit draws about 19 uA while it evaluates, so the 8 uW
       comparator budget needs evaluation to end within about 21 ns.
     - moderate
     - The done detector ends evaluation once decided.
     - The power row, over the column bench's 90 % flash.

Late feedback clock and well biases
-----------------------------------

The comparator was changed again before its design work: the feedback gates
moved to a late clock (ck_late, which rises after ck and falls with it) in an
isolated p-well inside a deep n-well, with both well biases taken from replica
junctions in the bias block and buffered by followers. A fresh reviewer, given
only the specification, the revised plan and a description of the intended
circuit, built its own ngspice decks of the bias path and the delay stage from
that description (with follower sizes of its own choosing) and ran them at tt,
ss at 0 C and 0.95 V, ff, and ss at 0.9 V. The decks were not kept in the
repository. Cases H1 to H5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - A plain source follower between each replica and its well drops a
       threshold. The reviewer's decks delivered vnb of 0.09, 0.12 and
       0.05 V at tt, slow and fast against replica levels of 0.29, 0.375 and
       0.15 V, so the feedback p-well was barely biased. vpb had no path that
       sources current, so it drifted with the wells' leakage.
     - serious
     - Each follower's gate-source drop is cancelled by a matched diode in
       series with its replica. vpb is driven by a flipped follower with a
       weak pull-up, and vnb by a follower fed from its own current-limited
       supply with a weak pull-down. The built circuit delivers vdd - vpb of
       0.42 V and vnb of 0.28 V at typical.
     - wells_nwell_bias, wells_pwell_bias at every corner.
   * - H2
     - The ck_late delay of one NAND2 stage on a MIM load follows the
       process: 6.6 ns at tt, 34.8 ns at ss and 0 C, 2.3 ns at ff and
       63.7 ns at ss on 0.9 V. At slow it adds directly to every decision
       time. A delay cap of 3.5 um gave 13.5 ns at slow and 159 ns for the
       whole decision at slow and mid-scale in the reviewer's deck.
     - serious
     - Partly open. The delay is needed for the time that the ck edge's
       overshoot of x and y above vdd takes to drain through the input
       PMOS, and that time follows the same process, so a delay set by the
       reference current was not adopted. C0 was cut from 8 um to 4 um,
       which gives 3.8, 11.0 and 1.7 ns at tt, slow and fast and still
       decides right at low common mode at typical (16.3, 21.6 and 26.3 ns
       at 0.30, 0.35 and 0.40 of vdd).
     - resolution at slow and at 0.9 V.
   * - H3
     - The replica levels fall by 2.4 to 3.4 mV/K and hardly depend on the
       process, so at slow and 0 C the p-well gets about 0.375 V, where its
       junction current is larger than at typical.
     - moderate
     - Not adopted. vnb keeps its own n+ / p-well replica. A vnb set a
       fixed drop below vpb gives the fast corner the largest p-well bias
       (about 0.38 V for a 0.3 V drop) and slow the smallest (about
       0.23 V), the opposite of what the comparator needs, while the two
       replicas give 0.15 V at fast and 0.33 V at slow. Both replicas fall
       with temperature at about the same rate, so their difference, the
       margin, moves far less than either level. The margin is printed at
       every corner and on the 0.9 V rail, where it is smallest.
     - wells_margin and wells_margin_0v9.
   * - H4
     - Nothing bounded the total well current, and the p+ / n-well / p-well /
       n+ stack of the feedback units can bypass a limit placed on one well
       alone.
     - moderate
     - Every supply path of the two buffers has its own current limiter
       (a long device or a g5v0 limiter), and vpb - vnb is kept at least
       0.2 V at typical so that the deep n-well junction stays reversed.
     - wells_current, wells_current_0v9, wells_margin.
   * - H5
     - The kit's cell netlists carry no junction areas, so the schematic's
       well currents differ from silicon by 0.15 to 740 times with the
       corner and bias. A well level that depends on the current drawn from
       it is therefore wrong in the schematic, mostly at slow.
     - moderate
     - The well biases are low-impedance sources whose level is set by the
       replica and not by the load. The wells rows are written for the
       schematic and the capacitance-only extraction, and the wells_current
       row says that it overstates silicon.
     - wells rows; judged with junction areas is not done.

The reviewer found sound, by its runs: start-up of the bias with no current
flowing, ck_late falling with ck, the buffers' settled levels, and the sign of
the decision at tt and ff between 0.30 and 0.45 V common mode. The stop latch
was found sound by argument only. A thin margin was seen at cm = vdd and slow,
where the ck_late edge dips the winning node to 0.144 V. It did not check the
done detector's race, mismatch, the kick of the clock into the wells, the
bipolar stack, the extracted layout or power.

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was reviewed by reading it and rerunning its benches in scratch
copies (cases F1 to F10), and the revised plan by a reviewer who worked cases
without simulation (G1 to G4). The fixes are in the present design. Each row says what
covers the case now.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - Fix and coverage
   * - F1
     - Wrong sign at typical between 0.30 and 0.45 V, from x and y lifted
       above vdd by the ck edge while the feedback switched on.
     - Feedback gates on ck_late. resolution and resolution_low_cm at every
       corner; the mechanism and its runs in the comparator note. The
       ck_late edge's own kick still leaves a few mV of the wrong sign at
       large overdrive near 0.3 V, which decided wrongly at a 2 ns step
       ceiling with the default tolerance (convergence note).
   * - F2
     - vrst raised to 0.5 V moved the operating point and failed overload.
     - vrst back at 0.1 V in the column harness. The overload rows are
       measured in CI on a deck that stops 20 us after the overexposed row.
   * - F3
     - No decision at slow in the middle of the range or at vdd.
     - vdd mended (readers on a vdd n-well). The middle stays open with
       seven recorded attempts (design failures note). resolution at slow
       on the whole grid.
   * - F4
     - Schematic well currents hundreds of times too large.
     - Replica biases as low-impedance sources; the wells rows at every
       corner and on the 0.9 V rail, on the extracted comparator.
   * - F5
     - Code error at typical from the 1 pS gmin across the photodiode and
       an ideal taken at the wrong instant.
     - gmin 1e-15 in every deck with the pixel; ideal from each ramp's
       crossing; pytest test_drooping_column_gives_no_error; droop rows.
   * - F6
     - The 2 ns ceiling was not shown converged.
     - Convergence note with tables for the column, overload, resolution and
       offset benches.
   * - F7
     - The noise row rested on an assumed 10 ns window.
     - S-curve at 0.1 V (1.53 ns, 1.63 ns on the present comparator), used
       by the noise deck; the mid-scale S-curve was run and gave no window
       (wider than its sources allow), and is listed.
   * - F8
     - The offset measurement accepted any width of mixed decisions.
     - It fails on a band wider than three steps; pytest
       test_random_band_fails and test_mixed_band_of_a_coarse_run_fails.
   * - F9
     - The controller missed a reset count of 0 and sampled cmp into many
       flops.
     - One capture flop, over at either end, start synchronised; the
       controller testbench cases and test_input_reaches_one_flop.
   * - F10
     - make conversion ended in a make error.
     - It prints a table of codes and ideals and exits 0 when the
       conversion ran; tests/test_conversion.py.
   * - G1
     - A plain delay for ck_late also delays its fall.
     - ck_late = ck AND ck delayed, and a stop latch cleared only while the
       clock is high; the power row over whole conversions.
   * - G2
     - The ideal code took its two levels at inconsistent instants.
     - Both levels at their crossings; test_drooping_column_gives_no_error.
   * - G3
     - Kickback restored on the column side only.
     - The offset bench drives through the follower and ramp_gen and
       measures the kick: its common-mode-dependent part is about
       0.01 LSB, so no matching impedance was added. The resolution bench
       still uses 20 kohm sources and is listed.
   * - G4
     - The CPU budget rested on an unconverged step.
     - One conversion a job, a bisecting offset search, the measured wall
       time in the README.
