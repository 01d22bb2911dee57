Design review
=============

Each row gives a case that fails the plan as first written, its severity, the fix or the reason
for none, and the test or run that covers it. The first set came from the design review held
before design work, the second from cases found later by reading the plan and the
specification, the third from runs of the held capacitance, and the later ones from the reviews
of side-state grouping, of the cost of a point, of the input edge and of the loaded reference
chain. "Not built yet" marks a part that a later release builds; its rule is
carried in its row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Charge between settled states is the same for both edges and every slew (nor3_2 A,
       6.491 against 6.493 fF), so rise equals fall everywhere and the swapped rise/fall fault
       has nothing to act on.
     - high
     - Driver-facing C_ramp over the input ramp, tabulated over slew and load; the settled
       charge is kept for the Miller part.
     - ``tests/reference_point.rs`` (nor3_2 C rise 4.43 fF, fall 4.10 fF, beyond the bound);
       ``pincap verify`` at unseen slews and loads; ``swap_rise_fall.patch``
   * - 2
     - A 1 mV settle rule is never met: nor3_2 net3 with A rising and B=C=0 is still 10 mV off
       after 2 us.
     - high
     - Fixed window end, ten output transitions after the ramp; no window waits for
       leakage-held nets.
     - ``tests/held_capacitance.rs``: nor3_2 A rising with B=1, C=0 runs within its step count
       and its C_total, C_held and Miller agree with a direct run (Miller -0.1454 against
       -0.1457 fF)
   * - 3
     - Clamping only the output leaves the Miller part at zero on pins that drive an inner
       stage (buf_8 A).
     - medium
     - C_held clamps every net reached by a drain or source of a pin-gated transistor.
     - ``tests/held_capacitance.rs`` on nor3_2 A falling with B=C=0 (net3 and Y clamped
       4.84 fF, Y alone 5.71 fF); buf_8 itself comes with its cell
   * - 4
     - ``get_property capacitance`` gives one value for a pin; ``rise_capacitance`` is not a
       property.
     - medium
     - Per-edge load read from a one-gate probe design in min and max analysis.
     - ``sta/pin_load.tcl`` and ``tests/sta_readback.rs`` on every written pin
   * - 5
     - The bias-dependence rule fired on every single-state pin.
     - medium
     - Rule on the clamped C-V span and the shipped value's place in it.
     - ``bias_dependence_on_both_sides_of_its_thresholds`` in ``src/findings.rs``; no pin of
       the CI sample fires it (``reports/findings.txt``)
   * - 6
     - ebufn_2 TE_B is not in the function "A", so its sense cannot come from the function.
     - low
     - Sense from the ``three_state`` expression: the disable arc times the TE_B edge that makes
       it true.
     - ``the_disable_edge_makes_the_three_state_expression_true`` in ``src/logic.rs`` (``TE_B``
       and ``!TE_B``, both edges), ``a_three_state_cell_has_its_data_arc_while_driven_and_enable_and_disable_arcs_from_its_expression``
       in ``src/measure/timing/nldm.rs``, and the sign-off's liberty check of senses on the
       written sg13g2_ebufn_2
   * - 7
     - One ``when`` arc per side state gives 180 arc-edges, mux4_1 alone 128, on one core.
     - high
     - Side states screened and grouped; one deck per arc and edge.
     - one deck per arc and edge is built; grouping is not built yet, and cells that need it
       are refused with a message
   * - 8
     - Refinement bounded rounds but not points, up to 9,409 points a table.
     - high
     - Split only the failing interval of the missing axis, at most 10 points an axis (12 slew
       points for delay tables, case 28, and 24 an axis for three-state arcs, case 33); a table
       that still misses is left out and listed.
     - unit tests in ``src/measure/timing/nldm.rs`` (an axis stops at 10, a kinked table is listed, the
       worst cell gets the last point in either order); ``src/characterise.rs`` (a missed table
       is not written)
   * - 9
     - The ebufn_2 disable arc has no 50 percent crossing into a pure capacitance.
     - medium
     - Disable measured into a pull resistor to a 10 percent move of Z.
     - ``decks/three_state_disable.sp`` (20 kOhm, a move of 0.1 VDD from Z's level before the
       edge); ``pincap verify`` against ``decks/direct_three_state_arc.sp`` at one table point
       of each disable arc (84.47 and 40.40 ps, equal to the direct runs, the sg13g2_ebufn_2
       run of the reference manual's Three-state outputs); the sign-off does not simulate
       disable arcs
   * - 10
     - At 1 MHz the leakage-held stack nodes follow their DC level, so the free C-V curve
       disagrees with the transient.
     - medium
     - C-V at 100 MHz; the integral check uses the clamped curve.
     - ``pincap verify``: the clamped mean over 0 to VDD against C_held on every pin, edge and
       side state; ``tests/held_capacitance.rs`` (Miller on nor3_2 C against the free and
       clamped C-V means, 1.81 against 1.56 fF)
   * - 11
     - The extraction tech file holds nominal, high and low blocks about 9 percent apart.
     - low
     - The reader takes the nominal block (``variants ()``).
     - ``tests/wire.rs`` reads Metal2 as 18.180 aF/um^2 and 34.798 aF/um; a unit test in
       ``src/wire.rs`` reads the nominal values beside a high block
   * - 12
     - The kit writes ``.LIB mos_tt`` in upper case, and the ngspice version was not in the
       cache key.
     - low
     - Case-blind closure, version line in the key, a missing file is an error.
     - ``tests/cache.rs``, ``tests/kit.rs``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With ``rise_capacitance_range`` and ``fall_capacitance_range`` written, OpenSTA loads a
       net with a range end and ignores the reference-point values. The run showed it takes each
       edge's own range, the lower end in min analysis and the upper end in max, rather than one
       end for both edges.
     - high
     - Ranges are left out of the written Liberty and kept in ``capacitance.csv``.
     - ``tests/sta_readback.rs``: OpenSTA reports the written rise and fall values on every
       written pin, and range ends on a library that has ranges
   * - S2
     - No row compared the written ``rise_capacitance`` and ``fall_capacitance`` with anything
       tighter than the sign-off's factor of 1.35, and no row held them to the shipped median.
     - high
     - ``pincap verify`` compares each written value with direct reference-point runs (5 percent
       or 0.05 fF) and gates the median error against the shipped values at 25 percent; the
       swap is planted in the writer.
     - ``pincap verify`` in CI; ``swap_rise_fall.patch``
   * - S3
     - A ring of a22oi_1 through A1 is timed with the slowest side state, because OpenSTA keeps
       the arc without ``when`` enabled beside the matching one. Not simulated here.
     - medium
     - Ring Tcl sets ``sta_cond_default_arcs_enabled`` to 0, one stated set of tie levels is
       used in OpenSTA and ngspice, and an a22oi_1 ring joins the 10 percent gate.
     - ``sta/ring.tcl``; the a22oi_1 rings through A1, A2, B1 and B2 of
       ``tests/cases/rings.toml`` in CI (``pincap ring``); ``the_ties_must_cover_the_side_inputs_and_make_the_cell_invert``
       in ``src/ring.rs``. The ties are chosen where the shipped library has a ``when`` arc:
       with the default arcs off, OpenSTA finds no path through a22oi_1 A1 with B1=0, B2=0 in
       the shipped library, and ``pincap ring`` reports that as no period.
   * - S4
     - Opening the ring leaves the last stage with no gate load, so its delay and transition are
       short. Not simulated here.
     - medium
     - A copy of the first stage after the break is the load, and the path ends at its input.
     - ``tied_pins_and_the_load_copy`` in ``src/spef.rs``;
       ``opensta_reads_the_opened_ring_with_every_stage_net_annotated`` in
       ``tests/spef_readback.rs``; ``the_summed_stage_delay_matches_a_hand_calculation_from_the_tables``
       in ``tests/ring.rs``, whose last stage is loaded by the next input's capacitance
   * - S5
     - The Miller cause names Miller for any shipped value but the midpoint of C_held and
       C_total.
     - medium
     - Name Miller only where the shipped value matches C_held or C_total within the bound and
       the measured value does not match that same one; a grossly wrong shipped value gives
       none known.
     - ``miller_where_shipped_matches_a_settled_value_on_both_sides_of_the_bound`` and
       ``a_grossly_wrong_shipped_value_gives_none_known`` in ``src/findings.rs``

Found in runs
-------------

Cases found while building the held capacitance and the C-V curves, by running them, and by a
review of the changed design by a reviewer who had the specification, the plan and the new
sections of the reference manual.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - C_total and C_held taken at the reference slew alone miss the bound off it. On nor3_2 A
       rising with B=1 and C=0, net3 floats once XP0 turns off and settles where the ramp
       leaves it, so the Miller part runs from -0.179 fF at 18.6 ps to -0.089 fF at 2.5 ns.
     - medium
     - C_total and C_held are tabulated over slew.
     - ``[[held]]`` point of ``tests/cases/unseen_points.toml`` at 2.2 ns on that state
   * - R4
     - With slew alone in the table, the Miller part of nor3_2 A rising with B=C=0 misses by
       1.07 of the bound at 0.03 ns and 0.6 pF (1.559 fF direct, 1.476 fF table), because the
       ten-transition window grows with the load and net3 keeps drawing charge in subthreshold.
       Found by a second review of the held capacitance.
     - high
     - C_total and C_held are tabulated over slew and load (5 by 5 points).
     - ``[[held]]`` point on that state at 0.03 ns and 0.55 pF (Miller 1.557 against 1.560 fF)
   * - R5
     - An unseen bias a microvolt off a grid point passed the reachable-point rule, so the C-V
       check compared a curve with itself. A bias given in volts also falls outside the curve
       at a corner with a lower supply.
     - low
     - Unseen biases are shares of VDD and lie at least a quarter of the finest reachable
       spacing (VDD / 6144 with eight C-V rounds, case 35) from every reachable point.
     - unit tests in ``src/measure/capacitance/cv.rs`` and ``src/measure/direct/unseen.rs``
   * - R6
     - The clamp rule finds no net for a three-state output (sg13g2_ebufn_2 Z is gated by no
       transistor), so C_total, C_held and the C-V curves of Z cannot be run as built, and the
       decks' load would sit on the pin being measured.
     - medium
     - Z is measured by a deck of its own with the driver off, ``decks/c_three_state.sp``: no
       load on Z, C_ramp to the threshold and over the whole ramp tabulated over slew alone,
       and no C_total, C_held or C-V curve.
     - ``z_with_the_driver_off_agrees_with_a_plain_deck`` and
       ``z_is_refused_where_the_driver_is_on`` in ``tests/three_state.rs``; ``pincap verify``
       against ``decks/direct_three_state.sp`` in every state and at two unseen slews
   * - R7
     - OpenSTA 3.1.0 gives a stage the greatest transition of every arc into it, disabled ones
       included, so sg13g2_a22oi_1 rings with the other pair low ran up to 12.3 percent
       long.
     - high
     - ``sta/ring.tcl`` disables them.
     - ``a_tied_stage_takes_its_delay_and_its_transition_from_the_tied_arc_alone``; four CI
       rings
   * - 13
     - The C_ramp row named the input edge's window, which is the whole shaped edge; on closed
       rings that variant came out 3 to 13 percent long, and the variant within 0.8 to 4.2
       percent took the capacitance from ideal-ramp decks.
     - high
     - The capacitance decks keep the ideal ramp as a stated exception. The ring study compares
       the charge to the delay threshold (2 Q50 / VDD), over the whole ramp and after the
       opposite edge, on the loaded chain's edge and on the light chain's; C_ramp now runs to
       the threshold (worst of sixteen rings 7.55 percent against 8.00 over the whole ramp).
     - the study table of the reference manual (Ring-oscillator predictor), made by
       ``pincap ring --study``; the ring gate in CI
   * - 14
     - The NOR ring through an inner input was 11 percent long and was neither a CI case nor a
       listed miss; a22oi_1 A1 and A2 sit behind other PMOS as nor3_2's inner input does.
     - high
     - The CI rings run through every input of sg13g2_nor3_2 and sg13g2_a22oi_1. A ring that
       misses leaves its arcs out and stands in ``signoff/pending`` by name with its error.
     - ``tests/cases/rings.toml`` in CI: nor3_2 through A, B and C within 7.6 percent, a22oi_1
       through every input with either pair of ties within 5.9 percent
   * - 15
     - The CI budget rows add to 58 of 60 minutes with side-state screening and fault rebuilds
       in no row.
     - high
     - CI characterises a fixed sample; the ring stage is budgeted at 3 minutes.
     - CI time on 2 cores with the ring stage (reference manual, Figures)
   * - 16
     - An unseen bias such as 0.45 V becomes a grid point after one C-V split, so the check
       compares a point with itself; the C_ramp tables had no split rule yet must meet 5 percent
       between points. A random draw of eight slew and load points found sg13g2_inv_1 A rising
       at 45 ps and 1.77 fF 6.8 percent low on the unrefined 7 by 7 table, while that cell's
       centre passed at 0.98 of half the bound.
     - medium
     - C_ramp tables are refined with the delay tables' split rule, checking every cell centre
       and every mid-edge point at half of 5 percent or 0.05 fF; a table that still misses is
       left out and listed. Unseen slews, loads and biases lie off every point refinement can
       reach, and ``pincap verify`` refuses one that does not. Eight slews or loads of
       ``tests/cases/unseen_points.toml`` lay within a tenth of a finest reachable interval and
       were moved off it.
     - unit tests in ``src/measure/grid.rs`` (a bend in the first interval of each axis, the
       worse axis split in either order, an edge bend the centre alone misses, a table left out
       at ten points, a point on a reachable slew or load refused); the ``[[c_ramp]]`` point of
       ``tests/cases/unseen_points.toml`` at 45 ps and 1.77 fF in ``pincap verify``
   * - R2
     - A direct run whose window ended at ten rough transitions read C_total of nor3_2 C
       falling with A=0 and B=1 at 3.590 fF against the model's 3.664 fF, and its Miller part
       6 percent off, because net2 keeps creeping toward Y through XP2 in subthreshold.
     - medium
     - The direct window follows the model's rule with the output transition that the run
       measures, and the run fails if the window ends past its stop time.
     - ``[[held]]`` point on that state at 0.045 ns and 0.1 pF
   * - R3
     - A window end past the stop time is clipped by ngspice without a word (seen with a
       0.9 ns input on nand2_1 B, whose output transition follows the slow input).
     - medium
     - The window end is printed as a record and checked against the stop time; the stop
       allows fifteen times the rough transition plus the ramp.
     - ``pincap verify`` fails with the window and the stop time named

Side-state grouping
-------------------

A review of the grouped design by a reviewer who had the specification, the plan, the changed
sections of the reference manual and the code, with ngspice runs of its own and a build of the
CI sample.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The arc without ``when`` of a non-unate pin held the tables of the group slowest at the
       reference point, but the other sense is slower elsewhere: sg13g2_xnor2_1 A falling
       output at 2.5074 ns and 62.92 fF read 636.7 ps (B=1) against 1003.8 ps (B=0), and
       sg13g2_mux4_1 S0 rising output at 2.5074 ns and 0.3 pF 1320.3 ps against 1409.3 ps.
     - high
     - Each value of the arc without ``when`` is the greatest any group's tables give at that
       slew and load, on the axes of the group slowest at the reference point.
     - unit test in ``src/characterise.rs`` with two crossing groups in both orders; sign-off
       arcs on the full library, every table within the bound of the slowest state its
       ``when`` allows
   * - G2
     - Where two states tie on delay, their transitions can differ by 4.5 times the bound
       (sg13g2_a22oi_1 B1 at 2.5074 ns and 1 fF: 309.5 against 252.2 ps), so the transition
       of the arc without ``when`` depends on which state is taken.
     - medium
     - The envelope of G1 takes the greatest transition apart from the delay.
     - the same unit test and sign-off run
   * - G3
     - ``pincap verify`` checked C_total and C_held of the table states only, 24 of the 64
       states of sg13g2_a22oi_1; the clamped C-V check skipped a curve whose edge had no held
       table without a word; the new cells had no unseen points.
     - medium
     - ``decks/direct_states.sp`` runs every side state at the reference point, and each
       state and the mean over a pin's states are compared; the C-V check compares every
       curve and edge with ``states.csv`` and fails on a missing row; unseen points were added
       for every new cell, those of sg13g2_mux4_1 in a file the full run reads.
     - ``pincap verify`` on the CI sample and on the full library
   * - G4
     - The screening window of ten rough transitions leaves out the cell's own delay. On
       sg13g2_mux4_1 S0 at 18.6 ps and 1 fF it ends 231 ps after the start, and the delay is
       186.5 ps at the typical corner but 295.4 ps at mos_ss, 1.08 V and 125 C.
     - low
     - Not fixed yet. It matters at the slow corner only, which is not built.
     - the ``pincap:liberty:slow_1p08V_125C/present`` row of ``signoff/pending``

The reviewer found sound the ``when`` cover (no non-sensitising state is admitted), the grouping
inside the ``when`` arcs of sg13g2_mux4_1 S0 (worst member 0.25 of the bound over its table
state) and sg13g2_a22oi_1 B1, and the step rule (worst delay error 0.074 percent against a
0.05 ps step over ten cases, sg13g2_buf_8 at 2.4 pF among them). The reviewer ran no sign-off.

Cost of a point
---------------

A review of the plan's cost section by a reviewer who had the specification, the changed plan
and a profile of sg13g2_nor3_2, and who ran paired ngspice decks with and without ``reset``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - An 800 s budget for the CI sample fails on its own basis (1,617 s times 0.68 for
       ``alter`` times 0.75 for the load-end start is 825 s), and sg13g2_mux4_1, 3,450 s on two
       workers in the full runs, is not reached by the load-end start, because its pins have
       tables only for states in which the output switches.
     - high
     - The budget is 850 s for the six-cell sample and is then measured. sg13g2_mux4_1 stays
       outside the sample until a measured run fits CI.
     - the before and after runs of sg13g2_nor3_2, the CI sample and sg13g2_mux4_1 in the
       reference manual (Characterisation time); CI time on 2 cores
   * - 20
     - The two-point load start of a state that leaves the output still makes new loads
       reachable: sg13g2_nor3_2 A rising with B=1 and C=0 had unseen points at 5.0 fF, 0.0125 fF
       from the reachable 5.0125 fF, and at 38 fF, 0.063 fF from 37.937 fF.
     - medium
     - The unseen-point rule checks each point against every starting axis a table of its pin
       may use, the two ends of the load axis among them. The two points moved, and three more
       that the rule found (sg13g2_a22oi_1 B1 and sg13g2_mux4_1 S0 at 0.25 pF, sg13g2_mux4_1 A0
       at 5.0 fF).
     - ``an_unseen_load_near_a_load_the_two_end_start_reaches_is_refused`` in
       ``src/measure/grid.rs`` (a tenth of the finest interval less and more 0.01 of it);
       ``tests/unseen_points.rs`` on both committed point files

Input edge
----------

Rows of the review of the shaped input edge, run at review on real ngspice points with a shape
built from the reference chain.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - A 300-point PWL source makes every corner a breakpoint: 4.1 times the ramp's transient
       iterations on the 7 by 7 grid of sg13g2_nor3_2 A.
     - high
     - A behavioural source reads the shape over scaled time, the scale set by a DC source that
       each point alters, the argument clamped to the shape's ends; the shape has the fewest
       points within 0.0004 of the rising part of the chain's mean edge (43), and the step
       resolves the edge's 20 to 80 percent time. The cost of a delay point is measured against
       a ramp point and held within 1.5 times.
     - ``a_delay_point_costs_at_most_one_and_a_half_ramp_points`` in ``tests/input_edge.rs``:
       1.129 times with the screening guess and 1.086 times with the expected values of a first
       run (141,202 against 125,025 and 118,653 against 109,208 transient iterations, both
       edges); ``each_point_of_a_delay_deck_runs_with_its_own_edge`` (crossings within 0.028
       percent of the slew); ``a_delay_point_matches_a_deck_written_for_it_alone`` (0.0002 and
       0.04 percent against a PWL voltage source)
   * - 19
     - The stop rule (end of the edge plus ten transitions) has no term for the cell's own
       delay: sg13g2_mux4_1 S0 at mos_ss, 18.6 ps and 1 fF, has its 80 percent crossing at 406
       to 413 ps against a stop of 343 to 393 ps, so the transition ``meas`` fails.
     - medium
     - The transient stops at the input's delay threshold plus the expected delay plus ten
       expected transitions, never before the edge ends. A delay or transition ``meas`` that
       fails is left out of the records (``Job::may_fail``) and its point runs again with the
       part after the threshold four times longer, and fails on a second miss.
     - ``a_point_stops_after_its_delay_and_ten_transitions_and_never_before_the_edge_ends`` and
       ``a_short_point_runs_again_with_a_longer_window_and_fails_on_its_second_run`` in
       ``src/measure/timing/nldm.rs``; ``a_measurement_allowed_to_fail_is_left_out_and_cached_so``
       in ``tests/pool.rs``. The slow-corner case itself is not run: that corner is not built,
       and its test comes with it (row ``pincap:liberty:slow_1p08V_125C/present`` of
       ``signoff/pending``)

Reference chain with loaded receivers
-------------------------------------

Rows of the review of the loaded reference chain, in which each receiver of the chain drives four
copies of sg13g2_inv_1. The reviewer regenerated the shape and ran the refinement at three
corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - The second chain of the tests (``tests/cases/reference/fo4_chain.sp``) keeps unloaded
       receivers: 89.70 and 75.88 ps against the new 66.38 and 56.73 ps, 35 and 34 percent past
       its 5 percent assertion.
     - high
     - Its 13 receivers drive four sg13g2_inv_1 each, with its own three shaping stages and
       0.2 ps step. The rows ``zante:ramp_reference`` and ``zante:input_edge_dip`` take the
       new figures.
     - ``the_reference_transitions_agree_with_a_second_chain`` in ``tests/reference_point.rs``
       (66.47 and 56.86 ps against 66.38 and 56.73 ps); ``the_reference_transitions_against_the_input_edge_into_a_capacitor``
       (77.79 and 63.24 ps into a capacitor, a listed miss)
   * - 28
     - At fast_1p32V_m40C sg13g2_nor3_2 C rising and sg13g2_nand2_1 A falling miss the
       cell-centre check at 10 by 10 (1.14 and 1.13 of half the bound at 2.04 ns and 2 fF).
     - high
     - The slew axis of a delay table may take 12 points and its load axis 10; the C_ramp
       tables keep 10 by 10, and the unseen points are held off the grids those reach.
     - ``a_delay_table_takes_a_twelfth_slew_point_and_stops_its_load_axis_at_ten`` in
       ``src/measure/grid.rs`` (a kink in slew at 1.63 of half the bound with 10 slew points,
       0.28 with 12) and the kinked-table tests in ``src/measure/timing/nldm.rs``. The corner
       itself is not built; its refinement runs with the corners issue.
   * - 29
     - The swapped rise/fall fault on sg13g2_nor3_2 C: its written rise and fall differ by 6.0
       percent at the new reference point (4.345 and 4.096 fF), so the direct runs would catch
       the swap at about 1.1 of the bound.
     - medium
     - The swap is planted on the CI pin whose written rise and fall differ most, and the fault
       table gives the margin: sg13g2_a22oi_1 B1 (2.804 and 2.541 fF, 10.3 percent) while C_ramp
       ran over the whole ramp, sg13g2_nor3_2 C (3.837 and 4.394 fF, 14.5 percent) with C_ramp
       to the threshold.
     - the sign-off's fault run; the swap's margin in the reference manual (Planted faults)
   * - 30
     - The unseen points of sg13g2_mux4_1 name table states that screening picks, and an edge
       or reference change moves them (two of six moved at 7ea1a76).
     - medium
     - A point gives cell, pin, edge, slew and load, and may name a state. A point without one
       is checked on every table state of its pin and edge, and a C-V point on every curve of
       its pin. No committed point names a state.
     - ``pincap verify`` of the CI sample (38 points on 100 tables and curves) and of the full
       run; ``the_table_states_of_a_pin_and_edge_are_listed_once_in_their_order`` in
       ``src/measure/capacitance/ramp.rs``; ``tests/unseen_points.rs``

Capacitance definition after the ring study
-------------------------------------------

Rows of the review held after the ring study made the written capacitance C_ramp to the delay
threshold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - The sign-off's rough pin capacitance comparison (charge over the whole swing to the
       settled state, within a factor of 1.35) fails sg13g2_inv_1 A (2.68 against 3.746 fF) and
       sg13g2_buf_8 A (7.031 against 9.685 fF). Both stood as 'tool:' rows, and CI's
       accuracy-gate check gained an exception for them, though the command serves the design
       through its own ``[models] differs`` key and is not wrong.
     - high
     - ``differs = {capacitance = "..."}`` in ``signoff/pincap.toml`` declares the written
       definition and names the ring study; both rows left ``signoff/pending``; the
       accuracy-gate check in ``.ci/run`` is again the one before the ring issue, with no
       exception. The pF-as-fF fault, which the sign-off's capacitance comparison caught, is
       caught by ``pincap verify`` instead.
     - the sign-off in CI, which prints the capacitance items as declared and not compared;
       ``.ci/run``'s pending step; the ``pf_as_ff`` fault entry with ``pincap verify`` as its
       command
   * - 32
     - With the threshold definition the findings' median shipped error rose from 10.0 to 16.8
       percent (CI sample) and from 7.6 to 19.9 percent (whole library), and an action such as
       "replace with the measured value" on sg13g2_nor3_2 B (+35.7 percent) read as a fault of
       the shipped library where most of it is the definition.
     - medium
     - states.csv gains C_ramp over the whole ramp for every pin, edge and side state
       (``c_ramp_whole_ff``); each findings line gives it beside the written value with an
       error against each, and the shipped comparison, the causes but history, the action and
       the histogram read the whole-ramp error; a pin whose shipped value agrees with the whole
       ramp and not with the written value is a difference of definition, named so.
     - ``the_error_follows_the_whole_ramp_whichever_definition_is_larger``,
       ``the_action_reads_the_whole_ramp_just_past_each_limit_with_the_written_value_on_either_side``
       and ``a_difference_of_definition_needs_both_edges_of_the_whole_ramp_and_one_written_edge``
       in ``src/findings.rs``; ``the_line_follows_the_whole_ramp_below_the_written_value_too``,
       ``a_difference_of_definition_is_named_so`` and
       ``a_missing_or_garbled_whole_ramp_value_fails`` in ``tests/findings.rs``; the column's
       garbled and missing cases in ``src/measure/capacitance/states.rs``; the whole-ramp value
       of sg13g2_inv_1 A against a plain deck in ``tests/ring.rs``

