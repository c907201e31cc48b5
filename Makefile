CORNER ?= tt
VDD ?=
TEMP ?=
SEEDS ?= 40

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CELLS := fg_core fg_inswitch fg_outmux
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lvs/fg_core.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
SIM := $(PYTHON) tools/sim.py --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: netlist layout sim mc test signoff clean

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o build/netlist -N $*.spice $<
	@test -s $@

# The LVS netlist leaves out the wire-load capacitors marked lvs_ignore.
build/netlist/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_ignore 1' -o build/netlist/lvs -N $*.spice $<
	@test -s $@

layout: build/layout/fg_core.gds

build/layout/fg_core.gds: layout/fg_core.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/fg_core.tcl </dev/null
	@test -s $@

sim: netlist
	@$(SIM) benches/ac.sp | grep -E '^(gain_db|vcm_error_mv|vout_cm_v|m5_headroom_v) ='
	@$(SIM) benches/noise.sp | grep -E '^vn_nv ='

mc: netlist
	@$(PYTHON) tools/mc.py --corner ss_cold --vdd $(or $(VDD),1.62) --seeds $(SEEDS)

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/preamp.toml

clean:
	rm -rf build
