# Timed path

The chain in `chain.v` passes through every cell of the written library. OpenSTA
times it from the committed Liberty of each configuration, and
`tests/test_timed_paths.py` holds the path delay against the same chain simulated
with ngspice on the kit's transistor netlists.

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

You write the SPEF again after a change of `make_spef.py`:

    python3 sta/make_spef.py

`time.tcl` takes the library, the SDF file and the annotation from the
environment. With `CHAIN_READ=spef` it reads the SPEF, reports the path for a
rising and a falling input and writes the SDF. With `CHAIN_READ=sdf` it reads
that SDF instead and reports again.

    CHAIN_LIBERTY=liberty/slow-hot/egcapwatch__slow-hot.lib CHAIN_SDF=chain.sdf \
      CHAIN_READ=spef sta -no_init -no_splash -exit sta/time.tcl

`python3 -m pytest tests/test_timed_paths.py` runs both OpenSTA steps and the
ngspice chain at every configuration. A path delay more than 10% from the ngspice
delay fails, as does any OpenSTA line that carries a warning or an error.

## Results

The ngspice delay runs from the input's 50% crossing to the output's 50%
crossing. The inverter flips the polarity, so a rising input gives a falling
output.

| configuration | input | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|
| signoff-typical | rise | 0.7846 | 0.8029 | -2.28% |
| signoff-typical | fall | 0.8046 | 0.7984 | +0.77% |
| slow-hot | rise | 1.2220 | 1.2511 | -2.33% |
| slow-hot | fall | 1.2780 | 1.2686 | +0.74% |
| fast-cold | rise | 0.5778 | 0.5908 | -2.19% |
| fast-cold | fall | 0.6010 | 0.5956 | +0.91% |

The SDF read back gives the same arrival at `out`, to the four digits reported,
at every configuration.

`.gitignore` hides `*.spef`, so `chain.spef` must be added with `git add -f`.
