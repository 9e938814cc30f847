SHELL := /bin/bash
PYTHON ?= python3
CELLS := r2r_ladder fb_network ota_main booster_p booster_n cmfb_main bias_casc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := ota_main booster_p booster_n cmfb_main
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout flow crossings benches guesses plotlib gmid sim plots test unit signoff clean
all: netlist

netlist: $(NETLISTS)

# xschem writes the top of each leaf schematic as a .subckt with the pins in the order of the schematic's pin list.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# each script places the kit's device generators and writes CELL.mag with its device cells (named CELL_*) beside it
layout: $(DRAWN:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 || { tail -n 20 $*.log; exit 1; }
	@test -f $@ || { echo "layout/$*.tcl wrote no $@"; exit 1; }

# each block's shortest bench at the crossings, outside CI; the table is committed with the run that made it
crossings: netlist layout
	signoff run signoff/crossings/crossings.toml 2>&1 | tee build/crossings.log
	{ echo "Written by \`make crossings\` (tools/results_table.py from build/signoff/crossings/spec/values.csv)."; echo; \
	  $(PYTHON) tools/results_table.py build/signoff/crossings/spec/values.csv signoff/crossings/crossings.toml; } \
	  > docs/crossings_table.md

build/layout/booster_p.mag build/layout/booster_n.mag: layout/booster_draw.tcl layout/booster_order.tcl

# the sequencer through the kit's stock OpenROAD flow, and its gate netlist as kit cells for ngspice
FLOW_SOURCES := rtl/pomelo_seq.sv flow/run.sh flow/config.mk.in flow/constraint.sdc flow/sta.tcl

flow: build/netlist/pomelo_seq_gates.spice

build/flow/sources.sha256: $(FLOW_SOURCES)
	flow/run.sh build/flow

build/netlist/pomelo_seq_gates.spice: build/flow/sources.sha256 flow/gates_spice.py
	$(PYTHON) flow/gates_spice.py build/flow/results/sky130hd/pomelo_seq/base/6_final.v -o $@

benches:
	$(PYTHON) benches/gen_codes.py

# starting guesses of the DC solution at each locked corner, from the schematic cells
guesses: netlist
	$(PYTHON) tools/guess.py

plotlib:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib numpy

gmid: plotlib
	$(PYTHON) tools/gmid.py

sim: netlist layout plotlib
	$(PYTHON) tools/sim.py

# the datasheet's curves, each from a run at tt that its caption names
plots: netlist layout plotlib
	$(PYTHON) tools/plots.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout flow
	for c in $(CONFIGS); do signoff run $$c; done

test: netlist layout flow
	$(PYTHON) benches/gen_codes.py --check
	$(PYTHON) tools/guess.py --check
	$(PYTHON) -m pytest -q tests
	@# pomelo, the longest, runs beside the others, which run one after another; each keeps its log, printed in
	@# turn when all are done
	@signoff run signoff/pomelo.toml -j 7 --out build/signoff/config_pomelo > build/signoff_pomelo.log 2>&1 & \
	for c in $(filter-out signoff/pomelo.toml,$(CONFIGS)); do n=$$(basename $$c .toml); \
	  signoff run $$c -j 2 --out build/signoff/config_$$n > build/signoff_$$n.log 2>&1; \
	done; wait
	@status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "==== signoff run $$c"; cat build/signoff_$$n.log; \
	  tail -n 1 build/signoff_$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$c: sign-off did not pass or stay open"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
