# Timed path

The chain in `chain.v` passes through the six cells of the written library. OpenSTA
times it from the committed Liberty of each configuration, and
`tests/test_timed_paths.py` holds the path delay against the same chain simulated
with ngspice on the kit's transistor netlists. The stages below are the stage
table of `make_spef.py`, which writes both `chain.v` and `chain.spef`.

| instance | cell (sky130_fd_sc_hd__) | arc | tied input | drives | wire (fF) |
|---|---|---|---|---|---|
| iso | lpflow_inputiso1p_1 | A to X | SLEEP = 1'b0 | n1 | 2.0 |
| isobuf | lpflow_isobufsrc_4 | A to X | SLEEP = 1'b0 | n2 | 3.5 |
| buffer | lpflow_clkbufkapwr_2 | A to X | | n3 | 6.0 |
| inverter | lpflow_clkinvkapwr_8 | A to Y | | n4 | 4.5 |
| shifter | lpflow_lsbuf_lh_isowell_tap_1 | A to X | | n5 | 2.5 |
| latch | lpflow_inputisolatch_1 | D to Q | SLEEP_B = 1'b1 | out | |

The port `in` is driven with a 0.1 ns transition and `out` carries 0.005 pF
(`chain.sdc`). The ties are Verilog literals, which OpenSTA reads without a
warning, so no `set_case_analysis` is needed. OpenSTA passes data through a
latch only on a clocked path, so `in` and `out` are constrained to a virtual
clock with zero input and output delay, and the path delay is the data arrival
time at `out`.

Each internal net carries one lumped capacitance at its driver pin, joined to
its load by 1 ohm (`chain.spef`, written by `make_spef.py`). OpenSTA drops the
capacitance of a net whose load pin no resistor reaches. The ngspice chain reads
the same SPEF, so both sides carry the same capacitors and resistors.

## Running

You write the netlist and the SPEF again after a change of `make_spef.py`, and
`--check` compares the committed files with the table:

    python3 sta/make_spef.py

`time.tcl` takes the library, the SDF file and the annotation from the
environment. With `CHAIN_READ=spef` it reads the SPEF, reports the path for a
rising and a falling input and writes the SDF. With `CHAIN_READ=sdf` it reads
that SDF instead and reports again. `CHAIN_VERILOG` and `CHAIN_SPEF` name another
netlist and SPEF, and default to `sta/chain.v` and `sta/chain.spef`.

    CHAIN_LIBERTY=liberty/slow-hot/egcapwatch__slow-hot.lib CHAIN_SDF=chain.sdf \
      CHAIN_READ=spef sta -no_init -no_splash -exit sta/time.tcl

`python3 -m pytest tests/test_timed_paths.py` writes the chain for each library,
runs both OpenSTA steps on it and simulates it with ngspice, at every
configuration. A path delay more than 10% from the ngspice delay fails, as does
any OpenSTA line that carries a warning or an error. The tests fail when
`chain.v` or `chain.spef` differs from the table.

## Left-out cells

A cell whose model misses is left out of its written library and stands on
`signoff/pending` as the row `egcapwatch:liberty:CELL/CONFIG/present`. You write
the chain of such a library into a folder of its own:

    python3 sta/make_spef.py --liberty liberty/slow-hot/egcapwatch__slow-hot.lib \
      --out build/chain/slow-hot

The configuration is taken from the library's name (`egcapwatch__CONFIG`). The
stage of every cell that the library does not hold is dropped, and its input net
drives the next stage directly with the wire of the stage before. When the last
stage is dropped, that net becomes `out`, so with the latch left out the shifter
drives `out` through 2.5 fF. A left-out cell without its row stops the script
with a message that names the missing row, and `--pending` reads another list.
You then time the written files with `CHAIN_VERILOG` and `CHAIN_SPEF`. While the
library holds all six cells, the written files equal `chain.v` and `chain.spef`.

`synth/map.tcl` handles the sample design in the same way. Every output of
`synth/isolation_sample.sv` needs the cells listed at the top of the script (the
latch for `held`, for example), and the output of a left-out cell is dropped
before synthesis when its row stands on the list. abc stops on a library without
an inverter, so a left-out clkinvkapwr_8 drops every output that abc maps.
`MAP_PENDING` names another list than `signoff/pending`.

`tests/test_timed_paths.py` and `tests/test_mapping.py` remove the latch from a
copy of the signoff-typical library, together with the templates that only the
latch used, and hand each check the pending text with and without the latch's
row. With the row, the five-cell chain must pass every check above, with ngspice
at signoff-typical only, and the sample must map without `held`. Without it, or
with the row of another configuration or cell, both must fail.

## Results

The ngspice delay runs from the input's 50% crossing to the output's 50%
crossing. The inverter flips the polarity, so a rising input gives a falling
output. The figures below come from `python3 -m pytest -s tests/test_timed_paths.py
-k path_delay` on the libraries of commit c70c5be.

| configuration | input | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| signoff-typical | rise | 0.7862 | 0.8029 | -2.08% |
| signoff-typical | fall | 0.8047 | 0.7984 | +0.79% |
| slow-hot | rise | 1.2252 | 1.2511 | -2.07% |
| slow-hot | fall | 1.2780 | 1.2686 | +0.74% |
| fast-cold | rise | 0.5786 | 0.5908 | -2.06% |
| fast-cold | fall | 0.6010 | 0.5956 | +0.91% |

The five-cell chain of the signoff-typical copy without the latch gives these
figures.

| configuration | input | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| signoff-typical | rise | 0.5341 | 0.5478 | -2.50% |
| signoff-typical | fall | 0.6941 | 0.6845 | +1.40% |

The SDF read back gives the same arrival at `out`, to the four digits reported,
at every configuration.

`.gitignore` hides `*.spef`, so `chain.spef` must be added with `git add -f`.
