XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
VENV := build/venv
PACKAGES := numpy scipy control matplotlib pytest

# benches run python3 from here, so the project's packages come first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists test clean

# rows still open make signoff sim exit 1, so only the plots below judge this target
all: netlists $(VENV)/ready
	-signoff sim signoff/clockgen.toml loop vco --corner tt --out build/typical
	python3 benches/plot_lock.py build/typical/spec/loop/tt/settle.raw doc/plots/lock_tt.png \
		--title "settling run, tt, schematic"
	python3 benches/plot_tuning.py build/typical/spec/vco/tt/run.log doc/plots/tuning_tt.png

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@test -s $@

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

test: netlists $(VENV)/ready
	python3 -m pytest -q tests
	signoff run signoff/clockgen.toml

clean:
	rm -rf build
