zante-pincap reference manual
=============================

zante-pincap measures the input capacitance of IHP SG13G2 standard cells with ngspice and
writes a Liberty library of its own for them, with NLDM delay and transition tables as the
means to time them. The physics follows the lecture on integrated passives (section "MOS
capacitors"): a gate input is a MOS capacitor whose charge depends on bias and on the
direction of the edge, and the gate-drain overlap adds a Miller part whenever the output
swings.

Data flow
---------

``pincap characterise`` reads the kit, plans the decks, runs them in the job pool, and writes
the library, the C_ramp tables and a report.

============  ==========================================  ==========================================
stage         input                                       output
============  ==========================================  ==========================================
kit           ``$PDK_ROOT``, corner name                  model section, cell netlists, LEF areas
shipped       sg13g2_stdcell Liberty of the corner        header, thresholds, functions, limits
reference     sg13g2_inv_1 driving four copies            reference slew per edge and load
nldm          arcs, every side state, axes                side-state groups, delay and transition
                                                          tables of each group's slowest state
c_ramp        pins, edges, table states, axes             C_ramp tables
c_held        pins, edges, table states, axes             C_total and C_held tables
states        pins, edges, every side state, the tables   C_ramp, C_total and C_held at the
                                                          reference point, and C_ramp after the
                                                          opposite edge
cv            pins, table states                          C-V curves on refined bias grids
write         tables, shipped header                      Liberty, CSV tables, C-V plots, report
============  ==========================================  ==========================================

Results go under ``build/``: the library in ``build/lib/CORNER/``, the model tables in
``build/models/CORNER/`` (``reference.csv``, ``states.csv``, ``capacitance.csv``, ``held.csv``,
``cv.csv`` and one SVG plot a pin and table state in ``cv/``), and the reports in
``build/reports/``. The report gives the ngspice time of each deck kind, summed over workers.
``build/lib/CORNER/misses.txt`` lists every table left out of the library and every C-V curve
that still misses after refinement.

The whole library and the CI sample (``--sample``) are written there, because the sign-off reads
the library from ``build/lib/CORNER/``, and the first lines of the report name the cells a run
holds. A run of chosen cells (``--cells sg13g2_inv_1,sg13g2_nand2_1``) writes its library,
models and reports under ``build/cells/sg13g2_inv_1+sg13g2_nand2_1/`` instead, so that it never
replaces the whole library, and shares the build folder's cache. ``pincap verify --cells
sg13g2_inv_1,sg13g2_nand2_1`` and ``pincap findings`` with the same option check such a run, and
``--build build/cells/NAMES`` names the same folder. Every run ends with the list of files it
wrote.

Every file pincap writes (library, CSV tables, plots, reports, ``misses.txt``) goes to a
temporary file in the same folder, is synced and is renamed over the old one, so a full disk or
an interrupted run leaves the previous file whole, and the error names the file.

The source follows the stages. The measurements are split into a capacitance folder and a
timing folder, and each CSV file is written and read by the module of the quantity it holds.
Imports run one way: the benches, tables and bounds are used by the timing and capacitance
modules, those are used by the direct runs, and nothing in the library uses the direct runs,
which ``pincap verify`` calls from ``src/main.rs``.

=================================  ===============================================================
path                               contents
=================================  ===============================================================
``src/bounds.rs``                  the specification's bounds: 5 percent or 0.05 fF on
                                   capacitance, 5 percent or 2 ps on delay and transition, half of
                                   either for refinement, 25 percent on the median against the
                                   shipped library
``src/layout.rs``                  the build folder: library, model tables, reports, chosen-cell
                                   folders, cache, worker folders and lock
``src/measure/mod.rs``             benches, edges, thresholds and side states
``src/measure/table.rs``           lookup tables, axes and interpolation
``src/measure/grid.rs``            table refinement and the points it can reach
``src/measure/timing/``            the reference point (``reference.rs``) and the NLDM tables with
                                   side-state screening and grouping (``nldm.rs``)
``src/measure/capacitance/``       charge to capacitance (``mod.rs``), the clamped copies
                                   (``copies.rs``), C_ramp and ``capacitance.csv`` (``ramp.rs``),
                                   C_total, C_held and ``held.csv`` (``held.rs``), every side state
                                   at the reference point, ``states.csv`` and the Liberty pin
                                   capacitance (``states.rs``), C-V curves and ``cv.csv``
                                   (``cv.rs``)
``src/measure/direct/``            the direct decks (``runs.rs``), the unseen points
                                   (``unseen.rs``) and the comparisons of ``pincap verify``
                                   (``mod.rs``)
``src/comparison.rs``              one figure against its direct run, and the verify file that
                                   ``pincap findings`` reads
``src/characterise.rs``            ``pincap characterise``
``src/findings.rs``                ``pincap findings``
``src/wire.rs``, ``src/spef.rs``   the wire model, and the chain's Verilog and SPEF
``src/ring.rs``                    ``pincap ring``: the opened ring's timing with OpenSTA, the
                                   closed ring in ngspice, the gate and the study
``sta/``                           Tcl for OpenSTA: the load on a pin (``pin_load.tcl``), the
                                   opened ring (``ring.tcl``) and their shared procedures
                                   (``common.tcl``)
=================================  ===============================================================

Kit and corners
---------------

The kit is ``$PDK_ROOT/ihp-sg13g2``. A run with no ``PDK_ROOT``, a missing kit folder or a kit
name other than ihp-sg13g2 stops with an error that names it. Every ngspice process runs with
``PDK=ihp-sg13g2`` and the configured ``PDK_ROOT``, because the kit's ``.spiceinit`` finds its
OSDI models through ``$PDK`` and the machine default names another kit.

A corner is named as the shipped Liberty file is (``typ_1p20V_25C``). Its supply and temperature
come from the name, its model section from the process word (typ, slow, fast to ``mos_tt``,
``mos_ss``, ``mos_ff``), and the section must be present in ``cornerMOSlv.lib``, matched without
regard to case. The shipped header's ``nom_voltage`` and ``nom_temperature`` must agree with the
corner.

Cell subcircuits and port order come from the kit's ``sg13g2_stdcell.spice``, area from
``sg13g2_stdcell.lef``, and pin directions, functions and ``max_capacitance`` from the shipped
Liberty. The subcircuit text is written into each deck, so a change to the netlist changes the
deck and its cache key.

Job pool and cache
------------------

The pool runs ``ngspice -b`` in a fixed number of workers (2 by default, ``--jobs N``), each in
its own folder ``build/runs/wN`` with a copy of the kit's ``.spiceinit``. Every deck sets
``num_threads=1``, because ngspice otherwise starts a second model thread that takes a core of
its own (seen here: 10 s of CPU for a 5.3 s run). Each deck loads the models once and measures
many points in its ``.control`` block. Each point sets the input ramp with ``alter
@vin[pwl]`` (a delay deck sets the scale of its input edge with ``alter vscale dc``), the load
capacitor with ``alter cload`` and the side inputs with ``alter vside_PIN dc`` and runs its
analysis with no ``reset``. A ``reset`` parses the netlist again, which cost 13
to 39 ms a point and 22 to 48 percent of a deck on sg13g2_nor3_2, and it silently undoes an
``alter`` of a PWL vector. The netlist holds the first point's ramp and load, and every point
sets its own again. ``tests/alter_points.rs`` runs one deck of each kind (delay, C_ramp, C_total
and C_held, and the direct runs through side states) on three points that differ in slew, load
and side state, and each point again in a fresh deck of its own. Delay, transition and charge
records are equal, C_total and C_held agree within 1e-4 relative, and the direct C_ramp, which
subtracts the DC gate current found at an operating point that starts from the previous state,
within 1e-9.

While it runs, ``pincap characterise`` and ``pincap verify`` print the stage, the decks done and
planned so far, the points simulated and the ngspice time on standard error. On a terminal this
is one line that is rewritten, and otherwise a line at the end of each stage and at most one a
minute in between, written by the pool itself with no extra crate. The characterise report ends
with a cost table: for each deck kind the decks simulated and taken from the cache, the points
simulated and the points written (grid points of the written delay, C_ramp and held tables, the
states run outside any table, and the C-V grid points), then the wall time, the ngspice time
summed over workers and its share of the wall time on each worker.

A job fails when ngspice exits non-zero, prints an error, or leaves a planned record missing or
``failed``. No point is given a default. A failed job keeps its deck and log in ``build/failed/``
and fails the run.

One run uses a build folder at a time. ``pincap characterise``, ``pincap verify`` and ``pincap
findings`` take the lock ``BUILD/pincap.lock``, which holds their process id, and a second run on
the folder stops at once with the folder and that id. A chosen-cell folder
``BUILD/cells/NAMES`` is held by the lock of ``BUILD`` and uses its cache and worker folders, so
that ``characterise --cells`` cannot rewrite a library under a running ``verify``. A lock whose process no longer runs is taken over with a
note. ``--jobs`` may not exceed the cores the process may use (``taskset`` counts), because each
worker runs one single-threaded ngspice, and 0 is refused.

Each ngspice run starts in a process group of its own. On SIGINT or SIGTERM the pool kills the
group of every running deck, writes nothing of those decks to the cache, and pincap exits with
a non-zero status. A second run resumes from the decks cached before the stop. OpenSTA runs of
the findings report start in a group of their own too, so a terminal's Ctrl-C reaches pincap
alone, which ends the running ``sta``, says that the run was interrupted and exits with status
1. No report, table or library is written after the signal, and files written before it stay
whole.

``pincap characterise`` runs ``sta -version`` and ``ngspice -v`` before anything else, because
the run ends with the findings report, and stops with the missing tool named.

The cache key is the BLAKE3 hash of the deck, the ``.spiceinit``, the ngspice version line, the
bytes of the ngspice executable that the pool runs (found once on ``PATH``, symbolic links
resolved, and run by that path) and every model file in the deck's closure (``.lib``,
``.include`` and ``osdi`` lines, matched without regard to case, resolved through the kit's
``sourcepath``). A model file is hashed again when its size or modification time changes. A
file that cannot be found is an error. Entries are written to a temporary file and renamed.

An entry (``build/cache/KEY.rec``) holds a format line, the key of the job that made it, one
``name = value`` line a record, and a BLAKE3 checksum of everything above it:

.. code-block:: text

   pincap-records 2
   key 3f9c...e1
   delay_0 = 4.1823e-11
   transition_0 = 6.0214e-11
   checksum 8a21...07

A value must read back exactly as it was written (Rust ``{:e}``). An entry cut anywhere, with a
wrong checksum, made for another key or holding any other number is reported as garbled and
simulated again.

Decks
-----

Each deck in ``decks/`` is a SPICE file with a title line and ``{{name}}`` fields. The block
between ``*@point`` and ``*@end`` is written once for each point. A rendered copy of any job can
be run with ``ngspice -b`` beside the kit's ``.spiceinit``.

=======================  ==============================================================================
deck                     contents
=======================  ==============================================================================
``nldm.sp``              one arc, output edge and side state, delay and transition at many slew and
                         load points, the input driven by the input edge
``input_edge.toml``      the input edge of ``nldm.sp``, generated by ``pincap edge``
``c_ramp.sp``            one pin and input edge, charge up to the delay threshold at many points, in one side
                         state or stepping through every side state
``c_after.sp``           as ``c_ramp.sp``, with the opposite edge and a hold before the measured
                         edge, and the output level just before it
``reference.sp``         sg13g2_inv_1 after two shaping stages, driving four copies of itself; with
                         ``wrdata`` of its output for ``pincap edge``
``reference_light.sp``   sg13g2_inv_1 after two shaping stages in a chain whose every stage drives
                         one copy of itself and a wire; with ``wrdata`` of its output for
                         ``pincap edge --chain light``
``c_held.sp``            one pin and input edge, charge to the window end of a free cell and of a
                         clamped copy, at many slews and loads or at every side state
``cv.sp``                one pin and side state, small-signal capacitance of a free cell and of two
                         clamped copies at many biases
``direct_cap.sp``        one point for ``pincap verify``: C_ramp with a fixed fine step, then C_total
                         and C_held with a step and window of its own; in its two-edge form C_ramp
                         after the opposite edge alone
``direct_cv.sp``         one bias point for ``pincap verify``
``direct_states.sp``     every side state of a pin and edge in turn at the reference point, as
                         ``direct_cap.sp`` takes one point, for ``pincap verify``
=======================  ==============================================================================

A side input is driven by a DC source (``vside_B``). A deck that steps through side states sets
their levels with ``alter vside_B dc`` before each point and runs without ``reset`` (see Job pool
and cache), so one deck serves every state of a pin and edge.

Input edge
~~~~~~~~~~

The delay and transition tables are made with one input edge, the output edge of sg13g2_inv_1
driving four copies of itself in the reference chain at typ_1p20V_25C (``decks/reference.sp``).
Every receiver of that chain drives four copies of sg13g2_inv_1 of its own: the four loads on the
measured output and the three side loads of each of the two shaping stages. A receiver that
drives nothing switches within a few picoseconds once its input passes about 0.65 of swing and
returns its Miller charge to the driving net at that moment, which puts a shoulder in the edge
(see Shoulder below).

``pincap edge`` runs that chain at a fixed 0.1 ps step and writes the output with ``wrdata``. It
turns each output edge into share of swing against time in units of its own 20 to 80 percent
time, with its 50 percent crossing at zero, averages the two on a grid of 0.001 of that time and
gives the mean its own 20 to 80 percent time as unit. The mean first dips below the start rail,
because the driving inverter's input couples through its gate-drain overlap and the output moves
the wrong way before it switches. The sign-off drives its arcs only with a rising list of points
from share 0 to 1, and the tables must be made with the edge it simulates, so the shape follows
the mean's rising part: below the 50 percent crossing the greatest non-decreasing curve that never
lies above the mean, above it the least that never lies below it, both held between the rails.
The dip therefore stays on the start rail. The shape starts at the last grid point before the
rising part leaves the start rail by more than 0.0004 of swing, on exactly 0, and ends at the first
after it last stands that far from the final rail, on exactly 1. Points are kept from the start
forward, each as far as a straight segment stays within 0.0004 of the rising part, and the file
holds six decimals. ``pincap edge`` refuses a shape that lies more than 0.0005 of swing from the
rising part anywhere, before, on or after the edge, and ``pincap`` refuses one that falls
anywhere or has a shoulder. The result, ``decks/input_edge.toml``, is generated and committed,
says so in its first line, and is built into ``pincap``. ``tests/input_edge.rs`` runs ``pincap
edge`` again and compares the text byte for byte. ``signoff/pincap.toml`` declares the same
points as ``[models] waveform``, and the same test checks that they are equal.

