# Twin-loop BPSK demodulator

LEAVES := bias balun gilbert summer baldac lpf cmp vco
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlists demo test pytest signoff trim-search lock-edges clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf; xschem can exit 1 with no netlist when HOME lacks .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Main job: the whole demodulator from power-up at tt, with the recovered pattern
demo: netlists
	signoff sim signoff/demod.toml demod --corner tt
	$(PYTHON) -m twinloop.report build/signoff/demod.sim.demod/spec/demod/tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# Production trim through the pins at three corners and two mismatch samples, outside CI
trim-search: netlists
	signoff sim sweeps/trim_search.toml search & \
	signoff sim sweeps/trim_search.toml sample_high --corner tt & \
	signoff sim sweeps/trim_search.toml sample_low --corner tt & \
	wait
	$(PYTHON) -m twinloop.trim_report > doc/trim_search.md

# Lock with the carrier at both edges of the window at ss_cold and ff_hot, two runs at a time, outside CI
lock-edges: netlists
	signoff sim sweeps/lock_edges.toml edge_low -j 1 & \
	signoff sim sweeps/lock_edges.toml edge_high -j 1 & \
	wait
	$(PYTHON) -m twinloop.edge_report > doc/lock_edges.md

clean:
	rm -rf build spec
