# egcapwatch

PYTHON ?= python3
CONFIG ?= signoff-typical
CONFIGS ?= signoff-typical slow-hot fast-cold
CELLS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('configs/cells.toml', 'rb'))['cell']))")
JOBS ?= $(shell nproc)
RUN ?=
export JOBS RUN

SOURCES := $(wildcard egcapwatch/*.py egcapwatch/decks/*.sp) configs/cells.toml

.PHONY: default all lib libs liberty report test signoff bench clean

default: lib

# One target a configuration and cell
define cell_rule
build/results/$(1)/$(2).json: configs/$(1).toml $(SOURCES)
	$(PYTHON) -m egcapwatch characterise $(1) $(2)
endef
$(foreach config,$(CONFIGS),$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(config),$(cell)))))

define lib_rule
build/lib/$(1)/egcapwatch__$(1).lib: $(foreach cell,$(CELLS),build/results/$(1)/$(cell).json)
	$(PYTHON) -m egcapwatch merge $(1)
endef
$(foreach config,$(CONFIGS),$(eval $(call lib_rule,$(config))))

lib: build/lib/$(CONFIG)/egcapwatch__$(CONFIG).lib

libs: $(foreach config,$(CONFIGS),build/lib/$(config)/egcapwatch__$(config).lib)

all: libs

# Copy the built libraries into the committed tree
liberty: libs
	$(foreach config,$(CONFIGS),mkdir -p liberty/$(config) && cp build/lib/$(config)/egcapwatch__$(config).lib liberty/$(config)/;)

report: libs
	$(PYTHON) -m egcapwatch report $(CONFIGS)

test: libs
	$(PYTHON) -m pytest -q

signoff: libs
	signoff run signoff/egcapwatch.toml

bench:
	$(PYTHON) scripts/session_benchmark.py

clean:
	rm -rf build
