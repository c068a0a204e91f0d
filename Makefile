PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]
NETLIST := build/netlist
LEAVES := hodxo_bias hodxo_osc hodxo_squarer hodxo_ampctl
BENCHES := loopgain kick startup duty pushing power system biasstart

.PHONY: all netlists test pytest signoff clean $(addprefix sim-,$(BENCHES))

all: netlists

netlists: $(addprefix $(NETLIST)/,$(addsuffix .spice,$(LEAVES) hodxo_core))

# LEAF SCHEMATICS
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	cd xschem && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl '$(XSCHEM_TCL)' -o ../$(NETLIST) $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

$(NETLIST)/hodxo_ampctl.spice: xschem/hodxo_peakdet.sch xschem/hodxo_ota.sch

# CORE: hand-written level over its two leaves
$(NETLIST)/hodxo_core.spice: spice/hodxo_core.spice $(NETLIST)/hodxo_osc.spice $(NETLIST)/hodxo_squarer.spice
	cat $^ > $@

# CHECKS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: netlists
	signoff run signoff/hodxo.toml

$(addprefix sim-,$(BENCHES)): sim-%: netlists
	signoff sim signoff/hodxo.toml $* --corner $(CORNER)

clean:
	rm -rf build