Three-state arcs
----------------

Rows found by running the TE_B tables of sg13g2_ebufn_2 with A high, which missed refinement at
the delay tables' limits, by ngspice runs of their failing centres and corners, and by the C-V
curve of its A pin. One reviewer, with the specification and the change, ran the cell at the three
corners and recomputed the step counts, and found the first limit too tight at the cold corner
(row 33), the unseen-point test blind to biases (row 35) and no case just past the limit, whose
test then showed row 36.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 33
     - With A high, Z follows the PMOS gated by TE_B, which conducts before TE_B reaches its
       threshold, so at slow TE_B edges and light loads the enable and disable delays are
       negative and cross zero inside the table, where the bound is its 2 ps floor. At 12 slew
       and 10 load points the enable table missed by 4.28 and the disable table by 1.94 times
       half the bound; unlimited refinement ends at 17 by 16 and 10 by 15 (with the step of
       case 34).
     - high
     - Enable and disable tables take up to 24 points an axis (``THREE_STATE_LIMITS``), the
       combinational tables keep 12 by 10; ``refine`` takes the limits of each table. A review
       run of the changed tree at the three corners needed 17x16 and 10x15 at typ_1p20V_25C,
       13x13 and 12x17 at slow_1p08V_125C and 20x20 and 9x9 at fast_1p32V_m40C (enable and
       disable with A high, ``pincap characterise --cells sg13g2_ebufn_2 --corner``), so a first
       limit of 20 left the cold corner's enable table no room; 24 leaves four points an axis.
     - ``a_three_state_table_takes_twenty_four_points_an_axis_and_stops_there`` (a surface that
       needs 23 slew points passes, one that needs 25 misses at 24, the first misses at 20) and
       ``each_table_is_refined_under_its_own_limits_and_a_missing_limit_fails`` in
       ``src/measure/grid.rs``; the sg13g2_ebufn_2 run of the reference manual's Three-state
       outputs (17x16 at 0.92, 10x15 at 0.90 of half the bound; the sign-off's arcs 16 of 16)
   * - 34
     - The disable decks took the delay decks' step, which is sized for Z's drift between the
       slew thresholds through the pull (0.16 to 17 ns) and came to 49 to 62 ps near the failing
       cell, so the 0.1 VDD move was timed to no better than 2.4 ps (-60.593 against
       -58.226 ps at a 64th of the step, at 1.2389 ns and 29.655 fF).
     - medium
     - A disable deck runs at a quarter of the delay decks' step (``DISABLE_STEP_SHARE``),
       within 0.12 ps of a 64th at the failing centre.
     - ``a_disable_deck_runs_at_a_quarter_of_the_enable_decks_step_and_three_state_arcs_take_wider_axes``
       in ``src/measure/timing/nldm.rs``; ``pincap verify``'s direct runs of both disable arcs
       (84.47 and 40.40 ps, equal to the table)
   * - 35
     - The free C-V curve of sg13g2_ebufn_2 A with TE_B low has a notch about 5 mV wide inside
       its Miller peak, where the second stage's Miller load slows the first stage at 100 MHz
       (15.6 to 7.8 fF between 0.603 and 0.608 V), and missed by 6.46 times half the bound
       after six rounds; sg13g2_buf_8 A and sg13g2_xnor2_1 A with B=1 missed the same way.
     - low
     - Eight C-V rounds (``MAX_ROUNDS``), down to 0.39 mV at 1.2 V; the unseen biases moved by
       half of VDD / 6144 off the new reachable points. Curves whose free value changes sign
       (sg13g2_xnor2_1 B with A=1, the sg13g2_mux4_1 selects) still miss at ten rounds and stay
       listed.
     - the C-V refinement tests in ``src/measure/capacitance/cv.rs``; ``tests/unseen_points.rs``,
       which now checks every committed ``[[cv]]`` bias and ``[[output_ramp]]`` slew against the
       reachable points (it read only the slews and loads before); ``pincap verify`` at every
       ``[[cv]]`` point of the CI sample
   * - 36
     - With 24 points an axis, one interval can be split down to the axes' five significant
       figures (0.01 ps at 0.3 ns), where a cell's rounded centre falls on its own corner and the
       check compares a grid point with itself and passes. A step in slew and load, which no
       split closes, passed at 22 by 22 that way.
     - medium
     - A cell whose rounded centre is not strictly inside it counts as failing and is not split
       further on either axis; a split that rounds onto an end is no room; a table left with
       such a cell is listed as too narrow to check.
     - ``a_cell_whose_centre_rounds_onto_its_corner_cannot_be_checked`` and the single-step case
       of ``a_three_state_table_takes_twenty_four_points_an_axis_and_stops_there`` in
       ``src/measure/grid.rs``

Design changes
--------------

C_ramp, the written rise and fall capacitance, is the charge drawn from the start of the ideal
ramp to the input's delay threshold over the voltage covered there (2 Q50 / VDD), not the charge
over the whole ramp over VDD. The ring study chose it: with the loaded chain's edge the worst of
its sixteen rings is 7.55 percent short to the threshold and 8.00 percent long over the whole
ramp, against the closed ngspice rings. The C_ramp tables, the reference-point
states, the sweep after the opposite edge and the direct runs all take the new window, and the
planted rise and fall swap moved to sg13g2_nor3_2 C. The input edge of the delay decks stays
the loaded chain's (reference manual, Ring-oscillator predictor).

The input edge of the delay decks is the rising part of the reference chain's mean edge, not the
mean itself. The mean dips 0.019 of swing below the start rail before it rises, and the sign-off
refused the first shape, which kept the dip (``models.waveform is a list of rising [time, share
of the swing] points, from share 0 to share 1``), so it could not simulate any arc. The tables
must be made with the edge the sign-off drives, so the shape leaves the dip on the rail and lies
within 0.0005 of the mean everywhere else. The dip moves the input by 23 mV before the edge.

The chain's edge has a shoulder near 0.65 to 0.7 of swing while its load gates switch, and with it
34 of the 46 transition tables of the CI sample miss the cell-centre check at ten points per axis,
where the review expected every table to pass. The tables that miss are left out and listed, as
the plan's rule says, and the choice of edge is left to the ring study (reference manual, Input
edge).

