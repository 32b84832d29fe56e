egcapwatch user guide
=====================

egcapwatch characterises the sky130_fd_sc_hd isolation and always-on cells with
ngspice at named run configurations and writes one Liberty library per
configuration. You use it to see whether a change of model file, ngspice option or
corner moves the input pin capacitance of these cells, and by how much.

Run configurations
------------------

A run configuration is a TOML file in ``configs/``. It names the shipped Liberty
file of its corner, the model library and its section, the ngspice options and the
capacitance window. Process comes from the Liberty file name. Voltage, temperature,
every ``voltage_map`` entry, units, thresholds and the index breakpoints come
from the Liberty header, and the configuration repeats none of
them.

.. list-table::
   :header-rows: 1

   * - configuration
     - shipped Liberty
     - process
     - vdd (V)
     - temp (C)
     - capacitance window (ns)
   * - signoff-typical
     - sky130_fd_sc_hd__tt_025C_1v80
     - tt
     - 1.80
     - 25
     - 2
   * - slow-hot
     - sky130_fd_sc_hd__ss_100C_1v60
     - ss
     - 1.60
     - 100
     - 3
   * - fast-cold
     - sky130_fd_sc_hd__ff_n40C_1v95
     - ff
     - 1.95
     - -40
     - 2

Every configuration runs gear integration with reltol 1e-3, abstol 1e-12,
vntol 1e-6, itl1 500 and itl4 50. A configuration without ``[ngspice]``, or
whose ``[ngspice]`` lacks the method or the options, is an error.

Every configuration also names the ngspice start-up file that it runs with
(``[ngspice] startup``), by default the kit's own
``$PDK_ROOT/sky130A/libs.tech/ngspice/spinit``. It sets ``ngbehavior=hsa``, which
keeps BSIM's convention for ``nf`` against ``W``, and ``ng_nomodcheck``. The file
is copied as ``.spiceinit`` into every folder in which the bench runs ngspice.
ngspice reads ``.spiceinit`` from its working folder and only where that has none
from ``HOME``, so a file in your ``HOME`` cannot change a result. A ``set`` inside
``.control`` would come too late for ``ngbehavior``, which acts while the deck is
read. A missing or unreadable start-up file stops the run. A test holds the corners that the bench reads
equal to the locked ``signoff/egcapwatch.limits.toml``. The report marks a
configuration whose temperature lies outside -40 C to 125 C.

The sample of cells is ``configs/cells.toml``. Six cells are characterised and
written to the Liberty, and four more sizes of clkinvkapwr are characterised for
capacitance only (``capacitance_only = true``), so that the rise of capacitance with
drive can be checked across sizes 1, 2, 4, 8 and 16.

.. list-table::
   :header-rows: 1

   * - cell (sky130_fd_sc_hd__)
     - inputs
     - function
     - related power of the inputs
   * - lpflow_inputiso1p_1
     - A, SLEEP
     - X = A | SLEEP
     - VPWR
   * - lpflow_clkinvkapwr_8
     - A
     - Y = !A
     - KAPWR
   * - lpflow_isobufsrc_4
     - A, SLEEP
     - X = !SLEEP & A
     - VPWR
   * - lpflow_clkbufkapwr_2
     - A
     - X = A
     - KAPWR
   * - lpflow_inputisolatch_1
     - D, SLEEP_B
     - latch, Q = IQ, transparent while SLEEP_B = 1
     - VPWR
   * - lpflow_lsbuf_lh_isowell_tap_1
     - A
     - X = A
     - LOWLVPWR

Pins, functions, pg_pins and related power pins are read from the shipped Liberty
and checked against the subcircuit ports of the kit's SPICE netlist, and a pin
found in one and not the other stops the run. The area is the product of the SIZE
in the kit's LEF, read when the library is written (``make merge``), so a changed
LEF reaches every library with no ngspice run. The measured record keeps no area,
and a record that holds one is refused. A LEF without the cell's MACRO stops the
merge with the cell named. The level shifter's LOWLVPWR is its own ``primary_power``
pg_pin with its ``voltage_map`` entry, and A swings to LOWLVPWR. Every shipped
header sets LOWLVPWR equal to VPWR, so at these three configurations the level
shifter does not shift a level.

Sessions and cache
------------------

Each deck is a template under ``egcapwatch/decks/`` that receives the cell's
subcircuit, its connections, the supplies, the stimulus and the point list. A
worker runs one ngspice session that loops over its points in a ``.control``
block, and prints ``@value NAME NUMBER`` for every measure. An arc point sets
its input edge and its loads with ``alter``, which needs no ``reset``. One
20-point session of clkinvkapwr_8 at signoff-typical (the kit's first five slews
by its first four loads), run once each way on one core, took 10.9 s with
``alter`` against 13.4 s with ``alterparam`` and ``reset``, and every delay and
slew agreed within 0.01 ps. A failed measure, an ngspice error or a line that cannot be read
stops the run and names the point. No value is ever filled in. The one exception
is a transient that stops on a time step too small. ngspice goes on to the next
point, so the session's other points keep their values, and the stopped points run
again in a session of their own with half their largest step, at most twice. The
delay refinement hit one at slow-hot, at a corner of a 5 ns driver edge: the latch's
enable arc (SLEEP_B rising at 1.24 fF, run again at 1.36 ps) and the level shifter
(both edges at 0.5 fF, run again at 0.64 ps). The latch's constraint runs behind the
driver edge hit several a session at 1 ps: seven probes of signoff-typical's
characterisation, on an empty cache with the code of ``16180cb``, each ran again at
0.5 ps. The
values of such a point are cached under the key of its deck with the first step, so
that the next run finds them.

Each point is cached under ``build/cache/`` by the SHA-256 of the deck that holds
that point alone, with every ``.include`` and ``.lib`` section inlined, of the
start-up text and of the ngspice version string. An entry is written to a temporary file and renamed into
place, and an entry whose stored key does not match its name is run again.

Driver edge
-----------

Every arc deck and the capacitance bench drive their input with one edge, the
driver edge of ``configs/waveform.toml``. ``scripts/driver_waveform.py`` writes it.
At every configuration it runs a chain of four stages of each of inputiso1p_1 (A to
X, SLEEP low), clkbufkapwr_2 and clkinvkapwr_8, every net loaded by a plain
capacitor of 17 fF or 68 fF, from an ideal 0.1 ns ramp into the first stage. Both
edges of the third stage's input net are read as the times at which they reach
each share of the swing, counted in 20% to 80% slews from the 20% crossing. The
written edge is the median of the 36 edges at each share, with the 0.5% crossing
taken as its start (share 0) and the 99.5% crossing as its end (share 1).

.. list-table::
   :header-rows: 1

   * - share of the swing
     - 0
     - 0.02
     - 0.05
     - 0.1
     - 0.2
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
     - 0.95
     - 0.98
     - 1
   * - time (20% to 80% slews)
     - 0
     - 0.042
     - 0.112
     - 0.212
     - 0.384
     - 0.54
     - 0.694
     - 0.851
     - 1.013
     - 1.183
     - 1.384
     - 1.689
     - 1.984
     - 2.352
     - 2.945

A deck scales the edge so that it takes the point's slew between the library's slew
thresholds (20% and 80%). It then lasts 2.945 slews from rail to rail, against 1.667
for a straight ramp, and reaches 50% 0.467 slews after 20%. A falling edge runs the
same shares down from the high rail. The edge is a cell's output into a plain
capacitor, so it carries no plateau from the Miller charge of gate loads, which the
pin figures account for instead.

Each library declares the edge as its default ``normalized_driver_waveform``
(template ``driver_waveform_template``, ``input_net_transition`` by
``normalized_voltage``) at the least and greatest slew of its tables, with times in
ns. The script writes the same points to ``signoff/waveform.toml`` as
``[models] waveform``, which ``signoff/egcapwatch.toml`` includes, so signoff's
arcs check simulates behind the same edge. After a change of the edge you run the
script, ``make refine`` and ``make libs``, and commit both files. The latch's setup,
hold and pulse-width searches drive the same edge on SLEEP_B and on D, each at its
own slew, so that every table of the library is measured behind the edge that it
declares.

Capacitance
-----------

Every input pin is driven by the driver edge at 0.2 ns slew (0.589 ns from rail to
rail) while the other inputs sit at a side state. The pin first runs one full
cycle. The charge that the source delivers over each measured rising and falling
edge is then integrated from the start of the edge twice: up to the moment the
cell's output crosses its delay threshold (``output_threshold_pct_rise`` or
``_fall`` of its own swing), and over the configuration's whole window. The output
carries 1 fF.

.. list-table::
   :header-rows: 1

   * - Liberty attribute
     - value
   * - ``rise_capacitance``
     - charge of the rising driver edge at 0.2 ns up to the output's delay
       threshold, over the input's change up to that moment, output switching
   * - ``fall_capacitance``
     - the same for the falling edge
   * - ``capacitance``
     - mean of ``rise_capacitance`` and ``fall_capacitance``
   * - ``miller_capacitance``
     - whole-edge charge with the output switching less the whole-edge charge with
       the output held, over the swing, mean of both edges (declared with
       ``define``)

The load pins of the gate-loaded paths are written as below, in fF (the baseline
``results/CONFIG.csv`` from ``make libs`` at ``eb00cce``).

.. list-table::
   :header-rows: 1

   * - pin
     - configuration
     - ``rise_capacitance``
     - ``fall_capacitance``
     - ``capacitance``
     - ``miller_capacitance``
   * - clkinvkapwr_8 A
     - signoff-typical
     - 20.13005
     - 15.30473
     - 17.71739
     - 2.132806
   * - clkinvkapwr_8 A
     - slow-hot
     - 18.6223
     - 15.00249
     - 16.81239
     - 2.028031
   * - clkinvkapwr_8 A
     - fast-cold
     - 21.08939
     - 15.6018
     - 18.34559
     - 2.235
   * - isobufsrc_4 SLEEP
     - signoff-typical
     - 8.338795
     - 7.390292
     - 7.864544
     - 0.8886389
   * - isobufsrc_4 SLEEP
     - slow-hot
     - 7.849796
     - 7.211462
     - 7.530629
     - 0.8789687
   * - isobufsrc_4 SLEEP
     - fast-cold
     - 8.746883
     - 7.583233
     - 8.165058
     - 0.9025385
   * - inputiso1p_1 A
     - signoff-typical
     - 1.128298
     - 0.939161
     - 1.03373
     - 0.3660889
   * - inputiso1p_1 A
     - slow-hot
     - 1.049677
     - 0.9051045
     - 0.9773905
     - 0.3417031
   * - inputiso1p_1 A
     - fast-cold
     - 1.202509
     - 0.9699401
     - 1.086225
     - 0.387241

