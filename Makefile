PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := sda_ota sda_cmfb sda_feedback sda_bias sda_trim_dac sda_lowpass sda_swap sda_strongarm
NETLISTS := $(LEAVES:%=build/sch/%.spice)
CORNER ?= tt_1v80_27
CONFIG := signoff/sokdiagamp.toml

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt, so it is restored for plain ngspice runs
build/sch/%.spice: sch/%.sch
	@mkdir -p build/sch/raw "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/sch/raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/sch/raw/$*.spice > $@