The run of ``pincap edge`` on this machine (2026-12-22, the binary of this release), beside the
unloaded chain of commit 920dbe0:

==========================================  ======================  ======================
quantity                                    loaded receivers        unloaded (920dbe0)
==========================================  ======================  ======================
chain output 20 to 80 percent time          66.38 ps rising,        89.68 ps rising,
                                            56.73 ps falling        75.83 ps falling
points of the shape                         38                      43
end of the shape, in its 20 to 80 time      5.361                   2.916
50 percent crossing, in its 20 to 80 time   0.921                   0.801
largest distance from the rising part       0.000400 of swing       0.000400 of swing
dip of the mean below the start rail        0.022184 of swing       0.018931 of swing
largest distance from the rising edge       0.021734 of swing       0.024723 of swing
largest distance from the falling edge      0.027449 of swing       0.026164 of swing
==========================================  ======================  ======================

The rising and falling edges of the chain differ, so no shape lies within the tolerance of both,
and each lies about 0.02 to 0.03 of swing from the shape, most of it the dip before the edge.
The loaded chain's edges have a long tail: the shape ends 5.4 of its unit after its start.

The ring study compares this edge with that of a stage of a ring oscillator, which drives one
gate and a short wire. ``pincap edge --chain light`` takes it from the light chain
(``decks/reference_light.sp``), a chain of sg13g2_inv_1 in which every stage drives one copy of
itself and a capacitor to ground for 10 um of 0.2 um Metal2 (0.7323 fF from the wire model). The
measured inverter follows two shaping stages, and two more stages follow its receiver, so that the
receiver also drives a gate and a wire. The last inverter drives its wire alone. The run, the
derivation of the shape and its checks are those of the loaded chain, except that the input falls
at 0.55 ns and the run stops at 1.05 ns, because the light chain's output settles within 0.3 ns of
the start of its input edge. With a source ramp of 30 ps or 10 ps instead of 100 ps the measured
stage's 20 to 80 percent times moved by less than 0.02 ps (copies of the deck run for the
purpose, with the falling input at 1.05 ns), so two shaping stages are enough. The shape is written to
``tests/cases/ring/input_edge_light_chain.toml``, whose first line names the command, and no
deck reads it. ``tests/input_edge.rs`` runs the command again and compares the text byte for
byte.

==========================================  ======================
quantity                                    light chain
==========================================  ======================
chain output 20 to 80 percent time          24.31 ps rising,
                                            20.47 ps falling
points of the shape                         33
end of the shape, in its 20 to 80 time      6.422
50 percent crossing, in its 20 to 80 time   0.828
largest distance from the rising part       0.000400 of swing
dip of the mean below the start rail        0.066943 of swing
largest distance from the mean              0.066943 of swing
largest distance from the rising edge       0.063490 of swing
largest distance from the falling edge      0.079030 of swing
==========================================  ======================

The light chain's dip is three times that of the loaded chain, and the shape lies up to 0.08 of
swing from the chain's edges, most of it the dip. Its slope falls from its peak at 0.32 of
swing to 0.063 of the peak at 0.945 and does not rise again below 0.95 of swing, so the shoulder
check passes.

Shoulder
~~~~~~~~

An edge has a shoulder where its slope, after its peak, rises again before the edge is near its
final rail. ``pincap edge`` and the reading of ``decks/input_edge.toml`` refuse an edge in which
a segment that starts below 0.95 of swing is steeper than the least slope after the peak by more
than 0.05 of the peak slope, and name the share where it rises. The tail above 0.95 of swing is
left out, because there the segments are short and a slope change of a few percent of the peak
is within the six decimals of the file.

The unloaded chain of commit 920dbe0 had one: its slope fell to 0.23 of its peak at 0.67 of swing
and rose to 0.71 of the peak by 0.76, while the chain's unloaded gates switched. Its shape is kept
in ``tests/cases/reference/input_edge_unloaded_chain.toml`` and the check refuses it at 0.702 of
swing. The loaded chain's slope falls from its peak at 0.26 of swing to 0.14 of the peak at 0.91,
and rises again by no more than 0.0004 of the peak below 0.95 of swing. An output that follows the
input closely shows a shoulder in its own 20 to 80 percent time, so the transition tables bend
where the output's thresholds pass it. With the unloaded chain's edge 34 of the 46 tables of the CI
sample missed the cell-centre check on transition at 10 points per axis (worst 2.20 of half the
bound, sg13g2_a22oi_1 B2 rising at 0.30 ns and 3.7 fF), and were left out. With the loaded chain's
edge every one of the 46 passes (the table under NLDM tables). A half hyperbolic tangent of the
same 20 to 80 percent time, which has no shoulder, refines sg13g2_inv_1 within half the bound as
well (``a_smooth_edge_refines_within_half_the_bound_where_the_chain_edge_may_not`` in
``tests/input_edge.rs``).

Delay decks
~~~~~~~~~~~

``decks/nldm.sp`` drives the input with a behavioural source that reads the shape over scaled
time, ``pwl(min(max((time - t0) / scale, 0), end), ...)`` in ns, with the scale held by a DC
source that each point sets with ``alter``. The clamp holds the first and last share outside the
points, because ngspice's ``pwl`` function extends its end segments. A PWL voltage source would
put a breakpoint at every point of the shape. The scale puts the shape's slew thresholds (20 and
80 percent, from the shipped header) a table slew apart over ``slew_derate_from_library``, and a
falling input is the mirror image, ``VDD * (1 - share)``, as the sign-off scales and mirrors
``[models] waveform``. The edge leaves its rail at the deck's start time, 50 ps after the
operating point. Delay is taken between the 50 percent crossings and transition between the 20
and 80 percent crossings, all read from the shipped header.

The transient stops at the input's delay threshold plus the expected delay plus ten expected
output transitions, and never before the input's last point. A point whose delay or transition
``meas`` fails because the output had not crossed by the stop is run again with the part after
the threshold four times longer, and fails if it is still short; the pool leaves such a record
out instead of failing the deck (``Job::may_fail``), so the other points of the deck are kept.

Checks of the deck, each run by ``cargo test`` (``tests/input_edge.rs``; figures from the run of
2026-12-22 on this release's code):

- Three points of one deck with slews of 0.3, 0.03 and 1.2 ns, both input edges of sg13g2_nor3_2
  A: the input's 20, 50 and 80 percent crossings, measured in the same run, lie within 0.1
  percent of the point's own slew of the shape's (worst 0.074 percent, the 20 percent crossing at
  0.03 ns). A point that ran with
  another point's scale would be off by its ratio of slews. With the step set from the ramp of
  the same slew (slew / 0.6) the 0.03 ns point's 50 percent crossing was 0.17 percent late,
  because the source is evaluated only at time points; the step resolves the edge's 20 to 80
  percent time.
- sg13g2_inv_1 A rising at 0.1067 ns and 2 fF against a deck written in the test for that point
  alone, with a PWL voltage source through the scaled points and a fixed 0.05 ps step (bound
  0.1 percent): delay 46.4590 against 46.4644 ps, transition 29.6554 against 29.6250 ps
  (+0.102 percent). The transition misses the bound and stands in ``signoff/pending`` as
  ``zante:plain_deck_agreement``. The deck's step there is the expected transition over 20,
  1.5 ps, and with a step four times finer the same deck gives 29.6263 ps (+0.004 percent).
  With the unloaded chain's edge of commit 920dbe0 the two decks agreed within 0.043 percent.
- Cost: on the starting 7 by 7 grid of sg13g2_nor3_2 A, both edges, each deck against the first
  release's ramp deck with the same expected delays and transitions, in ngspice's transient
  iterations (bound 1.5 times): 172,546 against 125,025 (1.380 times) with the screening
  guess, and 135,752 against 108,903 (1.247 times) with the values a first run measures, which
  stand for the tables' expectations from their screened corners. With the unloaded chain's
  shorter edge (2.9 units against 5.4) it was 1.129 and 1.086 times, because the transient runs
  at least to the edge's end.

The capacitance decks (``c_ramp.sp``, ``c_held.sp``, ``direct_cap.sp`` and ``direct_states.sp``)
keep the ideal ramp of the first release, whose 20 to 80 percent time equals the table slew, so
the full ramp lasts slew / 0.6, and they take the charge from the ramp's start to the delay
threshold (Capacitance). This is a stated exception: on closed ngspice rings the ideal ramp came
closest of those tried at review, where windows on the shaped edge itself came out 3 to 13
percent long, and the ring study (Ring-oscillator predictor) chose the window to the threshold
over the whole ramp. The sign-off applies the declared waveform to delays and slews only.

The step of a delay table point is the smaller of the input edge's 20 to 80 percent time (the
table slew) and the expected output transition, divided by 20, but never finer than the
transition over 80. A finer
step only oversamples a slow output: on sg13g2_mux4_1 A0 at a 31 ps ramp into 0.3 pF (a 1.2 ns
transition), a 15 ps step moved the delay by 0.05 percent and the transition by 0.002 percent
against a 1.5 ps step, in a sixth of the time (single-point decks run while the rule was set).
The capacitance decks keep the ramp over 20, because the charge over a fast ramp needs it: the
same bench's charge moved 0.35 percent at 6 ps.

The expected delay and transition come from the screening run at the four corners of each
table, interpolated bilinearly. Before any run of an arc both are 10 ps plus 10 kOhm into the
load, the resistance divided by the width of the narrowest transistor on the output over 0.74 um
(sg13g2_buf_8: 1.25 kOhm), plus a twentieth of the slew, because a slow input slows the output
too (sg13g2_nor3_2 A: about a twelfth of the slew at 1 fF). A point whose measured transition shows the step was more than twice
as coarse as planned is run once more with the measured values, and fails if it is still too
coarse; a point that needs both a finer step and a longer window fails on its second run. A
point may take at most 40,000 steps.

Capacitance
-----------

The charge drawn from the input source is integrated from the start of the input ramp to the
moment the input crosses its delay threshold (``input_threshold_pct_rise`` and
``input_threshold_pct_fall`` of the shipped header, half the swing), and the gate's DC current
before the edge, times that window, is taken out. C_ramp is that charge over the voltage the
input moved in the window, 2 Q50 / VDD with the threshold at half the swing. It is the charge a
driver delivers before its own output reaches the delay threshold, which sets the stage's delay,
so it differs between edges and grows toward the settled value as the ramp slows. The first
releases integrated over the whole ramp. The ring study (Ring-oscillator predictor) chose the
window to the threshold, which leaves out the Miller charge that a switching output draws after
it: sg13g2_inv_1 A rising at the reference point reads 2.731 fF to the threshold and 3.002 fF
over the whole ramp.

The window ends between time points, so the step of a C_ramp point is the window over 20 (or the
expected output transition over 20, the shorter), and the run ends 0.05 of the ramp after the
threshold. Against a deck with a fixed step fifty times finer, sg13g2_inv_1 A reads 0.19 percent
low rising and 0.16 percent low falling (``c_ramp_to_the_threshold_and_over_the_whole_ramp_agree_with_a_plain_deck`` in
``tests/ring.rs``). At the whole ramp's step over 20 the same window read 0.55 percent low.

The sign-off's own comparison of pin capacitance takes the charge over the whole swing to the
settled state, within a factor of 1.35. The charge to the threshold leaves out the Miller charge
drawn after it, so on an input whose first stage is an inverter the two part by more than that
factor: sg13g2_inv_1 A (2.68 fF against 3.746 to 3.748 fF) and sg13g2_buf_8 A (7.031 fF against
9.685 to 9.691 fF) at commit b82d4f7. That is a difference of definition, not a fault, and
``signoff/pincap.toml`` declares it under ``[models]`` with ``differs = {capacitance = "..."}``,
whose reason names the written definition and this manual's ring study; the sign-off then prints
the capacitance items as not compared. ``pincap verify``'s direct runs of the written values
(see Own checks) and the ring gate check the written definition.

C_ramp over the whole ramp, the charge over the ideal ramp over the supply, stays in
``states.csv`` (``c_ramp_whole_ff``) for every pin, edge and side state at the reference point,
from one ``c_ramp.sp`` deck a pin and edge whose window is the whole ramp. The findings report
compares the shipped values with it (see Findings report), and the ring study times its
whole-ramp variant with it. Against a deck written for the one point with a fixed step fifty
times finer, sg13g2_inv_1 A's whole-ramp value agrees within 0.5 percent on both edges
(``c_ramp_to_the_threshold_and_over_the_whole_ramp_agree_with_a_plain_deck`` in
``tests/ring.rs``).

Every side state of every pin and input edge has C_ramp, C_total and C_held at the reference
point in ``states.csv``. A state with tables takes them from its own table decks, which run the
reference point among their points. The other states run in one ``c_ramp.sp`` and one
``c_held.sp`` deck per pin and edge (deck kinds ``c_ramp_states`` and ``c_held_states`` in the
report). ``tests/reference_point.rs`` checks that a state's values from its table decks agree
with the same state run in a state deck.

The reference point is the output transition and load of sg13g2_inv_1 driving four copies of
itself in the reference chain, whose receivers are loaded as a stage of a real chain (see Input
edge), measured in the same run: rising input pins take the rising transition, falling ones the
falling transition, and both the mean load. At typ_1p20V_25C it is 66.4 ps rising, 56.7 ps
falling and 14.996 fF (``pincap characterise --sample``, 2026-12-22). With the unloaded
receivers of commit 920dbe0 it was 89.7 and 75.8 ps and the same load, because the charge
between settled states does not depend on how the receivers are loaded. Every written
capacitance of the CI sample fell with the faster reference slews, by 0.15 to 4.42 percent, most
on sg13g2_buf_8 A (9.116 to 8.727 fF rising, 8.509 to 8.133 fF falling) and sg13g2_inv_1 A
(3.119 to 2.998 fF rising).

C_ramp is tabulated over the slew axis and the load axis of the cell's output for the table
states of each pin and edge. A pin with at most four side states has every state as a table
state, on both edges. On a pin with more, a table state is a side state whose delay tables are
written: the slowest state of a side-state group (see NLDM tables) on an output edge, taken with
the input edge of that arc, and the states in which the output does not follow the pin have no
tables. The plan's rule was a table for each group of states whose C_ramp lies within half the
bound, but C_ramp spreads over 27 percent across the 32 states of sg13g2_mux4_1 A0 and over a
factor of 2.3 across those of S0 at the reference point, which would have made about 90 tables
for that cell against 22.

