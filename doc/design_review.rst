Design review
=============

The findings below come from the design review of the plan, which looked for three
kinds of failure (ordinary operation, limits and errors and mode changes, budgets),
from a later review of the capacitance definition, from reviews of the first
landing, of the six cells' landing and of the latch at every configuration, from a
review of the plan for the fixed CI sample, from the rest of the six cells' review,
from a review of the solver and the fixed sample, from a second review of the
plan that was filed as a list of cases, and from a filed case of gate-loaded timed
paths.
Each finding names the test or run that shows its fix, or the row of
``signoff/pending`` that stands until the part that shows it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 1
     - The Miller part of a pin whose own devices drive only nodes that both
       states switch is exactly zero, and two separate transients break
       "Miller at least zero" at random.
     - high
     - Switching and held copies share one deck (``egcapwatch/decks/capacitance.sp``).
       ``tests/test_miller.py::test_zero_by_definition_pins`` holds isobufsrc_4 A
       and the latch's SLEEP_B at zero by definition, with the measured difference
       within 0.5% or 0.0025 fF, and ``test_clamped_pins`` holds clkbufkapwr_2 A and
       the level shifter's A clamped, at every configuration.
   * - 2
     - ``showmod`` prints a bin's raw card values and no instance ``delvto``.
     - high
     - The solver resolves the size terms with Leff and Weff, reads each instance's
       ``delvto`` with ``show`` and applies the temperature terms.
       ``tests/test_solver.py::test_two_bins_meeting_at_one_micron_resolve_alike``
       resolves the hvt pfet's two bins (raw VTH0 -0.468 V and -0.961 V) to the
       same VT, 1.11565 V, at W = 1 um, and
       ``test_an_edited_sw_vth0_moves_the_solver_as_it_moves_ngspice`` moves
       clkinvkapwr_8's falling Y by +36% in the solver and +37% in ngspice.
   * - 3
     - A latch probe that does not capture has no Q crossing and stops the run.
     - high
     - A probe is judged by Q's level at the sample, and a probe that does not
       capture is a failed probe
       (``tests/test_latch.py::test_capture_failure_reads_as_a_failed_probe``,
       ``test_slow_hot_setup_search_crosses_failing_probes``).
   * - 4
     - CI does not fit in 60 minutes on 2 cores.
     - high
     - The Budgets table of ``doc/guide.rst``, filled from ``.ci/run`` steps
       timed on 2 cores (``build/ci-times.txt``).
   * - 5
     - The solver's Cout leaves out the gate-edge sidewall junction.
     - medium
     - Cout takes the bottom, sidewall and gate-edge sidewall junctions with
       equations 8 to 10 at the temperature.
       ``tests/test_solver.py::test_output_capacitance_of_clkinvkapwr_8_by_hand``
       holds clkinvkapwr_8 Y to 5.6349 fF worked out from the cards.
   * - 6
     - The capacitance suspect flag fires on ordinary corner pairs.
     - medium
     - The solver's capacitance prediction scales each channel term by
       (VDD - VT)/VDD and stands beside every measured pin in
       ``reports/solver.md``
       (``tests/test_solver.py::test_scaled_input_capacitance_of_inputiso1p_1_a_by_hand``).
       The flag itself is not built yet: ``spec:suspect-flag``.
   * - 7
     - The level shifter is never run as one.
     - medium
     - Not built yet: ``spec:config:lowlv-typical``.
   * - 8
     - Ten bisection steps are too few at slow-hot, whose grid reaches 5.0 ns
       and 2.83 pF.
     - medium
     - The slow-hot grid is read from the shipped header
       (``tests/test_kit.py::test_liberty_header_matches_locked_corner``) and
       the step and stop time follow slew and load.
       ``tests/test_convergence.py::test_halving_the_step_moves_no_time`` halves
       the step at slow-hot points that include the grid's largest slew and
       load (5.0 ns and 2.82517 pF). The bisection count follows the bracket
       (``tests/test_latch.py::test_slow_hot_bracket_needs_at_least_13_halvings``,
       ``test_final_interval_below_a_fifth_of_the_bound``). The constraint
       breakpoints are refined until every probe holds within the tolerance
       (``tests/test_latch.py::test_constraint_refine_splits_where_a_probe_misses``).
       At slow-hot, whose slews reach 5.0 ns, the refinement is capped at one
       split round for CI's hour, and ``setup_falling`` and ``hold_falling``
       still miss by up to 4.70 of the tolerance near 2.6 ns, so they are left
       out and stand on ``signoff/pending``; its pulse width holds at the
       held-out points
       (``tests/test_heldout.py::test_heldout_constraints_match_the_tables``).
   * - 9
     - A pure 0.5% step-halving criterion has no floor, and delays cross zero
       on the grid.
     - medium
     - ``tests/test_convergence.py::test_halving_the_step_moves_no_time`` holds
       0.5% or 0.1 ps at six points of clkinvkapwr_8, one of them at the zero
       crossing of cell_fall at 1.0 ns and 0.5 fF, and
       ``test_halving_the_step_moves_no_capacitance`` holds 0.5% or 0.0025 fF.
   * - 10
     - Two planted faults are caught far past the limit.
     - low
     - The swap is planted on the latch's D and caught by the exact comparison
       (``latch_data_rise_fall_swapped`` in ``signoff/egcapwatch.toml``). The
       slow-hot push sets each factor from the clean residual
       (``tests/faults/make_slow_hot_push.py``) and prints every pushed value.
   * - 11
     - The Liberty plan had no ``area``.
     - low
     - Area is read from the LEF SIZE (``tests/test_kit.py::test_lef_area``) and
       compared with the other views by signoff's ``liberty`` check.

