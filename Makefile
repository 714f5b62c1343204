# Twin-loop BPSK demodulator

LEAVES := bias balun gilbert summer baldac lpf cmp vco
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN := $(filter-out lib leaf core rows,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds) $(if $(wildcard layout/core.tcl),build/layout/core.gds)

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all netlists layout extract layout-plot demo test pytest signoff crossed trim-search lock-edges powerup clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf; xschem can exit 1 with no netlist when HOME lacks .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# The summer and the DAC share the row drawing procedures
build/layout/summer.gds build/layout/baldac.gds build/layout/core.gds: layout/rows.tcl

# Draw each leaf in Magic; a script error leaves no GDS, and stdin is closed so that Magic exits
build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/leaf.tcl layout/gds_fix.py
	@mkdir -p build/layout
	@rm -f $@
	LEAF=$* $(MAGIC) layout/leaf.tcl </dev/null
	@test -s $@ || { echo "no layout written for $*"; exit 1; }

build/layout/core.gds: layout/core.tcl layout/lib.tcl layout/gds_fix.py $(DRAWN:%=layout/%.tcl) $(NETLISTS)
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/core.tcl </dev/null
	@test -s $@ || { echo "no layout written for core"; exit 1; }

# Simulation netlist of the drawn core: Magic's extraction through signoff, dummies dropped and units gathered
CORE_LEAVES := gilbert summer baldac lpf cmp
extract: build/extracted/core_sim.spice

build/extracted/core_sim.spice: build/layout/core.gds cells/core.spice twinloop/merge.py $(NETLISTS)
	signoff extract layout/extract.toml core
	$(PYTHON) -m twinloop.merge build/extracted/core.spice $@ cells/core.spice $(CORE_LEAVES:%=build/netlist/%.spice)

# Picture of the drawn core for the README, committed with this generator
layout-plot: build/layout/core.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds doc/core_layout.png \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Main job: the whole demodulator from power-up at tt, with the recovered pattern
demo: netlists
	signoff sim signoff/demod.toml demod --corner tt
	$(PYTHON) -m twinloop.report build/signoff/demod.sim.demod/spec/demod/tt

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration side by side, so that the long demodulation run starts at once, then print
# each log whole
signoff: netlists layout extract
	@mkdir -p build/logs; status=0; pids=; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

test: pytest signoff

# Crossed corners (process, supply, temperature and passives combined as the locked corners do not), on the
# schematic, outside CI; a miss still writes the table, and the run's verdict stands in it
CROSSED_JOBS ?= 8
crossed: netlists
	-signoff run sweeps/crossed.toml -j $(CROSSED_JOBS)
	$(PYTHON) -m twinloop.crossed_report build/signoff/crossed $$(git rev-parse --short HEAD) > doc/crossed.md

# Production trim through the pins at three corners and two mismatch samples, outside CI
trim-search: netlists
	signoff sim sweeps/trim_search.toml search & \
	signoff sim sweeps/trim_search.toml sample_high --corner tt & \
	signoff sim sweeps/trim_search.toml sample_low --corner tt & \
	wait
	$(PYTHON) -m twinloop.trim_report > doc/trim_search.md

# Lock with the carrier at both edges of the window at ss_cold and ff_hot, two runs at a time, outside CI
lock-edges: netlists layout extract
	signoff sim sweeps/lock_edges.toml edge_low -j 1 & \
	signoff sim sweeps/lock_edges.toml edge_high -j 1 & \
	wait
	$(PYTHON) -m twinloop.edge_report > doc/lock_edges.md

# Whole macro from power-up at the three corners, both temperature ends, three carriers and a late carrier, outside CI
POWERUP_JOBS ?= 8
powerup: netlists layout extract
	-signoff sim sweeps/powerup.toml present_2400 present_2450 present_2500 arriving_2400 arriving_2500 \
	  -j $(POWERUP_JOBS) --out build/signoff/powerup
	$(PYTHON) -m twinloop.powerup_report > doc/powerup.md

clean:
	rm -rf build spec
