PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := sda_ota sda_cmfb sda_feedback sda_bias sda_trim_dac sda_lowpass sda_swap sda_strongarm
NETLISTS := $(LEAVES:%=build/sch/%.spice) build/sch/sda_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CAL_LIBRARY := build/cal/sda_cal_cosim.so
CONFIG := signoff/sokdiagamp.toml
CORNER ?= tt_1v80_27
SAMPLES ?= 6
PACKAGES := python3-pytest python3-numpy python3-matplotlib python3-pil patch

.PHONY: packages logic-par all netlists cm-term cm-tail tb mc loops test unit cal-tb cal-cosim reset flow logic signoff layout picture curves bench-curves offset-histogram sweep clean
all: netlists bench/held_code.inc $(CAL_LIBRARY) build/layout/sda_core.gds

netlists: $(NETLISTS)

sch/sda_feedback.sch: sch/sda_feedback.py
	cd sch && python3 sda_feedback.py

sch/sda_trim_dac.sch: sch/sda_trim_dac.py
	cd sch && python3 sda_trim_dac.py

bench/held_code.inc: bench/held_code.py
	python3 bench/held_code.py

# xschem comments out the top cell's .subckt and its continuation lines, so they are restored for plain ngspice runs
build/sch/%.spice: sch/%.sch
	@mkdir -p build/sch/raw "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/sch/raw $< > /dev/null
	sed -e '/^\*\*\.subckt /,/^[^*]/s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/sch/raw/$*.spice > $@

# the core for LVS: its three leaves and the subcircuit that joins them
build/sch/sda_core.spice: build/sch/sda_ota.spice build/sch/sda_cmfb.spice build/sch/sda_feedback.spice spice/sda_core.spice
	cat $^ > $@

build/layout/sda_core.gds: layout/sda_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout.log 2>&1 || (tail build/layout.log; exit 1)
	test -s $@

# vlnggen names its library after a .v source only, so the .sv build comes out as .so and is renamed.
# The test stops the build if verilator orders the two output ports otherwise than the node list in
# spice/sda_logic.spice. Clearing the flag variables keeps -march=native out of verilator's make.
$(CAL_LIBRARY): rtl/sda_cal_cosim.sv rtl/sda_cal.sv
	rm -rf build/cal
	mkdir -p build/cal
	cd build/cal && env -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS ngspice vlnggen -- --top-module sda_cal_cosim $(addprefix ../../,$^) > vlnggen.log 2>&1
	test "$$(grep VL_DATA build/cal/_obj_dir/outputs.h | tr '\n' ' ')" = "VL_DATA(16,control,8,0) VL_DATA(,therm,30,0) "
	mv build/cal/.so $@

# the distribution's python3 is externally managed, so what the scripts import comes from apt
packages:
	@python3 -c 'import pytest, numpy, matplotlib, PIL' 2> /dev/null && command -v patch > /dev/null || \
	  { apt-get update -qq && apt-get install -y -qq $(PACKAGES) > /dev/null; }
	@python3 -c 'import pytest, numpy, matplotlib, PIL' || { echo "python3 on PATH lacks $(PACKAGES): put the distribution's python3 first on PATH" >&2; exit 1; }

# the offset shift per 0.1 V of input common mode from the feedback strings' mismatch, with ideal virtual grounds
cm-term: build/sch/sda_feedback.spice
	python3 sch/sda_feedback_cm.py $< build/cm_term

tb: all
	signoff sim $(CONFIG) tb --corner $(CORNER)

mc: all
	signoff sim $(CONFIG) cal cm conversion --schematic --corner $(CORNER) --samples $(SAMPLES)

loops: all
	signoff sim $(CONFIG) loops --corner $(CORNER)

cal-tb:
	tests/run_cal_tb.sh

logic:
	bench/logic.sh

# the logic bench's parameters, generated from the model bench at tt_1v80_27 and committed
logic-par: all
	signoff sim $(CONFIG) model --corner tt_1v80_27 --out build/signoff/logic-par
	python3 bench/logic_par.py build/signoff/logic-par/spec/model/tt_1v80_27

cal-cosim: $(CAL_LIBRARY)
	tests/run_cal_cosim.sh

reset:
	bench/reset.sh

flow:
	flow/run.sh

unit: packages
	python3 -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: all unit cal-tb cal-cosim signoff

# the drawn core signed off alone, then the benches that judge it inside the amplifier, extracted
LAYOUT_BENCHES := gain thd noise loops
layout: all build/layout/sda_core.gds
	signoff run signoff/sda_core.toml --out build/signoff/layout.core
	signoff sim $(CONFIG) $(LAYOUT_BENCHES) --corner $(CORNER) -j 2 --out build/signoff/layout.benches

# layout/sda_core.png is committed; KLayout's Python module draws it
picture: build/layout/sda_core.gds
	$${PYTHON_EXE:-python3} layout/picture.py $< layout/sda_core.png

# the datasheet's curves in doc/curves/, committed; the histogram waits for the offset sweep's CSV
CURVE_RUNS := build/signoff/curves
SWEEP_OFFSETS ?= doc/sweep_offsets.csv
SWEEP_LABEL ?= model, $(CORNER)
curves: bench-curves offset-histogram

bench-curves: all packages
	signoff sim $(CONFIG) loops thd cm --corner $(CORNER) -j 2 --out $(CURVE_RUNS)
	python3 -m doc.curves --loops $(CURVE_RUNS)/spec/loops/$(CORNER) --thd $(CURVE_RUNS)/spec/thd/$(CORNER)_vicm_0.4 \
	  --cm $(CURVE_RUNS)/spec/cm/$(CORNER)_sample_*

offset-histogram: packages
	python3 -m doc.curves --offsets $(SWEEP_OFFSETS) --sweep-label '$(SWEEP_LABEL)'

# the tail rows' 200 samples at ss_1v62_m40, too long for CI, recorded with the sentence that names the run
TAIL_RUN := build/signoff/cm-tail
TAIL_HEADING ?= $(error give TAIL_HEADING, the sentence that names the run)
cm-tail: all packages
	signoff sim $(CONFIG) cm --corner ss_1v62_m40 -j 4 --out $(TAIL_RUN)
	python3 doc/cm_tail.py --heading '$(TAIL_HEADING)' $(TAIL_RUN)/spec

# long model runs at the four corners, recorded in doc/sweep.rst and doc/sweep_offsets.csv
sweep: all
	python3 model/sweep.py
	$(MAKE) offset-histogram SWEEP_LABEL='model with noise, four corners'

clean:
	rm -rf build

# figures quoted in the README, each from its own deck or netlist; the terms and strings print markdown tables
.PHONY: cm-terms feedback-strings wire-caps
CORE_RUN ?= build/signoff/layout.core
cm-terms: netlists
	python3 bench/cm_terms.py $(CORNER) build/cm-terms/$(CORNER)

feedback-strings: netlists
	python3 bench/feedback_strings.py $(CORNER) build/feedback-strings/$(CORNER)

# the extraction that signoff simulates, left by signoff run signoff/sda_core.toml (make layout) in CORE_RUN
wire-caps:
	python3 bench/wire_caps.py $(CORE_RUN)/netlists/sda_core.spice
