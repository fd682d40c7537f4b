# ibsplitvt build and test
SHELL := /bin/bash
PYTHON ?= python3
STAGE := scripts/stage
CONFIG := signoff/ibsplitvt.toml
TOOLS := magic netgen klayout ngspice signoff
PYTEST := $(PYTHON) -m pytest tests
BUILD := $(PYTHON) -m ibsplitvt build --all
SIGNOFF := signoff run $(CONFIG)

.PHONY: all install build views check test tools pytest signoff clean

all: install build

install:
	$(STAGE) install $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

tools:
	scripts/need_tools $(TOOLS)

build: tools
	$(STAGE) build $(BUILD)

views:
	$(PYTHON) -m ibsplitvt views

check:
	$(PYTHON) -m ibsplitvt check --all

pytest:
	$(STAGE) pytest $(PYTEST)

signoff:
	$(STAGE) signoff $(SIGNOFF)

# Every stage runs and the open items are printed even when a stage fails
test: install tools
	@status=0; \
	$(STAGE) pytest $(PYTEST) || status=1; \
	$(STAGE) build $(BUILD) || status=1; \
	$(STAGE) signoff $(SIGNOFF) || status=1; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
