PYTHON ?= python3
CX ?= 1.5p
CORNER ?= tt

LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))

# netlist with undo in memory, because xschem runs started together can exit 1
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic check signoff run clean

all: netlists logic

netlists: $(NETLISTS)

logic: build/logic/cdc_cosim.vvp

build/logic/cdc_cosim.vvp: rtl/cdc_cosim.sv rtl/cdc_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

check: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

run: all
	signoff sim signoff/cdc.toml mean128 --corner $(CORNER) --at cx=$(CX) --samples 0

clean:
	rm -rf build
