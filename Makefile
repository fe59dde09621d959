# bhisti-clock build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bhisti_bias bhisti_pd bhisti_ota bhisti_driver bhisti_vco
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/bhisti_*.tcl))

.PHONY: all netlists seq layout sim test unit signoff crossings convergence datasheet mim_unit flow clean

all: netlists seq layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder. A netlist carries the
# subcells that its sheet places, so a change to any sheet or symbol remakes it.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# drawn blocks, one Magic script each
layout: $(LAYOUTS)

# Magic's load would pick up the cell that an earlier run saved and draw over it, so it goes first
build/layout/%.gds: layout/%.tcl layout/mim_unit.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || \
	  { tail -20 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

doc/%_layout.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# one Cref unit as the kit's PCell and as drawn, each extracted, recorded under runs/mim_unit/
mim_unit:
	@mkdir -p build/mim_unit runs/mim_unit
	rm -f build/mim_unit/*
	cd build/mim_unit && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tools/mim_unit.tcl < /dev/null > magic.log 2>&1
	@[ "$$(grep -c plate_coupling_ff build/mim_unit/mim_unit.txt)" -eq 2 ] || \
	  { tail -20 build/mim_unit/magic.log; exit 1; }
	cp build/mim_unit/mim_unit.txt runs/mim_unit/mim_unit.txt

seq: build/seq/bhisti_seq.spice build/seq/kit_cells.ok

# Every kit cell of the sequencer and the harness must be listed in the configuration, once as an
# extracted [[cell]] and once in the temperature sweep, or it would run without its parasitics.
build/seq/kit_cells.ok: build/seq/bhisti_seq.spice benches/harness.inc signoff/bhisti_clock.toml
	@for cell in $$(grep -oh 'sky130_fd_sc_hd__[a-z0-9_]*' build/seq/bhisti_seq.spice benches/harness.inc | sort -u); do \
	  [ "$$(grep -o "\"$$cell\"" signoff/bhisti_clock.toml | wc -l)" -ge 2 ] || \
	    { echo "$$cell is not listed twice in signoff/bhisti_clock.toml"; exit 1; }; \
	done
	@touch $@

# sequencer, mapped to sky130_fd_sc_hd and written as SPICE
build/seq/bhisti_seq.v: rtl/bhisti_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl -l build/seq/yosys.log

build/seq/bhisti_seq.spice: build/seq/bhisti_seq.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py build/seq/bhisti_seq.v \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@.tmp && mv $@.tmp $@

# accuracy bench at the typical corner
sim: all
	signoff sim signoff/bhisti_clock.toml accuracy --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# sequencer through the stock OpenROAD flow, in build/flow_seq/flow
flow:
	$(PYTHON) tools/flow_seq.py

# Every configuration, whole; the verdict is the last line of each. On this 8-core machine a
# whole-circuit ngspice run costs 1.1 to 1.4 times the CPU time of one alone with four at once,
# 1.5 to 1.6 times with six and about twice with eight (runs/ci_scaling.md). CI is held to its
# CPU minutes first, so it runs four at once and takes longer than with six.
SIGNOFF_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run -j $(SIGNOFF_CORES) $$config"; \
	  signoff run -j $(SIGNOFF_CORES) $$config || exit 1; \
	done

test: clean
	$(MAKE) all
	$(MAKE) unit
	$(MAKE) signoff

# datasheet figures and CPU times from the last whole signoff run
RUN_NAME ?= the last whole run of signoff run signoff/bhisti_clock.toml
PLOTS := plot_startup.png plot_tone.png plot_supply.png plot_temperature.png bhisti_pd_layout.png bhisti_ota_layout.png
datasheet:
	$(PYTHON) tools/plots.py build/signoff/bhisti_clock/spec doc --run "$(RUN_NAME)"
	$(PYTHON) tools/datasheet.py build/signoff/bhisti_clock/spec --config signoff/bhisti_clock.limits.toml \
	  --config signoff/bhisti_clock.toml --run "$(RUN_NAME)" --front doc/datasheet_front.md \
	  --pending signoff/pending --model-corners tt,ss_cold,ff_hot $(addprefix --plot ,$(PLOTS)) > doc/datasheet.md.tmp
	mv doc/datasheet.md.tmp doc/datasheet.md
	$(PYTHON) tools/cpu_times.py build/signoff/bhisti_clock/spec --title "$(RUN_NAME)" > runs/cpu_times.md

# runs outside CI, recorded under runs/crossings/ whatever they print, failures too
CROSSING_CORNERS := ss_cold_rc_low,ss_cold_1v57,ff_hot_1v62,ss_hot,sf,fs
CROSSING_BENCHES := ota transfer plates driver vco
crossings: all
	@mkdir -p runs/crossings
	signoff sim crossings/bhisti_crossings.toml ref --corner $(CROSSING_CORNERS) --samples 0 --at ramp_us=10,1000 \
	  --out build/signoff/crossings.ref > runs/crossings/ref.txt 2>&1 || echo "failed: see runs/crossings/ref.txt"
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/bhisti_crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	    --out build/signoff/crossings.$$bench > runs/crossings/$$bench.txt 2>&1 || echo "failed: see runs/crossings/$$bench.txt"; \
	done
	signoff sim crossings/bhisti_crossings.toml vco_slow_ramp --corner tt,ss_cold,ff_hot,sf,fs --samples 0 \
	  --out build/signoff/crossings.vco_slow_ramp > runs/crossings/vco_slow_ramp.txt 2>&1 || echo "failed: see runs/crossings/vco_slow_ramp.txt"
	@for bench in ripple_clk ripple_half; do \
	  signoff sim crossings/bhisti_crossings.toml $$bench --corner tt --samples 0 \
	    --out build/signoff/crossings.$$bench > runs/crossings/$${bench}_tt.txt 2>&1 || echo "failed: see runs/crossings/$${bench}_tt.txt"; \
	done
	signoff sim crossings/bhisti_crossings.toml restart --corner tt,ff_hot --samples 0 \
	  --out build/signoff/crossings.restart > runs/crossings/restart.txt 2>&1 || echo "failed: see runs/crossings/restart.txt"
	signoff sim crossings/bhisti_crossings.toml lock_slow_ramp --corner tt --samples 0 \
	  --out build/signoff/crossings.lock_slow_ramp > runs/crossings/lock_slow_ramp.txt 2>&1 || echo "failed: see runs/crossings/lock_slow_ramp.txt"

# The whole-circuit decks rerun with the step limit halved, beside the decks as CI runs them. The
# halved decks include a copy of the harness whose tmax is half of the one in benches/harness.inc.
CONVERGE_CORNERS ?= tt,ss_cold,ff_hot
CONVERGE_BENCHES ?= accuracy lock line tone
CONVERGE_DIR ?= runs/convergence
build/convergence/harness.inc: benches/harness.inc
	@mkdir -p build/convergence
	awk '/^\.csparam tmax=[0-9.]+n$$/ { split($$2, value, "="); printf ".csparam tmax=%gn\n", value[2] / 2; halved = 1; next } \
	  { print } END { exit !halved }' $< | \
	  sed -e 's#^\.include \.\./spice/#.include ../../spice/#' -e 's#^\.include \.\./build/#.include ../#' \
	    -e 's#^\.include \([a-z_]*\.inc\)$$#.include ../../benches/\1#' > $@.tmp || \
	  { echo "no tmax in ns to halve in $<"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

build/convergence/%.sp: benches/%.sp
	@mkdir -p build/convergence
	sed -e '/^\.include harness\.inc$$/!s#^\.include \([a-z_]*\.inc\)$$#.include ../../benches/\1#' $< > $@
	@grep -q '^tran \$$&tmax' $@ || { echo "$< does not take its step limit from the harness"; rm -f $@; exit 1; }

convergence: all build/convergence/harness.inc $(patsubst %,build/convergence/%.sp,$(CONVERGE_BENCHES))
	@mkdir -p $(CONVERGE_DIR)
	@for bench in $(CONVERGE_BENCHES); do \
	  signoff sim crossings/bhisti_crossings.toml $$bench $${bench}_half_step --corner $(CONVERGE_CORNERS) --samples 0 \
	    --out build/signoff/convergence.$$bench > $(CONVERGE_DIR)/$$bench.txt 2>&1 || echo "failed: see $(CONVERGE_DIR)/$$bench.txt"; \
	done

clean:
	rm -rf build
