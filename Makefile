# Fuslo build and benches

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fuslo.toml

.PHONY: all setup test loop signoff bench-% clean

all: setup cosim harness

include rtl/rtl.mk
include model/model.mk

# Install the Python packages
setup: build/python.stamp

build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# Unit tests of the measurement code, the model, the filter and the logic build
test: all
	$(PYTHON) -m pytest -v tests

# Whole transistor loop at typical, with its figures
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/runs/loop_tt

# Whole sign-off run
signoff: all
	$(SIGNOFF) run $(CONFIG)

# One bench at one corner, e.g. make bench-divider CORNER=ss
bench-%: all
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --out build/runs/$*_$(CORNER)

clean:
	rm -rf build
