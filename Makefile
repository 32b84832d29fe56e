# egcapwatch

PYTHON ?= python3
CONFIG ?= signoff-typical
CONFIGS ?= $(shell $(PYTHON) -m egcapwatch pairs --configurations)
SAMPLE ?= $(shell $(PYTHON) -m egcapwatch pairs --sample)
CELLS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('configs/cells.toml', 'rb'))['cell']))")
ARC_CELLS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('configs/cells.toml', 'rb'))['cell'] if not c.get('capacitance_only')))")
JOBS ?= $(shell nproc)
RUN ?=
export JOBS RUN

SOURCES := $(wildcard egcapwatch/*.py egcapwatch/decks/*.sp) configs/cells.toml configs/waveform.toml
GRIDS := configs/grids.toml configs/brackets.toml

.PHONY: default all lib libs sample keys records merge refine liberty report invariants delta \
	histograms solver baseline test signoff bench keybench clean

default: lib

# Refine the breakpoints, one target a configuration and cell
define refine_rule
build/refine/$(1)/$(2).json: configs/$(1).toml $(SOURCES)
	$(PYTHON) -m egcapwatch refine $(1) $(2)
endef
$(foreach config,$(CONFIGS),$(foreach cell,$(ARC_CELLS),$(eval $(call refine_rule,$(config),$(cell)))))

refine: $(foreach config,$(CONFIGS),$(foreach cell,$(ARC_CELLS),build/refine/$(config)/$(cell).json))
	$(PYTHON) -m egcapwatch grids $(CONFIGS)

# Characterise on the committed breakpoints, one target a configuration and cell
define cell_rule
build/results/$(1)/$(2).json: configs/$(1).toml $(SOURCES) $(GRIDS)
	$(PYTHON) -m egcapwatch characterise $(1) $(2)
endef
$(foreach config,$(CONFIGS),$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(config),$(cell)))))

# Write every configuration's library from the records, fresh where this tree has
# characterised a pair and committed for the rest
merge:
	$(foreach config,$(CONFIGS),$(PYTHON) -m egcapwatch merge $(config) &&) true

lib: $(foreach cell,$(CELLS),build/results/$(CONFIG)/$(cell).json)
	$(PYTHON) -m egcapwatch merge $(CONFIG)

# Start the latch's constraint searches first, the longest jobs, so that make -j
# spreads the rest around them
FIRST_CELLS ?= sky130_fd_sc_hd__lpflow_inputisolatch_1
FIRST = $(filter $(foreach cell,$(FIRST_CELLS),%/$(cell)),$(1))
ordered = $(call FIRST,$(1)) $(filter-out $(call FIRST,$(1)),$(1))
ALL_PAIRS := $(foreach config,$(CONFIGS),$(foreach cell,$(CELLS),$(config)/$(cell)))

libs: $(foreach pair,$(call ordered,$(ALL_PAIRS)),build/results/$(pair).json)
	$(MAKE) merge

# Characterise the CI sample afresh and write every library
sample: $(foreach pair,$(call ordered,$(SAMPLE)),build/results/$(pair).json)
	$(PYTHON) -m egcapwatch pairs --sample > /dev/null
	$(MAKE) merge

all: libs

# Check every committed record against the decks that it was measured with
keys:
	$(PYTHON) -m egcapwatch keys

# Commit the fresh records whose keys are current
records:
	$(PYTHON) -m egcapwatch records

# Write the committed libraries from the records, with no ngspice run
liberty: merge
	$(foreach config,$(CONFIGS),mkdir -p liberty/$(config) && cp build/lib/$(config)/egcapwatch__$(config).lib liberty/$(config)/;)

# List moves against AGAINST, a commit, and signoff's largest items where it has run
AGAINST ?=
SIGNOFF_REPORT := build/signoff/egcapwatch/report.json
report: sample
	$(PYTHON) -m egcapwatch report $(CONFIGS) $(if $(AGAINST),--against $(AGAINST)) \
		$(if $(wildcard $(SIGNOFF_REPORT)),--signoff $(SIGNOFF_REPORT)) \
		$(if $(wildcard reports/first-cells.notes.md),--notes reports/first-cells.notes.md)

invariants: sample
	$(PYTHON) -m egcapwatch invariants $(CONFIGS)

# Delta reports of every configuration pair, and error histograms once signoff has run
delta: sample invariants
	$(PYTHON) -m egcapwatch delta signoff-typical slow-hot
	$(PYTHON) -m egcapwatch delta signoff-typical fast-cold
	$(PYTHON) -m egcapwatch delta slow-hot fast-cold

histograms: sample
	$(PYTHON) -m egcapwatch histograms $(CONFIGS)

# The switch-resistor solver against ngspice, stage by stage
solver: sample
	$(PYTHON) -m egcapwatch solver $(CONFIGS)

test: sample invariants
	$(PYTHON) -m egcapwatch keys
	$(PYTHON) -m pytest -v -ra --durations=60 -n $(JOBS)

# Commit the results tables as the regression baseline, naming the commit they came from
# Name the commit before the first table is written, so that the others are not dirty
baseline: sample
	commit=$$(git describe --always --dirty); \
	$(foreach config,$(CONFIGS),(echo "# Baseline from make libs at commit $$commit"; \
		cat build/results/$(config).csv) > results/$(config).csv;)

signoff: sample
	signoff run signoff/egcapwatch.toml

bench:
	$(PYTHON) scripts/session_benchmark.py

# Time the key step of every pair on one core, core 0 unless KEYBENCH_CORE names another
KEYBENCH_CORE ?= 0
keybench:
	taskset -c $(KEYBENCH_CORE) $(PYTHON) scripts/key_step_benchmark.py

clean:
	rm -rf build