A timer takes ``rise_capacitance`` as the load that the pin puts on its driver
while the net rises. The Miller charge of a pin flows while the cell's own output
swings, so the part of the edge that the output's delay threshold bounds is what
the driver sees. On clkinvkapwr_8 A at fast-cold the output crosses when the input
has moved 52% of its swing on a rising edge and 62% on a falling one, and the
bounded charges are 21.09 fF and 15.60 fF, while the whole-edge charge is
18.26 fF on both edges (the committed records). Where the output crosses after the
edge has ended, the whole swing divides the charge up to the crossing.

The bounded charge grows with the edge's slew on a rising edge, because the slower
the input, the more of the Miller charge flows before the output crosses. The
bench takes one absolute slew at every configuration, 0.2 ns. A net that a weak
cell drives into several gate pins moves far slower than that, and one that
clkinvkapwr_8 drives into a single pin far faster. The gate-loaded
paths in Held-out points, timed paths and mapping time both kinds with the written
figures. The latch's
SLEEP_B does not move Q in either side state, so its edges are bounded by the whole
window. Each record keeps the crossing's delay and input share beside the bounded
figures.

The whole-edge charge is the difference of the input node's charge between two
settled states, so it depends neither on the slew nor on the load, and on a
combinational pin both edges give the same value. The held and Miller figures and
every invariant but the rise with drive, which reads the written capacitance, are
taken from it, and the bench checks that both edges agree on every combinational
pin, which catches a window that ends before the cell has settled.

The switching and held copies sit in one deck and are integrated over the same
time points. The side states are read from the Liberty function: the switching
state is the first in which the output follows the pin, and the held state the
first in which it does not.

.. list-table::
   :header-rows: 1

   * - pin
     - switching state
     - held state
   * - inputiso1p_1 A, SLEEP
     - SLEEP = 0, A = 0
     - SLEEP = 1, A = 1
   * - isobufsrc_4 A, SLEEP
     - SLEEP = 0, A = 1
     - SLEEP = 1, A = 0
   * - inputisolatch_1 D
     - SLEEP_B = 1
     - SLEEP_B = 0
   * - inputisolatch_1 SLEEP_B
     - D = 1
     - D = 0
   * - clkinvkapwr A, clkbufkapwr_2 A, level shifter A
     - no other input
     - the nodes that the pin's devices drive, clamped

A latch's enable can make Q follow a constant D only once, so both copies of
SLEEP_B keep D constant. A single-input cell has no holding input. In its held copy
every node that the pin's own devices drive (Y of clkinvkapwr, ``a_27_47#`` of
clkbufkapwr_2, ``a_505_297#`` and ``a_714_58#`` of the level shifter) is clamped by
an ideal source. An inner node is made a port of a copy of the subcircuit for
this. Each clamp takes the level that an operating point of the switching copy
gives with the pin low, read in the same session before the transient, and the
results record that level.

