SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY_TT := $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_VERILOG := $(CELL_LIBRARY)/verilog/primitives.v $(CELL_LIBRARY)/verilog/sky130_fd_sc_hd.v
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlist logic logic-bench flow trim-sweep model-tables layout layout-png plots test sim check clean
all: netlist logic

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so its log is searched for errors
build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice build/log
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/spice --tcl 'set top_is_subckt 1' $< > build/log/$*.xschem.log 2>&1
	@! grep -i -E 'error|not found|cannot' build/log/$*.xschem.log
	@! grep -q 'IS MISSING' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

logic: build/spice/ctrl.spice build/logic/ctrl.v build/spice/boost_loop.spice build/spice/logicrail_loop.spice

# the loop bench breaks FB between the divider and the amplifier for its injection
build/spice/boost_loop.spice: top/boost.spice
	@mkdir -p build/spice
	sed -e 's/^\.subckt boost \(.*\)$$/.subckt boost_loop \1 FB FB_EA/' \
	    -e 's/^xea VDD VSS FB REFSS/xea VDD VSS FB_EA REFSS/' \
	    -e 's/^\.ends boost$$/.ends boost_loop/' $< > $@
	@grep -q '^xea VDD VSS FB_EA REFSS' $@ && grep -q '^.subckt boost_loop .* FB FB_EA$$' $@

# the rail's loop bench breaks FB between the divider and the input pair
build/spice/logicrail_loop.spice: build/spice/logicrail.spice
	@mkdir -p build/spice
	sed -e 's/^\.subckt logicrail \(.*\)$$/.subckt logicrail_loop \1 FB FB_AMP/' \
	    -e 's/^XM7 MIRROR FB /XM7 MIRROR FB_AMP /' \
	    -e 's/^\.ends$$/.ends logicrail_loop/' $< > $@
	@grep -q '^XM7 MIRROR FB_AMP ' $@ && grep -q '^.subckt logicrail_loop .* FB FB_AMP$$' $@

build/logic/ctrl.json build/logic/ctrl.v: rtl/ctrl.sv rtl/synth.ys
	@mkdir -p build/logic
	sed 's#{{LIBERTY}}#$(LIBERTY_TT)#g' rtl/synth.ys > build/logic/synth.ys
	yosys -q -s build/logic/synth.ys -l build/logic/synth.log

CTRL_PORTS := CLK PD BIAS_OK PG READY RUN HOLD CK_RUN

build/spice/ctrl.spice: build/logic/ctrl.json scripts/logic_spice.py
	@mkdir -p build/spice
	$(PYTHON) scripts/logic_spice.py --ports "$(CTRL_PORTS)" build/logic/ctrl.json $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@

# each bench prints its own failure count: the reset test on the RTL and on the gates, then the
# bench around the model, whose expected input errors are left out of the output
logic-bench: build/logic/ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/rtl_tb.vvp -s ctrl_tb $(KIT_VERILOG) rtl/ctrl.sv tests/logic/ctrl_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/logic/gate_tb.vvp -s ctrl_tb $(KIT_VERILOG) build/logic/ctrl.v tests/logic/ctrl_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 '-DBOOST_PARAMS="params/tt_table.svh"' -I model -o build/logic/model_tb.vvp -s model_tb $(KIT_VERILOG) rtl/ctrl.sv model/boost.sv tests/logic/model_tb.sv
	vvp -n build/logic/rtl_tb.vvp | grep -v finish
	vvp -n build/logic/gate_tb.vvp | grep -v finish
	vvp -n build/logic/model_tb.vvp | grep -v -e finish -e '^ERROR: model/boost.sv' -e '^ *Time: '

# the model's table of each process from the model bench's block runs at -40, 27 and 85 C and 1.62, 1.8 and
# 1.98 V, outside CI; the netlist, the header to check against and ngspice's settings come from a run of the
# model bench at tt, which also rewrites model/params/tt.svh; its verdict is not needed here, because a bench
# that fails (on a table that no longer matches, for one) still leaves the netlist
MODEL_RUN := build/model_tables/run
MODEL_NETLIST := $(MODEL_RUN)/spec/model/tt/cells.spice

$(MODEL_NETLIST): $(NETLISTS) build/layout/core.gds build/spice/ctrl.spice benches/model.py
	rm -rf $(MODEL_RUN)
	nice -n 19 signoff sim signoff/boost.toml model --corner tt --out $(MODEL_RUN); test -f $@

model-tables: $(MODEL_NETLIST)
	nice -n 19 $(PYTHON) benches/model_tables.py --run $(MODEL_RUN) --jobs 3

# the trim tester on the model with each process's table; its plot needs matplotlib (Debian's
# python3-matplotlib), which CI does not install because this target is not in CI
# the transistors' codes, where their trim bench was run, go in as TRANSISTOR_CODES="tt=8 ss_cold=9" with
# TRANSISTOR_SOURCE saying where they were read; the source goes in single quotes, so that a command named
# in backquotes is not run by the shell
TRANSISTOR_CODES ?=
TRANSISTOR_SOURCE ?=
trim-sweep:
	$(PYTHON) scripts/trim_sweep.py $(foreach code,$(TRANSISTOR_CODES),--transistor $(code)) \
	    $(if $(TRANSISTOR_SOURCE),--transistor-source '$(subst ','\'',$(TRANSISTOR_SOURCE))') --doc doc/trim_sweep.md --plot doc/trim_sweep.png

# the project's gate netlist of the logic through the kit's stock OpenROAD flow, under build/flow
flow: build/logic/ctrl.v
	bash flow/run.sh

# datasheet plots of the wake at three corners and the load step at tt
# matplotlib comes from Debian's python3-matplotlib. CI makes no plots, so .ci/run does not install it.
PLOT_PYTHON ?= /usr/bin/python3

plots: all layout
	signoff sim signoff/boost.toml wake --corner tt,ss_cold,ff_hot --samples 0 -j 2
	signoff sim signoff/boost.toml load --corner tt --samples 0
	$(PLOT_PYTHON) scripts/plots.py

test: all
	$(PYTHON) -m pytest -q tests

sim: all
	signoff sim signoff/boost.toml regulate --corner tt --samples 0

# magic exits 0 when the script stops on a Tcl error, so the GDS is removed first and looked for after
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout build/log
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/log/core.magic.log 2>&1
	@test -s $@ || { echo "no $@, see build/log/core.magic.log"; exit 1; }

layout-png: build/layout/core.gds scripts/layout_png.py
	klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r scripts/layout_png.py

check: test layout
	signoff run signoff/boost.toml
	signoff run signoff/core.toml

clean:
	rm -rf build
