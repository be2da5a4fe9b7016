# gomquartzpierce build, benches and sign-off

CORNER ?= tt
CONFIG := signoff/xo32k.toml
CELLS := xo_core xo_load xo_bias xo_reg xo_squarer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

DRAWN := xo_core xo_reg
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test results netlist layout layout-png venv negres stability steady duty powerup off startup-model squarer-tb crossings clean

# every configuration is run, and the check fails at the end if any of them failed
check: netlist layout $(VENV)/done
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	@echo "signoff/pending:"; cat signoff/pending; test -s signoff/pending || echo "(nothing pending)"
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
		name=$$(basename $$config .toml); \
		test ! -d build/signoff/$$name/spec || sh scripts/bench_times.sh build/signoff/$$name/spec; \
	done; exit $$status

# the results table of README.md, from the last make check
results: $(VENV)/done
	$(PYTHON) scripts/results.py

test: $(VENV)/done
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

netlist: $(NETLISTS)

# xschem needs its folder under HOME, and the undo setting to run several at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath build/xschem) -N $*.spice $<
	@test -s $@

layout: $(LAYOUTS)

# one Magic script a drawn block, run in batch from the build folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# layout pictures for the datasheet, drawn by KLayout's Python module
PYTHON_EXE ?= python3
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $*

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# one bench at one corner, for example make steady CORNER=ff_70C
negres stability steady duty powerup off: netlist layout $(VENV)/done
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the squarer alone at tt, ss (1.62 V, 0 C) or ff (1.98 V, 70 C), outside sign-off
BLOCK_CORNER ?= tt
BLOCK_tt := 27 1.8 1.1
BLOCK_ss := 0 1.62 0.85
BLOCK_ff := 70 1.98 1.35
squarer-tb: build/xschem/xo_squarer.spice
	@mkdir -p build/blocks
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set ngbehavior=hsa' > build/blocks/.spiceinit
	set -- $(BLOCK_$(BLOCK_CORNER)); printf '%s\n' \
		'.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(BLOCK_CORNER)' \
		'.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' \
		'.include $(abspath build/xschem/xo_squarer.spice)' \
		".temp $$1" ".param supply=$$2" ".param common=$$3" > build/blocks/corner.spice
	cd build/blocks && ngspice -b $(abspath benches/blocks/xo_squarer_tb.sp) | tee xo_squarer_tb.log | grep RESULT

# the model bench at one corner; its envelope is kept for the datasheet's plot.
# KICK_MV=50 starts it as the transistor run does, into build/model/CORNER_50mv.
KICK_MV ?= 1
MODEL_RUN := build/model/$(CORNER)$(if $(filter-out 1,$(KICK_MV)),_$(KICK_MV)mv)
startup-model: netlist layout $(VENV)/done
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN)/run $(if $(filter-out 1,$(KICK_MV)),--at kick_mv=$(KICK_MV))
	cp $(MODEL_RUN)/run/spec/model/$(CORNER)*/envelope.csv $(MODEL_RUN)/envelope.csv

clean:
	rm -rf build

# once outside CI; writes doc/crossings.md, which is committed with its run named
crossings: netlist layout $(VENV)/done
	$(PYTHON) scripts/crossings.py 3

# xo_ctrl: its logic bench in Icarus and its OpenROAD flow, which have no corners
.PHONY: logic flow
logic flow: netlist layout $(VENV)/done
	signoff sim $(CONFIG) $@

# the routed xo_ctrl for the datasheet, from the GDS of the last make flow
FLOW_GDS := build/signoff/xo32k.sim.flow/spec/flow/tt/flow/results/sky130hd/xo_ctrl/base/6_final.gds
.PHONY: xo_ctrl-png
xo_ctrl-png:
	$(PYTHON_EXE) scripts/xo_ctrl_png.py $(FLOW_GDS) doc/xo_ctrl_layout.png

# schematic pictures for the datasheet, drawn by xschem under a virtual display (xvfb-run, ImageMagick)
.PHONY: schematic-png
schematic-png: $(CELLS:%=doc/%_schematic.png)

doc/%_schematic.png: xschem/%.sch scripts/schematic_png.py
	python3 scripts/schematic_png.py $*

.PHONY: startup-transistor crystal-table supply-sweep duty-sweep noise datasheet-data datasheet-plots startup-plot

# The whole macro on transistors from a 50 mV kick to its settled amplitude at tt,
# about an hour on one core, once outside CI; writes doc/startup_transistor.md
startup-transistor: netlist layout $(VENV)/done
	$(PYTHON) scripts/startup_transistor.py run
	$(PYTHON) scripts/startup_transistor.py report

# negres against the crystal's C0 at tt, ss_0C and ff_70C, outside CI; writes doc/crystal_table.md
crystal-table: netlist layout $(VENV)/done
	$(PYTHON) scripts/crystal_table.py 1

# the steady bench against supply and the duty bench against amplitude at tt,
# ss_0C and ff_70C, outside CI; write doc/supply_sweep.md and doc/duty_sweep.md
supply-sweep: netlist layout $(VENV)/done
	$(PYTHON) scripts/sweeps.py supply 1

duty-sweep: netlist layout $(VENV)/done
	$(PYTHON) scripts/sweeps.py duty 1

# .noise of the macro at its steady bias at tt, ss_0C and ff_70C, outside CI; writes doc/noise.md
noise: netlist layout $(VENV)/done
	$(PYTHON) scripts/noise_report.py

# every datasheet record above, one after the other
datasheet-data: crystal-table supply-sweep duty-sweep noise

# the datasheet's plots in doc/ from the records' files in build/. The start-up
# plot also needs the model's envelopes, so it has a target of its own.
datasheet-plots: $(VENV)/done
	$(PYTHON) scripts/datasheet_plots.py supply c0 duty

startup-plot: $(VENV)/done
	$(PYTHON) scripts/datasheet_plots.py startup
