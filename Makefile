# mesa-bulk: build the library from source and sign it off

PYTHON ?= python3
CONFIG := signoff/mesa_bulk.toml

.PHONY: all install library views relations check signoff crosscheck test pending clean

all: install library views

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# everything a build reads; a stamp newer than all of them means the build is current
SOURCES := $(shell find mesa_bulk schematics benches signoff -type f -not -name '*.pyc' -not -path '*/__pycache__/*') \
	pyproject.toml Makefile

library: build/library.stamp

build/library.stamp: $(SOURCES)
	@mkdir -p build
	$(PYTHON) -m mesa_bulk build
	@touch $@

# Liberty from ngspice on the extracted netlists, then Verilog with specify and CDL
views: build/views.stamp

build/views.stamp: build/library.stamp
	$(PYTHON) -m mesa_bulk views
	@touch $@

relations:
	$(PYTHON) -m mesa_bulk relations schematics/*.spice

# CI entry: the build and views where out of date, the whole signoff run, the project's tests, then the open items
check:
	@mkdir -p build
	@date +%s > build/check.start
	$(MAKE) --no-print-directory library relations
	@date +%s > build/check.built
	$(MAKE) --no-print-directory views
	@date +%s > build/check.viewed
	$(MAKE) --no-print-directory signoff crosscheck
	@date +%s > build/check.signed
	$(MAKE) --no-print-directory test
	@date +%s > build/check.tested
	@$(MAKE) --no-print-directory pending
	@$(PYTHON) -c "import pathlib as p; t=[int(p.Path(f'build/check.{s}').read_text()) for s in ('start','built','viewed','signed','tested')]; \
	print(f'check times: build {t[1]-t[0]} s, views {t[2]-t[1]} s, signoff {t[3]-t[2]} s, pytest {t[4]-t[3]} s')"

signoff:
	signoff run $(CONFIG)

# our own comparisons with hand values, read from signoff's figures
crosscheck:
	$(PYTHON) -m mesa_bulk.hand

test:
	$(PYTHON) -m pytest -q

pending:
	@echo "---- signoff/pending (open items) ----"
	@grep -v '^#' signoff/pending | grep -v '^$$' || true
	@echo "---- $$(grep -cv '^#\|^$$' signoff/pending) open items ----"

clean:
	rm -rf build
