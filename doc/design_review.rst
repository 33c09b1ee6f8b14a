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
     - Sizing tests of ``cap_pair``; rows tap_settling and predicted_settling on the extracted
       ladder, trees and pair at six corners (``settling`` bench); row sample_settling on the
       ``sampling`` bench at six corners, with the sampling budget in ``design/sizing.json``. Not
       built yet: pitch.
   * - 2
     - The V_M tree stays connected to C1's bottom plate while it samples, and pulls the column
       line about 250 LSB off.
     - Series gate Sm, open while sampling, break-before-make with Ssw.
     - Sm is drawn in ``tap_mux`` and matched by LVS;
       ``tests/test_tap_mux_netlist.py::test_open_series_gate_isolates_c1``. Row sample_settling on
       the ``sampling`` bench: the extracted ``tap_mux`` parked at the top tap through the
       conversion, Sm opened 10 ns before the extracted ``sample_switch`` closes Ssw, a full-scale
       step of the pixel neighbour, six corners (``doc/sampling.md``).
   * - 3
     - A sign-only trim search leaves a residual of a whole step, and a range sized for 4.5 sigma
       sits on the offset_in_range limit.
     - Half-step element during the search, s = 0.6 LSB, pair sized for 3 sigma at 0.55 of the
       half range.
     - Rows offset_residual and offset_in_range on the ``offset`` bench, the extracted comparator
       driven through the extracted pair, 40 samples at six corners; faults halved_input_pair and
       doubled_trim_step; the search model's residual bounds in ``tests/test_trim.py``.
   * - 4
     - The ladder's unit sigma came from the mid-scale INL, but the inl row takes the worst tap of
       40 samples.
     - sigma_unit of at most 0.5 %, the worst of 40 found by a Monte Carlo of the ladder model.
     - The ladder sizing's Monte Carlo and its tests in ``tests/test_ladder.py`` (worst of 40
       against the Brownian bridge and a plain loop, the bow against ngspice); the inl row on the
       ``linearity`` bench, 40 samples at six corners. See finding 17.
   * - 5
     - A wide C2 trim reaches far enough below nominal to trim a C1 drawn as 7 C0 back into the
       dnl_carries limit.
     - Reach below nominal of at most 4 %, C2,fixed from the drawn pair, calibration stimulus
       sized against clipping.
     - Row x_trim_reach_below on the extracted pair at six corners, sizing tests. Not built yet:
       c1_seven_units with the carries bench. The behavioural loop clips the search at the
       range ends (``tests/test_behaviour.py``), and j is sized in ``tap_mux``.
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
     - The inverters are drawn in ``comparator`` on their own VDDL well and matched by its LVS.
       Not built yet: the power bench.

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
     - The Icarus bench holds the sense: test ``sense`` in ``tb/sar_logic_tb.v`` runs the ramp with
       the model's decision inverted and passes only when its codes come out wrong, and
       ``mutation_phase_held`` does the same for the trim lines without their phase (``make
       logic``). The ``cosim`` bench runs the compiled logic's own calibration against a known
       offset and counts wrong codes (row x_cosim_wrong_codes), and the fault
       inverted_decision_sense fails it. Not built yet: the power bench on the transistor-level
       slice.
   * - 6.2
     - A trim that unbalances a current or a load widens as the input pair is halved, so
       halved_input_pair can pass offset_in_range. The figures are in ``doc/comparator.md``.
     - The offset trim is a voltage derived from Vref in series with the comparator's Vcm input.
     - The trim moves REF by MIM units swung between ladder lines, a capacitor ratio of Vref
       (``doc/comparator.md``); the fault halved_input_pair halves the pair and keeps the range.