Each C_ramp table starts on the delay tables' starting axes and is refined by their rule (see
NLDM tables), with one more check. A side state in which the output does not follow the pin
starts on the whole slew axis and the two ends of the load axis only, because its charge barely
depends on the load (18 of the 24 table states of sg13g2_nor3_2, whose checks read 0.02 to 0.35
of the bound on the whole axes), and the same checks split the load axis where load does
matter. Every cell centre and every mid-edge point of the grid is
simulated, in the table's first deck beside its grid points and the reference point. Where
bilinear interpolation misses any of a cell's five check points by more than half of 5 percent
or 0.05 fF, the interval of the axis whose linear interpolation misses more is split at the
point that halves it in log(x + offset), worst cell first, until every check passes or both axes
hold ten points. The mid-edge points are checked because C_ramp bends along an edge where the
centre can still pass: with C_ramp over the whole ramp, on the unrefined 7 by 7 table of
sg13g2_inv_1 A rising, the first cell's
centre (48.2 ps, 3.68 fF) missed by 0.98 of half the bound, while C_ramp half way along the
1 fF edge was 3.68 fF against 3.36 fF interpolated, and the point 45 ps, 1.77 fF read 3.283 fF
against 3.523 fF direct (-6.8 percent). The output starts to switch within the ramp there, so
C_ramp climbs from 2.99 to 3.74 fF across the first slew interval at 1 fF. Each table keeps the
axes its refinement gives, written in ``capacitance.csv``; the report gives each table's size and
worst check. A table that still misses is left out of ``capacitance.csv`` and of the pin's range
in the report, listed in ``misses.txt`` as ``c_ramp:CELL/PIN/EDGE/STATE`` with its error, and
must stand in ``signoff/pending``. The delay tables check cell centres only: the sign-off
simulates their arcs between grid points.

=====================  =====================================================================
Liberty attribute      value
=====================  =====================================================================
``rise_capacitance``   C_ramp of the rising edge at the reference point, mean over every side
                       state
``fall_capacitance``   the same for the falling edge
``capacitance``        mean of rise and fall
=====================  =====================================================================

The least and greatest C_ramp over every state at the reference point and the table states'
grids are printed in the report, but not written as ``rise_capacitance_range`` and
``fall_capacitance_range``. Where a range is present, OpenSTA 3.1.0 loads a net with the range's
lower end in min analysis and its upper end in max analysis, for each edge, and never uses the
reference-point values (``tests/cases/sta/probe_inv_range.lib`` against
``probe_inv_no_range.lib`` with ``sta/pin_load.tcl``).

The C_ramp tables stay in ``capacitance.csv`` and are not written as receiver capacitance.
Liberty's ``receiver_capacitance1`` holds the charge up to the delay threshold and
``receiver_capacitance2`` the charge after it, so C_ramp is the first of these at one slew and
load. OpenSTA 3.1.0 reads those groups with no warning, but none of its six delay calculators
changed a delay or slew with them (``tests/cases/sta/probe_inv_receiver.lib``). Yosys and the sign-off were not run on a library
holding them.

After the opposite edge
~~~~~~~~~~~~~~~~~~~~~~~

Every measurement above starts from the DC operating point of its starting level, as the direct
runs and the sign-off do. A net behind off transistors reaches that level only through leakage,
after microseconds, while in a running circuit it holds what the previous edge left, so a pin's
charge can depend on its history. The reference-point sweep therefore runs every pin, edge and
side state a second time in ``c_after.sp``, one deck per pin and edge: the input starts at the
level the measured edge ends at, makes the opposite edge at the reference slew of that edge,
holds for 2 ns, and then makes the measured edge at the reference slew into the reference load.
C_ramp of that edge goes into ``states.csv`` as ``c_ramp_after_ff``, beside ``c_ramp_ff`` from
DC. The written Liberty keeps the values from DC, which the sign-off measures.

The hold is long enough for the output and every net the pin reaches through an on transistor
to settle, and short against leakage. On sg13g2_xnor2_1 B falling with A=1 at the reference
point, whose net4 floats behind XP2, C_ramp after the opposite edge reads 4.63535, 4.63535,
4.63535 and 4.63532 fF after holds of 1, 2, 5 and 20 ns, against 4.66425 fF from DC
(``cargo test --release --test history``, 2026-12-22): the value has settled by 1 ns, and 18 ns
more move it by less than 0.001 percent, against the 0.62 percent that the opposite edge made.
Over the whole ramp, the first releases' window, the same state read 5.5537, 5.5488, 5.5487 and
5.5548 fF against 5.3501 fF from DC: most of the floating net's charge is drawn after the
threshold. No hold of a microsecond was run: at the deck's step it would take over 200,000
steps, past the limit of 40,000 a point.

Each point reads the output just before the measured edge, and a point whose output lies more
than 1 percent of the supply from the level the function gives fails with the level named
(``after::SETTLE_LIMIT``). The gate current that is taken out is the mean over the 25 ps before
the measured edge, not the value at one time: after the opposite edge the trapezoidal rule leaves
a current that alternates in sign from step to step. On sg13g2_nor3_2 A rising with B=1 and C=0
the value at one time read -78.9, +30.2 and +0.25 nA after holds of 0.5, 1 and 2 ns, the mean
110, 34 and 35 pA, against 35 pA from DC (``tests/history.rs``, 2026-12-22); over the ramp the
point value would move C_ramp by up to 0.2 percent. ``decks/direct_cap.sp`` takes its C_ramp base the
same way in both forms; from DC the current is flat and the mean equals the point
value.

``pincap verify`` runs ``decks/direct_cap.sp`` in its two-edge form, one deck a state, for every
side state of every written pin and edge, with its own fixed fine step, and holds the after-edge
C_ramp of ``states.csv`` to it within 5 percent or 0.05 fF. That form reads C_ramp only: its
operating point is that of the opposite level, so its clamps would hold the wrong levels, and its
window analysis is not run. ``tests/history.rs`` checks that the two values agree on
sg13g2_inv_1 A, which has no floating net (2.7308 and 2.7308 fF rising, 2.6302 and 2.6300 fF
falling), that sg13g2_xnor2_1 B falling with A=1 at 557.6 ps and 26.7 fF draws more than 4 percent
more after the opposite edge over the whole ramp (4.663 and 4.929 fF, +5.7 percent, as the review
measured with decks of its own) and more to the threshold (5.050 and 5.209 fF, +3.2 percent), and
that the two-edge direct run and the ``c_after.sp`` deck agree while both differ from DC, on
sg13g2_nor3_2 C falling with A=1 and B=0 (4.4617 and 4.4549 fF from DC, 4.1789 and 4.1722 fF
after the opposite edge).

With C_ramp to the threshold (``pincap characterise --sample``, ``verify`` and ``findings`` with
the code of this release, 2026-12-22) the largest differences after the opposite edge in the CI
sample, relative to the value from DC, are -6.3 percent on sg13g2_nor3_2 C falling with A=1 and
B=0 (4.455 to 4.172 fF), -3.3 percent on sg13g2_a22oi_1 B2 falling with A1=1, A2=1 and B1=1,
-1.0 percent on sg13g2_nand2_1 A rising with B=0, -0.6 percent on sg13g2_xnor2_1 B falling with
A=1, and within 0.1 percent on sg13g2_inv_1 and sg13g2_buf_8, which have no net behind an off
transistor. Every after-edge value met its direct run, the worst at -0.20 percent of 108, and
the history cause fired on no pin (see Findings report). Over the whole ramp (commit 1b3acd9) the
largest was -8.6 percent on sg13g2_nor3_2 B rising with A=1 and C=1, and the whole library
added +4.6 percent on sg13g2_mux4_1 S0 rising with A0=1, A1=0, A2=1, A3=0 and S1=0, with every
one of its 492 after-edge values within -0.22 percent of its direct run; the whole library was
not run again with the window to the threshold.

The sweep costs one ``c_after.sp`` deck a pin and edge: 26 decks and 108 points in the CI sample,
9.1 s of ngspice time, and 38 decks and 492 points, 75.4 s, in the whole library. The two-edge
direct runs of ``pincap verify`` cost more, one deck a state at a 0.25 ps step over the hold:
108 decks and 169 to 185 s of ngspice time in the CI sample, 492 decks and 2,183 s in the whole
library, most of it sg13g2_mux4_1's 384 states (runs of 2026-12-22 on 6 workers).

Held and switching capacitance
------------------------------

Each pin, input edge and side state is also run to a fixed window end, once on a free cell
(C_total) and once on a copy whose pin-gated nets are clamped (C_held). The two share one deck,
``c_held.sp``. The clamped nets are every net that a drain or source of a transistor gated by the
pin reaches in the kit's flat netlist, leaving out the supplies and the cell's inputs. They are
brought out as extra ports of a renamed subcircuit, and each is held by a voltage source at the
level the free cell's operating point gives it before the edge. The Miller part is C_total less
C_held.

======================  ====================================================
pin of sg13g2_nor3_2    clamped nets
======================  ====================================================
A                       net3, Y
B                       net2, net3, Y
C                       Y, net2
======================  ====================================================

The window ends ten output transitions after the ramp. The output transition is the one the
arc's tables give at that slew and load. Where the output does not follow the pin in a side
state, ten reference transitions of the same edge are used, because inner nets still move. No
window waits for a net that reaches its DC level only through leakage. The end must be the same
in every run that is compared, because a net fed through a transistor in subthreshold keeps
drawing charge: C_total of sg13g2_nor3_2 C falling with A=0 and B=1 reads 3.664 fF at a 0.9 ns
window, 3.636 fF at 2 ns and 3.590 fF at 10 ns, as net2 creeps toward Y (single-point decks of
the same bench, run while this rule was set).

For the table states, C_total and C_held are tabulated over every other point of the starting
slew and load axes, the last point included, with the reference slew and load put in (5 by 5
points), and read between points by bilinear interpolation. A state that leaves the output still
takes the two ends of the load axis and the reference load (5 by 3 points). Every other state has its values at
the reference point only, in ``states.csv``. Neither can be taken as one value a state. A net left
floating by the edge settles where the ramp leaves it, so the Miller part of sg13g2_nor3_2 A
rising with B=1 and C=0 goes from -0.179 fF at 18.6 ps to -0.089 fF at 2.5 ns. The window grows
with the load, so a net fed in subthreshold draws more charge before it ends: the Miller part of
sg13g2_nor3_2 A rising with B=C=0 is 1.48 fF at the reference load and 1.56 fF at 0.6 pF. Both
changes exceed 0.05 fF (``held.csv`` of the run in Figures). The report gives the means over
every state at the reference point, from ``states.csv``.

The Miller part is negative where a clamp holds a net that the free cell lets follow the pin. On
sg13g2_nor3_2 C falling with A=0 and B=1, net2 starts at 1.157 V between two off PMOS and
falls with C once XP2 turns on, so the clamped copy keeps a fuller channel under XP2 than the
free cell does.

C-V curves
----------

``cv.sp`` sweeps the DC bias of the pin from 0 to VDD with a 1 V AC source at 100 MHz, and takes
C as the imaginary part of the source current over 2 pi f. Three copies of the cell are run at
each bias: a free one, whose output and inner nets take their DC levels, and two clamped ones,
with the nets of C_held held at their levels before a rising and before a falling edge. The mean
of a clamped curve over 0 to VDD is C_held of that edge, because a clamped cell's gate charge
depends on the pin's voltage alone. At 100 MHz the leakage-held stack nodes float, as they do in
an edge. The free curve shows the Miller peak near the switching threshold, but its mean is not
C_total, because at 100 MHz the output follows the bias less than in a settled sweep.

Curves are run for the table states of each pin. The free curve can go negative near the
switching threshold where the pin reaches the output through a non-inverting path (sg13g2_xnor2_1
B with A=1, the selects of sg13g2_mux4_1): there the output's gain turns the gate-drain overlap
into a negative Miller term. Clamped values must be positive.

The three curves of a pin and side state share one bias grid. It starts at 13 even points. Each
round simulates the midpoint of every open interval, and where linear interpolation between the
interval's ends misses any of the three curves there by more than half of 5 percent or 0.05 fF,
the midpoint joins the grid and both halves are checked in the next round. Eight rounds may
split, down to 0.39 mV at 1.2 V, and a ninth only checks. A curve that still misses there is
listed in ``misses.txt`` under ``cv:CELL/PIN/STATE`` and must stand in ``signoff/pending``. The
grid points are written to ``cv.csv`` and each pin and side state is drawn as an SVG plot.

Where the pin drives two high-gain stages in a row, the free curve has a notch inside its
Miller peak a few millivolts wide: with TE_B low, sg13g2_ebufn_2 A falls from 15.6 to 7.8 fF
between 0.603 and 0.608 V and is back at 13.4 fF at 0.611 V, because the second stage's Miller
load slows the first stage's output at 100 MHz. Six rounds left that curve, sg13g2_buf_8 A and
sg13g2_xnor2_1 A with B=1 at 3.3 to 6.5 times half the bound, and all three pass in their
eighth round. Where the free curve changes sign (sg13g2_xnor2_1 B with A=1 and ten curves of the
sg13g2_mux4_1 selects) ten rounds still missed by 1.06 to 53.9 times half the bound, so those
curves stay listed (``pincap characterise`` of those cells with ten rounds, 2026-12-22).

NLDM tables
-----------

Each arc gets ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``. An arc
runs from an input pin to the output in a side state that lets the output follow the pin, and
its sense in that state comes from the function.

Side states are screened before tables are built. Every sensitising side state of a pin is
simulated on both output edges at the four table corners and at the reference point, one deck
per arc, edge and state. The states of a pin are then grouped: the slowest state left, by the
sum of its two reference-point delays, leads a group, and every state of the same sense whose
delays and transitions at all ten points lie within half of 5 percent or 2 ps of the leader's
joins it. For each group and output edge the state with the greatest delay at the reference
point is the table state, and its tables are built and refined as below.

==============================  ============================================================
pin                             written ``timing`` groups
==============================  ============================================================
one group                       one arc without ``when``, the group's sense
several groups                  one arc per group, ``when`` holding exactly the group's
                                states and sense unate, and one arc without ``when`` with the
                                pin's sense over all its states (``non_unate`` for the
                                sg13g2_xnor2_1 inputs and the sg13g2_mux4_1 selects)
