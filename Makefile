# ----------------------------------------------------------------------------
# Makefile   rigpipe6 build, converter run and checks
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := sha_core sha_ota mdac_bank mdac_ota comparator ladder bias clkgen \
            clkgen_booster clkgen_booster_ps clkgen_decode clkgen_delay_line \
            clkgen_enable clkgen_gate clkgen_strobes clkgen_window \
            mdac_unit mdac_latch mdac_boost mdac_fb mdac_phase mdac_inv \
            ladder_switch ladder_segment ladder_top \
            sha_ota_core sha_ota_cmfb sha_ota_hold sha_ota_run \
            mdac_ota_core mdac_ota_cmfb mdac_ota_hold mdac_ota_run ota_booster \
            sha_phase sha_boost sha_cap sha_gap sha_centre comparator_track
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/rigpipe6.toml

# ---------------------------------------------------------------- default
.PHONY: all
all: converter

# ---------------------------------------------------------------- netlists
.PHONY: netlists
netlists: $(NETLISTS)

# A level's netlist also holds the leaves drawn as its symbols, so any drawing
# change rebuilds every netlist
DRAWINGS := $(wildcard xschem/*.sch xschem/*.sym)

build/xschem/%.spice: xschem/%.sch $(DRAWINGS)
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ---------------------------------------------------------------- logic
build/cosim/rsd_cosim.vvp: rtl/rsd_logic.sv rtl/rsd_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

.PHONY: cosim
cosim: build/cosim/rsd_cosim.vvp

CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
TYPICAL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

build/gates/rsd_logic.spice: rtl/rsd_logic.sv flow/synth.ys tools/gates_to_spice.py
	@mkdir -p build/gates
	ln -sf $(TYPICAL_LIB) build/gates/typical.lib
	TMPDIR=/tmp yosys -q -s flow/synth.ys -l build/gates/synth.log > /dev/null
	python3 tools/gates_to_spice.py build/gates/rsd_logic.v $(CELLS_SPICE) $@

.PHONY: gates
gates: build/gates/rsd_logic.spice

build/gates/kit_cells.spice:
	@mkdir -p build/gates
	echo ".include $(CELLS_SPICE)" > $@

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/sha_core.gds: layout/sha_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/sha_core.log 2>&1
	@grep -q "sha_core: 0 DRC errors in Magic" build/layout/sha_core.log || \
	  { grep "DRC errors" build/layout/sha_core.log; exit 1; }

.PHONY: layout
layout: build/layout/sha_core.gds

# ---------------------------------------------------------------- build all
.PHONY: build
build: netlists cosim gates build/gates/kit_cells.spice layout

# ---------------------------------------------------------------- converter run
# Runs the ramp at the typical corner and prints its codes and errors. The
# rows are judged by `make test`, so a missed row does not fail this target,
# while a simulation that leaves no data does.
RAMP_DATA := build/signoff/rigpipe6.sim.ramp/spec/ramp/tt/ramp.dat

.PHONY: converter
converter: build
	@rm -f $(RAMP_DATA)
	@echo "ramp at tt: one ngspice run of about 30 minutes, elapsed time every minute"
	@start=$$(date +%s); \
	( while sleep 60; do echo "ramp at tt: running for $$(( ($$(date +%s) - start) / 60 )) min"; done ) & \
	ticker=$$!; \
	signoff sim $(CONFIG) ramp --corner tt > build/ramp-tt.log 2>&1; status=$$?; \
	kill $$ticker; \
	cat build/ramp-tt.log; \
	test -s $(RAMP_DATA) || { echo "ramp at tt: the simulation left no data (signoff exit $$status)"; exit 1; }
	SIGNOFF_VDD=1.8 python3 benches/figures.py ramp --list --data $(RAMP_DATA)

# ---------------------------------------------------------------- checks
.PHONY: test unit signoff
test: build unit signoff

unit:
	python3 -m pytest -q tests

signoff: build
	@cat signoff/pending
	signoff run signoff/sha_core.toml | tee build/signoff-sha_core.log
	@tail -n 1 build/signoff-sha_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

.PHONY: clean
clean:
	rm -rf build

# ---------------------------------------------------------------- recorded runs
# Leakage of each block at ff_hot, recorded in doc/leakage.rst
.PHONY: leakage
leakage: build
	signoff sim $(CONFIG) leakage --corner ff_hot

# A burst, power-down and second wake-up at tt and ff_hot, recorded in the README
.PHONY: burst
burst: build
	signoff sim signoff/burst.toml burst --corner tt,ff_hot -j 2 --out build/signoff/burst

# Each block's shortest bench at the crossings of supply, temperature and
# passives that the locked corners miss, recorded in doc/crossings.rst. Every
# run logs its exit status and the loop goes on, so a miss is recorded too.
CROSSINGS     := ss_cold_rclow ss_hot_rclow ff_hot_1v62 ff_cold_1v62 ff_cold_rchigh ff_hot_rchigh
CROSS_BENCHES := sha_loop mdac_loop startup clkgen cmp_offset gain settle

.PHONY: crossings
crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	date > build/crossings/date
	$(MAKE) $(addprefix crossings-,$(CROSSINGS))
	python3 tools/crossings_doc.py build/crossings doc/crossings.rst

# One corner's benches in turn, so `make -j 3 crossings` runs three corners at once
# (CROSS_BENCHES="sha_loop mdac_loop" reruns only those, keeping the other logs)
.PHONY: $(addprefix crossings-,$(CROSSINGS))
$(addprefix crossings-,$(CROSSINGS)): crossings-%:
	@for bench in $(CROSS_BENCHES); do \
	  case $$bench in \
	    clkgen)          extra="--at duty=0.5" ;; \
	    cmp_offset|gain) extra="--samples 0" ;; \
	    *)               extra="" ;; \
	  esac; \
	  command="signoff sim signoff/crossings.toml $$bench --corner $* -j 2 $$extra --out build/crossings/$$bench-$*"; \
	  echo "$$command"; \
	  { echo "command: $$command"; echo "started: $$(date)"; $$command 2>&1; echo "exit status: $$?"; } > build/crossings/$$bench-$*.log; \
	  tail -n 1 build/crossings/$$bench-$*.log; \
	done

# Switch on-resistance over the channel levels at ss_cold, recorded in
# doc/ron.rst
.PHONY: ron
ron: build
	date > build/ron.date
	signoff sim signoff/crossings.toml ron --corner ss_cold -j 2 --out build/ron
	python3 tools/crossings_doc.py --ron build/ron doc/ron.rst
