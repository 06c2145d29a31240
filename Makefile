XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
VENV := build/venv
PACKAGES := numpy scipy control matplotlib pytest

# benches run python3 from here, so the project's packages come first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES := vco drift fbdiv phase pfd pesample pump bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIME_FORMAT := signoff_cpu user %U system %S

.PHONY: all netlists layout layout-plot test clean typical design-benches crossings

# The model's cold start from reset to lock at tt, from this corner's block measurements. Rows
# still open make signoff sim exit 1, so only the plot below judges these targets.
all: netlists $(VENV)/ready
	-signoff sim benches/design.toml reset --corner tt --out build/first
	python3 benches/plot_reset.py build/first/spec/reset/tt/model_coldstart_params_n16_trace1.log \
		doc/plots/lock_reset_tt.png

# the transistor runs at tt: the loop and the ring, with their plots
typical: netlists $(VENV)/ready
	-signoff sim signoff/clockgen.toml loop vco --corner tt --out build/typical
	python3 benches/plot_lock.py build/typical/spec/loop/tt/settle.raw doc/plots/lock_tt.png \
		--title "settling run, tt, ring fitted to its extracted layout"
	python3 benches/plot_tuning.py build/typical/spec/vco/tt/run.log doc/plots/tuning_tt.png

# single-block benches at tt, outside the sign-off run
design-benches: netlists $(VENV)/ready
	-signoff sim benches/design.toml pfd pesample pump bias outdiv bringup --corner tt --out build/design

# each block's shortest bench at the crossings of the specification's ranges, once outside CI
crossings: netlists $(VENV)/ready
	-for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner; \
	done

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@test -s $@

# The old GDS and netlists go first, so a failed run leaves none that a later check could take for new.
# Magic's flat extraction writes every finger apart, so the fingers are merged before any bench reads it.
layout: build/cells/vco.spice
	rm -rf build/layout
	@test -f layout/vco.tcl || { echo "layout: layout/vco.tcl is missing, so build/layout/vco.gds can't be built" >&2; exit 1; }
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl </dev/null || { rm -f build/layout/vco.gds; exit 1; }
	@test -s build/layout/vco.gds || { echo "layout: magic wrote no build/layout/vco.gds" >&2; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null || { rm -f build/layout/vco_flat.spice; exit 1; }
	@test -s build/layout/vco_flat.spice || { echo "layout: magic wrote no build/layout/vco_flat.spice" >&2; exit 1; }
	python3 layout/merge_fingers.py build/layout/vco_flat.spice build/layout/vco.spice \
		--schematic build/cells/vco.spice || { rm -f build/layout/vco.spice; exit 1; }
	@test -s build/layout/vco.spice || { echo "layout: no build/layout/vco.spice was written" >&2; exit 1; }

# KLayout's Python module is in $PYTHON_EXE, not in the venv
layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "layout-plot: PYTHON_EXE must name the Python that has KLayout's module" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# GNU time gives each sign-off run's CPU with everything it started, Magic, Netgen and KLayout too.
test: netlists layout $(VENV)/ready
	python3 -m pytest -q tests
	mkdir -p build/cpu
	status=0; folders=; times=; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/cpu/$$name.time; \
		/usr/bin/time -f "$(TIME_FORMAT)" -o build/cpu/$$name.time signoff run $$config || status=1; \
		folders="$$folders build/signoff/$$name"; times="$$times --run-time build/cpu/$$name.time"; \
	done; \
	python3 benches/cpu_total.py $$folders $$times || status=1; \
	exit $$status

clean:
	rm -rf build
