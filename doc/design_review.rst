Design review table
===================

The column slice was planned on paper before any cell was drawn, and the design review of that plan
found eight cases in which the slice or its sign-off would fail. This table is our record of them.
For each finding it gives the failing case, how severe the failure is, the fix made in the plan (or
the reason there is none), and the test, sign-off row or run that covers it. Where that part does not
exist yet, the entry reads "not built yet" and names the cell, bench, row or test that will cover it.
Entries without that mark are covered by the ``cap_pair`` work: the sizing module and its tests,
the ``weights`` bench with its project rows, and the layout check (``make check-layout``) with its
planted fault no_dummy_ring.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - 1
     - Sizing C0 from the smallest generator MIM unit (2 x 2 um) at a 1 % trim step gives C0 of 130
       to 460 fF. With eight such C1 on one tap, tau is 50 to 220 ns where 26 ns is allowed, the
       5 uA pixel bias needs 1 to 2.4 us to slew 1 pF + C1, and the array is about 70 um wide. The
       tap load was also taken as 8 C1, although each column loads the tap with C1 in series with
       the rest of the top plate.
     - tap_settling, sample_settling and pitch fail.
     - Trim step of 2 to 3 % of C0 (a carry's DNL is about 7 times the ratio error), trim units
       drawn as own 1 x 1 um MIM rectangles or series pairs, C0 of about 50 fF. The tap load is C1
       in series with the rest of the top plate. Every size in ``design/sizing.json`` carries its
       binding constraint (drawable trim step, sampling slew (1 pF + C1) x 2.5 V / 5 uA <= 0.8 us,
       kT/C, matching). The tool chose a 5.07 um unit, C0 = 54.5 fF by the kit's model (57.0 fF
       drawn), with every trim bit built from series pairs; the slew takes 0.762 us at cap high.
     - Sizing tests of ``cap_pair`` (a step of 3.1 % must fail). Not built yet: ``ladder``,
       ``tap_mux`` and the settling bench (issue 3) for tap_settling and predicted_settling,
       ``sample_switch``, ``pixel_bias`` and the sampling bench for sample_settling, the assembled
       ``column_slice`` for pitch.
   * - 2
     - The V_M tree keeps a tap connected to C1's bottom plate, which is also the sampling node.
       With the tree parked at tap 64 (1.26 V) and a 0.5 V input, about 24 uA flows into the column
       line, the 5 uA source follower cuts off and the sample settles near 1.1 V, about 250 LSB
       off. No planned bench sent a signal through Ssw.
     - The converter fails, and no row saw it.
     - Series gate Sm between the tree and C1, open during sampling and break-before-make with Ssw.
       New locked row sample_settling, measured with the tree parked at the far tap.
     - Not built yet: sample_settling row with ``sample_switch``, ``pixel_bias``, Sm in
       ``tap_mux`` and the sampling bench.
   * - 3
     - A trim search on the sign alone stops on the last code before the flip, so the residual
       lies in [0, s). With s = 0.8 LSB, 37.5 % of columns end above 0.5 LSB and all 40 samples
       pass with a probability of 0.625^40, so offset_residual fails at every corner. Sizing the
       range for 4.5 sigma puts offset_in_range on its limit, and the 40-sample 3 sigma exceeds
       0.667 in about six seed sets of ten. The doubled_trim_step fault then had no passing row to
       break.
     - offset_residual, offset_in_range and a planted fault fail.
     - Half-step element, on during the search and off after it. Step s = 0.6 LSB with 16
       decisions a bit. The pair is sized for mean + 3 sigma at 0.55 of the half range.
       halved_input_pair halves W and keeps the instances, so the fixed seeds scale by sqrt(2).
       Case 6.2 below adds a rule for the trim structure.
     - Not built yet: ``comparator`` with its trim DAC, the offset bench with offset_residual,
       offset_in_range and predicted_offset_spread, and the halved_input_pair and
       doubled_trim_step faults (issue 4). Tests of the search's residual bound in
       ``behaviour.py`` (issue 3).
   * - 4
     - The ladder's sigma_unit of 0.7 % came from the mid-scale INL sigma, but the row takes the
       worst of 128 taps and 40 samples, which is the maximum of a Brownian bridge. It passes 1 LSB
       in about one seed set of three. The resistor's substrate voltage coefficient adds a bow of
       0.17 LSB to every sample.
     - inl fails by chance.
     - sigma_unit <= 0.5 %, about 90 um^2 of xhigh poly a unit (4.64 %·um / sqrt(90 um^2) =
       0.49 %). The tool finds the worst of 40 by a Monte Carlo of the ladder model with the bow.
     - Not built yet: ``ladder``, its sizing test against the Monte Carlo, ``behaviour.py`` and the
       linearity bench for the inl row (issue 3).
   * - 5
     - A centred 4-bit C2 trim of 1 % steps reaches 7.5 % below nominal. C1 drawn as 7 C0 needs
       -12.5 %, and trimmed to -7.5 % it leaves a carry DNL of 0.40 LSB, so c1_seven_units passes.
       The fault is caught only with a reach below 6.25 %. The two-order mean, which cancels the
       comparator's residual offset, clips when one C2 step moves the top plate by only 0.07 to
       0.13 LSB.
     - The c1_seven_units fault is lost, and the C2 calibration can be void.
     - Reach below nominal <= 4 % (C1 = 7 C0 is then left at 0.68 LSB). C2,fixed is set from the
       extracted pair. The stimulus spans j taps, so the worst residual offset moves a search by
       one step at most. The behavioural loop models the residual offset and clipping at the range
       ends.
     - Rows x_trim_reach_below, x_trim_spare_below and x_trim_spare_above on the extracted pair
       (``weights`` bench, six corners; reach 3.14 to 3.18 % in the sign-off of 2026-12-24).
       Sizing test with a reach of 4.1 %, which must fail. Not built yet: c1_seven_units fault
       with the carries bench and co-simulation, clipping tests in ``behaviour.py`` (issue 3), the
       V_L tree up to tap 8j in ``tap_mux`` (issue 3).
   * - 6
     - The dynamic comparator has no static operating point, so .noise on the static case misses
       the comparator's 0.8 mV, nearly all of the 0.83 mV rms budget (0.8, 0.2 and 0.1 mV in
       quadrature). The kit's fully-on nfet_g5v0d10v5 reads 0.59 times kT/C
       in .noise. noise_sources held trnoise against that same .noise and could catch neither.
       trnoise does not repeat between runs.
     - The noise rows measure the wrong thing.
     - Switch noise from kT/C and 4kTR by hand. Comparator noise from .noise in its evaluation
       phase, integrated over its integration time and checked against decision statistics.
       trrandom sources in trim searches, and margin on the rows that use trnoise.
     - Not built yet: noise bench and prediction with the noise, noise_sources and
       predicted_noise rows, and a test against a hand-calculated kT/C.
   * - 7
     - The CI budget of 120 CPU minutes left out the fault's re-run of carries at six corners, the
       corner benches (18 runs of up to 3 minutes) and fft at six corners, and took 2.5 s to load
       the models where 3.5 s is measured. The count is about 210 CPU minutes, which cannot finish
       in the 60 minutes CI allows on 2 cores.
     - The CI limit fails.
     - Corner benches in short forms of at most 40 s, enob at three corners, a total under 110 CPU
       minutes (55 minutes on 2 cores). Every issue that adds a bench reports the CPU it adds,
       measured.
     - CPU figure in the closing note of each issue that adds a bench, the ``weights`` bench
       first. CI wall time.
   * - 8
     - The comparator's 3.3 V output drove the 1.8 V logic directly, and the d_cosim bridge would
       have hidden it.
     - Minor.
     - Output inverter on vddl.
     - Not built yet: ``comparator`` with the inverter (issue 4), LVS of ``column_slice``, the
       power bench. The inverter's sense is also held by the Icarus bench of the logic (case 6.1).

