# ibsplitvt build and test
SHELL := /bin/bash
PYTHON ?= python3
STAGE := scripts/stage
CONFIG := signoff/ibsplitvt.toml
TOOLS := magic netgen klayout ngspice signoff

.PHONY: all install build views check test tools pytest signoff clean

all: install build

install:
	$(STAGE) install $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

tools:
	scripts/need_tools $(TOOLS)

build: tools
	$(STAGE) build $(PYTHON) -m ibsplitvt build --all

views:
	$(PYTHON) -m ibsplitvt views

check:
	$(PYTHON) -m ibsplitvt check --all

pytest:
	$(STAGE) pytest $(PYTHON) -m pytest tests

signoff:
	$(STAGE) signoff signoff run $(CONFIG)

# Every stage runs and the open items are printed even when a stage fails
test: install tools
	@status=0; \
	$(STAGE) pytest $(PYTHON) -m pytest tests || status=1; \
	$(STAGE) build $(PYTHON) -m ibsplitvt build --all || status=1; \
	$(STAGE) signoff signoff run $(CONFIG) || status=1; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
