# egcapwatch

PYTHON ?= python3
CONFIG ?= signoff-typical
CONFIGS ?= signoff-typical slow-hot fast-cold
CELLS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('configs/cells.toml', 'rb'))['cell']))")
ARC_CELLS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('configs/cells.toml', 'rb'))['cell'] if not c.get('capacitance_only')))")
JOBS ?= $(shell nproc)
RUN ?=
export JOBS RUN

SOURCES := $(wildcard egcapwatch/*.py egcapwatch/decks/*.sp) configs/cells.toml
GRIDS := configs/grids.toml configs/brackets.toml

.PHONY: default all lib libs refine liberty report invariants delta histograms baseline test signoff bench clean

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

define lib_rule
build/lib/$(1)/egcapwatch__$(1).lib: $(foreach cell,$(CELLS),build/results/$(1)/$(cell).json)
	$(PYTHON) -m egcapwatch merge $(1)
endef
$(foreach config,$(CONFIGS),$(eval $(call lib_rule,$(config))))

lib: build/lib/$(CONFIG)/egcapwatch__$(CONFIG).lib

# Start the latch's constraint searches first, the longest jobs, so that make -j
# spreads the rest around them
FIRST_CELLS ?= sky130_fd_sc_hd__lpflow_inputisolatch_1
libs: $(foreach config,$(CONFIGS),$(foreach cell,$(FIRST_CELLS),build/results/$(config)/$(cell).json)) \
	$(foreach config,$(CONFIGS),build/lib/$(config)/egcapwatch__$(config).lib)

all: libs

# Refine, build and copy the libraries into the committed tree
liberty:
	$(MAKE) refine
	$(MAKE) libs
	$(foreach config,$(CONFIGS),mkdir -p liberty/$(config) && cp build/lib/$(config)/egcapwatch__$(config).lib liberty/$(config)/;)

# List moves against AGAINST, a commit, and signoff's largest items where it has run
AGAINST ?=
SIGNOFF_REPORT := build/signoff/egcapwatch/report.json
report: libs
	$(PYTHON) -m egcapwatch report $(CONFIGS) $(if $(AGAINST),--against $(AGAINST)) \
		$(if $(wildcard $(SIGNOFF_REPORT)),--signoff $(SIGNOFF_REPORT)) \
		$(if $(wildcard reports/first-cells.notes.md),--notes reports/first-cells.notes.md)

invariants: libs
	$(PYTHON) -m egcapwatch invariants $(CONFIGS)

# Delta reports of every configuration pair, and error histograms once signoff has run
delta: libs invariants
	$(PYTHON) -m egcapwatch delta signoff-typical slow-hot
	$(PYTHON) -m egcapwatch delta signoff-typical fast-cold
	$(PYTHON) -m egcapwatch delta slow-hot fast-cold

histograms: libs
	$(PYTHON) -m egcapwatch histograms $(CONFIGS)

test: libs invariants
	$(PYTHON) -m pytest -v -ra

# Commit the results tables as the regression baseline, naming the commit they came from
baseline: libs
	$(foreach config,$(CONFIGS),(echo "# Baseline from make libs at commit $$(git describe --always --dirty)"; \
		cat build/results/$(config).csv) > results/$(config).csv;)

signoff: libs
	signoff run signoff/egcapwatch.toml

bench:
	$(PYTHON) scripts/session_benchmark.py

clean:
	rm -rf build