==============================  ============================================================

The arc without ``when`` takes the axes of the group slowest at the reference point on each
edge, and each of its delays and transitions is the greatest that any group's tables give at
that slew and load. The slowest group at the reference point is not the slowest everywhere:
sg13g2_xnor2_1 A rising at 0.98 ns and 1 fF takes 184.5 ps with B=1 and 240.6 ps with B=0
(sign-off run of the full library before this rule). No cell centre of this envelope is
simulated, so between its points it is checked only by the sign-off's own points.

==================  ==========================  ==============================
cell                ``timing`` groups written   ``timing`` groups shipped
==================  ==========================  ==============================
sg13g2_inv_1        1                           1
sg13g2_nand2_1      2                           2
sg13g2_nor3_2       3                           3
sg13g2_a22oi_1      16 (12 with ``when``)       10
sg13g2_xnor2_1      6 (4 with ``when``)         6
sg13g2_buf_8        1                           1
sg13g2_mux4_1       13 (7 with ``when``)        14
==================  ==========================  ==============================

The three sensitising states of each sg13g2_a22oi_1 input differ by more than half the bound
(B1 with a falling output at 2.5074 ns and 1 fF: 234.6 ps delay and 309.5 ps transition with
A1=1 and A2=0, against 235.2 and 252.2 ps with both low, in single-point runs of the grouping
review), so each is a group of its own. The data inputs of sg13g2_mux4_1 keep
one group of eight states, S0 has five groups and S1 two (full run of the Figures).

A ``when`` string is a sum of products over the side pins, from a greedy cover of the prime
implicants of the group's states, with every other side state (including those in which the
output does not follow the pin) excluded (``A2&!B1|A2&!B2``). The sign-off takes a ``when``
arc's delay as that of the slowest state the ``when`` allows, and the grouping keeps every state
of a group within half the bound of its leader at the screening points.

Both axes start at seven points, even in log(x + offset) with steps of two, one, two, one, two
and one units, which is the ten-point axis with three points left out. The slew axis runs from
0.0186 ns to the shipped ``default_max_transition`` (2.5074 ns) with an offset of 20 ps, and the
load axis from 1 fF to the output pin's ``max_capacitance`` with an offset of 2 fF. Delay bends
where the output transition is near the input slew, which is spread over the whole table, and
the offsets keep points from crowding where the table is flat.

Every cell centre of a table is simulated. Where bilinear interpolation misses it by more than
half of 5 percent or 2 ps (delay or transition), the cell's four mid-edge points are simulated,
and the axis whose linear interpolation misses more is split in that interval, at the point that
halves the interval in log(x + offset). Cells are taken worst first, so the last free points of
an axis go where the miss is greatest. The slew axis stops at twelve points and the load axis at
ten, because at slow slews and light loads a cell's delay can fall with slew and bend the last
slew interval, which needs a split after ten slew points are spent (at fast_1p32V_m40C the
review found sg13g2_nor3_2 C rising and sg13g2_nand2_1 A falling at 1.14 and 1.13 of half the
bound with 10 by 10, and passing with an eleventh slew point). Enable and disable tables stop
at 24 points an axis (Three-state outputs), and the C_ramp tables at ten on both axes. A cell
whose centre, rounded to the axes' five significant figures, falls on its own corner cannot be
checked, so it is not split further and the table is listed as too narrow. A table that still
misses is left out of the library and listed in ``misses.txt``, and must stand in
``signoff/pending``.

Refinement of the CI sample with the loaded chain's edge (``pincap characterise --sample`` on 6
workers, 2026-12-22, this release's code; worst centre as a multiple of half of 5 percent or
2 ps). Every table passes, none needed an eleventh slew point, and the worst is 1.00
(sg13g2_a22oi_1 A1 to Y falling, A2 high and both B inputs low):

==================================  =====  =====  ==================================  =====  =====
arc                                 size   worst  arc                                 size   worst
==================================  =====  =====  ==================================  =====  =====
sg13g2_inv_1/A/Y/rise/x             10x10  0.82   sg13g2_a22oi_1/A2/Y/fall/100        9x8    0.89
sg13g2_inv_1/A/Y/fall/x             10x10  0.74   sg13g2_a22oi_1/B1/Y/rise/101        9x8    0.88
sg13g2_nand2_1/A/Y/rise/1           10x10  0.75   sg13g2_a22oi_1/B1/Y/fall/101        9x9    0.98
sg13g2_nand2_1/A/Y/fall/1           10x10  0.57   sg13g2_a22oi_1/B1/Y/rise/011        9x9    0.80
sg13g2_nand2_1/B/Y/rise/1           10x10  0.64   sg13g2_a22oi_1/B1/Y/fall/011        9x9    0.98
sg13g2_nand2_1/B/Y/fall/1           9x9    0.98   sg13g2_a22oi_1/B1/Y/rise/001        10x9   0.89
sg13g2_nor3_2/A/Y/rise/00           9x8    0.74   sg13g2_a22oi_1/B1/Y/fall/001        9x9    0.98
sg13g2_nor3_2/A/Y/fall/00           10x9   0.70   sg13g2_a22oi_1/B2/Y/rise/101        9x9    0.81
sg13g2_nor3_2/B/Y/rise/00           9x8    0.84   sg13g2_a22oi_1/B2/Y/fall/101        10x10  0.58
sg13g2_nor3_2/B/Y/fall/00           10x9   0.87   sg13g2_a22oi_1/B2/Y/rise/011        10x10  0.57
sg13g2_nor3_2/C/Y/rise/00           9x8    0.93   sg13g2_a22oi_1/B2/Y/fall/011        10x10  0.59
sg13g2_nor3_2/C/Y/fall/00           10x10  0.81   sg13g2_a22oi_1/B2/Y/rise/001        10x10  0.61
sg13g2_a22oi_1/A1/Y/rise/101        9x8    0.76   sg13g2_a22oi_1/B2/Y/fall/001        10x10  0.58
sg13g2_a22oi_1/A1/Y/fall/101        9x9    0.96   sg13g2_xnor2_1/A/Y/rise/1           9x7    0.75
sg13g2_a22oi_1/A1/Y/rise/110        9x9    0.79   sg13g2_xnor2_1/A/Y/fall/1           8x7    0.99
sg13g2_a22oi_1/A1/Y/fall/110        9x9    0.98   sg13g2_xnor2_1/A/Y/rise/0           9x8    0.82
sg13g2_a22oi_1/A1/Y/rise/100        9x9    0.99   sg13g2_xnor2_1/A/Y/fall/0           9x8    0.94
sg13g2_a22oi_1/A1/Y/fall/100        9x8    1.00   sg13g2_xnor2_1/B/Y/rise/1           9x8    0.79
sg13g2_a22oi_1/A2/Y/rise/101        8x8    0.91   sg13g2_xnor2_1/B/Y/fall/1           8x7    0.95
sg13g2_a22oi_1/A2/Y/fall/101        9x8    0.90   sg13g2_xnor2_1/B/Y/rise/0           9x9    0.87
sg13g2_a22oi_1/A2/Y/rise/110        9x8    0.76   sg13g2_xnor2_1/B/Y/fall/0           10x9   0.99
sg13g2_a22oi_1/A2/Y/fall/110        9x8    0.91   sg13g2_buf_8/A/X/rise/x             10x8   0.82
sg13g2_a22oi_1/A2/Y/rise/100        9x8    0.97   sg13g2_buf_8/A/X/fall/x             10x8   0.84
==================================  =====  =====  ==================================  =====  =====

A geometric seven-point axis from the smallest value, split at arithmetic midpoints in the order
found, used its three splits near the small end and left sg13g2_inv_1 at 1.63 times half the
bound with both axes full. Simulating a 25 by 25 grid of six arcs and replaying the refinement
on it chose the offsets and steps above.

Three-state outputs
-------------------

sg13g2_ebufn_2 drives Z with A while TE_B is low. Its ``three_state`` expression, read from the
shipped Liberty like its function, is true while the driver is off, and decides everything that
depends on the driver being on or off: the input levels at which Z is measured, the side states
in which A times Z, and the edges and senses of the TE_B arcs. The expression must parse and name
inputs only, or the cell is refused with the expression named.

Z is measured with the driver off, at every input level that keeps it off (A at 0 and at 1 with
TE_B high). ``decks/c_three_state.sp`` drives Z with the ideal ramp and takes the charge to the
delay threshold and over the whole ramp, as for an input, with the gate current before the edge
taken out. A point at input levels that turn the driver on is refused. Z has no load axis: a
capacitor on the driven pin only adds its own charge to the source's. Its C_ramp tables run over
slew alone, in ``capacitance.csv`` with an empty load field, and are refined on the slew axis with
the same split rule and limit as the other tables (every interval's middle within half the
bound, at most 10 points). The written ``rise_capacitance`` and ``fall_capacitance`` are the
means over the input levels at the reference slew, and ``three_state.csv`` gives each level's
value to the threshold and over the whole ramp. Z has no C_total, C_held or C-V curve.

With A low, the stack node under Z follows it up to a threshold short of the rail, so the charge
of a rising Z is drawn early and C_ramp to the threshold is about twice the value with A high
(``z_with_the_driver_off_agrees_with_a_plain_deck`` in ``tests/three_state.rs``, which also
checks both edges and levels against a deck written for each point).

=============  ===============  ===============  ===============  ===============
Z, fF          to threshold,    to threshold,    whole ramp,      whole ramp,
               A=0              A=1              A=0              A=1
=============  ===============  ===============  ===============  ===============
rise           5.029            2.408            4.174            5.353
fall           2.285            5.914            4.496            4.810
=============  ===============  ===============  ===============  ===============

The written values are 3.718 fF rising and 4.100 fF falling against the shipped 4.50 and 7.40 fF;
over the whole ramp 4.763 and 4.653 fF. No measure of this project comes near the shipped
falling value (sg13g2_ebufn_2 run of ``pincap characterise --cells sg13g2_ebufn_2``, 2026-12-22).

