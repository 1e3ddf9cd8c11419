PYTHON ?= python3
CX ?= 1.5p
CORNER ?= tt

LEAVES := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))

# netlist with undo in memory, because xschem runs started together can exit 1
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic layout extracted layout-image check signoff run clean

all: netlists logic layout extracted

netlists: $(NETLISTS)

logic: build/logic/cdc_cosim.vvp

build/logic/cdc_cosim.vvp: rtl/cdc_cosim.sv rtl/cdc_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# Magic writes the generated device cells into the folder it runs in
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl layout/devices.tcl layout/array.tcl layout/oa1.tcl layout/cmfb1.tcl
	@rm -rf build/layout/cells
	@mkdir -p build/layout/cells
	cd build/layout/cells && $(MAGIC) ../../../layout/int1.tcl > ../int1.log 2>&1 </dev/null
	@grep -q '^int1 size' build/layout/int1.log || { cat build/layout/int1.log | grep -i error; echo "layout failed, see build/layout/int1.log"; rm -f $@; exit 1; }

# the drawn block's extraction for the cdc benches, with fingers joined so that ngspice
# evaluates each transistor once
extracted: build/extracted/int1_merged.spice

build/extracted/int1_merged.spice: build/layout/int1.gds signoff/int1.toml spice/int1.sp layout/merge_fingers.py $(NETLISTS)
	signoff extract signoff/int1.toml int1
	$(PYTHON) layout/merge_fingers.py build/extracted/int1.spice $@

layout-image: doc/int1_layout.png

doc/int1_layout.png: build/layout/int1.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@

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

# the corners' crossings on the short benches, two runs at a time
.PHONY: crossings
crossings: netlists logic extracted
	signoff run signoff/crossings.toml -j 2

# overload and bad inputs at the typical corner, recorded in doc/overload.md
.PHONY: overload
overload: netlists logic extracted
	signoff sim signoff/cdc.toml overload_reset --corner tt --out build/overload/reset -j 1
	signoff sim signoff/cdc.toml overload_abort --corner tt --out build/overload/abort -j 1
	signoff sim signoff/cdc.toml convert --corner tt --at cx=0.9p,2.1p --out build/overload/range -j 2

# a whole conversion at the typical corner with enable raised 5 ns after a rising clock edge, as a
# timer on clk raises it, for the datasheet's conversion table
.PHONY: timer-conversion
timer-conversion: netlists logic extracted
	signoff sim signoff/cdc.toml convert --corner tt --at cx=1.5p --at tedge=995n --out build/timer/convert -j 1

# xschem draws a PNG only on a display, so export an SVG in batch and convert it. ImageMagick's SVG
# reader fails after a few hundred uses of a style class and ignores the style sheet's font, so write
# each layer's style inline first and name the font.
XSCHEM_PLOT := xschem -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0'
INLINE_STYLES := awk '/^\.l[0-9]+\{/ { name = substr($$1, 2); sub(/\{.*/, "", name); rule = ""; \
	while ((getline line) > 0 && line !~ /^\}/) { gsub(/^ +/, "", line); rule = rule line }; \
	style[name] = rule; next } \
	match($$0, /class="l[0-9]+"/) { name = substr($$0, RSTART + 7, RLENGTH - 8); \
	if ($$0 ~ / style="/) { sub(/class="l[0-9]+" ?/, ""); sub(/ style="/, " style=\"" style[name]) } \
	else sub(/class="l[0-9]+"/, "style=\"" style[name] "\"") } { print }'

.PHONY: schematic-images
schematic-images: doc/oa1_schematic.png

doc/oa1_schematic.png: xschem/oa1.sch xschem/xschemrc
	@mkdir -p build/images $(HOME)/.xschem
	$(XSCHEM_PLOT) --command 'xschem print svg build/images/oa1.svg 4200 1400' $< >/dev/null
	$(INLINE_STYLES) build/images/oa1.svg > build/images/oa1_inline.svg
	magick -font DejaVu-Sans build/images/oa1_inline.svg -trim +repage -bordercolor white -border 20 \
	  -define png:exclude-chunks=date,time PNG8:$@

clean:
	rm -rf build

# long records of the model, outside CI; each corner's parameters come from a model bench run folder
# (by default CI's) or from a parameter file, for example MODEL_TT=build/work/model_tt
MODEL_RUNS ?= build/signoff/cdc
MODEL_TT ?= $(MODEL_RUNS)
MODEL_SLOW ?= $(MODEL_RUNS)
MODEL_FAST ?= $(MODEL_RUNS)

.PHONY: model-records model-linearity model-offset-gain model-noise
model-records: model-linearity model-offset-gain model-noise

model-linearity:
	@mkdir -p build/model
	$(PYTHON) -m model.records linearity $(MODEL_TT) --corner tt --out build/model/linearity_tt.txt

model-offset-gain:
	@mkdir -p build/model
	$(PYTHON) -m model.records offset-gain tt=$(MODEL_TT) slow=$(MODEL_SLOW) fast=$(MODEL_FAST) --out build/model/offset_gain.txt

# the code's noise over repeated conversions at five capacitances, from a noise bench run folder
NOISE_RUN ?= build/signoff/cdc/spec/noise/tt
model-noise:
	@mkdir -p build/model
	$(PYTHON) -m model.noise --noise $(NOISE_RUN)/oa1_noise/run.log --oa1-loop $(NOISE_RUN)/oa1_loop/run.log \
	  --oa2-loop $(NOISE_RUN)/oa2_loop/run.log --cmp $(NOISE_RUN)/cmp/run.log --chop $(NOISE_RUN)/chopper.log \
	  --points study --conversions 3000 > build/model/noise_tt.txt

# the datasheet's curves from CI's run folders and the model's linearity record
.PHONY: plots
plots: model-linearity
	$(PYTHON) -m doc.plots --spec build/signoff/cdc/spec --sweep build/model/linearity_tt.txt --out doc