Second review (issue 6)
-----------------------

Issue 6 was a second reading of the plan, and nothing was simulated for it. It raised two cases,
numbered 6.1 and 6.2 here. Each was carried through the plan's own figures as arithmetic, which the
table gives; no part of it was simulated. Both cases hold, so each affected part carries a rule. Neither part is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 36 24 14

   * - No.
     - Case
     - Holds for the plan
     - Rule for the part
     - State
   * - 6.1
     - No binding row checks an output code, so a slice with wrong SAR or trim logic can pass. The
       example is an RTL that expects the comparator's sense without the vddl output inverter,
       with an Icarus model that makes the same assumption.
     - Yes. dnl and inl come from the Python loop, and the offset deck runs its own trim search in
       ngspice. carries reads top-plate voltages in DAC test mode, and the settling rows read node
       voltages. decision_slack times one decision and noise fits the spread of many, and neither
       depends on the sense. column_current reads current. None of them reads a code from the
       RTL. With the sense flipped, the comparator trim runs to an end code and leaves the
       untrimmed offset plus the half range of 15.5 x 0.6 = 9.3 LSB, so the offset is at least
       9.3 LSB rather than at most. If the C2 search then ends low, the carries are off by
       7 x 4 % = 0.28 LSB, under the 0.5 LSB limit. That offset also outweighs the whole C2
       stimulus (7 steps of about 0.13 j LSB) for any j below 10, so the two orders can end at
       opposite ends and their mean lands mid-range. Only the high end, at least 7 x 2 % - 4 % =
       10 % above nominal, gives 0.70 LSB and fails dnl_carries. Only enob checks converted codes,
       and it is a stretch row, which does not gate sign-off.
     - The power bench (column_current row, co-simulation) runs the RTL calibration with a known
       comparator offset added, then converts known inputs across the range and fails on any code
       that is wrong beyond the specified errors. The Icarus bench of the logic holds the sense of
       the comparator's output inverter.
     - Not built yet: ``rtl/`` SAR and calibration logic with its Icarus bench, d_cosim, the power
       bench and ``column_slice``.
   * - 6.2
     - Halving the input pair (halved_input_pair) is expected to raise the range fraction from
       0.55 to 0.78 through the sqrt(2) rise of sigma. That needs the trim's half range in mV to
       stay fixed. A trim that unbalances a current or a load is referred to the input through
       1/gm, so its range grows when gm falls.
     - Yes, for such trims. The fraction is 3 x 1.7 LSB / 9.3 LSB = 0.55, and halving W turns it
       into 0.55 x 1.41 / k, where k is the growth of the trim range. At equal current, gm goes as
       sqrt(W) in strong inversion and does not depend on W in weak inversion, so k lies between 1
       and sqrt(2). At k = sqrt(2) the fraction stays at 0.55. The fault escapes the 0.667 limit
       for any k above 0.78 / 0.667 = 1.17, that is once gm falls faster than W^0.23
       (2^0.23 = 1.17). The EKV interpolation of gm/ID puts that at an inversion coefficient of
       about 0.5 to 1, in moderate inversion. Trim devices in parallel with the pair are referred
       through their width against the pair's, so k = 2 and the fraction is 0.39. The plan names
       no trim structure and excludes none of these. A fault that passes its row stops sign-off,
       and this would show only after the comparator is drawn and extracted.
     - The offset trim is a voltage derived from Vref (for example a trim ladder or a resistor
       string off Vref) in series with the comparator's Vcm input, so its range does not follow
       the input pair's gm. The comparator sizing (issue 4) must use that structure, or show by
       simulation that halved_input_pair still fails offset_in_range.
     - Not built yet: ``comparator`` with its trim DAC, the offset bench and the
       halved_input_pair fault (issue 4).
