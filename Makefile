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

# Logic through the stock OpenROAD flow to the final report, with its figures
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# Whole sign-off run, the drawn core first
signoff: all
	$(SIGNOFF) run signoff/dco_core.toml
	$(SIGNOFF) run $(CONFIG)

# One bench at one corner, e.g. make bench-divider CORNER=ss
bench-%: all
	$(call follow,$*,$(CORNER))

# Shortest bench of each analog block at the crossings of the ranges, outside CI
# Each corner runs the dco bench, then the other blocks with the divider at the range top plus 5%,
# on one core, two corners at a time. The summaries follow once every corner is done.
CROSSINGS = ss_cold ff_hot_low_supply ss_fast_passives ff_slow_passives

.PHONY: crossings
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@printf '%s\n' $(CROSSINGS) | xargs -P 2 -n 1 sh -c 'mkdir -p build/crossings/$$1; \
		SIGNOFF="$(SIGNOFF)" benches/crossings.sh $$1 build/crossings/$$1 > build/crossings/$$1.log 2>&1; \
		code=$$?; echo $$code > build/crossings/$$1.status; \
		echo "crossings: $$1 finished, exit $$code"' crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
		echo; echo "== $$corner"; \
		cat build/crossings/$$corner.log build/crossings/$$corner/dco.log build/crossings/$$corner/divider.log build/crossings/$$corner/blocks.log || status=1; \
		cat build/crossings/$$corner/dco/spec/table.md build/crossings/$$corner/divider/spec/table.md build/crossings/$$corner/blocks/spec/table.md || status=1; \
		test "$$(cat build/crossings/$$corner.status)" = 0 || status=1; \
	done; \
	exit $$status

# Datasheet plots from fresh runs, at most PLOT_JOBS at once, then the plot scripts
# signoff sim exits non-zero while a bench has rows pending, and the dco deck fails at ss_cold, so
# each run's status is printed and left to the scripts, which judge the logs themselves.
PLOT_JOBS ?= 2
PLOT_RUNS = loop:tt model:tt model:ss dco:tt dco:ss dco:ff dco:ss_cold dco:ff_hot fine:tt fine:ss fine:ff fine:ss_cold fine:ff_hot

.PHONY: plots
plots: all
	rm -rf build/plots
	$(PYTHON) doc/plots/runs.py stamp build/plots
	printf '%s\n' $(PLOT_RUNS) | xargs -P $(PLOT_JOBS) -n 1 bash -c 'bench=$${0%%:*}; corner=$${0##*:}; \
		run=build/plots/$${bench}_$$corner; echo "starting $$bench at $$corner"; \
		TIMEFORMAT="$$bench at $$corner: %U s user, %S s system, %R s wall"; \
		time $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner -j 1 --samples 0 --out $$run > $$run.summary 2>&1; \
		echo "$$bench at $$corner ended with status $$?, summary in $$run.summary"; true'
	$(PYTHON) doc/plots/tuning_curves.py
	$(PYTHON) doc/plots/lock_transient.py
	$(PYTHON) doc/plots/phase_noise.py

clean:
	rm -rf build