A and TE_B are inputs like any other, measured in every side state, so with the driver on and
off, and their written values are the means over all of them. In every deck of TE_B, Z is held
through 1 MOhm at the rail opposite the level the driver takes once enabled (A's level), on every
copy of the cell, so that it starts where the enable arc starts it and not at a level leakage
sets (1.082 V with A=1 and 0.631 V with A=0 at the operating point). The enabled driver moves it
2 mV off the rail against the resistor. TE_B's C_ramp with Z held lies within 0.03 fF of its value
with Z floating.

==================  ========================  ====================================================
arc                 ``timing_type``           how it is run
==================  ========================  ====================================================
A to Z              ``combinational``         in the side states with the driver on (TE_B low),
                                              positive_unate from the function
TE_B to Z, enable   ``three_state_enable``    the TE_B edge that makes the expression false; Z
                                              starts at the rail opposite A's level, held there
                                              through 1 MOhm, and is timed as any output (50
                                              percent delay, slew thresholds) in ``nldm.sp``
TE_B to Z, disable  ``three_state_disable``   the TE_B edge that makes the expression true; Z is
                                              pulled toward the other rail through 20 kOhm, and
                                              the delay runs from the input's threshold to a move
                                              of 0.1 VDD from Z's level just before the edge, in
                                              ``three_state_disable.sp``
==================  ========================  ====================================================

The sense of each TE_B arc comes from the expression, not from the function, which does not name
TE_B: with ``three_state : "TE_B"`` the enable arc is negative_unate and the disable arc
positive_unate, and with ``"!TE_B"`` the other way round (unit tests in ``src/logic.rs``,
``src/measure/mod.rs`` and ``src/measure/timing/nldm.rs``). For a disable arc ``cell_rise`` is the
move from 0 and ``cell_fall`` the move from 1, and its transition is Z's drift between the slew
thresholds through the pull resistor, written because OpenSTA warns on a timing group without
one. Each three-state arc has one side state per output edge, so it is not grouped, and its
tables are refined with the split rule of every other arc, to at most 24 points an axis.

The hold resistor of the enable arc is large so that the arc reads as an edge into a capacitor:
the sign-off times enable arcs with Z pulled to the opposite rail and released before the edge,
and 1 MOhm tables agree with it where 100 kOhm tables missed two bend points by up to 38 ps
(a scratch library of sg13g2_ebufn_2 with 3 by 3 tables, ``signoff run --only liberty,arcs``).
A disable arc has no crossing at all without a pull, and at 1 MOhm the 0.1 VDD move at 300 fF
takes 33 ns, which is the resistor's time and not the cell's. At 20 kOhm the pull's own time to
move Z by 0.1 VDD is 2 ps at 1 fF, under the cell's turn-off of 36 to 51 ps there, and the
enabled driver holds Z within 0.1 V of its rail against it (101 mV with A=1, 58 mV with A=0). The
10 percent point is taken from Z's level just before the edge, not from the rail, because from
the rail the offset itself would count as part of the move.

The sign-off does not simulate disable arcs: it notes "entry types that are not simulated:
three_state_disable". ``pincap verify`` runs every written enable and disable arc at one point
of its table (its second slew and second load) in ``decks/direct_three_state_arc.sp``, a
testbench of its own with the input edge as a PWL through the shape's points and a fixed step,
and holds the table to it within 5 percent or 2 ps.

=========================  ==========  =========  ======  ===========  ==========  =========
TE_B arc                   ``cell_``   A          size    at ns, pF    table ps    direct ps
=========================  ==========  =========  ======  ===========  ==========  =========
enable (TE_B falling)      fall        0          10x7    0.041, 7.7   78.74       78.73
enable (TE_B falling)      rise        1          17x16   0.041, 2.0   43.99       43.99
disable (TE_B rising)      rise        0          7x7     0.078, 7.7   84.47       84.47
disable (TE_B rising)      fall        1          10x15   0.078, 7.7   40.40       40.40
=========================  ==========  =========  ======  ===========  ==========  =========

With A high, Z follows the PMOS gated by TE_B, which conducts from about VDD minus its
threshold. The enable target (Z at 0.6 V) is reached at TE_B 0.838 V and the disable target at
0.469 V in a DC sweep, both before TE_B crosses its 0.6 V threshold, so at slow TE_B edges and
light loads both delays are negative, and the enable delay grows about as the slew times the
log of the load. The surface has no kink, but near zero delay the bound is its 2 ps floor, and
at 12 slew and 10 load points the enable table missed by 4.28 times half the bound at
2.3688 ns and 5.6 fF. Enable and disable tables therefore take up to 24 points an axis. The
enable table with A high needs 17 by 16 and the disable table 10 by 15 (table above), and at
fast_1p32V_m40C the enable table needs 20 by 20. A disable
deck also runs at a quarter of the delay decks' step: that step is sized for Z's drift between
the slew thresholds through the pull, several nanoseconds, and timed the 0.1 VDD move to no
better than 2.4 ps (1.2389 ns and 29.655 fF: -60.593 ps at the delay decks' step, -58.287 ps at
a quarter and -58.226 ps at a 64th). The sign-off simulates both enable arcs on and off the grid
(16 of 16 items passed on this cell, among them 438.4 ps against 440.3 ps at a slew of 1.874 ns
and 42.35 fF between grid points of the 17 by 16 table).

The table above and the sign-off figures are from ``pincap characterise --cells sg13g2_ebufn_2``
with 4 workers (120 s) and ``signoff run --only liberty,arcs`` on that library, 2026-12-22.

Characterisation time and the CI sample
---------------------------------------

sg13g2_mux4_1 has 32 side states on each of its six pins, 16 of which time the output for
each select and 8 for each data input. Its screening takes 128 arcs at five points, and its
groups leave 22 delay tables, 22 C_ramp tables and 22 C_total and C_held tables, beside 384
states at the reference point. The runs below had an empty cache and 2 workers pinned to 2
cores, with the characterisation code of commit c6fddc7. The sg13g2_mux4_1 run used an earlier
build that writes the same decks for that cell.

==========================================  =======  ==========  ===================================
run                                         decks    wall time   ngspice time by deck kind
==========================================  =======  ==========  ===================================
sg13g2_mux4_1 alone                         521      1,821 s     nldm 1,803 s, c_held 1,134 s,
                                                                 c_ramp 427 s, cv 199 s
the whole library                           1,045    2,820 s     nldm 2,970 s, c_held 1,837 s,
                                                                 c_ramp 549 s, cv 189 s
the CI sample (``--sample``, in .ci/run)    525      1,121 s     nldm 1,290 s, c_held 673 s,
                                                                 c_ramp 194 s, cv 42 s
the CI sample at commit 8fce678             566      1,617 s     nldm 1,486 s, c_held 727 s,
                                                                 c_ramp 902 s, cv 60 s
==========================================  =======  ==========  ===================================

The last row is the characterise stage of ``bash .ci/run`` on a clean clone of commit 8fce678,
after the C_ramp tables gained refinement with mid-edge checks (see Capacitance); the other rows
are from before that change.

The points set by ``alter`` without ``reset``, the load-end start of states that leave the output
still and the reference point read from the table decks were measured before and after, each
run from an empty cache on 2 workers pinned to 2 cores. Before is the code of commit 5e1dc99 and
after that of commit 08bccda, which writes the same decks as the commit that made this manual.
The sg13g2_nor3_2 pair ran at the same time on cores of their own, beside the sg13g2_mux4_1 run
on two more, and the CI sample before is the characterise stage of ``bash .ci/run`` on a clean
clone of 5e1dc99, with the after run beside two other 2-core runs. The points of the before runs
are counted from their cache entries, where the decks of the states without tables count with
the table decks of their kind.

==============================  ========  ========  ==================  ================  =====================
run and deck kind               decks     decks     points simulated    points written    ngspice s
                                before    after     before / after      after             before / after
==============================  ========  ========  ==================  ================  =====================
sg13g2_nor3_2, delay            29        29        1,342 / 1,342       524               150 / 121
sg13g2_nor3_2, C_ramp           35        29        4,749 / 2,385       667               199 / 58
sg13g2_nor3_2, C_total, C_held  30        24        624 / 420           420               206 / 124
sg13g2_nor3_2, C-V              24        24        392 / 392           202               11 / 10
sg13g2_nor3_2, all              119       107       7,108 / 4,540       1,814             573 / 318
CI sample, delay                201       201       9,797 / 9,797       3,949             1,164 / 1,020
CI sample, C_ramp               135       117       16,072 / 13,144     3,426             857 / 400
CI sample, C_total, C_held      94        76        1,808 / 1,520       1,520             766 / 537
CI sample, C-V                  135       135       1,574 / 1,574       804               61 / 43
CI sample, all                  566       530       29,252 / 26,036     9,700             2,854 / 2,005
==============================  ========  ========  ==================  ================  =====================

sg13g2_nor3_2 took 313.6 s before and 174.7 s after, and the CI sample 1,449 s before and
1,022 s after. The after rows hold the states without tables (``c_ramp_states`` and
``c_held_states``, 8 decks and 40 points each in the CI sample) with the tables of their kind.
Every state of sg13g2_nor3_2 has tables, so its state decks are gone. The load-end start does
not reach the delay tables, and ``alter`` gained less there than in the paired decks of the
review, partly because the runs shared the machine.

sg13g2_mux4_1 alone took 2,033 s after the change (539 decks, 10,978 points simulated, 4,463
written), beside the other runs above. Of its 3,959 s of ngspice time, delay screening and tables
take 1,837 s, C_ramp tables 979 s, C_total and C_held tables 764 s, the 362 states without tables
184 s and C-V curves 188 s. Its pins have tables only for states in which the output switches, so
the load-end start does not reach it. With it, CI on 2 cores would take about 4,000 s, well past
45 minutes, so it stays outside the sample.

The input edge of the delay decks was measured on the characterise stage of ``bash .ci/run`` on
clean clones pinned to 2 cores: before is commit d037560 (the ramp), after commit ef0e815 (the
input edge). A run of the same code beside other runs on the machine took 1,292.5 s.

==============================  ===========================  ===========================
CI sample                       before (ramp)                after (input edge)
==============================  ===========================  ===========================
delay decks                     201                          247
delay points simulated          9,797                        11,514
delay points written            3,949                        931 (34 of 46 tables left out)
delay ngspice time              1,126.5 s                    1,145.9 s
all ngspice time                2,401.7 s                    2,193.9 s
wall time                       1,217.5 s                    1,117.5 s
==============================  ===========================  ===========================

The delay tables take more points because most of them refine to ten points on both axes, and a
delay point costs less than a ramp point here (0.100 s against 0.115 s of ngspice time), because
the shaped edge is shorter than the ramp's window at slow slews once the screening guess knows
the slew. The other deck kinds ran faster in the after run as well, so the machine's load
differed between the two runs.

sg13g2_mux4_1 alone with the input edge (this release's code, 2 workers pinned to 2 cores beside
other runs) took 1,920 s, 545 decks and 3,752 s of ngspice time (delay 1,813 s, C_ramp tables
947 s, C_total and C_held tables 677 s). Every one of its 22 delay tables passed the cell-centre
check with the chain's edge (worst 0.99 of half the bound): its output stage is driven by inner
stages, which do not pass the input's shoulder on. Its table states for the A0 rising tables and
the S1 C-V curves changed with the new screening values, so two points of
``tests/cases/unseen_points_mux4.toml`` moved to the new table states, and ``pincap verify`` of
that run passed (worst C_ramp -0.27 percent).

With the loaded chain's edge the CI sample's characterise stage of ``bash .ci/run`` on a clean
clone of commit 50f51c8, pinned to 2 cores, took 467 s (906.7 s of ngspice time, 453.5 s of it in
delay decks), against 1,117.5 s (2,193.9 and 1,145.9 s) at ef0e815 with the unloaded chain's edge.
The other decks, which the chain changes only at their reference point, took 453.2 s
against 1,048.0 s, so part of the difference is the machine's load during the earlier run. The delay tables took 196 decks and 8,967 points (3,758 written, all 46
tables), against 247 decks and 11,514 points for 12 written tables, because the tables pass
with fewer points, most at 8 or 9 per axis, where the shoulder drove 34 of them to 10 by 10. sg13g2_mux4_1 alone took 1,021 s on 2 workers beside the CI
sample's run on 6 (``pincap characterise --cells sg13g2_mux4_1``, 2026-12-22): 531 decks and
1,991 s of ngspice time, of which delay screening and tables 1,101 s, C_ramp tables 414 s,
C_total and C_held tables 310 s and C-V curves 84 s. Its 22 delay tables pass at 7x7 to 9x8
points (worst 0.93 of half the bound).

The whole library does not fit in CI's hour beside the tests, the direct runs and the sign-off
with its planted faults, so CI characterises a fixed sample, every built cell but
sg13g2_mux4_1 (``pincap characterise --sample``), and the full library is characterised with
``pincap characterise`` before a release. The sample is a list in the code, never chosen by
commit. sg13g2_mux4_1 stands in ``signoff/pending`` while CI does not build it.

Wire model
----------

A metal segment of width w and length L has the plate capacitance w L c_area to the substrate
and the fringe capacitance 2 L c_fringe along its two long edges, as in the parasitic
capacitance notes (section "Fringe capacitance of a thin wire"). The two ends add two widths of
fringe, under 0.05 percent of a segment a hundred widths long, and are left out as the notes
leave them out. The resistance is the sheet resistance times L / w where the rules give one.

c_area and c_fringe are the ``defaultareacap`` and ``defaultperimeter`` values of the nominal
block (``variants ()``) of the kit's Magic extraction rules
(``libs.tech/magic/ihp-sg13g2-extract.tech``), which also hold high and low blocks about 9
percent apart. Sheet resistances come from the nominal ``resist`` lines, in milliohms per
square there, and the least widths from the technology LEF. A layer missing from the rules, a
missing file and an unparsed number stop with a message naming the layer, file and line.

==========  ==============  ==============  ================  ==============
layer       c_area aF/um^2  c_fringe aF/um  sheet ohm/square  least width um
==========  ==============  ==============  ================  ==============
Metal1      35.015          39.585          0.110             0.16
Metal2      18.180          34.798          0.088             0.20
Metal3      11.994          31.352          0.088             0.20
Metal4      8.948           29.083          0.088             0.20
Metal5      7.136           27.527          0.088             0.20
TopMetal1   5.649           37.383          0.018             1.64
TopMetal2   3.233           31.175          0.011             2.00
==========  ==============  ==============  ================  ==============

A width or length that is not finite, and a segment whose capacitance or resistance overflows,
is refused with the value named. Values of 10^6 and above, or below 10^-3, print in
engineering notation (exponents in steps of three).

The table is as ``tests/wire.rs`` printed it. ``pincap wire --layer Metal2 --width 0.2 --length
50`` prints 0.1818 fF of plate and 3.4798 fF of fringe, 3.6616 fF in all, and 22 ohm, which the
same test checks against a hand calculation. The notes' worked example (1000 um of 0.14 um wire
at 0.0258 fF/um^2 and 0.107 fF/um, 0.125 ohm a square) gives 3.612 fF of plate, 214.000 fF of
fringe, 217.612 fF in all and 892.9 ohm in the same test, with the notes' numbers as its inputs.

SPEF of a stage chain
~~~~~~~~~~~~~~~~~~~~~

``src/spef.rs`` writes a chain of copies of one cell through one input pin (instances ``x0`` on,
nets ``in``, ``n1`` on and ``out``) as structural Verilog and as an IEEE 1481 SPEF in fF and ohm,
with the wire of each stage output as one lumped capacitor to ground. Side inputs are tied to the
ports ``tie0`` and ``tie1``, and a chain for the ring predictor has one more copy on ``out`` with
its output left open. Each net also carries a zero-ohm resistor from the driver pin to each of its
loads. Without it OpenSTA 3.1.0 leaves the load pin out of the net's parasitics, reports the wire
capacitance less that pin's capacitance and counts the driver as partly unannotated.
``tests/spef_readback.rs`` writes three sg13g2_inv_1 stages with 200 um of 0.2 um Metal2 each
(14.6464 fF from the wire model) and has OpenSTA read the committed library, the Verilog and the
SPEF. It requires no warning, no partly unannotated driver, and ``report_net -digits 6 n2`` to
give the wire capacitance within 0.1 percent (0.014646 pF). A second case reads an opened ring of
three sg13g2_nor3_2 through B with A and C tied low and the load copy, and requires the net
``out`` to carry the wire and both loads and the unannotated drivers to be exactly ``in``,
``tie0`` and the load copy's open output.

Ring-oscillator predictor
-------------------------

``pincap ring`` predicts the period of a ring of an odd number of copies of an inverting cell,
closed through one input pin, with one metal segment on every stage output, and holds the
prediction made with the written library to the closed ring in ngspice.

::

   pincap ring --cell sg13g2_nor3_2 --pin B --tie A=0,C=0 --stages 7 --layer Metal3 --width 0.2 --length 30
   pincap ring --rings tests/cases/rings.toml --leave-out

The ring is refused before anything runs unless it has an odd number of at least three stages,
every other input of the cell is tied once, and the function with those ties inverts through the
pin. The segment's capacitance comes from the wire model.

Prediction
~~~~~~~~~~

The ring is opened at the net that the last stage drives. The input port ``in`` drives the first
stage, the last stage drives ``out``, and one more copy of the cell (``x`` followed by the stage
count) hangs on ``out`` with its side inputs tied, so the last stage drives a gate as every other
stage does. The timed path ends at that copy's input pin. ``sta/ring.tcl`` reads the library, the
Verilog and the SPEF, fails on any warning, requires every stage output net to be annotated, sets
``sta_cond_default_arcs_enabled`` to 0 before reading, ties the side inputs with
``set_case_analysis``, and then disables with ``set_disable_timing`` every arc that the setting
or the case analysis disables. Each stage then takes its delay and its transition from the
``when`` arc of the tied state alone. The last step is needed because OpenSTA 3.1.0 gives a
driver pin the greatest transition of every arc into it, including those that the setting and
the case analysis disable: the arc without ``when``, which holds the slowest state, the other
``when`` arcs and the arcs from the tied pins. It prints the arrival and transition of each
edge at the end pin.

The transitions at ``in`` start at the reference point's (66.4 ps rising, 56.7 ps falling). Each
round sets them to the transitions that arrive at the end pin, one edge for each, and the run
stops when neither moves by 1 percent or more of the value set. A chain that has not settled
after five timings is an error. The period is the arrival of the falling edge at the end (the
rise-launched path through an odd number of inverting stages) plus that of the rising edge. The
written library is timed in max analysis, and it has no capacitance ranges, so min gives the
same. The shipped library is timed in min and max analysis, each settled on its own; its ranges
make the two differ. A library with no enabled arc in the tied state gives an infinite arrival,
which is an error for the written library and is reported as no period for the shipped one.

