PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE
PDK := ihp-sg13g2
VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/installed
DOC_STAMP := $(VENV)/installed-doc
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]
NETLIST := build/netlist
LEAVES := hodxo_bias hodxo_osc hodxo_squarer hodxo_ampctl
BENCHES := loopgain kick startup duty pushing power phasenoise system biasstart
GDS := build/gds/hodxo_core.gds
SIMNET := build/extracted/hodxo_core.sim.spice

POWERUP_CORNERS := tt ss_cold

.PHONY: all netlists test pytest rules layout-png curves signoff powerup clean $(addprefix sim-,$(BENCHES))

all: $(VENV_STAMP) netlists $(GDS) $(SIMNET)

# PYTHON ENVIRONMENT
$(VENV_STAMP): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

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

# CORE LAYOUT
# Magic draws the core with the kit's generators; the GDS then gets the resistor layers that Magic leaves off.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
$(GDS): layout/hodxo_core.tcl layout/hodxo_osc.tcl layout/hodxo_squarer.tcl layout/gds_fix.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/hodxo_core.tcl > magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; echo "no GDS from Magic"; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py $@

# EXTRACTED CORE FOR THE BENCHES
# Magic's extraction with each device's parallel fingers merged, shorted dummies, resistor bodies
# and caps under 0.1 fF dropped, so that the macro benches run near the speed of the schematic.
$(SIMNET): $(GDS) $(NETLIST)/hodxo_core.spice layout/sim_netlist.py
	signoff extract signoff/hodxo_core.toml hodxo_core
	python3 layout/sim_netlist.py build/extracted/hodxo_core.spice $@

# CHECKS
test: pytest rules signoff

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

rules: $(GDS)
	$(PYTHON_EXE) layout/rules.py $< hodxo_core

signoff: $(VENV_STAMP) netlists $(GDS) $(SIMNET)
	rm -rf build/points
	signoff run signoff/hodxo_core.toml; core=$$?; signoff run signoff/hodxo.toml && exit $$core

$(addprefix sim-,$(BENCHES)): sim-%: $(VENV_STAMP) netlists $(SIMNET)
	signoff sim signoff/hodxo.toml $* --corner $(CORNER)

# POWER-UP RECORD
# The whole macro from a supply ramp; outside make test, run with -j2. Each run goes on
# until the tail has held within 1 % of its regulated value for 50 us, for at most 1 ms
# (benches/powerup.py), and prints its CPU time per simulated us.
powerup: $(addprefix build/powerup/,$(addsuffix .log,$(POWERUP_CORNERS)))

build/powerup/%.log: $(VENV_STAMP) netlists $(SIMNET) benches/powerup.py benches/powerup.sp
	@mkdir -p $(@D)
	signoff sim signoff/records.toml powerup --corner $* --out build/powerup/$* > $@.part 2>&1
	mv $@.part $@

# LAYOUT PICTURE
layout-png: $(GDS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/plot.py $< doc/hodxo_core_layout.png

# DATASHEET CURVES
# Only this target installs matplotlib into the venv. CI and the benches never import it.
SIGNOFF_RUN ?= build/signoff/hodxo
POWERUP_RUN ?= build/powerup

$(DOC_STAMP): $(VENV_STAMP)
	$(PYTHON) -m pip install -q -e ".[doc]"
	touch $@

curves: $(DOC_STAMP)
	@test -n "$(RUN_LABEL)" || { echo 'name the run, for example RUN_LABEL="signoff run of 2026-12-25 09:40 UTC"'; exit 1; }
	$(PYTHON) doc/curves.py --signoff $(SIGNOFF_RUN) --powerup $(POWERUP_RUN) \
		--run "$(RUN_LABEL)" $(if $(POWERUP_LABEL),--powerup-run "$(POWERUP_LABEL)") --out doc $(CURVES_OPTIONS)

clean:
	rm -rf build
