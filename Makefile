XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all netlists test clean

all: netlists
	python3 benches/loop.py --plots doc/plots

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/cells -N $*.spice $<
	@test -s $@

test: netlists
	python3 -m pytest -q tests
	signoff run signoff/clockgen.toml

clean:
	rm -rf build