Review of the drawn capacitor pair
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 9
     - TOP's met4 was open from below in the trunk's gaps and the trim bar, so a control run under
       the cell would couple straight to TOP, and TOP coupled 29 fF to a VSS shield that also
       carries supply bounce.
     - met2 strips on SHIELD under every gap, SHIELD on its own port and tied in the slice to the
       comparator's reference ground. TOP's couplings are tabled in ``doc/cap_pair.md``.
     - ``make check-layout`` (TOP open from below must be none) and its tests in
       ``tests/test_layout_check.py``, one with a strip removed.
   * - 10
     - The sizing's edge coupling and middle node were fitted to an extraction, which counts met4
       over met3 inside a MIM plate where the plate screens it, so sizing and extraction shared the
       error.
     - Pads only as large as their vias. The sizing takes every MIM plate from the kit's model and
       the routing the generator draws, and the extraction-only term is computed from the drawn
       shapes and stated apart.
     - ``tests/test_parasitics.py``, ``tests/test_sizing.py``, and the tap-load comparison with an
       AC run of the extracted pair in ``tests/test_predict.py``.
   * - 11
     - A 3-bit trim reached 12 to 16 % above C1/8, so a C1 drawn as 9 C0 was trimmed away.
     - The fewest trim bits that keep a step spare on each side, with the reach bounded on both
       sides.
     - Rows x_trim_reach_above, x_trim_spare_below and x_trim_spare_above on the extracted pair
       at six corners.
   * - 12
     - The V_M tap load left out C1's bottom-plate parasitics, about a fifth of it, and the trim
       bits had no selectors drawn.
     - Tap loads per cap corner from the drawn pair, bottom plate included, in
       ``design/predictions.json``. A selector a trim bit in ``sample_switch``; TOP's reset in
       the comparator, matched with REF's.
     - ``tests/test_predict.py`` against an AC run of the extracted pair; the predicted_settling
       row. The selectors are drawn in ``sample_switch`` and matched by LVS, and the ``sampling``
       bench sets a mid trim code through them.
   * - 13
     - Tests compared farads with an absolute tolerance of 1e-12 and could not fail, inputs had no
       ranges, generators ignored inputs they could not draw, and the weights log took the last of
       two lines.
     - Compare in fF, a range on every input, generators that follow the sizing or refuse, strict
       log parsing.
     - ``tests/test_spec.py``, ``tests/test_cli.py``, ``tests/test_weights.py`` and the just-past
       cases of each guard.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 14
     - The reach-above bound mixed two bases. For C1 = 9 C0 it is 4.46 %, and two trim bits with a
       step that spreads over the cap corners still reached 5.15 % at ss. The derivation is in
       ``doc/cap_pair.md``.
     - Bound of 4.46 % computed from the dnl_carries limit, trim elements as chains of larger units
       so the step follows C0 more closely, C2 stimulus j sized for the 0.5 LSB limit.
     - Row x_trim_reach_above on the extracted pair at six corners, and the bound's tests in
       ``tests/test_sizing.py``; the clipping tests of ``tests/test_behaviour.py``; j and its
       just-past case in ``tests/test_tap_mux.py``.
   * - 15
     - The comparator's reference input was far lighter than TOP, so the input pair's kick-back
       gave an offset of about 30 LSB common to every column. The figures are in
       ``doc/comparator.md``.
     - REF carries a replica of TOP's capacitance with its shield, dummies and reset switch.
     - ``comparator`` holds a ``cap_pair`` instance on REF with C2 shorted out, and the sizing
       predicts C_TOP and C_REF with the comparator's own drawn wiring (findings 22 and 23).
       Rows offset_in_range and predicted_offset_spread on the extracted comparator and pair.