Review of the capacitance definition
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 12
     - Whole-edge charge gives equal rise and fall on combinational pins, so the
       swap fault needs the latch's D.
     - high
     - The records keep each edge's whole charge, held equal between edges
       (``tests/test_written.py::test_rising_and_falling_edges_agree``). The
       written values, each edge's charge up to the output's delay threshold, are
       held equal to the raw measured records
       (``tests/test_written.py::test_liberty_equals_measured_records``). The swap
       fault is planted on the latch's D (``latch_data_rise_fall_swapped``).
   * - 13
     - Ramp-only values miss the kit median if written.
     - high
     - Ramp-only values are reported and never written (``reports/first-cells.md``).
       ``tests/test_direct.py::test_kit_median`` holds the median of every written
       capacitance attribute within 25% of the kit at each configuration.
   * - 14
     - The latch's D does not return to its starting state.
     - high
     - A preconditioning cycle and a fixed window per configuration
       (``configs/*.toml``, ``tests/test_convergence.py::test_doubling_the_window_moves_no_capacitance``).
       The latch's D is exempt from the rise-fall agreement, and the window
       doubling covers it at signoff-typical and slow-hot.
   * - 15
     - A capacitance slew taken from each configuration's middle breakpoint mixes
       a stimulus change into every corner delta.
     - medium
     - One absolute slew of 0.2 ns at every configuration
       (``egcapwatch/capacitance.py``, ``TRANSITION_SLEW``), shown by the delta
       report of signoff-typical against slow-hot
       (``reports/delta/signoff-typical__slow-hot.md``).
   * - 16
     - A swap on a pin whose values differ by 5% to 10% can land inside the
       tolerance.
     - medium
     - Caught by the exact comparison of
       ``tests/test_written.py::test_liberty_equals_measured_records``
       (``test_comparison_catches_a_swapped_pair``).
   * - 17
     - "Pushed to 5% to 6% off" is not past the tolerance where the 0.05 fF
       floor governs.
     - low
     - ``tests/faults/make_slow_hot_push.py`` sets each pushed value between 1.0
       and 1.2 times its own tolerance from the direct value, and the fault
       ``slow_hot_push`` prints them.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 18
     - The Liberty-against-results test compared the Liberty with a table made by
       the same function, so a swap of rise and fall inside the capacitance
       record reached both and passed.
     - high
     - ``tests/test_written.py::test_liberty_equals_measured_records`` recomputes
       every written value from the raw records in ``build/results``, and
       ``tests/test_written.py::test_swapped_edges_are_caught`` applies
       ``tests/faults/liberty_values_swapped.patch`` to a copy and expects it to
       fail.
   * - 19
     - The bench ran ngspice without the kit's start-up file, and a
       ``.spiceinit`` in ``HOME`` would have changed results unseen.
     - high
     - Every run folder gets the configuration's start-up file as
       ``.spiceinit``. ``tests/test_startup.py`` runs a fast-cold point of
       clkinvkapwr_8 with a conflicting ``HOME`` and expects the clean figure
       and the Liberty's, and ``tests/test_cache_key.py`` changes a copied
       start-up file and expects a new key.
   * - 20
     - Refinement in every CI run cost 723 to 1030 points per configuration for
       three arcs, and a centre probe alone can read far inside the bound while
       an edge midpoint misses.
     - high
     - ``make refine`` probes centres and edge midpoints and commits
       ``configs/grids.toml`` with the deck key. ``tests/test_refine.py`` covers
       the probes, the share, the split and the miss cut, and the Budgets table
       of ``doc/guide.rst`` gives the arc points and the characterise step of CI
       on 2 cores.
   * - 21
     - Plain netlists put the kit capacitance median at the 25% bar, and
       extracted netlists bring the pins within about 11% of the kit.
     - medium
     - Not built yet: ``spec:config:signoff-typical-extracted``.
   * - 22
     - A delta between a plain and an extracted configuration would flag every
       pin a simulator-option suspect.
     - medium
     - The solver's Cin takes the netlist's capacitors on the pin node
       (``egcapwatch/solver.py``), but no extracted netlist is built yet:
       ``spec:config:signoff-typical-extracted`` and ``spec:suspect-flag``.

Review of the six cells' landing
--------------------------------

The libraries of commit ``0fc2802`` were reviewed against an independent ngspice
draw at 135 random points of every arc (540 figures, no miss, worst 0.74 of the
tolerance) and 36 capacitance figures, a random draw of twelve code changes, and a
reading of the latch, the invariants and the bench's own checks, with short ngspice
runs. The rows below are the findings that concern the latch's constraints.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 23
     - The slow-hot library held the latch with ``min_pulse_width`` alone. Its
       setup and hold missed (4.70 and 4.58 of the tolerance) and were dropped,
       while a delay-arc miss drops the whole cell, so STA at slow-hot reported
       every path into D as unconstrained. The cap's reason named no run.
     - high
     - A constraint miss now leaves the whole cell out of that library and puts
       it on ``signoff/pending`` with its error
       (``tests/test_pending.py::test_a_constraint_miss_leaves_the_latch_out_and_on_the_list``).
       slow-hot is refined without a cap, and its library holds
       ``setup_falling`` and ``hold_falling`` again (signoff's ``liberty`` and
       ``arcs`` checks, and the held-out and standalone constraint decks).
   * - 24
     - Constraint decks ran at a fixed 1 ps step at every slew, and no test
       halved the step on a constraint probe.
     - medium
     - The largest step follows the ramp of the run, a 500th of the faster ramp
       between 1 ps and 10 ps
       (``tests/test_latch.py::test_constraint_step_follows_the_ramp_between_its_limits``,
       ``test_constraint_step_takes_the_faster_ramp_of_either_pin``). A step
       taken from the slower ramp moved fast-cold's hold with D rising at 0.01 ns
       and 1.5 ns by three times the tolerance (the step table of
       ``doc/guide.rst``). ``test_halving_the_step_moves_no_constraint_at_the_largest_slews``
       halves it on setup and hold at slow-hot's largest slews and on hold at the
       fastest closing edge with the slowest D.
   * - 25
     - The held-out constraint decks were built with the bench's own ``Bench``
       and judged by its own functions, and the constraint deck key hashed one
       setup-rise capture, so changes to the other waveforms or to the settle
       share kept old values in CI.
     - high
     - Standalone decks in ``tests/cases/constraints/`` state their pass
       criterion in their own measures and hold each written value at both ends
       of the tolerance (``tests/test_constraint_decks.py``). The key renders every
       capture kind and edge at four slew pairs and holds every constant of the
       judge and the search (``tests/test_latch.py::test_constraint_key_changes_with_each_constant``,
       ``test_constraint_key_changes_with_each_capture_waveform``).

Review of the latch at every configuration
------------------------------------------

The latch at every configuration (commit ``d4c992e``) was reviewed against an
independent draw of random off-grid delay and slew points (135 points, 540 figures,
no miss, worst 0.74 of the tolerance), a random draw of twelve changes of the new
code (ten killed), and a reading of the latch with short ngspice runs of single
latch instances.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 31
     - Setup and pulse-width probes were judged by Q's 50% crossing, which this
       latch passes before it has resolved. At the written signoff-typical setup
       rise (0.01 ns, 0.01 ns), 4.88 ps, Q's 20-80% time was 156.5 ps against
       20.7 ps with D far ahead. At slow-hot the written setup with D falling
       (0.0794 ns, 0.01 ns), 244.65 ps, left Q at its far threshold 1097 ps after
       D against a limit of 402 ps.
     - high
     - A setup or pulse probe passes where the time to Q's last crossing of its
       far slew threshold (80% rising, 20% falling) is at most 1.1 times the
       reference's, in the bench and in the standalone decks, and the constraints
       were refined again at every configuration (``doc/guide.rst``, The latch).
       ``tests/test_latch.py::test_only_the_far_threshold_time_decides`` gives the
       judge a far time just either side of 1.1 times the reference beside a 50%
       crossing that passes or fails on its own.
       ``test_slow_hot_probe_that_crosses_half_and_falls_back_fails`` and
       ``test_slow_hot_late_far_threshold_fails_where_the_half_crossing_passed``
       run the slow-hot case at 244.40 ps and at the old 244.65 ps.
       ``tests/test_constraint_decks.py::test_signoff_typical_setup_rise_at_the_first_slews``
       holds the written signoff-typical value at (0.01 ns, 0.01 ns) in a
       standalone deck: plus the tolerance passes and minus it fails.
   * - 32
     - The constraint key held the judge's constants but not its code, so a judge
       changed to ``cross - start <= reference`` kept the committed key, and CI
       wrote values from brackets that the changed judge fails at both ends.
     - high
     - The key holds the source text of every function and class that builds,
       judges or searches a probe or refines the breakpoints
       (``constraints.key_code``).
       ``tests/test_latch.py::test_constraint_key_follows_the_judge_code`` changes
       the judge's comparison in a copy of the package, with no constant touched,
       and finds the key changed and the stale-key error naming ``make refine``.
   * - 33
     - The key rendered every pulse with a flat top, so the shape that every
       floored pulse entry takes was outside it, and where a floored entry's floor
       failed, one halving of the whole bracket was written as its value
       (fast-cold ``pulse_rise_0_8`` as 5.0 ns from an interval 2.5 ns wide).
     - medium
     - The key renders each pulse at exactly its narrowest full-swing width as well
       as wider, and a pulse takes a flat top only where it is wider than the
       narrowest by more than a relative 1e-9, so rounding gives no floored pulse
       a top of 1e-24 s. A run stops with the entry named where a floored entry's
       floor fails or a written value's final interval is wider than its full
       search's
       (``tests/test_latch.py::test_constraint_key_holds_the_pulse_without_a_flat_top``,
       ``test_committed_floor_is_checked_at_its_floor``,
       ``test_narrow_search_refuses_a_final_interval_wider_than_a_full_search``).
   * - 34
     - With the latch left out of a library, the mapping script stopped in Yosys
       and the timed chain placed the latch, so a listed miss could not give a
       green CI and the error named Yosys instead of the miss.
     - medium
     - The mapping design and the timed chain take the cells that the library
       holds, drop the stage of a left-out cell whose pending row stands, and stop
       naming the row where it does not. On a copy of the signoff-typical library
       without the latch, ``tests/test_mapping.py::test_sample_maps_without_a_listed_cell``,
       ``tests/test_timed_paths.py::test_sta_without_a_listed_latch`` and
       ``test_path_delay_without_a_listed_latch`` pass with the row, and
       ``test_left_out_latch_without_its_row_fails`` in both files fail without
       it.

The same draw left one behaviour untested: the writer's refusal of a record whose
setup, hold and pulse width all missed. ``tests/test_latch.py::test_liberty_names_every_missed_constraint_in_either_order``
gives both writer functions such a record in two orders and expects one message
that names all three.

Review of the fixed sample
--------------------------

The plan for CI on a fixed sample of pairs was reviewed by reading the Makefile, the
CI script, the signoff configuration, the merge code and the fault patches.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 35
     - A header written from the sample's records alone would lack the table
       templates that the committed fragments use, so OpenSTA and Yosys would stop
       on an undefined template.
     - high
     - Every pair has a committed record (``results/CONFIG/CELL.json``), and
       ``egcapwatch merge`` writes every fragment and every header from the fresh
       and committed records, so signoff's ``liberty`` check reads whole libraries
       in every CI run (66 of 66 items in the CI run of a fresh clone of
       ``fd54dd1``). ``tests/test_records.py::test_writer_change_needs_no_ngspice``
       writes all three libraries from the committed records of a copy with no
       ngspice on its path.
   * - 36
     - A slow-hot push applied at the merge of fresh fragments would reach only
       the sample's slow-hot cells, so six of nine written slow-hot pins would never
       be pushed.
     - high
     - The merge writes every cell from its record, so the push reaches every
       slow-hot value, and the fault's message names inputiso1p_1 A, a pin that CI
       does not characterise at slow-hot (signoff ``faults``, ``slow_hot_push``,
       caught with the other three in the CI run of ``fd54dd1``).
   * - 37
     - A key of decks, start-up, models, netlist and ngspice version would not tie a
       record to the code that turns measurements into values.
     - high
     - The key holds the source of every module that ``egcapwatch/characterise.py``
       imports. ``tests/test_records.py::test_measurement_function_fails_the_latch``
       changes the latch's delay judge on a copy, with no constant touched, and
       finds the key step failing on the latch's pairs (on all 30, as every key
       holds that source).
   * - 38
     - A pair left out of its library and outside the sample would leave no file
       for CI to check.
     - medium
     - Every pair, written or left out, has a record with its key.
       ``tests/test_records.py::test_deleted_record_is_named`` deletes one on a
       copy and finds the key step naming the pair and the command that measures it
       again, and the merge naming the file.
   * - 39
     - Netlists for signoff's ``netlist`` key would exist only for the simulated
       pairs, and written through the bench's own deck text a planted length fault
       would reach signoff's netlist too.
     - high (with the extracted configurations)
     - Not built yet: no configuration reads an extracted netlist, and signoff
       reads the kit's netlist at every configuration. The row
       ``spec:config:signoff-typical-extracted`` stands until the key step writes
       ``build/netlists/CONFIG/CELL.sp`` for every pair by code of its own.

Review of the six cells' landing, outside the constraints
---------------------------------------------------------

The same review of commit ``0fc2802`` found the rows below outside the latch's
constraints.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 40
     - The arc deck drove the related pin up and then down in one transient, so
       the second edge started from what the first left on a node between series
       devices. At isobufsrc_4's ``a_27_297#`` the committed SLEEP-to-X
       ``cell_rise`` at signoff-typical, 122.5 ps slew and 1.413 fF, read 85.05 ps
       against 87.83 ps from the operating point with SLEEP high.
     - high
     - Every edge is its own transient from the operating point of the input's
       level before it, and the latch's enable arc from the transparent DC state
       with holds that a doubling test shows to be long enough. isobufsrc_4 SLEEP
       to X moved most, at slow-hot ``cell_rise`` +6.51% and ``rise_transition``
       -6.89% (the table of moves in ``doc/guide.rst``), and signoff's largest
       arcs item at slow-hot is 0.36 of the tolerance, against 1.01 in the report
       of commit ``be5834b``.
       ``tests/test_settled.py::test_sleep_fall_matches_a_deck_from_the_operating_point``
       holds that point within 1% of a deck of its own at signoff-typical and
       slow-hot, ``tests/test_convergence.py::test_doubling_the_latch_hold_moves_no_time``
       doubles the latch's holds, and the held-out decks give every edge an
       instance of its own (``tests/test_heldout.py::test_every_edge_has_its_own_instance``).
   * - 41
     - ``reports/delta/*.md`` came from commit ``84e282a`` and listed slow-hot
       ``setup_falling`` and ``hold_falling`` and 3x3 constraint grids that no
       committed library holds.
     - medium
     - Every committed report (delta, histograms, invariants and first-cells) was
       written again from the build of the clean commit ``9c32f7f``.
       ``tests/test_delta.py::test_committed_report_matches_the_build`` rebuilds
       the delta reports from the build with no ngspice run and fails, naming
       ``make delta``, where a committed figure differs.
   * - 42
     - Every pin row of every delta report carried "invariant broken", because
       the equation-4 invariant is broken at every pin at every configuration.
     - low
     - A row is flagged where an invariant is broken at one configuration and met
       at the other, and the invariants broken at both are stated once above the
       tables with their count of pins
       (``tests/test_delta.py::test_a_pin_broken_at_both_is_counted_and_not_flagged``,
       ``test_a_pin_broken_at_one_side_only_is_flagged``).
   * - 43
     - The kit median pooled every written capacitance attribute, so slow-hot's
       ``rise_capacitance`` alone at 25.08% stood behind a pooled 19.29%.
     - medium
     - The gate stays the pooled median of the specification, and the capacitance
       report gives each attribute's median beside it at every configuration
       (``tests/test_histograms.py::test_medians_by_attribute_by_hand``,
       ``test_one_pin_against_the_kit_by_hand``, ``test_capacitance_medians_of_the_build``).
   * - 44
     - Four changes to a copy passed every test: each device's multiplier listed
       as 1 by ``devices.equation4``, the constraint refinement's searches counted
       from the wrong part of a key, the report's run line replaced instead of
       extended, and an empty capacitance record taken as absent by
       ``checks.pins``.
     - medium
     - Each now fails a test: ``tests/test_devices.py::test_multiplier_is_listed_with_each_device``,
       ``tests/test_latch.py::test_constraint_refine_splits_where_a_probe_misses``,
       ``tests/test_report.py::test_run_line_names_commit_version_and_signoff`` and
       ``tests/test_checks.py::test_an_empty_or_garbled_capacitance_table_fails``.
   * - 45
     - ``egcapwatch/latch.py`` held the enable arc, the bisection and every
       constraint search in 1.1k lines and imported ``arcs.py``, which imported
       it back.
     - low
     - The searches, brackets, refinement and table data are in
       ``egcapwatch/constraints.py``, the enable arc in ``egcapwatch/arcs.py`` and
       the bisection in ``egcapwatch/bisection.py``.
       ``tests/test_modules.py::test_no_import_circle`` finds no module that
       reaches itself through the package's imports. With every deck a cache hit
       (``make libs RUN=false``, which fails on any ngspice run), the three
       libraries came out byte for byte as committed and every grid and bracket
       key stayed equal. The measurement keys changed, because they hold the
       source of the modules.
   * - 46
     - The solver's R, from VTH0 and the low-field U0 alone, puts its t50 far from
       ngspice: the falling (nfet) stages come out 2 to 17 times fast and the
       rising (pfet) stages 1.6 to 7.4 times slow. The 0.15 um hvt pfet resolves to
       a VT of about 1.1 V, which ngspice's BSIM4 lowers by its short-channel and
       DIBL terms, and its current is limited by velocity saturation and mobility
       degradation, none of which the solver carries.
     - low
     - Kept as specified, because the solver is built to predict moves, and
       reported stage by stage in ``reports/solver.md``, which gates nothing.
   * - 47
     - "Series devices add their resistance" leaves out isobufsrc_4's X, whose
       four pfet pairs lie in parallel legs through ``a_27_297#``, and the
       parallel fingers of clkinvkapwr_8.
     - low
     - The conducting devices of a stage edge are solved as a resistor network
       from the output to the rail (``egcapwatch/stages.py``,
       ``tests/test_stages.py`` with series, parallel and bridge cases).
   * - 48
     - The level shifter's cross-coupled nodes switch while the old rail still
       conducts, which no switch-resistor step describes.
     - low
     - Switch-level propagation resolves the contention by the stronger network
       and the report lists those two stage edges as ratioed, with the devices
       that fight, at every configuration.
   * - 49
     - The plan gives one VT to a stage edge and none to a series path.
     - low
     - The path takes the highest VT of its conducting devices on the output node,
       where the drain sees the whole swing, and Vbs is taken as zero for every
       device (KT2 and the body effect left out), as the guide states.

Review of the solver and the fixed sample
-----------------------------------------

A review of the solver and the fixed sample at commit ``814d615`` found the rows
below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 50
     - The solver's VT was the bin's VTH0 plus ``delvto`` and the temperature
       terms, without BSIM4's short-channel, narrow-width and halo terms. For
       inputiso1p_1 at signoff-typical ngspice's ``vth`` reads 0.860 V for the hvt
       pfet X5 against the solver's 1.130 V and 0.767 V for the nfet X1 against
       0.457 V.
     - high
     - The solver's card deck biases a twin of every device size at VBS = 0,
       \|VGS\| = VDD and \|VDS\| = VDD/2 and takes ngspice's ``vth`` as VT; U0 stays
       the resolved bin value.
       ``tests/test_solver.py::test_threshold_of_x5_and_x1_is_ngspice_vth_of_a_device_alone``
       holds the solver's VT of X5 (0.8545 V) and X1 (0.7723 V) to a deck of its
       own within 1 mV and more than 0.1 V from the binned VTH0 plus ``delvto``,
       ``test_channel_resistance_by_hand`` holds R of both to 1e-9, and
       ``test_a_missing_or_unreadable_vth_names_the_device`` stops on a ``vth``
       that is missing, not a number or not positive. The solver report written
       at ``5b2e45c`` gives median t50 errors of 85.5%, 79.3% and 87.0% (111.4%,
       93.9% and 180.4% before) and t10-90 errors of 115.7%, 83.0% and 134.5%
       (288.4%, 228.6% and 353.5% before), as the guide's table gives them.
   * - 51
     - The record carried the cell's LEF area and the merge wrote it, but the LEF
       lies outside the measurement key, so a copied kit with inputiso1p_1's SIZE
       changed to 2.760 BY 2.720 left its library at 6.256 against 7.5072.
     - medium
     - The merge reads each cell's area from the kit's LEF and the record keeps
       none (a record with an area is refused).
       ``tests/test_records.py::test_changed_lef_size_reaches_the_library_without_ngspice``
       merges with that copied kit and an ngspice that fails if called, and finds
       7.5072 at every configuration, and
       ``test_lef_without_the_cell_fails_the_merge_with_the_cell_named`` drops the
       cell's MACRO.
   * - 52
     - The stage deck timed a falling trigger from its 10% to its 90% crossing, so
       every falling trigger in the solver report was negative (-13.33 ps on A at
       signoff-typical).
     - low
     - A falling trigger is timed from its 90% to its 10% crossing.
       ``tests/test_comparison.py::test_every_time_of_the_committed_report_is_positive``
       reads every time of the committed report, and
       ``test_stage_figures_match_a_deck_of_their_own[fall]`` holds clkinvkapwr_8's
       falling A (13.333 ps) to a deck of its own within 0.1%.
   * - 53
     - CI's tests step was its longest, 1955 s of 50 min 2 s in a fresh-clone run at
       ``814d615`` on two pinned cores of a busy machine, one test at a time, and
       no ngspice ran in 116 of 177 samples of its last ten minutes. The key step
       took 46 s for 30 pairs on one idle core, expanding the model library 9658
       times, walking the module sources 30 times and parsing the grids 81 times.
     - medium
     - The key step expands each configuration's model section once, walks the
       module sources once and parses the grids, brackets and kit netlist once
       (``egcapwatch/cache.py``, ``files_unchanged``), with every deck digest and
       deck key equal to those of ``31d1822``. ``make keybench`` gives 7.5 s to
       9.8 s at ``058bd23`` against 20.7 s to 26.0 s at ``31d1822`` on one core,
       and ``tests/test_key_step.py`` holds the memos to a changed file and to a
       missing or garbled input. ``make test`` runs pytest-xdist over ``JOBS``
       workers, every ngspice test in its own folder with a result store of its
       own, and a test that writes the shared cache fails. The tests step of CI
       took 1280 s at ``573388d`` (pytest 1182.07 s for 918 tests) against 1527 s
       at ``31d1822`` (1435.71 s for 893 tests), as the Budgets table gives.

Second review, cases
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Case
     - Status
     - Shown by
   * - 1
     - The latch hold search has no delay that can degrade, so a hold probe that
       dips Q through mid-rail and recovers before the sample passes. A hold
       probe must also fail when Q leaves its captured level by more than 20%
       of VPWR at any time from the closing edge to the sample.
     - built
     - A hold probe fails when Q leaves its captured level by more than 20% of
       VPWR from the start of the closing edge to the sample
       (``tests/test_latch.py::test_hold_glitch_judging``,
       ``test_greatest_departure_in_either_direction``).

Gate-loaded timed paths and the driver edge
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 46

   * - #
     - Finding
     - Severity
     - Shown by
   * - 54
     - Rise and fall were one whole-edge charge, and OpenSTA missed gate-loaded
       paths by up to 17.8%.
     - high
     - Each edge is bounded at the output's delay threshold, and
       ``tests/test_gate_loaded_paths.py`` holds six paths within 10% everywhere.
   * - 55
     - Ramp-measured tables and 0.1225 ns pin figures let heavily gate-loaded
       chains miss by 11.04% at slow-hot.
     - high
     - Driver-edge tables, pin figures at 0.2 ns, and 13 rows of
       ``tests/test_gate_loaded_paths.py``.
   * - 56
     - Latch constraints searched behind ramps, under a declared driver edge, put
       three hold points past 5% or 2 ps on the optimistic side.
     - high
     - Searches behind the edge, refined again, and seven fixed points in
       ``tests/test_constraint_decks.py``.