The first eight rings of the gate tie their side inputs where the shipped library has a
``when`` arc, so both libraries time the same state. The last four tie the other pair of
sg13g2_a22oi_1 low, where the shipped library has none (its only ``when`` arc of A1 needs A2 and
B1 high), so with the default arcs off it gives no path there and only the written library is
timed.

Closed ring
~~~~~~~~~~~

``decks/ring.sp`` closes the stages on net ``n0`` with the same segment capacitors and the same
tie levels as DC sources, and starts the nodes from alternating rails with ``.ic`` so that the
ring leaves its metastable point at once. The transient runs at a fixed step of the predicted
period over 2,000 for 14 predicted periods, and ``wrdata`` writes ``v(n0)``. The period is the
mean over every whole cycle after the first three, at least six of them, between rising
crossings of half the supply, interpolated linearly between samples. A run that holds too few
cycles runs once more with the step and length set from the period it showed. A node that
crosses half the supply fewer than twice is a ring that does not oscillate, which is an error
that names the node's range, never a period. The waveform is deleted once it is read.

The step rule was set on sg13g2_inv_1 rings: 11 stages with 50 um of Metal2 gave 951.78, 951.76,
951.80 and 951.76 ps at steps of 1, 0.5, 0.25 and 0.1 ps (decks written for the purpose), and
``the_ring_period_holds_at_half_the_step`` in ``tests/ring.rs`` runs a five-stage ring at the
rule's step and at half of it (432.445 and 432.418 ps, bound 0.1 percent). The period settles
from the second cycle on.

Gate
~~~~

CI runs the rings of ``tests/cases/rings.toml`` after ``pincap findings``. Each prediction with
the written library must lie within 10 percent of its closed ring. With ``--leave-out`` a ring
that misses takes the arcs from its pin out of the written library and adds a row
``ring:CELL/PIN`` with its error to ``misses.txt``, which must stand in ``signoff/pending``;
without it a miss fails the run. The table goes to ``build/reports/ring_CORNER.txt``, and the
committed ``reports/ring.txt`` is a copy of one run, with its command and commit in its first
line.

The rings of ``tests/cases/rings.toml`` (the first twelve rows) and of
``tests/cases/rings_study.toml`` (the last four), made by ``pincap ring --rings
tests/cases/rings.toml --rings tests/cases/rings_study.toml --study --edge-library ...`` at
commit 1e0532c on the library of ``pincap characterise --sample`` at commit 98811bd, which equals
the committed Liberty sample, with the errors of the predicted period against the closed ring.
The segment is given as layer, width and length:

=================  ==============  ======  ================  =======  ==========  =======  ======  =============  =============
ring through       ties            stages  segment um        fF       ngspice ps  ours ps  ours %  shipped min %  shipped max %
=================  ==============  ======  ================  =======  ==========  =======  ======  =============  =============
sg13g2_inv_1 A     none            11      Metal2 0.2 x 50   3.6616   951.8       984.5    +3.44   -11.76         -5.15
sg13g2_nor3_2 A    B=0 C=0         7       Metal3 0.2 x 30   1.9531   1077.0      1110.4   +3.10   +6.79          +13.35
sg13g2_nor3_2 B    A=0 C=0         7       Metal3 0.2 x 30   1.9531   1024.2      997.0    -2.65   +4.44          +14.33
sg13g2_nor3_2 C    A=0 B=0         7       Metal3 0.2 x 30   1.9531   879.1       812.8    -7.55   -2.73          +11.85
sg13g2_a22oi_1 A1  A2=1 B1=1 B2=0  7       Metal2 0.2 x 20   1.4646   1221.8      1252.1   +2.48   -4.89          +0.37
sg13g2_a22oi_1 A2  A1=1 B1=1 B2=0  7       Metal2 0.2 x 20   1.4646   1317.7      1371.2   +4.06   -5.70          +0.15
sg13g2_a22oi_1 B1  A1=1 A2=0 B2=1  7       Metal2 0.2 x 20   1.4646   1248.0      1261.0   +1.04   -8.07          -1.38
sg13g2_a22oi_1 B2  A1=1 A2=0 B1=1  7       Metal2 0.2 x 20   1.4646   1152.9      1137.3   -1.35   -9.98          -2.36
sg13g2_a22oi_1 A2  A1=1 B1=0 B2=0  11      Metal2 0.2 x 50   3.6616   2295.4      2428.8   +5.81   no path        no path
sg13g2_a22oi_1 B1  A1=0 A2=0 B2=1  11      Metal2 0.2 x 50   3.6616   1846.1      1889.5   +2.35   no path        no path
sg13g2_a22oi_1 A1  A2=1 B1=0 B2=0  11      Metal2 0.2 x 50   3.6616   2182.9      2288.2   +4.82   no path        no path
sg13g2_a22oi_1 B2  A1=0 A2=0 B1=1  11      Metal2 0.2 x 50   3.6616   1728.4      1735.3   +0.40   no path        no path
sg13g2_inv_1 A     none            5       Metal1 0.16 x 10  0.8477   302.9       304.3    +0.47   -11.04         -2.31
sg13g2_inv_1 A     none            31      Metal4 0.2 x 200  11.9911  5043.9      5372.1   +6.51   -5.98          -1.72
sg13g2_nor3_2 C    A=0 B=0         15      Metal2 0.2 x 100  7.3232   2620.6      2508.1   -4.29   -3.07          +6.70
sg13g2_a22oi_1 B1  A1=0 A2=1 B2=1  9       Metal5 0.2 x 60   3.3889   1712.3      1734.8   +1.31   -6.93          -0.67
=================  ==============  ======  ================  =======  ==========  =======  ======  =============  =============

Every ring predicted with the written library lies within 10 percent of its closed ring, the
worst at -7.55 percent (sg13g2_nor3_2 through C). The shipped library gives no path through the
four sg13g2_a22oi_1 rings with the other pair low, misses in min analysis on the two
sg13g2_inv_1 rings of 5 and 11 stages (-11.04 and -11.76 percent), and in max analysis on the
three sg13g2_nor3_2 rings of the gate, by up to +14.3 percent. The twelve rings of the gate
take 218 s on two workers with an empty cache (``pincap ring --rings tests/cases/rings.toml
--leave-out --jobs 2`` at commit 1e0532c).

Study of the written capacitance and the input edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``pincap ring --study`` times every ring again with the pin capacitance of the ring cells
replaced, on the written library and on each library given by ``--edge-library``, and writes
``build/reports/ring_study_CORNER.txt``. The three definitions of the pin capacitance, each the
mean over every side state at the reference point, are C_ramp to the delay threshold (the
written one, ``states.csv``), the charge over the whole ideal ramp over the supply (C_ramp of
the first releases, from ``c_ramp.sp`` decks that the study runs with the window at the ramp's
end) and C_ramp after the opposite edge (``states.csv``). The second edge is that of the light
chain (Input edge), whose every stage drives one gate and a short wire, as a ring stage does. A
library with it was characterised for sg13g2_inv_1, sg13g2_nor3_2 and sg13g2_a22oi_1 in a copy
of the project whose ``decks/input_edge.toml`` held the light chain's shape, with the code of
98811bd (280 s on four workers beside other runs, every table written); the study replaces its
pin capacitance in the same three ways, so only its delay tables differ. The study runs the CI
rings and four more (``tests/cases/rings_study.toml``).

The errors in percent, from the same run, for each combination of edge and definition:

1. loaded chain's edge, C_ramp to the threshold (the written library)
2. loaded chain's edge, C_ramp over the whole ramp
3. loaded chain's edge, C_ramp after the opposite edge
4. light chain's edge, C_ramp to the threshold
5. light chain's edge, C_ramp over the whole ramp
6. light chain's edge, C_ramp after the opposite edge

=================  ==============  ======  ================  ==========  =====  =====  =====  =====  =====  =====
ring through       ties            stages  segment um        ngspice ps  1      2      3      4      5      6
=================  ==============  ======  ================  ==========  =====  =====  =====  =====  =====  =====
sg13g2_inv_1 A     none            11      Metal2 0.2 x 50   951.8       +3.44  +6.37  +3.44  +2.05  +4.88  +2.05
sg13g2_nor3_2 A    B=0 C=0         7       Metal3 0.2 x 30   1077.0      +3.10  +4.27  +3.13  +2.76  +3.90  +2.79
sg13g2_nor3_2 B    A=0 C=0         7       Metal3 0.2 x 30   1024.2      -2.65  -0.60  -2.79  -3.03  -0.96  -3.16
sg13g2_nor3_2 C    A=0 B=0         7       Metal3 0.2 x 30   879.1       -7.55  -5.29  -7.61  -7.87  -5.63  -7.94
sg13g2_a22oi_1 A1  A2=1 B1=1 B2=0  7       Metal2 0.2 x 20   1221.8      +2.48  +3.13  +2.46  +1.65  +2.28  +1.63
sg13g2_a22oi_1 A2  A1=1 B1=1 B2=0  7       Metal2 0.2 x 20   1317.7      +4.06  +6.01  +4.08  +3.42  +5.35  +3.43
sg13g2_a22oi_1 B1  A1=1 A2=0 B2=1  7       Metal2 0.2 x 20   1248.0      +1.04  +2.44  +0.99  +0.35  +1.76  +0.30
sg13g2_a22oi_1 B2  A1=1 A2=0 B1=1  7       Metal2 0.2 x 20   1152.9      -1.35  -1.12  -1.44  -2.19  -1.97  -2.28
sg13g2_a22oi_1 A2  A1=1 B1=0 B2=0  11      Metal2 0.2 x 50   2295.4      +5.81  +7.25  +5.83  +4.98  +6.43  +5.00
sg13g2_a22oi_1 B1  A1=0 A2=0 B2=1  11      Metal2 0.2 x 50   1846.1      +2.35  +3.55  +2.30  +0.92  +2.10  +0.87
sg13g2_a22oi_1 A1  A2=1 B1=0 B2=0  11      Metal2 0.2 x 50   2182.9      +4.82  +5.42  +4.82  +3.76  +4.39  +3.75
sg13g2_a22oi_1 B2  A1=0 A2=0 B1=1  11      Metal2 0.2 x 50   1728.4      +0.40  +0.63  +0.32  -0.64  -0.41  -0.72
sg13g2_inv_1 A     none            5       Metal1 0.16 x 10  302.9       +0.47  +4.35  +0.47  -0.58  +3.30  -0.58
sg13g2_inv_1 A     none            31      Metal4 0.2 x 200  5043.9      +6.51  +8.00  +6.51  +5.06  +6.55  +5.06
sg13g2_nor3_2 C    A=0 B=0         15      Metal2 0.2 x 100  2620.6      -4.29  -2.78  -4.35  -4.67  -3.13  -4.72
sg13g2_a22oi_1 B1  A1=0 A2=1 B2=1  9       Metal5 0.2 x 60   1712.3      +1.31  +2.66  +1.27  +0.57  +1.92  +0.53
worst                                                                    -7.55  +8.00  -7.61  -7.87  +6.55  -7.94
=================  ==============  ======  ================  ==========  =====  =====  =====  =====  =====  =====

With the loaded chain's edge, C_ramp over the whole ramp, the definition of the first releases,
makes every ring longer than the charge to the threshold does, by 0.2 to 3.9 percent, and its
worst ring is 8.00 percent long (sg13g2_inv_1, 31 stages) against 7.55 percent short for the
threshold (sg13g2_nor3_2 through C). The charge to the threshold leaves out the Miller
charge that the switching output draws after it, which does not delay the driver's own 50
percent crossing. The written capacitance takes the window to the threshold, and the direct
runs, the unseen points, the history sweep and the findings follow it. C_ramp after the
opposite edge moves no ring by more than 0.14 percent.

The light chain's edge with C_ramp over the whole ramp gives the least worst error (6.55
percent), 1.00 percent less than the written library. With the charge to the threshold the light
chain's edge shortens every ring, by 0.3 to 1.5 percent, so its worst ring is 7.87 percent short
(sg13g2_nor3_2 through C) against the loaded chain's 7.55 percent. The delay tables keep the
loaded chain's edge at this release. The light chain's edges dip 0.067 of swing below the start
rail before they rise, three times the loaded chain's dip, and the declared waveform can carry
no dip (``zante:input_edge_dip``), so the sign-off would simulate an edge that lies 0.063 to
0.079 of swing from the chain's own. The change would also make every delay table again,
sg13g2_mux4_1's outside CI among them.

The sg13g2_a22oi_1 rings through A1 and A2 come out long in every combination (1.6 to 7.3
percent). Part of that is the stack's inner nodes, which the delay decks start at their DC
levels: with A1=1, B1=1, B2=0 the node between the A1 and A2 NMOS sits at 1.031 V at DC and at
0.778 V 650 ps after the opposite edge, and A2's delays from DC are 1.55 ps (rising) and 4.46
ps (falling) longer, about 3 percent of the 7-stage ring's period (decks of a 65 ps ramp into
1.46 fF and the next stage's pin, written for the purpose).

Receiver capacitance is not in the study, because OpenSTA 3.1.0 does not use it with NLDM
tables (Capacitance). For the study it was tried again on a chain of
three sg13g2_inv_1 with and without a SPEF (zero and 100 ohm): the four receiver groups in a
pin, in a ``receiver_capacitance`` group and in a ``timing`` group, at twice and at half the pin
capacitance, were read with no warning and changed no delay or slew under any of the seven
delay calculators ``sta::delay_calc_names`` lists, while doubling the pin capacitance moved the
first stage's delay by 27 to 31 percent. ``ccs_ceff`` crashed in ``report_dcalc``, and
``dmp_ceff_two_pole`` with the zero-ohm SPEF, on the unchanged library as well.

Liberty writer
--------------

The header copies from the shipped Liberty of the same corner: ``delay_model``, the units,
input, output and slew thresholds, ``slew_derate_from_library``, nominal process, voltage and
temperature, ``default_max_transition``, ``operating_conditions`` and
``default_operating_conditions``. The writer adds ``voltage_map`` for VDD and VSS, ``pg_pin``
groups from the netlist's supply ports, ``related_power_pin`` and ``related_ground_pin`` on every
pin, and one ``lu_table_template`` for each pair of axes. Values are converted to the shipped
units. No table is copied.

