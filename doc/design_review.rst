Design review table
===================

Each finding of the reviews of the plan and of the drawn cells is listed here with its fix and the
test, row or run that covers it. Where that part is not built yet, the entry names what will cover
it. The arithmetic behind a finding is kept in the note of the cell it concerns.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 1
     - A C0 sized for a 1 % trim step from the 2 x 2 um generator unit (130 to 460 fF) fails tap
       settling, sample slew and pitch.
     - Trim step of 2 to 3 % of C0 from own small MIM units, C0 near 50 fF, each size with its
       binding constraint in ``design/sizing.json``.
     - Sizing tests of ``cap_pair``. Not built yet: tap_settling, sample_settling, pitch.
   * - 2
     - The V_M tree stays connected to C1's bottom plate while it samples, and pulls the column
       line about 250 LSB off.
     - Series gate Sm, open while sampling, break-before-make with Ssw.
     - Not built yet: sample_settling row with the tree parked at the far tap.
   * - 3
     - A sign-only trim search leaves a residual of a whole step, and a range sized for 4.5 sigma
       sits on the offset_in_range limit.
     - Half-step element during the search, s = 0.6 LSB, pair sized for 3 sigma at 0.55 of the
       half range.
     - Not built yet: offset rows, halved_input_pair and doubled_trim_step.
   * - 4
     - The ladder's unit sigma came from the mid-scale INL, but the inl row takes the worst tap of
       40 samples.
     - sigma_unit of at most 0.5 %, the worst of 40 found by a Monte Carlo of the ladder model.
     - Not built yet: ladder sizing test and the inl row.
   * - 5
     - A wide C2 trim reaches far enough below nominal to trim a C1 drawn as 7 C0 back into the
       dnl_carries limit.
     - Reach below nominal of at most 4 %, C2,fixed from the drawn pair, calibration stimulus
       sized against clipping.
     - Row x_trim_reach_below on the extracted pair at six corners, sizing tests. Not built yet:
       c1_seven_units with the carries bench.
   * - 6
     - .noise sees no dynamic comparator noise and reads the kit's fully-on switch low.
     - Switch noise from kT/C and 4kTR in closed form, comparator noise from .noise in its
       evaluation phase, trrandom in searches.
     - Not built yet: noise rows and a kT/C test.
   * - 7
     - The CI budget of the first plan did not fit 60 minutes on two cores.
     - Short corner benches and a budget under 110 CPU minutes, measured in every closing note.
     - CPU figures in each closing note and the CI wall time.
   * - 8
     - The comparator's 3.3 V output drove 1.8 V logic.
     - Output inverter on vddl.
     - Not built yet: comparator LVS and the power bench.

Second review of the plan (issue 6)
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Case
     - Rule
     - Covered by
   * - 6.1
     - No binding row reads an output code, so an RTL that expects the comparator's sense without
       its output inverter can pass sign-off. The figures are in ``doc/sar_logic.md``.
     - The power bench runs the RTL calibration with a known comparator offset and fails on any
       wrong code.
     - Not built yet: the logic, its Icarus bench and the power bench.
   * - 6.2
     - A trim that unbalances a current or a load widens as the input pair is halved, so
       halved_input_pair can pass offset_in_range. The figures are in ``doc/comparator.md``.
     - The offset trim is a voltage derived from Vref in series with the comparator's Vcm input.
     - Not built yet: the comparator, its offset bench and the fault.
