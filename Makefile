# ibsplitvt build and test
SHELL := /bin/bash
PYTHON ?= python3
STAGE := scripts/stage
CONFIG := signoff/ibsplitvt.toml
TOOLS := magic netgen klayout ngspice signoff openroad yosys iverilog vvp
PYTEST := $(PYTHON) -m pytest tests --ignore=tests/built
BUILT := $(PYTHON) -m pytest tests/built
BUILD := $(PYTHON) -m ibsplitvt build --all
CHAR := $(PYTHON) -m ibsplitvt char --all --corner tt --corner ss
BLOCK := $(PYTHON) -m ibsplitvt block crc16
BLOCK_PERIOD := $(PYTHON) -m ibsplitvt block crc16 --shortest-period
SIGNOFF := signoff run $(CONFIG)

.PHONY: all install build char block block-period views check test tools pytest built signoff clean

all: install build char

install:
	$(STAGE) install $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

tools:
	scripts/need_tools $(TOOLS)

build: tools
	$(STAGE) build $(BUILD)

char: build
	$(STAGE) char $(CHAR)

# Both builds of the CRC-16 block, from RTL to routed GDS, and doc/block.rst under build/
block: build
	$(STAGE) block $(BLOCK)

# Shortest period of each build at ss, by bisection; outside CI, because it routes each build
# about eight times. make views copies build/doc/block_period.json to doc/.
block-period: build
	$(STAGE) block-period $(BLOCK_PERIOD)

views:
	$(PYTHON) -m ibsplitvt views

check:
	$(PYTHON) -m ibsplitvt check --all

pytest:
	$(STAGE) pytest $(PYTEST)

# Checks of the characterised figures against hand calculations
built:
	$(STAGE) built $(BUILT)

signoff:
	$(STAGE) signoff $(SIGNOFF)

# Every stage runs and the open items are printed even when a stage fails
test: install tools
	@status=0; \
	$(STAGE) pytest $(PYTEST) || status=1; \
	$(STAGE) build $(BUILD) || status=1; \
	$(STAGE) char $(CHAR) || status=1; \
	$(STAGE) built $(BUILT) || status=1; \
	$(STAGE) block $(BLOCK) || status=1; \
	$(STAGE) signoff $(SIGNOFF) || status=1; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
