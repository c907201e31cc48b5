SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
VDD ?=
TEMP ?=
RES ?=
CAP ?=
SEEDS ?= 40
SEED ?=

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := fg_core fg_inswitch fg_outmux fg_servo
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/lvs/%.spice)
# every layout script but the shared procedures draws one cell
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
CONTROLLER := build/fg_testctl.vvp
IVERILOG ?= /usr/local/bin/iverilog
WIRES := build/netlist/fg_core_wires.spice
EXTRACTED := build/extracted/fg_core.spice
EXTRACTIONS := $(CELLS:%=build/extracted/%.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
POINT := --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) $(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP))
SIM := $(PYTHON) tools/sim.py $(POINT)

.PHONY: netlist layout layout-png extract ext-sim sim mc model testmode crossings devices datasheet logic flow packages test signoff clean

netlist: $(NETLISTS) $(EXTRACTIONS) $(WIRES) $(CONTROLLER)

# The controller runs in ngspice through d_cosim. ngspice's Icarus library reads
# files of Icarus 13, the one in /usr/local/bin.
$(CONTROLLER): rtl/fg_testctl.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build/netlist -N $*.spice $<
	@test -s $@

# The LVS netlist leaves out the wire-load capacitors marked lvs_ignore.
build/netlist/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o build/netlist/lvs -N $*.spice $<
	@test -s $@

# drawn cells
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null
	@test -s $@

# The PNGs in doc/ are generated here and committed with their generator.
layout-png: $(CELLS:%=build/layout/%.gds)
	@for cell in $(CELLS); do \
	  $(KLAYOUT_PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png $$(test $$cell = fg_core && echo 900 || echo 500) || exit 1; \
	done

extract: $(EXTRACTIONS)

# Each drawn leaf is extracted in its own configuration.
build/extracted/fg_%.spice: build/layout/fg_%.gds build/netlist/lvs/fg_%.spice signoff/preamp_%.toml
	signoff extract signoff/preamp_$*.toml fg_$*
	@test -s $@

# The benches that build the core from its subcells take its wire loads from the extraction.
$(WIRES): $(EXTRACTED) tools/wireloads.py
	$(PYTHON) tools/wireloads.py $< $@

# simulations
sim: netlist
	@$(SIM) benches/ac.sp | grep -E '^(gain_db|vcm_error_mv|vout_cm_v) ='
	@$(SIM) benches/noise.sp | grep -E '^vn_nv ='
	@$(SIM) benches/devices.sp | grep -E '^(m5_headroom_mv|gm1_ms|gm3_ms) ='

ext-sim: netlist
	@$(PYTHON) tools/ext_sim.py $(POINT)

testmode: netlist
	@$(PYTHON) tools/testmode.py $(POINT) $(if $(SEED),--seed $(SEED))

mc: netlist
	@$(PYTHON) tools/mc.py --corner ss_cold --vdd $(or $(VDD),1.62) --seeds $(SEEDS)

# The model's yield reads the samples of make mc VDD=1.62. mc.py exits 1 when a sample misses
# a limit, which the yield reports, so only a missing table stops the build.
MODEL_SAMPLES := build/model/samples_1.62.csv

$(MODEL_SAMPLES): $(NETLISTS) netlist/first_gauge.spice benches/ac.sp $(wildcard benches/*.spice) tools/mc.py tools/sim.py
	@rm -f $@
	$(PYTHON) tools/mc.py --corner ss_cold --vdd 1.62 --seeds $(SEEDS) --csv $@ || test -s $@

model: netlist $(EXTRACTIONS) $(MODEL_SAMPLES)
	@$(PYTHON) -m fg.model --samples $(MODEL_SAMPLES) --dir build/model/tt

crossings: netlist
	@$(PYTHON) tools/sweep.py crossings

devices: netlist
	@$(PYTHON) tools/sweep.py devices

# The table and plots read the last `make signoff` run and fail when it is missing.
# Their sweeps run two ngspice processes at a time unless JOBS says otherwise.
datasheet: netlist layout-png packages
	@JOBS=$${JOBS:-2} $(PYTHON) tools/datasheet.py

# test controller
logic:
	@$(PYTHON) tools/logic.py

flow:
	@$(PYTHON) tools/flow.py

# checks
packages:
	@$(PYTHON) -c 'import numpy, pytest, matplotlib' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: netlist packages
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/preamp.toml
	@for config in core inswitch outmux servo; do signoff run signoff/preamp_$$config.toml || exit 1; done

clean:
	rm -rf build
