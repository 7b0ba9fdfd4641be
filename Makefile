# Fuslo build and benches

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fuslo.toml

.PHONY: all test loop signoff bench-% clean

all: cosim

include rtl/rtl.mk

# Unit tests of the measurement code, the filter and the logic build
test: cosim
	$(PYTHON) -m pytest -v tests

# Whole transistor loop at typical, with its figures
loop: cosim
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Whole sign-off run
signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# One block bench at one corner, e.g. make bench-divider CORNER=ss
bench-%:
	$(PYTHON) benches/devrun.py benches/$*.sp --corner $(CORNER)

clean:
	rm -rf build