Where every drain and source node of the pin's own devices is driven by those
devices alone, the node ends at the same level in both states and the Miller part
is exactly zero. The bench finds these pins from the netlist (isobufsrc_4 A, which
drives ``a_419_21#``, and the latch's SLEEP_B, which drives ``a_27_47#``), writes
``miller_capacitance : 0`` and keeps the measured difference beside it in the
results. A clamped pin is never zero by definition.

The latch's D does not return to exactly its starting state between edges, so it
is exempt from the agreement of the rising and falling whole-edge charges. The
charge over the input edge alone is reported beside each pin as the transition
capacitance and is not written to the Liberty.

Delay and transition tables
---------------------------

``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` are
measured for every arc that the kit lists, with the kit's thresholds (50% delay,
20% and 80% slew), behind the driver edge at the point's slew. Each edge of a point
is its own transient, which starts from
the operating point of the input's level before the edge: the rising input from
the operating point with the input low, the falling input from the one with it
high. A node between series devices keeps what an earlier edge left on it, so an
edge that followed another in the same transient would start from a state that
the cell never holds in a design at rest. isobufsrc_4's pull-up is SLEEP's PMOS in
series with the PMOS gated by the inverted A, and the node between them,
``a_27_297#``, sits at 0.48 V at the operating point with SLEEP high.
``tests/test_settled.py`` runs SLEEP falling to X rising behind the driver edge at
122.5 ps and 1.413 fF from that operating point in a deck of its own and holds the
written ``cell_rise`` and ``rise_transition`` within 1% of it at signoff-typical and
slow-hot. Three calibration points (smallest slew and load, smallest slew and
largest load, largest slew and smallest load) give a rough output transition, from
which each point's step (one 25th of it, from 0.25 ps to 25 ps) and settling time
(six of it plus the input edge) are set. The output must lie within 2% of its starting
rail at the edge and of its final rail at the end of each transient, or the run
stops.

Measuring each edge from its settled state moved the tables below, as
``reports/first-cells.md`` lists them against the libraries of commit ``4c80a63``
(the rebuild at ``451b599``, each table's largest change over the breakpoints that
both grids hold). Every other table moved by less than 0.1 of the tolerance. The
tables that moved are those whose falling-input edge meets a node between series
devices: isobufsrc_4's pull-up, inputiso1p_1's SLEEP-gated stack and the latch's
D path. In the report committed before the change (from the build of commit
``be5834b``), signoff's largest arcs item was isobufsrc_4 SLEEP to X ``cell_rise``
at 0.63 of the tolerance at signoff-typical and 1.01 at slow-hot. In the signoff
run of the rebuilt libraries the largest is 0.37, 0.36 and 0.59 (an A-to-X slew
between points at fast-cold). The slow-hot grid of isobufsrc_4 SLEEP
to X gained one load breakpoint in ``make refine`` (14 by 19), and every other
grid kept its breakpoints.

.. list-table::
   :header-rows: 1

   * - arc and table
     - signoff-typical
     - slow-hot
     - fast-cold
   * - isobufsrc_4 SLEEP to X ``cell_rise``
     - +4.74% (+1.97 ps)
     - +6.51% (+4.01 ps)
     - +3.09% (+1.15 ps)
   * - isobufsrc_4 SLEEP to X ``rise_transition``
     - -4.81% (-2.46 ps)
     - -6.89% (-6.47 ps)
     - -3.03% (-1.26 ps)
   * - inputiso1p_1 SLEEP to X ``cell_fall``
     - +1.33% (+2.13 ps)
     - +1.60% (+3.96 ps)
     - +1.19% (+1.34 ps)
   * - inputisolatch_1 D to Q ``cell_fall``
     - +0.93% (+2.09 ps)
     - +1.12% (+4.10 ps)
     - +0.71% (+1.13 ps)
   * - other tables past 0.1 of the tolerance
     - none
     - inputiso1p_1 SLEEP to X ``fall_transition`` -0.86%, the latch's D to Q
       ``fall_transition`` +0.64%
     - isobufsrc_4 A to X ``fall_transition`` +0.74%, lsbuf A to X
       ``cell_fall`` -0.61%

The breakpoints of every arc are refined once, in their own step, and committed.
``make refine`` starts from the kit's breakpoints for the cell and simulates the
grid together with a probe at the centre of every grid cell and at the midpoint of
every cell edge (shared between neighbours). A centre can read well inside the
tolerance while an edge midpoint of the same cell misses, so both are probed.
Where a table's bilinear value at a probe misses the simulated one by more than
0.7 of the agreement tolerance (5% or 2 ps), the grid is split: a centre adds its
slew and its load, a midpoint along the slew axis adds its slew, and a midpoint
along the load axis adds its load. The new grid and its probes are run again, for
at most three splitting rounds.

``make refine`` writes the breakpoints of every arc and configuration, the three
calibration points and the worst probe to ``configs/grids.toml``, together with
the deck key that they were refined under. The key is the SHA-256 of the expanded
arc deck (model library section, netlist, options, template), the start-up text,
the ngspice version and the step and settle rules, with the kit's install folder
written as ``$PDK_ROOT``. ``make libs`` measures the tables on the committed
breakpoints only, with the committed calibration and no probes, and stops with
the command to run when an arc's key differs from the current decks. You run
``make refine`` and commit ``configs/grids.toml`` after a change of model
library, start-up file, options, netlist or deck template.

A probe still past the whole tolerance after the last round keeps its cell out
of the library. ``build/lib/CONFIG/left-out.txt`` gives the cell's worst probe
(arc, table, error over the tolerance, slew and load), and ``signoff/pending``
must list the cell as ``egcapwatch:liberty:CELL/CONFIG/present`` with that arc,
table and error.

Each point's settling time is the input edge, a rough delay of the later edge and
six rough output transitions, the last two from the calibration points. The delay
term is there because the level shifter's cross-coupled pair switches long after
its input (185 ps delay against a 21 ps output transition at slow-hot).

The latch
---------

The latch has two delay arcs. D to Q is measured like a combinational arc with
SLEEP_B tied high. SLEEP_B to Q is a ``rising_edge`` arc with its own deck
(``egcapwatch/decks/latch.sp``) and one transient an edge. Each starts from the
transparent DC state with D at its old level, then SLEEP_B closes the latch, D
moves and SLEEP_B opens it again: D rising gives Q rising (``cell_rise``,
``rise_transition``) and D falling gives Q falling (``cell_fall``,
``fall_transition``). The closed latch has no operating point of its own, because
it holds either level, so the state before the opening edge is held for the
settling time after each of the closing edge and D's edge.
``tests/test_convergence.py::test_doubling_the_latch_hold_moves_no_time`` doubles
both holds at three corners of the grid at signoff-typical and slow-hot and finds
every table within 0.5% or 0.1 ps. Q must sit at its old level before the opening
edge and at its new one at the end of each transient.

``setup_falling`` and ``hold_falling`` of D against the closing edge of SLEEP_B,
and ``min_pulse_width`` of SLEEP_B high, are found by bisection on breakpoints
refined from the kit's (``egcapwatch/decks/constraint.sp``). A probe is judged by
Q's level at a sample taken 2 ns after the later of the two input edges, a measure that
cannot fail, so a probe that the latch does not capture is a failed probe and not
a failed run.

.. list-table::
   :header-rows: 1

   * - constraint
     - a probe passes when
   * - ``setup_falling``
     - Q captured D, and the time from D's 50% crossing to Q's last crossing of
       its far slew threshold is at most 1.1 times that of D far ahead
   * - ``hold_falling``
     - Q kept its captured level at the sample and never left it by more than
       20% of VPWR from the start of the closing edge to the sample
   * - ``min_pulse_width``
     - a full-swing SLEEP_B pulse of that width (50% to 50%) let Q capture D, and
       the time from SLEEP_B's rising 50% crossing to Q's last crossing of its
       far slew threshold is at most 1.1 times that of a wide pulse

The far slew threshold is the library's upper slew threshold for Q rising and its
lower one for Q falling (80% and 20% of VPWR). Q's 50% crossing does not show that
the latch has resolved. At signoff-typical, setup with D rising at 0.01 ns on both
pins, the 50% judge wrote 4.88 ps, where a single latch instance in the review of
commit ``d4c992e`` took 156.5 ps from 20% to 80% against 20.7 ps with D far ahead.
At slow-hot, setup with D falling at 0.0794 ns and 0.01 ns, the 50% judge wrote
244.65 ps, where Q crossed 50% in time but reached its far threshold 1097 ps after
D against a limit of 402 ps, and a probe 0.25 ps earlier crossed 50%, turned at
0.556 V and went back to its old level. Behind the driver edge (the bench of
``69a1d81``) the same two probes lie at 241.50 ps, where Q reaches its far threshold
1015.7 ps after D against a limit of 404.4 ps, and 241.25 ps, where Q turns at
0.548 V (``tests/test_latch.py::test_slow_hot_late_far_threshold_fails_where_the_half_crossing_passed``
and ``test_slow_hot_probe_that_crosses_half_and_falls_back_fails``). The last
crossing is taken, so a Q that passes its far threshold and turns back is judged
where it finally settles.

The far-threshold judge moved every setup and pulse width later and left hold as it
was. The constraints were refined again at every configuration (Budgets) and the
libraries of commit ``c70c5be`` written from them. The medians against the kit come
from signoff's ``reference`` check, run on the libraries of ``814d615`` (before)
and of ``c70c5be`` (after): the setup median is taken over the ``setup_falling``
rows of its ``models/reference.CONFIG.csv`` and the constraint median is the one
that its note gives for every constraint.

.. list-table::
   :header-rows: 1

   * - configuration
     - setup with D rising at 0.01 ns on both pins (ps)
     - setup median against the kit
     - constraint median against the kit
   * - signoff-typical
     - 4.88, now 11.90
     - 26.8%, now 25.2%
     - 23.8%, now 23.8%
   * - slow-hot
     - 35.60, now 48.83
     - 37.4%, now 34.7%
     - 32.6%, now 31.3%
   * - fast-cold
     - -0.31, now 3.66
     - 20.2%, now 21.6%
     - 16.0%, now 15.1%

The bracket spans a straight ramp of the slowest breakpoint's slew on either side
of the closing edge (16.7 ns at slow-hot, whose breakpoints reach 5.0 ns, and 5 ns
at the other two). The number of halvings is fixed so that the final interval is
below a fifth of the 2 ps floor of the tolerance: 16 at slow-hot and 14 at the
others. A pulse narrower than the narrowest full-swing pulse of its slew is a runt,
so a pulse search starts at that width and takes it where it already passes. Behind
the driver edge the narrowest full-swing pulse lasts the edge's whole 2.945 slews
from 50% to 50%, because its falling edge leaves the rail where the rising edge
reaches it (a straight ramp's lasts 1.667 slews).

Each run's largest time step is a straight ramp of the faster input's slew
(1.667 slews) divided by 500, held between 1 ps and 10 ps. The floor is the fixed step that every constraint run
took before, so a run with a ramp below 0.5 ns keeps its deck, and the cap applies
once both ramps reach 5 ns (a 5 ns slow-hot slew is an 8.3 ns ramp). The capture is
decided at the closing edge, so the faster ramp sets the step, and it takes a fine
one: the latch resolves in picoseconds whatever the ramps. Full searches at
fast-cold (``scripts/constraint_step_benchmark.py --config fast-cold --searches
hold_rise_0_2 setup_rise_0_2 hold_rise_1_1``, with each step of the table, on the
code of commit ``23a466c``, whose setup judge took Q's 50% crossing) found, in ps:

.. list-table::
   :header-rows: 1

   * - search (related, constrained slew)
     - 0.5 ps
     - 1 ps
     - 2 ps
     - 4 ps
     - 10 ps
     - slower ramp / 25
     - faster ramp / 500
   * - hold, D rising (0.01 ns, 1.5 ns)
     - -10.99
     - -10.99
     - -11.29
     - -12.21
     - -17.09
     - -17.09
     - -10.99
   * - setup, D rising (0.01 ns, 1.5 ns)
     - 29.91
     - 30.21
     - 30.21
     - 30.52
     - 33.88
     - 33.88
     - 30.21
   * - hold, D rising (0.5 ns, 0.5 ns)
     - 97.66
     - 97.66
     - 97.66
     - 97.35
     - 95.22
     - 95.22
     - 97.66

Each search ends on an interval of 0.31 ps. A step taken from the slower ramp
(10 ps at all three points) moved the first hold by three times the tolerance. The
committed rule moved 11 of the 429 signoff-typical entries and 11 of the 409
fast-cold entries from their values at the fixed 1 ps step (commit ``0fc2802``),
by at most 0.15 of the tolerance, one bisection interval.
``tests/test_latch.py::test_halving_the_step_moves_no_constraint_at_the_largest_slews``
halves the step on setup and hold, D rising and falling, at slow-hot's largest
related and constrained slews (5 ns each), and on hold with D rising at the
fastest closing edge and the slowest D: a tenth of the tolerance below each
search's final interval still fails and a tenth above it still passes.

One session holds the current probe of every search, so a full search costs one
session for the references and bracket ends and one a halving, whatever the number
of searches. The 39 entries on the kit's breakpoints took 671 s at slow-hot and
373 s at signoff-typical on two cores, too long for CI.

The kit's three breakpoints a constraint axis (0.01, 0.5 and 1.5 ns at
signoff-typical) do not hold the constraints between them. Full searches run once
with the bench's search code at two points of the signoff-typical library of commit
``51b16a0``, a third of the way into the first interval of the related slew and two
thirds into that of the constrained slew, and the reverse in the last interval,
found setup rise 12.34 ps against the table's 18.92 ps (3.29 of the tolerance),
hold rise -1.90 ps against -7.87 ps (2.98) and the pulse width 288.89 ps against
388.99 ps (6.93); the last interval held within 0.45. Refining from those three
breakpoints by midpoints did not settle: at signoff-typical the first round split
both axes of ``setup_falling`` and ``hold_falling`` into five, and the third asked
for 207 more full searches. ``make refine`` therefore starts each constraint axis from the kit's
delay-table slews of the same pin, seven breakpoints over the same span (0.01 to
1.5 ns, and to 5.0 ns at slow-hot): SLEEP_B's for the related axis, D's for the
constrained axis. From there it refines the constraint breakpoints as it refines
the delay arcs'. Each round searches every grid point in full, then checks every
probe of the grid (the centre of every cell and the midpoint of every cell edge, or
of every interval of the pulse width's one axis) at both ends of the tolerance
around each table's value, the greatest and least constraints that the value lies
within 5% or 2 ps of. The tolerance holds the constraint where its upper end passes
and its lower end fails, so a probe costs a reference and two runs, not a search.
A probe that the tolerance does not hold splits its axes, except a cell's centre
beside a failing edge of the same cell, which waits for that edge's split instead
of splitting both axes. The pulse width is the larger of the narrowest working
pulse and the narrowest full-swing pulse, so it bends where the two meet, and a
midpoint probe can miss the bend: the held-out point of signoff-typical's first
refined grid, a third of the way into 0.0878 to 0.1225 ns, passed 8.3 ps below the
table's 174.76 ps. An interval that runs from an unfloored search to a floored one
therefore also splits where the unfloored side's line meets the floor, unless the
table already holds the floor there within the tolerance. After the last of three
rounds a probe that the tolerance does not hold is searched in full, so that its
miss is measured. A timing type with such a miss leaves the whole latch out of
that library, as a missed delay arc leaves its cell out, because a latch written
without its setup and hold would let a timer report every path into D as
unconstrained. CI does not search the missed timing type, and the cell's worst
measured miss, delay or constraint, stands in ``build/lib/CONFIG/left-out.txt``
and on ``signoff/pending`` under ``egcapwatch:liberty:CELL/CONFIG/present``. The
rise and fall tables of a timing type share one grid.

A configuration may cap the split rounds, with its reason, in a ``[constraints]``
table (``refine_rounds``, ``reason``); the cap is part of the constraint deck key,
and the reason must give the measured searches, seconds and CI entries that the
cap saves. No configuration caps them. A probe is held to the whole tolerance, not
to the delay arcs' 0.7 of it: from the seven starting breakpoints at
signoff-typical, 0.7 asked for 455 more full searches in the second round, a grid
too large for CI to search again.

``make refine`` commits, in ``configs/brackets.toml`` with the key of the
constraint deck, the refined breakpoints of each timing type and each grid
search's bracket one halving before its end. Its ends are probes of the full search
itself, so ``make libs`` runs each search's reference and halves its committed
bracket once, through the full search's own last probe, ending on the same value at
the same width. One halving, not three as before the grids were refined, keeps CI's
constraint runs to two an entry (four a pulse entry). The ends are not probed again, because within a fraction
of a picosecond of the boundary an end can read the other way from one session to
the next (slow-hot ``setup_fall_2_0``, whose pass and fail alternate there), and
the key already holds the brackets to the decks that found them.

The constraint deck key is the SHA-256 of the deck of every capture kind and edge
at four pairs of slews, each pulse at exactly its narrowest full-swing width (the
shape with no flat top that a floored entry takes) and 0.1 ns wider, of every
constant that a search or its judge reads, and of the source text of every
function and class that builds, judges or searches a probe or refines the
breakpoints (``constraints.key_code``). A change of the judge's logic with no
constant touched therefore asks for ``make refine``. Two states stop a run of
``make libs`` with the entry named and ``make refine`` asked for: an entry committed
at its floor (the narrowest full-swing pulse) whose floor no longer passes, and a
value whose final interval is wider than that of its full search.

Liberty
-------

``python3 -m egcapwatch characterise CONFIG CELL`` writes the measured record of
one pair of configuration and cell to ``build/results/CONFIG/CELL.json`` (see
Records below). ``python3 -m egcapwatch merge CONFIG`` writes each cell's fragment
``build/fragments/CONFIG/CELL.lib`` from the records of that configuration, merges
the fragments under a header generated from the configuration into
``build/lib/CONFIG/egcapwatch__CONFIG.lib`` and writes the results table
``build/results/CONFIG.csv``. The header carries the kit's units, thresholds,
``operating_conditions``, every ``voltage_map`` that a ``pg_pin`` names, every
table template that its cells use and the driver edge as the library's default
``normalized_driver_waveform``. Each cell carries its area, its ``pg_pin``
groups (KAPWR as ``backup_power``), ``related_power_pin`` and
``related_ground_pin`` on every signal pin, its function and the isolation and
always-on attributes. ``make liberty`` writes every library from the records, with
no ngspice run, and copies it to ``liberty/``, where signoff's ``rebuilt`` check
holds it equal to the libraries that CI writes.

Records and the CI sample
-------------------------

Every pair of configuration and cell, written to its library or left out, has a
committed record ``results/CONFIG/CELL.json``. It holds the measured values only:
each pin's switching, held and transition charges per edge with its swing, states
and clamp levels, the delay and transition tables on the committed breakpoints
with the arcs' misses, the latch's constraint tables with each entry's final
interval, and the misses of a timing type that is left out. Search histories, run
counts and times are not kept. The 30 records take 328 kB.

Each record carries its measurement key, the SHA-256 of what its values depend on:

- every deck that the pair's characterisation renders on the committed breakpoints
  and calibration of ``configs/grids.toml`` and from the committed brackets of
  ``configs/brackets.toml`` (each search's reference, its bracket ends where it is
  not narrowed, and its first probe), each with its start-up text and its model
  library section and netlist expanded in full;
- the pair's entries of both committed files and its settings in
  ``configs/cells.toml``;
- the ngspice version;
- the source of every module that ``egcapwatch/characterise.py`` imports (arcs,
  cache, capacitance, cells, characterise, config, grids, kit, latch, records and
  session).

The kit's install folder is written as ``$PDK_ROOT``, so the key does not depend
on where the kit or the project lies. The Liberty writer, the checks and the
reports are not in the key, because CI runs them afresh on every record.

``make keys`` renders the decks of every pair, which runs no ngspice, and fails
on a pair whose committed record is missing, cannot be read or was measured under
another key, naming the pair and the command that measures it again,
``python3 -m egcapwatch record CONFIG CELL``. That command characterises the pair
and copies its fresh record to ``results/``. A fresh record in ``build/results/``
whose key is no longer current fails the step as well. After a change of deck
template, measurement code, model library, start-up file, options, netlist or
breakpoints, you run ``make refine`` where the step asks for it, then
``make libs``, ``make records`` and ``make liberty``, and commit ``results/``,
``liberty/`` and the grids. A change of the Liberty writer alone needs
``make liberty`` only.

``configs/sample.toml`` names the configurations that are written and the pairs
that CI characterises afresh. It holds every cell at one configuration at least,
every configuration with a cell, the latch once (its constraint searches are the
longest job) and the four capacitance-only clkinvkapwr sizes at every
configuration, which the rise of capacitance with drive reads.

.. list-table::
   :header-rows: 1

   * - configuration
     - pairs characterised in CI
   * - signoff-typical
     - inputisolatch_1, inputiso1p_1, clkinvkapwr_1, _2, _4 and _16
   * - slow-hot
     - isobufsrc_4, lsbuf_lh_isowell_tap_1, clkinvkapwr_1, _2, _4 and _16
   * - fast-cold
     - clkinvkapwr_8, clkbufkapwr_2, clkinvkapwr_1, _2, _4 and _16

``make sample`` characterises these pairs and writes every library with the
current writer, from the fresh record of a pair where this tree has one and from
the committed record for the rest. signoff then judges each merged library whole,
so every cell and arc is simulated again by signoff at every configuration, and
its ``rebuilt`` check holds the libraries to ``liberty/``. The bench's own checks
(direct runs, kit median, invariants, delta reports, held-out points, timed paths
and mapping) read the merged libraries and every record in the same way. A sample
file that names a configuration or cell that does not exist, names a pair twice or
leaves a cell or configuration out, a pair of the sample without committed
breakpoints, and a record that cannot be parsed each stop the run with the file
and line named.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - limit
     - made by
   * - Liberty read by OpenSTA and Yosys, views agree
     - no error or warning
     - signoff ``liberty``
   * - delay and slew at grid points and between points
     - 5% or 2 ps
     - signoff ``arcs``
   * - pin capacitance against ngspice
     - factor 1.35
     - signoff ``arcs``
   * - delay and slew median against the kit's tables
     - 25% (plain netlists)
     - signoff ``reference``
   * - rising and falling whole-edge charges of the records on combinational pins
     - 0.5% or 0.0025 fF
     - ``tests/test_written.py``
   * - written capacitance against the raw measured records and the results table
     - equal as written
     - ``tests/test_written.py``, with ``tests/faults/liberty_values_swapped.patch``
       applied to a copy to show that a swap of rise and fall fails it
   * - halving the step, doubling the window
     - 0.5% or 0.0025 fF, 0.5% or 0.1 ps
     - ``tests/test_convergence.py``, at signoff-typical and slow-hot (up to 5.0 ns
       and 2.82517 pF)
   * - switching, held, Miller, transition and written (bounded) capacitance, and the
       input's share of its swing at the output's crossing, against a second
       simulation
     - 0.5% or 0.0025 fF (0.0025 for a share)
     - ``tests/test_second_simulation.py``, at inputiso1p_1 A and clkinvkapwr_8 A
   * - a conflicting ``.spiceinit`` in ``HOME`` moves no figure
     - equal to the Liberty's six digits
     - ``tests/test_startup.py``
   * - committed breakpoints and constraint brackets found under the current decks
     - equal deck keys
     - ``make libs``, ``tests/test_refine.py`` and ``tests/test_latch.py``
   * - every pair's committed record measured under the current decks, code and
       breakpoints
     - equal measurement keys
     - ``make keys`` (CI's first step) and ``tests/test_records.py``
   * - every written capacitance and Miller part against the direct decks
     - 5% or 0.05 fF, every value (accuracy gate)
     - ``tests/test_direct.py``
   * - median of every written capacitance attribute against the shipped Liberty
     - 25% (accuracy gate)
     - ``tests/test_direct.py::test_kit_median``
   * - Miller part of the zero-by-definition pins, measured
     - 0.5% or 0.0025 fF
     - ``tests/test_miller.py``
   * - held at most switching, Miller at least zero, capacitance rising with
       drive across clkinvkapwr, held at least the Miller-free sum of equation 4
     - every pin (invariants)
     - ``make invariants``, with every broken pin in ``signoff/pending``
   * - delay and slew at held-out points, off the grid in both axes and in the
       last interval
     - worst 5% or 2 ps (accuracy gate)
     - ``tests/test_heldout.py``
   * - setup, hold and pulse width at held-out points, off the grid in both axes
       and in the last interval
     - the upper end of the 5%-or-2-ps tolerance passes and the lower end fails
       (accuracy gate)
     - ``tests/test_heldout.py::test_heldout_constraints_match_the_tables``
   * - setup, hold and pulse width at two grid points a table and at seven fixed
       setup and hold points, in standalone decks with their own waveforms and pass
       criterion
     - the late end of value plus or minus 5% or 2 ps passes and the early end
       fails (accuracy gate)
     - ``tests/test_constraint_decks.py``
   * - halving the constraint step at slow-hot's largest slews
     - a tenth of the tolerance
     - ``tests/test_latch.py``
   * - constraint deck key against every capture, waveform, constant and the
       source of the search and judge
     - a new key for each change
     - ``tests/test_latch.py``
   * - whole timed paths, OpenSTA against a transistor-level chain
     - 10% (accuracy gate)
     - ``tests/test_timed_paths.py``
   * - whole timed paths whose nets are loaded by gate pins, OpenSTA against
       ngspice
     - 10% (accuracy gate)
     - ``tests/test_gate_loaded_paths.py``
   * - OpenSTA reads every Liberty, SDF and SPEF written
     - no error or warning
     - ``tests/test_timed_paths.py``
   * - Yosys maps a small design with each written library
     - every gate a written cell
     - ``tests/test_mapping.py``

The direct decks (``tests/cases/direct/CONFIG.sp``) are plain ngspice decks that
``tests/cases/direct/generate.py`` writes out in full, without the deck templates
or the bench's capacitance code. Each holds every input pin of the six cells and
of the four other clkinvkapwr sizes as its own switching and held instances with
its own sources and measures, in one transient run as one process with no cache
(45 s to 72 s a deck on one core). A test holds the committed decks equal to their
generator's output.

The standalone constraint decks (``tests/cases/constraints/CONFIG.sp``) check the
latch's written constraints without any of the bench's constraint code.
``tests/cases/constraints/generate.py`` writes them from the committed library,
the kit's netlist and the configuration, with waveforms, timing and a judge of its
own: the library's driver edge on SLEEP_B and D (read from ``configs/waveform.toml``
apart from the bench's code), a fixed 1 ps step, the sample 1 ns after the later
edge, and a reference 0.5 ns beyond the late end. Each table gets two grid points,
the first breakpoint of both axes and the middle one, where the written value is
the searched value. Seven fixed points with D rising, between breakpoints or on
them, take the written table's bilinear value:

.. list-table::
   :header-rows: 1

   * - configuration
     - ``hold_falling`` (SLEEP_B, D slew in ns)
     - ``setup_falling`` (SLEEP_B, D slew in ns)
   * - signoff-typical
     - 0.2024, 0.2823 and 0.1624, 1.288
     - 0.2823, 0.4665
   * - slow-hot
     - 0.9162, 1.489
     - 0.9162, 1.202
   * - fast-cold
     - 0.1624, 1.288
     - 0.1624, 1.288

Each point is probed at the value plus and minus max(5% of the value, 2 ps), and
the late end (more setup, more hold, a wider pulse) must pass while the early end
must fail. Every probe is its own latch instance with its own sources, and its
``.measure`` lines state the pass criterion: Q within 2% of the swing of its rail
at the sample, a time from D's 50% crossing (setup) or SLEEP_B's rising 50%
crossing (pulse) to Q's last crossing of its far slew threshold at most 1.1 times
the reference's, and for hold no departure of Q from its level beyond 20% of the
swing. The generator reads the far slew thresholds from the kit's header and
refuses a written library that states others. A mark node holds Q's far threshold
until the sample and then leaves past the far rail, so the last crossing exists
even where Q does not switch. Before a deck runs, the test checks every mark
against the header and every far-threshold measure for its last crossing. It
recomputes each pass measure from the raw ones, runs the three decks side by side
and holds the committed decks equal to their generator's output. An early pulse
end below the narrowest full-swing pulse fails by definition and is not run.

You write the decks again with ``python3 tests/cases/constraints/generate.py``
after every change of a written library.
``tests/test_constraint_decks.py::test_signoff_typical_setup_rise_at_the_first_slews``
names the outcome at signoff-typical, setup with D rising at 0.01 ns on both pins,
from the same run of the deck. With the libraries of ``c70c5be`` the written
11.90 ps passes at 13.90 ps and fails at 9.90 ps. The old 4.88 ps, in a deck
written from a copy of the library, failed at both ends: at 6.88 ps Q reached its
far threshold 146.7 ps after D against a limit of 109.5 ps.

The invariants follow the specification. The Miller-free sum of equation 4 of
"Capacitance analysis and time estimation of a CMOS inverter" (section A) is taken
per device as W (CGSO + CGDO) + W Leff Cox, with Leff = L - 2 DLC and Cox from
TOXE, over every device whose gate is the pin. ``egcapwatch/devices.py`` reads
TOXE, CGSO, CGDO and DLC of each device's bin with ``showmod`` in one ngspice
session per configuration. Every pin's held capacitance lies below that sum (0.57
at inputiso1p_1 A at slow-hot to 0.89 at the latch's SLEEP_B at fast-cold in
``reports/invariants.md``),
because over a full swing a channel holds only about Cox W L (VDD - VT) of charge.
The invariant is kept as specified and every pin stands in ``signoff/pending`` with
its ratio. A pin whose Miller part is zero by definition meets "held at most
switching" and "Miller at least zero" by definition, with the measured figures
beside it.

The overlap part of the sum takes CGSO and CGDO only. It leaves out the fringe
capacitance CF and the lightly doped overlaps CGSL and CGDL, which BSIM4 adds on
each side of a device as CF W and, at most, CGSL W. At inputiso1p_1 A at
signoff-typical (the nfet_01v8 and pfet_01v8_hvt devices, both 0.42 by 0.15 um)
they come to 0.0113 fF for CF and 0.0063 fF for CGSL and CGDL (the nfet's bin sets
them to zero), 1.4% of the 1.24 fF sum in all. These figures come from each bin's
card as ``showmod`` printed it in a single ngspice 45 session outside the bench,
and the same session's instance reading of ``cgso``, which is W (CGSO + CF) plus
the CGSL part at the operating point, agrees with them to 0.000001 fF. With the three terms added, the pin's ratio would
fall from 0.583 to 0.575, so they do not account for the shortfall.

The results tables that the merge writes from every record are committed as
``results/CONFIG.csv`` by ``make baseline``, whose first line names the commit that
made them.

Delta reports and histograms
----------------------------

``python3 -m egcapwatch delta A B`` compares two configurations pin by pin and
edge by edge (switching rise and fall, held, capacitance, rise, fall and Miller)
and table by table on the breakpoints that both grids hold, and writes
``reports/delta/A__B.md`` and ``.csv``. A value is flagged moved when it differs by
more than 5% or 0.05 fF (capacitance) or 5% or 2 ps (time) from the first
configuration's. A pin row is flagged where an invariant is broken at one
configuration and met at the other, naming the invariant and where it is broken,
and an arc table where its pin or related pin is so flagged. The invariants broken
at both configurations are stated once above the tables, each with its count of
pins, because a flag that every row carries tells the reader nothing. ``--baseline CONFIG`` compares a fresh run's results table
with the committed ``results/CONFIG.csv`` in the same way, so that a change of
model file or ngspice option shows up against the baseline. ``tests/test_delta.py``
halves the nfet's TOXE in a copied model library and expects every pin whose nfet
gates move to be flagged, and an unedited copy to flag nothing.

``python3 -m egcapwatch histograms CONFIG...`` draws the error against the shipped
tables as PNG files with a text table beside each (``reports/histograms/``):
capacitance from the bench's own comparison, delays and slews from signoff's
``models/reference.CONFIG.csv``. A missing or empty CSV stops it with the command
that makes it.

The specification's kit median is one median over every written capacitance of a
configuration, and the capacitance text lists each attribute's own median beside
it. In ``reports/histograms/`` from the build at commit ``4a1a2f4`` the medians of
size are (the whole-edge figures of ``9c32f7f`` in brackets):

.. list-table::
   :header-rows: 1

   * - configuration
     - ``capacitance``
     - ``rise_capacitance``
     - ``fall_capacitance``
     - pooled (the gate, 25%)
   * - signoff-typical
     - 24.00% (21.26%)
     - 25.46% (23.96%)
     - 21.47% (16.90%)
     - 22.19% (18.53%)
   * - slow-hot
     - 23.42% (20.97%)
     - 26.76% (25.08%)
     - 21.55% (16.39%)
     - 21.72% (19.29%)
   * - fast-cold
     - 23.25% (20.69%)
     - 22.15% (23.36%)
     - 22.27% (16.92%)
     - 22.27% (17.82%)

Every median lies below the kit's value. ``rise_capacitance`` alone lies past 25%
at signoff-typical and slow-hot, which the pooled median does not show. The kit's
netlists carry wiring that the plain netlists lack, and bounding each edge at the
output's crossing leaves out the charge that a slow cell takes after it has
switched (inputiso1p_1 A falls from 1.090 fF to 0.931 fF at signoff-typical), so
every median has grown.

Switch-resistor solver
----------------------

The solver is the bench's own first-order model of every stage of the six cells,
after the inverter paper (Capacitance analysis and time estimation of a CMOS
inverter, sections A to C and the analysis of characteristic times) and the
Uyemura chapter (Switching behaviour of CMOS inverters, sections 2.1, 2.2, 6 and
7). ``python3 -m egcapwatch solver CONFIG...`` (``make solver``) writes
``reports/solver.md``: every stage against ngspice, and every input pin's
predicted capacitance against the measured one. Its figures are reported and never
gated.

``egcapwatch/stages.py`` splits a cell's netlist into channel-connected groups, and
each group into stages, one an output node that is a port or drives a gate. An
input edge is propagated at switch level. Each stage that switches is recorded with
the node that triggered it and the devices that conduct towards the new rail at
that moment. ``egcapwatch/solver.py`` reads each device's bin card and its instance
values (``delvto``, AD, AS, PD and PS) with ``showmod`` and ``show`` in one ngspice
start a configuration, cached like every deck. The same deck holds a biased twin of
every device size, an instance of the same model with the device's W, L, NF and
other instance parameters, at VBS = 0, \|VGS\| = VDD and \|VDS\| = VDD/2, VDD being
the supply of the device's stage. ngspice's operating-point ``vth`` of that twin is
the device's VT, so the short-channel, narrow-width and halo terms of BSIM4 are in
it. The twin's ``delvto`` must equal the instance's, and a twin whose ``vth`` is
missing, not a number or not positive stops the solver with the device named. From
these values the solver works out:

.. list-table::
   :header-rows: 1

   * - quantity
     - model
   * - Leff, Weff
     - the drawn size less 2 LINT and 2 WINT, with the LL, LW, WL and WW terms of
       BSIM4, as BSIM4 forms them for binning
   * - VT
     - the biased twin's ``vth`` at the configuration's temperature
   * - U0
     - the binned term U0 + LU0/Leff + WU0/Weff + PU0/(Leff Weff), times
       (T/TNOM)^UTE
   * - R of a device
     - 1 / (U0 Cox (Weff/Leff)(VGS - VT)), VGS the stage's supply
   * - R of a stage edge
     - the resistance of the conducting devices as a network, from the output to
       the new rail (series legs add, parallel legs combine)
   * - Cin of a node
     - equation 4 of every gate on it, the gate-drain overlap doubled, and any
       netlist capacitor on it
   * - Cout of a node
     - equation 11: the overlap of every drain or source on the node doubled, and
       the bottom, sidewall and gate-edge sidewall junctions (CJ, CJSW and CJSWG at
       the temperature, equations 8 to 10 at a reverse bias of half the swing)
   * - t50, t10-90
     - a step into R and the load (Cin of what the stage drives, its own Cout and,
       on the cell's output, the kit's middle load), saturated until the output
       has moved by VT and linear after, integrated in closed form; VT is the
       highest of the conducting devices on the output node

A stage whose old rail still conducts when it switches (the level shifter's
cross-coupled pair) is ratioed, and the report lists it with that reason and no
solver figure.

ngspice runs the same edges from the operating point, every edge of a cell in one
deck and one session, with the kit's fastest slew of the arc and its middle load
on the output, a 0.5 ps step, and every stage measured in place from its trigger's
50% crossing. Each stage output must end within 2% of its swing of the new rail.
The report gives the trigger's own 10-90 time beside each stage, because only the
first stage of a cell sees an edge near a step. A rising trigger is timed from its
10% to its 90% crossing and a falling one from its 90% to its 10% crossing.

The capacitance prediction scales the channel term of equation 4 by
(VDD - VT)/VDD, since over a full swing a channel holds about Cox W L (VDD - VT) of
charge. The plain equation 4 stays for the invariant.

In ``reports/solver.md`` the solver models 44 of the 46 stage edges at every
configuration. The table gives its median error against ngspice before and after
VT was taken from ngspice's ``vth``. The before figures are those of the report
written at ``e9e5943``, where VT was the binned VTH0 plus ``delvto`` and the
temperature terms, and the after figures those of the report written by ``python3
-m egcapwatch solver signoff-typical slow-hot fast-cold`` at ``5b2e45c``.

.. list-table::
   :header-rows: 1

   * - configuration
     - median t50 error
     - median t10-90 error
   * - signoff-typical
     - 111.4%, now 85.5%
     - 288.4%, now 115.7%
   * - slow-hot
     - 93.9%, now 79.3%
     - 228.6%, now 83.0%
   * - fast-cold
     - 180.4%, now 87.0%
     - 353.5%, now 134.5%

For inputiso1p_1 at signoff-typical the evaluated VT of the hvt pfet X5 (1.0/0.15)
is 0.854 V against 1.119 V for its binned VTH0 plus ``delvto``, and that of the nfet
X1 (0.65/0.15) is 0.772 V against 0.453 V, so the pfets' R fell and the nfets' rose.
The falling (nfet) stages now come out 1.2 to 9.7 times fast at t50, and the rising
(pfet) stages from 0.8 to 3.6 times their ngspice time. Neither the low-field U0
nor the square-law R carries velocity saturation or mobility degradation. The
predicted capacitance lies 11.5% to 20.1% below the measured switching value at
every pin. What the solver is built for is the sign and size of a move:
``tests/test_solver.py`` sets ``sw_vth0`` of the nfet to 0.05 V in a copied
parameter file, which raises the nfet's evaluated VT from 0.784 V to 0.989 V, and
clkinvkapwr_8's falling Y moves by +57% in the solver (8.85 to 13.89 ps) and by
+37% in ngspice (30.77 to 42.12 ps).

The hand calculations of ``tests/test_solver.py`` hold R of inputiso1p_1's nfet X1
and pfet X5 from the evaluated VT, U0 and Cox, Cin of inputiso1p_1 A (1.37056 fF,
0.93024 fF scaled), Cout of clkinvkapwr_8 Y (5.6349 fF) and t50 of both of its
edges at signoff-typical to 1e-9, and a resistor in place of the channel to RC ln 2
and RC ln 9. A deck of its own biases X5 and X1 alone and its ``vth`` matches the
solver's VT within 1 mV. The two bins of the hvt pfet that meet at W = 1 um read
raw VTH0 -0.468 V and -0.961 V, their twins at W = 0.999 um and 1.001 um give
``vth`` 0.85438 V and 0.85450 V, and both resolve to the same U0 at 1 um.
``tests/test_comparison.py`` runs clkinvkapwr_8's rising and falling edges in
decks of their own and holds the bench's trigger, stage t50 and t10-90 figures to
them within 0.1%, holds every time of the committed report positive, and holds the
report equal to one written from the build.

Held-out points, timed paths and mapping
----------------------------------------

The held-out decks (``tests/cases/heldout/CONFIG.inside.sp`` and
``CONFIG.last.sp``, written by ``tests/cases/heldout/generate.py`` without the deck
templates) hold two points of every delay arc that no table holds: one at a third
of a middle slew interval and two thirds of a middle load interval, and one in the
last interval of both axes. Every point is its own instance with its own driver
edge and load, and each deck is one transient in one process. ``tests/test_heldout.py``
holds every delay and slew within 5% or 2 ps of the written table's bilinear
value there.

The latch's constraints have held-out decks of their own
(``tests/cases/heldout/CONFIG.setup-hold.inside.sp``, ``CONFIG.setup-hold.last.sp``,
``CONFIG.pulse.inside.sp`` and ``CONFIG.pulse.last.sp``, from the same generator),
one a kind of point and a length of transient, so that no short probe runs as long
as the longest pulse. Each table of ``setup_falling``, ``hold_falling`` and
``min_pulse_width`` has its two points placed as the delay arcs' are, the related
slew standing for the input slew and the constrained slew for the load. The
written table's value there, read as
a timer reads it (bilinear, or linear along the pulse width's one axis), is probed
at both ends of the tolerance around it: the greatest and least constraints that
the value lies within 5% or 2 ps of. Each end is one latch instance with its own
enable, data, crossing mark and load, built from the bench's own captures (so behind
the driver edge), judged against a reference instance whose data edge lies 2 ns
further out, by the bench's own rules for a probe. The upper
end must pass and the lower end must fail, which holds the constraint inside the
tolerance. A lower end below the narrowest full-swing pulse is not run, because no
search goes below it. ``tests/test_heldout.py`` runs the decks of a
configuration side by side. Where the latch is left out of a configuration's
library, that configuration has no constraint decks, and ``tests/test_pending.py``
holds the cell's row on ``signoff/pending``.

``sta/chain.v`` chains the six written cells (iso1p, isobufsrc_4, clkbufkapwr_2,
clkinvkapwr_8, the level shifter and the latch, transparent) with a lumped
capacitance on every internal net (``sta/chain.spef``, written by
``sta/make_spef.py``). ``sta/time.tcl`` times it in OpenSTA with each written
library, writes an SDF and reads it back, and ``tests/test_timed_paths.py`` holds
both launch edges within 10% of the same chain simulated with ngspice, and every
OpenSTA step free of warnings. The latch stands last, because OpenSTA takes a
latch's output slew from its enable arc, which the tied SLEEP_B disables, and the
next cell then reads a zero slew. The tests write the chain for each library from
the stage table of ``sta/make_spef.py``. A cell that the library does not hold has
its stage dropped when its row ``egcapwatch:liberty:CELL/CONFIG/present`` stands on
``signoff/pending``, and fails the tests otherwise (``sta/README.md``).

The chain's nets carry 2 fF to 6 fF of wire and one gate pin each, which dilutes
the load that a pin presents on one edge. ``tests/test_gate_loaded_paths.py``
times paths whose nets are loaded by gate pins alone, with ngspice and with
OpenSTA, at every configuration and for both input edges. Each ngspice run gives
the output 12 ns to settle after each launch, which the six-load chain's 8.3 ns
rising delay at slow-hot needs. A kit
``sky130_fd_sc_hd__buf_2`` drives the first input from a ramp of 0.1 ns slew,
ngspice runs gear with reltol 1e-4 and a 2 ps largest step, and OpenSTA gets the
20% to 80% slew that ngspice measured at the first input. Each path is a row of
the file's path table. A load cell's output carries 2 fF on the one-stage paths
and nothing on the chains, and each chain ends in 10 fF.

.. list-table::
   :header-rows: 1

   * - path
     - stages
     - load on every net after the first input
   * - ``chain``
     - six inputiso1p_1, A to X, SLEEP low, 10 fF at the end
     - one clkinvkapwr_8 A (Y unloaded)
   * - ``chain-two-loads``
     - the same
     - two clkinvkapwr_8 A
   * - ``chain-three-loads`` to ``chain-six-loads``
     - the same
     - three to six clkinvkapwr_8 A
   * - ``buffer-chain-two-loads`` to ``buffer-chain-four-loads``
     - six clkbufkapwr_2, A to X, 10 fF at the end
     - two to four clkinvkapwr_8 A
   * - ``one-cell``
     - clkinvkapwr_8, A to Y
     - one clkinvkapwr_8 A
   * - ``isolation-into-inverter``
     - inputiso1p_1, A to X, SLEEP low
     - one clkinvkapwr_8 A
   * - ``buffer-into-inverter``
     - clkbufkapwr_2, A to X
     - one clkinvkapwr_8 A
   * - ``inverter-into-sleep-pins``
     - clkinvkapwr_8, A to Y
     - four isobufsrc_4 SLEEP, A high

The errors of OpenSTA against ngspice with the libraries of ``eb00cce`` are below,
with those of the libraries of ``ab8fd98``, whose tables were measured behind
straight ramps and whose pin figures behind a 0.1225 ns ramp, in brackets (one run
of the test file of ``eb00cce`` against each). The largest are -8.78%, the falling
edge of ``buffer-chain-four-loads`` at slow-hot, and +8.76%, the rising edge of
``one-cell`` at fast-cold. OpenSTA times the chains short, because a slow net's
load pins take more Miller charge before the net's delay threshold than their
figures at 0.2 ns, and the one-stage paths that clkinvkapwr_8 drives long, because
a fast net's load pin takes less.

.. list-table::
   :header-rows: 1

   * - path and input edge
     - signoff-typical
     - slow-hot
     - fast-cold
   * - ``chain``, in rising
     - -2.59% (-4.06%)
     - -3.87% (-5.60%)
     - -2.23% (-3.14%)
   * - ``chain``, in falling
     - -1.86% (-5.82%)
     - -1.92% (-6.07%)
     - -1.64% (-5.36%)
   * - ``chain-two-loads``, in rising
     - -4.93% (-6.33%)
     - -5.87% (-7.37%)
     - -2.77% (-3.97%)
   * - ``chain-two-loads``, in falling
     - -4.16% (-8.10%)
     - -4.51% (-9.23%)
     - -3.32% (-7.03%)
   * - ``chain-three-loads``, in rising
     - -5.22% (-6.68%)
     - -7.10% (-8.89%)
     - -2.57% (-4.14%)
   * - ``chain-three-loads``, in falling
     - -5.71% (-9.17%)
     - -6.26% (-10.27%)
     - -5.34% (-8.23%)
   * - ``chain-four-loads``, in rising
     - -5.77% (-7.37%)
     - -7.60% (-9.53%)
     - -2.46% (-4.13%)
   * - ``chain-four-loads``, in falling
     - -6.23% (-9.33%)
     - -7.36% (-10.86%)
     - -6.32% (-8.57%)
   * - ``chain-five-loads``, in rising
     - -5.68% (-7.44%)
     - -8.00% (-9.92%)
     - -2.42% (-4.05%)
   * - ``chain-five-loads``, in falling
     - -7.35% (-9.78%)
     - -7.84% (-11.04%)
     - -6.69% (-8.50%)
   * - ``chain-six-loads``, in rising
     - -5.75% (-7.58%)
     - -8.29% (-10.26%)
     - -2.34% (-3.98%)
   * - ``chain-six-loads``, in falling
     - -8.04% (-9.94%)
     - -7.98% (-10.96%)
     - -7.00% (-8.44%)
   * - ``buffer-chain-two-loads``, in rising
     - -2.38% (-4.23%)
     - -3.56% (-6.55%)
     - -2.42% (-3.53%)
   * - ``buffer-chain-two-loads``, in falling
     - -5.49% (-8.85%)
     - -6.60% (-10.18%)
     - -4.76% (-7.37%)
   * - ``buffer-chain-three-loads``, in rising
     - -3.73% (-5.27%)
     - -5.10% (-7.68%)
     - -3.00% (-4.04%)
   * - ``buffer-chain-three-loads``, in falling
     - -6.99% (-9.27%)
     - -7.85% (-10.42%)
     - -5.36% (-7.27%)
   * - ``buffer-chain-four-loads``, in rising
     - -4.85% (-6.47%)
     - -5.59% (-7.89%)
     - -3.70% (-4.69%)
   * - ``buffer-chain-four-loads``, in falling
     - -7.51% (-9.01%)
     - -8.78% (-10.53%)
     - -6.31% (-7.68%)
   * - ``one-cell``, in rising
     - +4.90% (+4.90%)
     - +4.14% (+2.04%)
     - +8.76% (+8.76%)
   * - ``one-cell``, in falling
     - +6.17% (-0.66%)
     - +3.72% (-4.38%)
     - +6.98% (+1.71%)
   * - ``isolation-into-inverter``, in rising
     - +2.36% (-0.45%)
     - +2.20% (-1.48%)
     - -0.28% (-1.90%)
   * - ``isolation-into-inverter``, in falling
     - +4.23% (+3.01%)
     - +4.11% (+2.98%)
     - +4.06% (+2.70%)
   * - ``buffer-into-inverter``, in rising
     - +3.66% (+0.44%)
     - +2.63% (-1.09%)
     - +2.65% (+0.38%)
   * - ``buffer-into-inverter``, in falling
     - +7.42% (+4.50%)
     - +7.46% (+4.42%)
     - +6.50% (+4.10%)
   * - ``inverter-into-sleep-pins``, in rising
     - +5.52% (+3.34%)
     - +4.36% (-0.49%)
     - +8.43% (+7.41%)
   * - ``inverter-into-sleep-pins``, in falling
     - +5.83% (-3.39%)
     - +3.31% (-7.09%)
     - +7.70% (+0.77%)

``synth/isolation_sample.sv`` is mapped by Yosys with each written library
(``synth/map.tcl``), and ``tests/test_mapping.py`` fails unless every instance is
a cell of that library. abc places iso1p, isobufsrc_4 and clkinvkapwr_8,
``dfflibmap`` maps the latch and ``insbuf`` places clkbufkapwr_2. The level
shifter is never placed, because it belongs at a supply crossing. The output of a
cell that the library does not hold is dropped under the same rule as a stage of
the chain.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` and a ``[[fault]]`` entry of
``signoff/egcapwatch.toml``, and its command remakes only its own configuration.

.. list-table::
   :header-rows: 1

   * - fault
     - caught by
   * - pin capacitance written in fF under a pF unit
     - signoff ``arcs``, capacitance of inputiso1p_1 A
   * - the first A-gated transistor's length doubled on its way into the deck
     - the direct decks at signoff-typical
       (``tests/test_direct.py::test_written_capacitance_matches_direct_runs``),
       inputiso1p_1 A
   * - rise_capacitance and fall_capacitance of the latch's D swapped in the
       Liberty writer, at signoff-typical (1.24557 fF and 1.21691 fF)
     - the Liberty against the raw records
       (``tests/test_written.py::test_liberty_equals_measured_records``)
   * - slow-hot alone pushed to 1.1 times each value's own tolerance, max(5%,
       0.05 fF), from the direct value, by factors that
       ``tests/faults/make_slow_hot_push.py`` sets from the clean residuals; the
       merge pushes every slow-hot value, from fresh and committed records alike
     - the direct decks at slow-hot
       (``tests/test_direct.py::test_written_capacitance_matches_direct_runs``),
       whose message names inputiso1p_1 A, a pin that CI does not characterise at
       slow-hot

   * - the gate-drain overlap counted once in the solver's input capacitance
     - the hand calculation of inputiso1p_1 A
       (``tests/test_solver.py::test_input_capacitance_of_inputiso1p_1_a_by_hand``,
       1.24278 fF against 1.37056 fF)

