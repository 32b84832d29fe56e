# egcapwatch

egcapwatch is a regression bench for the input pin capacitance of the
sky130_fd_sc_hd isolation and always-on cells. It runs ngspice on the kit's own
transistor netlists at named run configurations, writes a Liberty library for every
configuration, and tells you when a change of model file, ngspice option or corner
moves a pin. Every number in its output comes from its own ngspice runs. The shipped
Liberty files serve only as the source of corner conditions, units, thresholds and
index breakpoints, and as the reference that errors are measured against.

## Set-up

You need the sky130A kit under `$PDK_ROOT`, ngspice 45, OpenSTA (`sta`), Yosys and
the sign-off command `signoff` on your `PATH`. The project needs `signoff` as its
sign-off tool: a library is signed off only when the last line of
`signoff run signoff/egcapwatch.toml` reads `SIGNOFF PASS`.

On a fresh machine two commands do the whole set-up. The first installs the package
and characterises the default configuration (signoff-typical), writing
`build/lib/signoff-typical/egcapwatch__signoff-typical.lib`:

    python3 -m pip install -e ".[test]" && make

The second checks every committed record against its decks, characterises the CI
sample of `configs/sample.toml`, writes every library from the fresh and committed
records and passes the tests:

    make test

`JOBS` sets the number of ngspice sessions that one target runs at once (default:
the number of cores), and `RUN` is put in front of every ngspice command, for
example `RUN="srun --ntasks=1"` under Slurm.

## Use

| command | result |
|---|---|
| `make` | every cell characterised at signoff-typical, `build/lib/signoff-typical/egcapwatch__signoff-typical.lib` |
| `make keys` | every committed record `results/CONFIG/CELL.json` checked against the decks, code and breakpoints that it was measured with, with no ngspice run |
| `make sample` | the pairs of `configs/sample.toml` characterised and every library written from the fresh and committed records, as CI does |
| `make libs` | every cell at every configuration of `configs/sample.toml` (signoff-typical, slow-hot, fast-cold) characterised, tables on the committed breakpoints |
| `make records` | every fresh record whose key is current copied to `results/`, where it is committed |
| `python3 -m egcapwatch record CONFIG CELL` | one pair characterised and its record committed |
| `python3 scripts/driver_waveform.py` | the driver edge of every arc and capacitance deck, the median of chains of library cells into plain capacitors, written to `configs/waveform.toml` and `signoff/waveform.toml`, both committed; run `make refine` after it |
| `make refine` | the breakpoints of every arc refined from the kit's and written to `configs/grids.toml`, and the latch's constraint breakpoints refined from the kit's with the brackets of their full searches written to `configs/brackets.toml`, both committed |
| `make invariants` | `reports/invariants.md`, the capacitance invariants of every pin, and the rows of the broken ones for `signoff/pending` |
| `make delta` | `reports/delta/A__B.md` and `.csv` for every configuration pair, with moved and invariant flags; `python3 -m egcapwatch delta --baseline CONFIG` compares a fresh run with `results/CONFIG.csv` |
| `make histograms` | `reports/histograms/CONFIG.*.png` and `.txt`, capacitance error against the kit and, after `make signoff`, delay and slew error from signoff's reference tables |
| `make solver` | `reports/solver.md`, the switch-resistor solver against ngspice for every stage of the six cells, and its capacitance prediction for every input pin, at every configuration |
| `make baseline` | the results tables copied to `results/CONFIG.csv`, the committed regression baseline |
| `make liberty` | every library written from the records, with no ngspice run, and copied to `liberty/`, where it is committed |
| `make report` | `reports/first-cells.md`, the capacitance of every pin against the kit, with signoff's largest arcs items once `make signoff` has run |
| `make report AGAINST=REV` | the same report with every figure's move against the libraries committed at `REV` |
| `make signoff` | `signoff run signoff/egcapwatch.toml` on the built libraries |
| `make test` | the bench's own checks and tests, run by pytest-xdist over `JOBS` workers |
| `make bench` | the session benchmark of `scripts/session_benchmark.py` |
| `make keybench` | the key step of all 30 pairs timed in one process on one core (`KEYBENCH_CORE`, default 0), `scripts/key_step_benchmark.py` |
| `python3 scripts/constraint_step_benchmark.py` | two full latch constraint searches at slow-hot's largest slews, timed at the fixed 1 ps step and at the step set by the ramp (`--config`, `--searches`, `--step` for others) |
| `python3 -m egcapwatch characterise CONFIG CELL --pins A` | one pin measured again, the rest of the cell's record kept |

The cells are listed in `configs/cells.toml` and each run configuration is a file in
`configs/`. Each configuration names its ngspice start-up file, by default the
kit's `libs.tech/ngspice/spinit`, which every run folder gets as `.spiceinit`, so a
`.spiceinit` in your `HOME` changes nothing. Results are cached under `build/cache/`
by the SHA-256 of the start-up text, the fully expanded deck and the ngspice
version, so a second run of an unchanged target reads the cache.

`make libs` measures each table on the breakpoints committed in `configs/grids.toml`,
and each latch constraint, on the constraint breakpoints committed in
`configs/brackets.toml`, by the last halving of the bracket committed there, and
stops, naming `make refine`, when those were found under other decks. After a change
of model library, start-up file, options, netlist, deck template or measurement code
you run `make refine` where `make keys` asks for it, then `make libs records liberty`,
and commit `results/`, `liberty/` and the grids. CI characterises only the pairs of
`configs/sample.toml` and writes the rest of every library from the committed
records, so a stale record fails its first step.

## Speed

Every worker runs one ngspice session that loops over its points, because loading
the sky130 model library costs far more than one transient point.
`scripts/session_benchmark.py` measures this on seven points of clkinvkapwr_8.

| figure | value |
|---|---|
| points | 7 (slews 0.01 ns to 1.5 ns at 26.7 fF), each two runs, one an edge |
| one session looping over the points | 7.59 s |
| one ngspice process a point | 47.69 s |
| ratio | 6.29 |
| model library load | 5.48 s |
| one point inside the session | 0.30 s |

These figures come from one run of `python3 scripts/session_benchmark.py` at
signoff-typical and commit a860991, pinned to one core (`taskset -c 7`) of an 8-core
machine while CI used two other cores and a test run five. Both ways gave the same
delays and slews to 0.001 ps. A run of the same command on the same code a few
minutes earlier (at 9c32f7f) measured the model load at 8.30 s and the whole session
at 7.34 s, so the figure for one point is no finer than the spread of the load. Each run sets its ramp and load with
`alter`.

## Documents

| document | contents |
|---|---|
| `doc/guide.rst` | method, measurements, checks and budgets |
| `doc/design_review.rst` | the findings of the plan's reviews and what shows each fix |
| `reports/first-cells.md` | capacitances and kit errors of every pin, and moves against a commit |
| `reports/invariants.md` | the capacitance invariants of every pin at every configuration |
| `reports/solver.md` | the switch-resistor solver's t50, t10-90 and input capacitance against ngspice, reported and never gated |
| `results/CONFIG.csv` | the regression baseline: every pin's switching, held, transition and written figures |
| `results/CONFIG/CELL.json` | the measured record of every pair, with its measurement key |
| `signoff/pending` | every part of the specification not built yet and every figure not yet met |