Two changes to the plan came from runs and are in the reference manual. The starting axes are
seven points even in log(x + offset) with alternating double and single steps, and refinement
splits at the point that halves an interval in that measure, worst cell first. A geometric
seven-point axis with splits at arithmetic midpoints left sg13g2_inv_1 at 1.63 times half the
bound with both axes at ten points. The capacitance ranges are not written to the Liberty (case
S1).

C_total and C_held are tables over slew and load rather than one value a pin, edge and state
(cases R1 and R4).
Side-state grouping changed where the capacitance tables are made. The plan gave each group of
states whose C_ramp lies within half the bound a table of its own. At the reference point C_ramp
spreads over 27 percent across the 32 side states of sg13g2_mux4_1 A0 and over a factor of 2.3
across those of S0, so that rule would have made about 90 C_ramp tables for that cell. A pin with
at most four side states keeps tables of C_ramp, C_total and C_held and C-V curves in every
state. A pin with more (sg13g2_a22oi_1, sg13g2_mux4_1) has them for its table states only, the
states whose delay tables are written (22 for sg13g2_mux4_1). Every side state of every pin is
run at the reference point, the written capacitance is the mean over all of them, and the direct
runs check that mean and each state's value.

The library outgrew the CI budget with sg13g2_mux4_1, as the plan's budgets foresaw. The whole
library takes 2,820 s of two cores and sg13g2_mux4_1 alone 1,821 s, against 25 minutes for
characterisation in the plan. CI therefore characterises a fixed sample, every built cell but
sg13g2_mux4_1 (1,121 s at c6fddc7, 1,617 s at 8fce678 with the C_ramp checks), and before a
release the full library is characterised with ``pincap characterise`` and checked with
``pincap verify`` and both point files. With the loaded chain's edge and the load-end start
sg13g2_mux4_1 took 1,021 s alone on 2 workers, but CI with it still passed 50 minutes (see the
reference manual, Characterisation time and the CI sample), so it stays outside the sample and
stands in ``signoff/pending``. Its unseen points are in a file of their own, which
``pincap verify`` reads by default and runs only where the cell is built.

The C_ramp tables are refined with the delay tables' split rule, as case 16 asked, but check
the middle of each cell edge as well as its centre. With centres alone every C_ramp table of the
CI sample passed, and sg13g2_inv_1 A rising still read 3.283 fF at 45 ps and 1.77 fF against
3.523 fF direct, because its first cell's centre passed at 0.98 of half the bound while C_ramp
half way along the 1 fF edge was 9 percent above the interpolation. The delay tables keep the
centre check alone.

The step of a delay table point is no finer than the expected output transition over 80. A step
of the ramp over 20 made a 31 ps ramp into 0.3 pF on sg13g2_mux4_1 take 8,000 steps, and
screening its 128 arcs took about 23 s of a core per deck. Single-point decks at that corner
moved the delay by 0.05 percent and the transition by 0.002 percent.

The free and clamped C-V curves of a pin and side state share one bias grid, so a midpoint is
added where any of the three misses. The direct C-V points run in a template of their own,
``decks/direct_cv.sp``, beside ``decks/direct_cap.sp``, because an AC sweep and a transient do
not share a deck well.