The swap and the push print every value that they swapped or pushed.

signoff's ``arcs`` check holds a pin's capacitance within a factor of 1.35 of the
whole-edge charges that it simulates over the pin's side states. With the doubled
length the written inputiso1p_1 A reads 1.383 fF against signoff's 0.7226 fF to
1.09 fF (signoff's fault run at ``c5f0e32``), inside that factor, so the direct
decks alone catch this fault and ``signoff/pending`` lists the part of the
specification that names signoff's check for it.

Budgets
-------

The figures below were measured by the bench itself with ngspice 45. The newest CI
figures come from one run of ``.ci/run`` on a fresh clone of ``16180cb``, whose latch
constraints are searched behind the driver edge, pinned to cores 2 and 3 with
``taskset`` and an empty ``HOME`` (36 min 39 s in all), while the CI run of
``a2044a0`` held cores 0 and 1 for its first 7 minutes and the other cores were
nearly idle. The figures of ``e62cd0c``, the driver edge's landing, come from
such a run on cores 0 and 1 while the other six cores were nearly idle. The older CI rows
come from one run of ``.ci/run`` on a fresh clone of commit ``fefe6dc``, the
solver's landing, pinned to cores 0 and 1 with ``taskset`` and with an empty
``HOME`` while tests and ``make keys`` ran on other cores for part of it, which
characterised the 18 pairs of ``configs/sample.toml``, each edge in a transient of
its own, and wrote the other 12 from their committed records. Of the commits after
it, ``fd7a92d`` and the review mend after ``28cb98a`` share one reader of marked
ngspice blocks and one cached single run between the two card decks and change no
deck that characterisation runs, and the others change documents. The CI run of ``3650a0b``, the head
before the solver with the same characterisation, took 35 min 37 s (characterise
517 s, signoff 127 s, tests 1416 s for 734 tests). The CI run of ``fd54dd1``, the
first on the fixed sample and with both edges of a point in one transient, took
38 min 47 s (characterise 606 s, signoff 151 s, tests 1492 s for 683 tests). The
CI run of ``d4c992e``, which characterised all 30 pairs, took 51 min 32 s on cores
6 and 7 while other characterisation ran on the machine's other cores (install
27 s, characterise 2060 s, signoff 168 s, tests 837 s). ``make refine`` ran at
commit ``bff65df``, with the first two cells,
while ``make -j2 libs JOBS=1`` ran at the same commit on two other cores, and both
gave the committed grids and libraries exactly. The constraint refinement of the
latch under the far-threshold judge ran as ``python3 -m egcapwatch refine CONFIG
sky130_fd_sc_hd__lpflow_inputisolatch_1`` for the three configurations side by side
on an eight-core machine, with two workers each at signoff-typical and fast-cold
and four at slow-hot, while the other 27 pairs were characterised on three more
cores (a load of 9 to 12). Its code was that of ``cd807fd`` less the rule that
gives a pulse a flat top only where it is wider than the narrowest. Each
configuration was then refined again on the code of ``cd807fd``, with every deck a
cache hit but those of the floored pulses, and gave the same breakpoints and
brackets under the new key (148 s at fast-cold, 182 s at signoff-typical and
444 s at slow-hot). Each time includes the refinement of the latch's two delay
arcs, which gave the committed grids again. Behind the driver edge (``69a1d81``)
the latch's constraints alone were refined, by ``constraints.refine`` as ``python3
-m egcapwatch refine`` calls it, which leaves the latch's delay-arc grids as they
are. The three configurations started side by side on an eight-core machine with
two workers each at signoff-typical and fast-cold and five at slow-hot, while the
other 27 pairs were characterised on two more cores for the first 18 minutes.
Each was then stopped and started again from the result cache with more workers
as cores came free: four at signoff-typical and fast-cold after 18 minutes, and
seven at slow-hot after 58 minutes (a load of 8 to 13 throughout). The session rows come from ``scripts/session_benchmark.py`` and the
step rows from ``scripts/constraint_step_benchmark.py`` (see the README), each
pinned to one core of its own. The key step row comes from
``scripts/key_step_benchmark.py`` (``make keybench``), which computes the keys of
all 30 pairs in one process as ``make keys`` does, without reading the records.