The library that CI builds, of the six cells of the CI sample, is committed as
``liberty/zante_pincap_typ_1p20V_25C.lib``, and the sign-off compares it with the one just built.
The tests read it too (OpenSTA, Yosys and the ring's hand calculation). Arcs that the ring gate
takes out of the built library must be taken out of the committed one as well, or the two
differ. The whole library, with sg13g2_mux4_1, is not committed.

Own checks
----------

``pincap verify`` compares the written library and the model tables with direct ngspice runs,
one point a deck. ``decks/direct_cap.sp`` takes C_ramp with a step of the ramp over 250 (at most
0.25 ps), then C_total and C_held with a step of the shorter of ramp and transition over 40 (no
more than 20,000 steps a window). Its window follows the rule of the c_held decks, but takes the
output transition the run itself measures, so no table under test sets it, and the run fails if
the window ends past its stop time. ``decks/direct_states.sp`` does the same at the reference
point for every side state of a pin and edge, in one deck. ``decks/direct_cv.sp`` runs one
C-V bias. The direct decks
take their clamped nets and clamp levels from the same rule as the table decks, so the direct
runs check the tables and their interpolation but not the clamp rule itself.

===============================================  ====================================  ==========
check                                            bound                                 fails CI
===============================================  ====================================  ==========
each written ``rise_capacitance`` and            5 percent or 0.05 fF, the larger      yes
``fall_capacitance`` against the mean of direct
runs over every side state at the reference
point
C_ramp, C_total, C_held and Miller of every      5 percent or 0.05 fF, the larger      yes
side state in ``states.csv`` against its
direct run, and their means over the states
of each pin and edge
C_ramp after the opposite edge of every side     5 percent or 0.05 fF, the larger      yes
state in ``states.csv`` against
``direct_cap.sp`` in its two-edge form
output level before the measured edge of a       1 percent of the supply               yes
``c_after.sp`` point
C_ramp at the ``[[c_ramp]]`` points of           5 percent or 0.05 fF, the larger      yes
``tests/cases/unseen_points.toml``
C_total, C_held and Miller tables of every       5 percent or 0.05 fF, the larger      yes
table state at the reference point
C_total, C_held and Miller at the ``[[held]]``   5 percent or 0.05 fF, the larger      yes
points
each C-V curve at the ``[[cv]]`` points          5 percent or 0.05 fF, the larger      yes
mean of each clamped C-V curve over 0 to VDD     5 percent or 0.05 fF, the larger      yes
against C_held in ``states.csv``, every curve
and edge
median error of the written capacitances         25 percent                            yes
against the shipped ones
OpenSTA loads each net with the written rise     exact; a pin whose arcs of one edge   yes
and fall values (``tests/sta_readback.rs``)      are left out gives no load and is a
                                                 listed miss (none in the CI sample)
input edge of the delay decks against the        0.1 percent of the slew (crossings),  yes
shape and the ramp cost                          1.5 times (transient iterations)
(``tests/input_edge.rs``)
a delay point against a plain PWL deck           0.1 percent                           no, a
(``tests/input_edge.rs``)                                                              listed miss
                                                                                       (+0.102
                                                                                       percent)
shoulder of the input edge (``pincap edge``)     slope rises by at most 0.05 of its    yes
                                                 peak below 0.95 of swing
ring period from OpenSTA with the written         10 percent                            yes; a
library against the closed ngspice ring, the                                           missed
rings of ``tests/cases/rings.toml``                                                    ring's arcs
(``pincap ring``)                                                                      are left out
                                                                                       and listed
summed stage delay and end transitions of an     0.01 percent                          yes
sg13g2_inv_1 ring against a hand calculation
from the written tables (``tests/ring.rs``)
closed ring's period at half the step            0.1 percent                           yes
(``tests/ring.rs``)
OpenSTA reads the opened ring's Verilog and      no warning, every stage net           yes
SPEF (``sta/ring.tcl``,                          annotated
``tests/spef_readback.rs``)
Yosys maps ``tests/cases/yosys/small_alu.v``     no error, every mapped cell from the  yes
with ``abc -liberty`` on the committed library   library
(``tests/yosys_mapping.rs``)
===============================================  ====================================  ==========

``pincap verify`` runs the unseen points of the cells that the written library holds, from every
points file given (by default ``tests/cases/unseen_points.toml`` and
``tests/cases/unseen_points_mux4.toml``). The report counts the points that name other cells,
which are not run, and a cell of the library with no point in any file fails the run before any
direct deck, since its tables would otherwise go unchecked between their points.

The unseen points lie between the table's axis points, with one in the last interval of each
axis, for both edges. A point gives cell, pin, edge, slew and load, and may name a side state. A
point without one, as every committed point is, is checked on every table state of its pin and
edge, and a C-V point on every curve of its pin, because screening picks the table states and a
change of the input edge or the reference point moves them (two of six points of sg13g2_mux4_1
named states that had moved at commit 7ea1a76). The ``[[held]]`` points lie between the slews and loads of the C_total
tables, with one in the last interval of each axis. Every slew and load of both kinds lies off
each point that refinement of the starting axes can reach: the seven starting points and the
middles in log(x + offset) of each interval, split again as deep as the ten points of a
capacitance table allow (three levels). The delay tables' twelve slew points reach further, but
no unseen point is compared with a delay table. A value within a tenth of a finest such interval of one of those points counts as on
it, and ``pincap verify`` refuses it with the value named. For a pin with a side state that
leaves the output still, the loads must also lie off every point that refinement can reach from
the two ends of the load axis, where such a state's tables start (eight levels of middles).
``tests/unseen_points.rs`` checks the committed files against both rules before any direct run.
The rule moved five points: sg13g2_nor3_2 A rising with B=1 and C=0 from 5.0 to 5.1 fF (0.0125 fF
from the reachable 5.0125 fF) and from 38 to 36.1 fF, sg13g2_a22oi_1 B1 and sg13g2_mux4_1 S0
from 0.25 to 0.245 pF, and sg13g2_mux4_1 A0 from 5.0 to 5.1 fF. The ``[[cv]]`` biases are given as shares of VDD, between
grid points and at least a quarter of VDD / 6144 from every multiple of it, the finest points
that refinement or its last check can reach, because a bias closer than that compares the curve
with a simulated point. When the C-V rounds went from six to eight, every bias moved by half of
VDD / 6144 (about 0.1 mV) off the new reachable points.
``pincap verify`` refuses a point that lies on an axis, on a reachable slew, load or bias, or
outside the table.

No direct run checks the grouping itself. The sign-off re-simulates each ``when`` arc with the
slowest state it allows, which is where a state grouped with the wrong leader would show.

sg13g2_mux4_1 is outside the CI sample, so its unseen points are in a file of their own.

A cell whose model misses its direct runs fails ``pincap verify``, and every miss is printed
with the cell, pin, model and direct values. With ``--leave-out`` the run instead rewrites the
library without each such cell, adds the row ``pincap:liberty:CELL/CORNER/present`` with the
number of misses and the worst comparison to ``misses.txt``, and judges the cells that are left.
The other cells' text is kept line for line. The row must then stand in ``signoff/pending``,
which CI checks, and it stays there until a new ``pincap characterise`` writes the cell again
and ``pincap verify`` passes it. The shipped median is a gate of the whole library and is never
met by leaving a cell out. CI runs ``pincap verify --leave-out``. ``tests/chosen_cells.rs``
characterises sg13g2_inv_1 and sg13g2_nand2_1 as chosen cells, verifies them, and then scales
one charge record of a sg13g2_nand2_1 direct deck in a copy of the build's cache by 1.3: the
plain run fails with the miss named, and ``--leave-out`` writes the library without
sg13g2_nand2_1, lists its row and keeps sg13g2_inv_1's text unchanged.

``build/reports/verify_CORNER.csv`` holds every comparison and ends with the line ``# rows N``.
``pincap findings`` refuses the file, naming it, where that line is missing or gives another
count, because a file cut short would drop comparisons from the findings and the histograms.

Findings report
---------------

``pincap findings`` reads a build that ``pincap verify`` has checked and prints one line per input
pin of every written cell, and writes it to ``build/reports/findings_CORNER.txt`` with two SVG
histograms beside it. ``pincap characterise`` writes the same report at its end, before any
direct run, and says so in it. ``pincap findings`` fails where the verify comparisons
(``build/reports/verify_CORNER.csv``) are missing or older than the library. The first line
names the command and the commit that made the report. ``reports/findings.txt`` is the report
of the CI sample, committed with the run named in its first line.

=============  ==================================================================================
column         contents
=============  ==================================================================================
shipped        ``rise_capacitance`` and ``fall_capacitance`` of the shipped Liberty
written        the written value: mean C_ramp to the delay threshold at the reference point
               from DC over every side state, rise and fall
whole          mean C_ramp over the whole ramp at the reference point from DC over every side
               state, rise and fall (``c_ramp_whole_ff`` of ``states.csv``)
after          mean C_ramp to the threshold after the opposite edge (see Capacitance) over
               every side state, rise and fall
C_held ...     C_held, C_total and the Miller part, each the mean over every state and edge
sta            the load OpenSTA puts on a net for a rising and a falling edge, in min and max
               analysis, from ``sta/pin_load.tcl`` on a one-gate probe design, with the shipped
               library and with the written one
err% written   (shipped - written) / written, rise and fall
err% whole     (shipped - whole) / whole, rise and fall: the compared error
compared       the definition the shipped comparison and the action read, "whole ramp"
cause          "difference of definition", or the causes below that apply, in the order Miller
               part, rise/fall asymmetry, bias dependence, history, or none known
action         for a difference of definition: keep the shipped value, the written one runs to
               the threshold; else the first cause's action, or with none known by the whole
               ramp's error: keep the shipped value within the bound on both edges, prefer the
               measured value within 25 percent, and replace it beyond
C-V plot       the plot of the pin's first table state in ``build/models/CORNER/cv/``
=============  ==================================================================================

The bound is 5 percent or 0.05 fF, the larger.

The written capacitance runs to the delay threshold (see Capacitance), while the shipped
tables are nearer a charge over the whole ramp: against the shipped value the written one reads
a difference of definition as well as any fault. So the report gives both, and the shipped
comparison, the rules below but history, the action, the misses and the shipped histogram read
C_ramp over the whole ramp. A pin whose shipped value lies within the bound of the whole ramp on
both edges, and outside the bound of the written value on one edge at least, is a difference of
definition: the line says so, names no cause and counts in none, and the report lists such pins
after the median. The median shipped error is given against both definitions.

=====================  ========================================================================
cause                  rule
=====================  ========================================================================
Miller part            C_total - C_held exceeds the bound of C_total and 10 percent of C_held,
                       and the mean of the shipped rise and fall lies within the bound of C_held
                       or of C_total while the whole ramp's mean does not lie within the bound of
                       that same one; a shipped value far from both (a third of C_held, three
                       times C_total) gives none known
rise/fall asymmetry    rise and fall over the whole ramp differ by more than the bound of their
                       mean, and the shipped pair differs by less than half as much or the
                       other way
bias dependence        on either edge the clamped C-V curves of the pin's table states span
                       more than 20 percent of their mean over the swing, and the shipped value
                       lies inside that span but outside the measured C_ramp range (states and
                       tables to the threshold, and the states over the whole ramp) widened by
                       the bound
history                on either edge the mean C_ramp after the opposite edge differs from the
                       mean C_ramp from DC, both to the threshold, by more than the bound of the
                       value from DC, and the shipped value of that edge lies nearer the
                       after-edge value
=====================  ========================================================================

The history rule takes the means over side states, as the measured and shipped values are. The
report then gives, for each cell, the pin, edge and side state whose C_ramp after the opposite
edge differs most from its value from DC, relative to the value from DC.

A pin whose shipped error against the whole ramp exceeds 25 percent on either edge, and a pin whose C-V plot is missing,
ends the report in a list of misses. A pin whose own model missed any direct run of
``pincap verify`` is left out of the findings, written to ``build/reports/findings_left_out.txt``
with its worst comparison, and must stand in ``signoff/pending``; CI checks that it does.

The histograms count the shipped error against the whole ramp of each pin and edge, with bin edges at -100, -50, -25,
-10, -5, 0, 5, 10, 25, 50 and 100 percent, and the error of every comparison of
``pincap verify`` except the Miller parts (differences near zero), with bin edges at -5, -2, -1,
-0.5, 0, 0.5, 1, 2 and 5 percent. A bin holds values from its lower edge up to its upper one; a
value on an edge counts in the bin above it, and values below the first edge and from the last
edge up have bins of their own. The report prints both as text.

OpenSTA reports a net's load only on a timed path, so a pin whose delay tables of either edge
were left out of the written library gets "no arc" in the sta column for the written library,
and the report names it.

The shipped library carries ``rise_capacitance_range`` and ``fall_capacitance_range`` on every
pin, so OpenSTA loads its nets with the range ends (see Capacitance), and the report names each
pin where the loads differ from the shipped rise and fall values.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that the sign-off applies to a copy of the
project. The sign-off compares no pin capacitance of this library, whose definition it declares
as differing (see Capacitance), so the unit fault, which its capacitance comparison caught before,
is caught by ``pincap verify`` (a run of the patched copy on the build's cache, 2026-12-22).

===============================  ======================================  ===========================
patch                            what it plants                          caught by
===============================  ======================================  ===========================
``pf_as_ff.patch``               capacitance written in fF under a pF    ``pincap verify`` (the
                                 unit                                    written sg13g2_inv_1 A,
                                                                         2730.77 against 2.7359 fF
                                                                         direct)
``long_input_transistor.patch``  XN0 of sg13g2_nor3_2 twice as long in   sign-off delays and slews
                                 the netlist the characteriser reads     (A rising to Y falling,
                                                                         -10.9 percent at 0.607 ns
                                                                         and 55 fF)
``swap_rise_fall.patch``         rise and fall capacitance exchanged     ``pincap verify``, at 2.87
                                 on sg13g2_nor3_2 C                      and 2.56 times the bound
``miller_output_held.patch``     C_total of sg13g2_nor3_2 C taken from   ``pincap verify`` (C_total
                                 the copy with Y and net2 clamped        and Miller)
``sidewall_dropped.patch``       the wire model without its fringe term  the worked example test
                                                                         (3.61 fF for 217.6 fF)
===============================  ======================================  ===========================

The swap is planted on the pin of the CI sample whose written rise and fall differ most at the
reference point, sg13g2_nor3_2 C (3.837 and 4.394 fF, 14.5 percent, with C_ramp to the delay
threshold). Swapped, its rise reads 4.3944 fF against 3.8435 fF direct (+14.33 percent) and its
fall 3.8369 fF against 4.4009 fF (-12.82 percent), in the sign-off's fault run of ``bash
.ci/run`` on a clean clone of commit b82d4f7. While C_ramp ran over the whole ramp the swap stood
on sg13g2_a22oi_1 B1 (2.804 and 2.541 fF), whose values to the threshold differ by 3.9 percent,
under the direct runs' bound. The long transistor's arc was left out of
the library while the unloaded chain's edge bent its transition table, and the fault went
uncaught; with the loaded chain's edge the arc is written and the sign-off catches it.

Figures
-------

With the three-state tables at up to 24 points an axis, the quarter step of the disable decks
and eight C-V rounds, ``bash .ci/run`` on a clean clone of commit 2b64cc3 (tables limited to 20
points an axis, which the typical corner does not reach) on 2 cores with HOME empty gave the
figures below.

======================================================  ============================
figure                                                  value
======================================================  ============================
.ci/run in all                                          1,655 s (tests 434 s,
                                                        characterise 662 s, verify
                                                        176 s, ring 77 s, sign-off
                                                        233 s)
sg13g2_ebufn_2 alone on 2 workers, empty cache          196 s, 320 s of ngspice time
delay tables after refinement                           50 of 50 written
C-V curves listed as misses                             1 (sg13g2_xnor2_1 B with A=1)
worst direct-run error, C_ramp at unseen points         1.74 percent (sg13g2_inv_1 A
                                                        rising at 45 ps and 1.77 fF)
worst direct-run error, C-V at unseen biases            2.97 percent (sg13g2_ebufn_2
                                                        TE_B free curve with A=1)
enable and disable delay against a separate testbench   within 0.02 percent, four arcs
sign-off                                                SIGNOFF OPEN on the pending
                                                        rows only: arcs 248 of 248,
                                                        kit median 3.81 percent,
                                                        logic 7 of 7, faults 5 of 5
======================================================  ============================

With the pin capacitance declared to the sign-off, the findings in both definitions and
sg13g2_ebufn_2 in the CI sample, ``bash .ci/run`` on a clean clone of commit 3070327 on 2 cores
gave the figures below up to its pending step, where it stopped for want of the C-V miss of
sg13g2_ebufn_2 A in ``signoff/pending``. The sign-off was then run on that build with the row
added. Commit a20238a, with the row, ran whole and green; its CI time is in the table.

======================================================  ============================
figure                                                  value
======================================================  ============================
.ci/run in all (a20238a, the same code as               1,455 s (tests 370 s,
3070327 with the pending row added)                     characterise 536 s, verify
                                                        203 s, ring 80 s, sign-off
                                                        203 s); 1,302 s at 8ad9022
                                                        without sg13g2_ebufn_2
characterisation of the sample (3070327)                549 s, 1,067 s of ngspice time
sg13g2_ebufn_2 alone on 2 workers                       94 s, 159 s of ngspice time
delay tables after refinement                           48 of 50 written
written capacitance of sg13g2_ebufn_2 Z                 3.718 fF rising, 4.100 fF
                                                        falling
worst direct-run error, written capacitance             0.19 percent
worst direct-run error, C_ramp at unseen points         1.74 percent (sg13g2_inv_1 A
                                                        rising at 45 ps and 1.77 fF)
enable and disable delay against a separate testbench   +0.01 and +0.03 percent
median error against the shipped capacitances           16.2 percent (30 input pin
(``pincap verify``)                                     edges)
findings median shipped error                           8.9 percent against C_ramp over
                                                        the whole ramp, 16.8 percent
                                                        against the written value (32
                                                        pin edges); whole library at
                                                        cd0f7ad 7.6 and 19.9 percent
ring periods from the written library                   8 of 8 within 10 percent,
                                                        worst +8.79 percent
sign-off                                                SIGNOFF OPEN on the pending
                                                        rows only: arcs 244 of 244,
                                                        kit median 3.70 percent,
                                                        logic 7 of 7, faults 5 of 5
======================================================  ============================

With the ring gate and C_ramp to the delay threshold, ``bash .ci/run`` on a clean clone of commit
b82d4f7 on 2 cores gave the figures below. Its sign-off failed only on the pin capacitance of
sg13g2_inv_1 A and sg13g2_buf_8 A (Capacitance), which stood in ``signoff/pending`` as 'tool:'
rows until the definition was declared to the sign-off. The whole library was run again with
the same code, its sg13g2_mux4_1 delay tables from the cache.

======================================================  ============================
figure                                                  value
======================================================  ============================
reference point                                         0.0664 ns rising, 0.0567 ns
                                                        falling, 15.0 fF
characterisation of the sample                          499 s, 973 s of ngspice time
.ci/run in all                                          1,526 s (tests 458 s,
                                                        characterise 502 s, verify
                                                        170 s, ring 90 s, sign-off
                                                        228 s)
delay tables after refinement                           46 tables, all written
C_ramp tables                                           every table written, in the
                                                        whole library too
written capacitance of sg13g2_nor3_2 C                  3.837 fF rising, 4.394 fF
                                                        falling
worst direct-run error, written capacitance             0.19 percent
worst direct-run error, C_ramp of a side state          0.20 percent (108 states)
worst direct-run error, C_ramp after the opposite edge  0.20 percent (108 states; 492
                                                        in the whole library)
worst direct-run error, C_ramp at unseen points         1.74 percent (sg13g2_inv_1 A
                                                        rising at 45 ps and 1.77 fF)
median error against the shipped capacitances           16.8 percent (26 values); 19.9
                                                        percent in the whole library
ring periods from the written library                   8 of 8 within 10 percent,
                                                        worst +8.79 percent
                                                        (sg13g2_a22oi_1 through A2)
sign-off                                                arcs 243 of 245 (both misses
                                                        pin capacitance), kit median
                                                        3.69 percent, faults 5 of 5
the whole library (``pincap characterise``,             ``pincap verify`` PASS (44
``verify``, the sign-off with ``--only``                points, worst C_ramp at an
liberty, arcs, reference and logic)                     unseen point 1.74 percent),
                                                        shipped median 19.9 percent,
                                                        sign-off arcs 353 of 355 (the
                                                        same two misses), kit median
                                                        2.83 percent
======================================================  ============================

C_total, C_held, the Miller part and the C-V curves do not depend on the C_ramp window and
read as in the table below. The figures below are those of earlier releases.

With C_ramp after the opposite edge, ``bash .ci/run`` on a clean clone of commit 1b3acd9 on 2
cores (``pincap characterise --sample`` and ``pincap verify`` at typ_1p20V_25C on 2 workers)
gave the figures below. The capacitances, C-V curves and direct runs are those of the
characterisation that made the committed Liberty sample, which writes the same numbers; the
sweep after the opposite edge changes no written value.

======================================================  ============================
figure                                                  value
======================================================  ============================
reference point                                         0.0664 ns rising, 0.0567 ns
                                                        falling, 15.0 fF
characterisation of the sample                          535 s, 551 decks (467 s and
                                                        525 decks at 50f51c8, before
                                                        the sweep after the opposite
                                                        edge)
.ci/run in all                                          1,310 s (build 49 s, tests
                                                        362 s, verify 155 s, sign-off
                                                        203 s); 1,056 s at 50f51c8
delay tables after refinement                           46 tables, all written, 8 to 10
                                                        slew and 7 to 10 load points
worst cell-centre miss of a written table               1.00 of half the bound
                                                        (sg13g2_a22oi_1 A1 to Y falling)
C_ramp tables after refinement                          68 tables, 7 to 10 slew and 2
                                                        to 10 load points
worst check of a C_ramp table                           0.99 of half the bound
                                                        (sg13g2_a22oi_1 B2 falling)
sg13g2_a22oi_1 B1 rise and fall capacitance             2.804 fF and 2.541 fF
C-V grids after refinement                              34 curves, 13 to 41 points,
                                                        3 free curves listed
worst direct-run error, written capacitance             0.23 percent
worst direct-run error, C_ramp of a side state          0.24 percent (108 states)
worst direct-run error, C_total and C_held of a state   0.15 and 0.15 percent
worst direct-run error, C_ramp after the opposite edge  0.22 percent (108 states)
largest difference after the opposite edge              -8.6 percent (sg13g2_nor3_2 B
                                                        rising, A=1 C=1); the history
                                                        cause on no pin
worst direct-run error, Miller part                     0.12 of the bound
worst direct-run error, C_ramp at unseen points         1.61 percent (32 checks on
                                                        every table state of 13
                                                        points)
worst direct-run error, C-V at unseen biases            1.76 percent (free curve)
worst clamped C-V mean against C_held                   0.13 percent
median error against the shipped capacitances           10.0 percent (26 values)
sign-off                                                SIGNOFF OPEN, arcs 245 of 245
                                                        (worst 2.0 percent), kit
                                                        median 3.69 percent, faults
                                                        5 of 5
the whole library (``pincap characterise``, the CI      ``pincap verify`` PASS (44
sample's cache and the sg13g2_mux4_1 run of             points on 115 tables and
2026-12-22)                                             curves, worst C_ramp at an
                                                        unseen point 1.07 percent),
                                                        shipped median 7.6 percent,
                                                        sign-off arcs 355 of 355, kit
                                                        median 2.83 percent
======================================================  ============================

The median error against the shipped capacitances rose from 8.7 to 10.0 percent because every
written capacitance fell with the faster reference slews (see Capacitance). The figures below are
those of earlier releases.

The figures below come from ``bash .ci/run`` on a clean clone of commit 8fce678 on 2 cores
(``pincap characterise --sample`` and ``pincap verify`` at typ_1p20V_25C on 2 workers): six
cells, every built cell but sg13g2_mux4_1.

======================================================  ============================
figure                                                  value
======================================================  ============================
reference point                                         0.0897 ns rising, 0.0758 ns
                                                        falling, 15.0 fF
characterisation of the sample                          1,617 s, 566 decks (1,121 s
                                                        and 525 decks at c6fddc7,
                                                        before the C_ramp checks)
.ci/run in all                                          2,455 s (build 141 s, tests
                                                        154 s, verify 112 s,
                                                        sign-off 431 s)
delay tables after refinement                           46 tables, 9 to 10 slew and
                                                        7 to 10 load points
worst cell-centre miss of a written table               1.00 of half the bound
                                                        (sg13g2_xnor2_1 A, B=0)
C_ramp tables after refinement                          68 tables, 7 to 10 points on
                                                        each axis, 33 of them refined
worst check of a C_ramp table                           0.99 of half the bound
                                                        (sg13g2_a22oi_1 B2 falling)
sg13g2_nor3_2 C rise and fall capacitance               4.430 fF and 4.102 fF
C-V grids after refinement                              34 curves, 13 to 41 points,
                                                        3 free curves listed
worst direct-run error, written capacitance             0.20 percent
worst direct-run error, C_ramp of a side state          0.24 percent (108 states)
worst direct-run error, C_total and C_held of a state   0.09 and 0.15 percent
worst direct-run error, Miller part                     0.05 of the bound
worst direct-run error, C_ramp at unseen points         0.86 percent (13 points;
                                                        sg13g2_inv_1 A rising at
                                                        45 ps and 1.77 fF -0.58
                                                        percent, -6.80 before)
worst direct-run error, C-V at unseen biases            1.76 percent (free curve)
worst clamped C-V mean against C_held                   0.19 percent
median error against the shipped capacitances           8.7 percent (26 values)
sign-off                                                SIGNOFF OPEN, arcs 245 of 245,
                                                        kit median 4.18 percent,
                                                        faults 5 of 5
======================================================  ============================

With the chain's input edge (``bash .ci/run`` on a clean clone of commit ef0e815, 2 cores, 2,093 s
in all: tests 359 s, characterise 1,122 s, verify 98 s, sign-off 400 s) the delay tables changed
and the capacitances did not move beyond their last digits:

======================================================  ============================
figure                                                  value
======================================================  ============================
delay tables after refinement                           46 tables, 34 of them left out
                                                        (transition past half the
                                                        bound at 10 points per axis)
worst cell-centre miss of a written table               0.99 of half the bound
                                                        (sg13g2_xnor2_1 A, B=0 rising)
worst direct-run error, C_ramp at unseen points         0.86 percent
median error against the shipped capacitances           8.7 percent (26 values)
sign-off                                                SIGNOFF OPEN, arcs 65 of 65,
                                                        kit median 3.06 percent,
                                                        faults 4 of 5
                                                        (long_input_transistor listed)
======================================================  ============================

The full library was run from an empty cache on 2 workers pinned to 2 cores with the
characterisation code of the same commit (``pincap characterise``, then ``pincap verify`` with
both point files), and its Liberty was given to ``signoff run --only liberty,arcs,reference,logic``.

======================================================  ============================
figure                                                  value
======================================================  ============================
characterisation of the seven cells                     2,820 s, 1,045 decks
``pincap verify`` with both point files                 PASS in 598 s
worst direct-run error, written capacitance             0.20 percent (38 values)
worst direct-run error, C_ramp at unseen points         2.44 percent (sg13g2_mux4_1 S0)
median error against the shipped capacitances           7.2 percent (38 values)
sign-off arcs                                           355 of 355, worst 0.57 of the
                                                        bound against the slowest state
                                                        a ``when`` allows
kit median of delays and slews                          3.15 percent
C-V free curves listed                                  13, 10 of them sg13g2_mux4_1
                                                        selects
======================================================  ============================

A full run of commit 8fce678 (4 workers pinned to 4 cores, every deck but the new C_ramp ones
served from the cache of earlier runs) took 539 s with 1,905 s of ngspice time in C_ramp decks,
most of them sg13g2_mux4_1's, against 427 s for that cell's C_ramp decks at c6fddc7. One table
was left out, sg13g2_mux4_1 S0 falling with A0=1 A1=0 A2=1 A3=0 S1=0, whose mid-edge point at
0.1816 ns and 0.0629 pF missed by 1.11 times half the bound (+2.78 percent) with both axes at
ten points; it stands in ``signoff/pending``. ``pincap verify`` with both point files passed, the
worst C_ramp at an unseen point at 0.86 percent over 15 points.
