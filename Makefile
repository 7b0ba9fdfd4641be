# Fuslo build and benches

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fuslo.toml

.PHONY: all setup test model loop signoff layout layout-picture bench-% clean

all: setup cosim harness layout

include rtl/rtl.mk
include model/model.mk

# Install the Python packages
setup: build/python.stamp

build/python.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

# Drawn core and its extraction, fingers merged
layout: build/layout/dco_core.extracted.spice

build/layout/dco_core.gds: layout/dco_core.py build/python.stamp
	$(PYTHON) layout/dco_core.py $@

build/layout/dco_core.extracted.spice: build/layout/dco_core.gds cells/dco_core.sp layout/merge_fingers.py
	$(SIGNOFF) extract signoff/dco_core.toml dco_core -D extracted= --out build/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/dco_core.spice $@

# Picture of the drawn core, through the klayout module of the kit's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-picture: build/layout/dco_core.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/dco_core.gds doc/dco_core_layout.png --width 700

# Unit tests of the measurement code, the model, the filter and the logic build
test: all
	$(PYTHON) -m pytest -v tests

# Run one bench at one corner through signoff, following its output as it goes
# signoff prints its summary only at the end, so the bench's own log is shown while it runs.
define follow
	rm -rf build/runs/$(1)_$(2)
	mkdir -p build/runs
	@$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2) --out build/runs/$(1)_$(2) > build/runs/$(1)_$(2).summary 2>&1 & \
	pid=$$!; \
	tail --pid=$$pid -n +1 -F build/runs/$(1)_$(2)/spec/$(1)/$(2)/command.log 2>/dev/null; \
	wait $$pid; status=$$?; \
	cat build/runs/$(1)_$(2).summary; \
	exit $$status
endef

# Calibration and lock from reset on the model fitted at typical, with its figures
model: all
	$(call follow,model,tt)

# Whole transistor loop at typical, with its figures
loop: all
	$(call follow,loop,tt)

# Whole sign-off run, the drawn core first
signoff: all
	$(SIGNOFF) run signoff/dco_core.toml
	$(SIGNOFF) run $(CONFIG)

# One bench at one corner, e.g. make bench-divider CORNER=ss
bench-%: all
	$(call follow,$*,$(CORNER))

clean:
	rm -rf build