``make test`` runs pytest with pytest-xdist over ``JOBS`` workers. Under a worker,
``tests/conftest.py`` sets ``JOBS`` to the cores that the run may use divided by the
number of workers (at least 1), so the workers and the ngspice sessions of their
tests together never outnumber the cores. It also sets ``OMP_THREAD_LIMIT=1``,
because ngspice's OpenMP build runs two threads in a deck that does not set
``num_threads=1``, which the tests' own second-simulation, settled-state and stage
decks do not. Two such decks side by side on two cores took a hundred times longer
in their transients. Every test that runs ngspice has its run folders under its own
``tmp_path`` (the standalone constraint decks under
``build/constraint-decks/WORKER``) and reads the shared result cache through the
``own_store`` fixture, which writes every miss under the test's own folder. A test
that writes ``build/cache`` fails. No test has to run outside the workers: none
asserts on elapsed time, and every test that edits a configuration, record,
library or report edits a copy.

.. list-table::
   :header-rows: 1

   * - item
     - figure
   * - loading the model library, per session
     - 5.5 s and 8.3 s in two runs of ``scripts/session_benchmark.py`` on the
       code of ``9c32f7f`` on a busy machine (8.7 s at ``bc78dd2``)
   * - one arc point inside a session (clkinvkapwr_8, 26.7 fF), two transients
       since ``451b599``
     - 0.30 s in the run that measured 5.5 s, no finer than the spread of the
       load
       (0.37 s for one transient of both edges at ``bc78dd2``)
   * - arc points per configuration on the committed grids (nine arcs, each
       point two transients; the calibration is committed with them and not run
       again)
     - 766, 1105, 1046 at signoff-typical, slow-hot, fast-cold
   * - constraint entries per configuration on the committed grids, each a
       reference and one halving (two runs a pulse probe)
     - 387 at signoff-typical (the only configuration whose latch CI
       characterises), 969 at slow-hot, 279 at fast-cold
   * - constraint refinement per configuration (``make refine``): full searches and
       probe checks, counted again where a split moved a probe's table value
     - behind the driver edge at ``69a1d81``: 387 and 1280 at signoff-typical
       (two split rounds; 10x10 setup, 9x10 hold and 7 pulse breakpoints), 969
       and 3775 at slow-hot (three split rounds; 16x15 setup and hold, 9 pulse),
       279 and 817 at fast-cold (one split round; 8x9 setup, 7x9 hold, 9 pulse).
       Wall time 77 min, 81 min and 53 min, the three side by side as described
       below
   * - two full slow-hot searches, setup and hold with D rising at 5 ns related and
       constrained slew (17 sessions each of two probes, one core)
     - 196.0 s at the fixed 1 ps step, 147.8 s at the step set by the ramp (10 ps
       there), each with 17 sessions that load the model library (8.7 s a load);
       setup -222.27 and -222.02 ps, hold 277.46 and 276.44 ps (0.07 of the
       tolerance)
   * - the latch's characterisation, one core each (capacitance, enable arc and
       constraints)
     - 588 s at signoff-typical in the CI run of ``a860991`` (564 s at
       ``fd54dd1``); 1475 s at slow-hot and 577 s at fast-cold in the CI run of
       ``c4f2451``. On the brackets refined behind the driver edge, 235 s at
       signoff-typical on three workers, 297 s at slow-hot on seven and 673 s at
       fast-cold on one, at ``69a1d81`` on a shared eight-core machine
   * - every other pair, one core each, in ``make -j6 libs JOBS=1`` at
       ``d4c992e``
     - 8 s to 145 s (isobufsrc_4 at slow-hot), 1130 s for the 27 pairs
   * - ``make refine`` with the first two cells, 2 cores
     - 882 s
   * - ``make -j8 refine JOBS=1`` of the delay arcs after each edge got a
       transient of its own (``451b599``), one core a pair
     - 80 s (lsbuf at fast-cold) to 708 s (isobufsrc_4 at slow-hot), 3920 s for
       the 15 pairs other than the latch, 15 min 47 s in all. The latch's target
       also runs its constraint refinement, whose decks had not changed and
       whose full searches were not in the cache, so it was stopped after the
       latch's arcs and the committed brackets kept.
   * - the refinement of the delay arcs behind the driver edge (``eb00cce``), one
       core a pair, the 15 pairs other than the latch by ``make`` six at a time and
       the latch's two arcs by ``arcs.refine`` alone, which leaves its constraint
       brackets as they are
     - 61 s (lsbuf at signoff-typical) to 536 s (isobufsrc_4 at slow-hot), 3451 s
       for the 15 pairs; the latch's arcs 186 s at signoff-typical and 383 s at
       fast-cold
   * - ``make libs records`` after a change of measurement code alone, every deck
       a cache hit, six cores
     - 1 min 43 s (2 min 26 s on four cores at ``4f934b9``); ``make -j8 libs JOBS=1``
       at ``eb00cce`` on the grids just refined, every arc deck a cache hit, 1 min 28 s
   * - the key step of 30 pairs in one process, one core (``make keybench``),
       runs of the code before and after taken in turns on one core of an
       eight-core machine
     - 20.7 s, 20.7 s and 26.0 s at ``31d1822`` against 7.5 s, 9.8 s and 7.7 s at
       ``058bd23`` at a load of 1.7 to 1.8; 32.7 s to 36.4 s against 10.4 s to
       11.6 s at a load of 1.8 to 3.4. Each configuration's model section is now
       expanded once a step, the module sources walked once and the grids and
       brackets parsed once
   * - ``make test JOBS=2`` on two pinned cores of an eight-core machine, in a
       worktree whose result cache holds every deck of the tests
     - pytest 1389.30 s one test at a time at ``31d1822``, 751.80 s on two workers
       at ``53625d1`` (1001.10 s before ngspice was held to one thread), the whole
       target 1487.9 s and 841.7 s, 893 tests each. With the cache cut to the 2981
       entries that a fresh CI clone holds at that step, 1203.22 s
   * - the committed records, 30 pairs
     - 328 kB
   * - the solver report, ``python3 -m egcapwatch solver`` of the three
       configurations on an empty cache, ``JOBS=2`` pinned to two cores (one card
       deck a configuration, and one deck and session a cell with two cells side
       by side), on the code of ``e9e5943``
     - 160 s, 266 s of CPU
   * - CI step ``install``
     - 8 s at ``16180cb`` and ``e62cd0c``, 5 s at ``6ff9479`` (11 s at ``573388d``)
   * - CI step ``keys``, ``make keys`` (the decks of 30 pairs rendered and hashed,
       no ngspice, and the kit's Liberty parsed once for each configuration)
     - 36 s at ``16180cb``, 32 s at ``e62cd0c``, 29 s at ``6ff9479`` on a quiet machine, 77 s at ``573388d``, where a fresh
       clone parses the kit's Liberty first (100 s before, 78 s at ``a860991``)
   * - CI step ``characterise``, ``make -j2 sample JOBS=1``, latch first
     - 365 s at ``16180cb``, whose latch constraints run behind the driver edge
       and repeat only the points stopped on a time step too small, against 1484 s
       at ``a2044a0``, which repeated the whole session of each; 383 s at
       ``e62cd0c``, whose driver edge lasts 2.945 slews against a ramp's
       1.667, and 293 s at ``6ff9479``, both with the other six cores nearly idle, 801 s at
       ``573388d`` with six more cores busy, 743 s before with other work
       on the machine (628 s at ``a860991``, 517 s at
       ``3650a0b``, 606 s at ``fd54dd1`` with both edges in one transient)
   * - CI step ``signoff``, the whole run with the five planted faults
     - 90 s at ``16180cb``, 76 s of them for the faults; 93 s at ``e62cd0c``, 81 s of
       them for the faults; 75 s at ``6ff9479``, 65 s of
       them for the faults; 208 s at ``573388d``, 181 s
       of them for the faults (172 s and 146 s before)
   * - CI step ``tests`` (827 tests, with the direct decks, the held-out delay
       and constraint decks, the standalone constraint decks, the settled-state
       deck, the timed paths, the gate-loaded paths, the edited model library, the
       key step on copies and the solver's decks)
     - 1700 s at ``16180cb`` on two workers, pytest 1654.74 s for 1073 tests; 1698 s
       at ``e62cd0c``, pytest 1641.83 s for 1032 tests, of which
       the 39 gate-loaded path runs take 20 s to 93 s each; 565 s at ``6ff9479`` on two
       workers, pytest 527.96 s for 963 tests; 1280 s
       at ``573388d``, pytest 1182.07 s for 918 tests; 1527 s
       at ``31d1822`` one test at a time, pytest 1435.71 s for 893 tests (1544 s
       before, 1298 s for 732 tests at ``a860991``)
   * - the solver's tests inside the tests step: the committed report written
       again from the three configurations' stage and card decks, the stage deck
       of a copied library with ``sw_vth0`` edited, the second simulation of
       clkinvkapwr_8, and the cards of the hand calculations
     - 124 s, 19 s, 23 s and 7 s
   * - the tests' own decks per configuration in the tests step of
       ``fd54dd1`` (direct, held-out delay and constraint, convergence and timed
       paths)
     - 230 s at signoff-typical, 258 s at slow-hot, 138 s at fast-cold, and 87 s
       for the standalone constraint decks of all three
   * - the gate-loaded paths, 13 paths at three configurations with 12 ns to
       settle, one ngspice run each, ``tests/test_gate_loaded_paths.py``
     - 323 s on four workers with the libraries of ``eb00cce``, beside another
       four-worker run of the same file; 130 s for six paths with 6 ns to settle (4.7 s
       to 13.0 s a run) alone on one core with the libraries of ``c5f0e32``
   * - CI in all, 2 cores
     - 36 min 54 s at ``e62cd0c`` and 16 min 7 s at ``6ff9479``, both with the other
       six cores nearly idle, 39 min 37 s
       at ``573388d`` with six more cores busy, 41 min 9 s at
       ``31d1822`` (42 min 50 s before, 36 min 13 s at ``a860991``)

The same CI at commit ``f1bad49``, with the constraints at a fixed 1 ps step and
slow-hot's setup and hold left out (9 constraint entries there), took 51 min 57 s:
1731 s to characterise, 214 s for signoff and 1159 s for 585 tests. Before the
constraint grids were refined (commit ``053f2e6``, 39 constraint entries a
configuration halved three times) it took 35 min 7 s, and with the first two cells
alone (commit ``e71ff8a``) 9 min 24 s. The refined grids' full searches are far
beyond CI, which is why CI halves committed brackets instead.