Findings while building the ladder and tap trees (issue 3)
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 16
     - The plan's settling budget left out the ladder's own capacitance. Each leg's poly body and
       contact heads sit on field oxide, several pF for the whole string, and a tap's Elmore sum
       takes half of it wherever the tap is. A first ``settling`` run on the extracted bank saw the
       mid tap sag by 124 mV and recover with a 29 ns time constant, where the model said 17.7 ns.
     - The kit's poly-to-substrate capacitance is read from its model and the drawn heads' poly is
       added, 4.7 pF at nom. The ladder sizing and the Elmore model count half the string, and the
       prediction takes the slowest mode of the string with every tap's load. The ladder draws 260
       to 340 uA at tt to keep its share of the budget.
     - Rows tap_settling and predicted_settling; ``tests/test_devices.py`` (against an AC run of a
       leg), ``tests/test_ladder.py`` and ``tests/test_elmore.py``.
   * - 17
     - With the bow and the heads' own mismatch, a unit sigma of 0.5 % put 11 of 200 seed sets past
       the inl limit in the tool's Monte Carlo, not the 0.3 % of finding 4.
     - Unit sigma of at most 0.43 %, for which no set of 200 is past the limit.
     - The Monte Carlo record in ``design/sizing.json`` and the inl row.
   * - 18
     - A C2 search on the sign stops on the last code below balance, so the mean of the two orders
       is biased low by up to a step. At tt every sample takes code 1 where balance is near 1.5,
       which leaves the carries near -0.08 LSB before mismatch.
     - None yet. A half step of C2 during the search, as the comparator trim has, would centre it.
     - The dnl row still holds (``doc/linearity.md``). Open.
   * - 19
     - j = 4 moves the top plate by 0.53 LSB a trim step at the low cap corner, counted with the
       pair's own C_total. The comparator's input and the slice's wiring will add to C_total and
       can take the move under 0.5 LSB.
     - The comparator is sized before the tap trees, and j counts its input between decisions
       (20 to 22 fF): j = 4 moves the top plate by 0.509 LSB a step at the low cap corner.
     - ``design/sizing.json`` (tap_mux.calibration). The tap loads of the settling model still
       leave the comparator's input out; the slice's wiring is not drawn yet. Open.

Findings while building the comparator (issue 10)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 20
     - The closed-form referral of the latch's mismatch, gm/ID x Vth of the pair, read 2.5 to 5
       times the latch's share in a schematic Monte Carlo with the pair's own mismatch taken out.
       With a strong tail the model asked for a pair wider than the column.
     - The sizing measures each latch device's referral in ngspice, as the trip point's shift for
       a known threshold shift against the pair's own, at two pair widths a corner.
     - Row predicted_offset_spread; ``tests/test_comparator.py`` (the gain table by hand).
   * - 21
     - With VCM at 1.25 V and a weak tail (0.84 / 8 um), the extracted comparator at ss_hot had not
       decided 48 ns after the clock: the pair's overdrive was under 0.1 V. The offset searches read
       the late decisions as low and found offsets of 16 LSB.
     - VCM 1.5 V and a tail of 0.84 / 2 um.
     - Row decision_slack and the offset rows at ss_hot.
   * - 22
     - The pair's kick-back before a decision is about 20 fC, so every fF between C_REF and C_TOP
       moves the offset by about 0.027 LSB. A first REF with 18 trim units and its own routing
       came out 22 to 31 fF heavier than TOP in extraction, a systematic +0.9 LSB.
     - The top two trim bits swing on VC, eight times as far, with an eighth of the units, and the
       sizing chooses that count with the rest of the trim. REF's own wiring is drawn lighter and
       its estimate from the drawing enters C_REF.
     - The offset bench's mean at six corners (``doc/comparator.md``); the wiring test in
       ``tests/test_comparator.py``.
   * - 23
     - At ngspice's default reltol the tolerance is about 0.5 LSB at VCM, and the 16 votes of a
       trim bit came out two codes off in a probe.
     - The offset bench runs at reltol 1e-4, and its trip searches resolve 0.03 LSB.
     - ``tests/test_offset_bench.py`` reads the deck's options.

Findings while repairing the comparator's kick-back (issue 19)
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - No.
     - Finding
     - Fix
     - Covered by
   * - 24
     - Behind Sm and the trees, TOP took the pair's kick-back several times as far as REF, an
       untrimmed offset of 23 to 33 LSB.
     - Pair gates isolated by switches that open before the tail turns on.
     - Row x_tree_residual, fault no_input_isolation.
