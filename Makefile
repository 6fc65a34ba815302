# Bukira build, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl logic layout extract test check receiver signoff tia-sweep crossings clean \
	comparator-offset-run sampling-instant-run

all: netlists rtl logic layout extract

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

rtl: build/rtl/bukira_cal.vvp

build/rtl/bukira_cal.vvp: rtl/bukira_cal.sv rtl/bukira_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s bukira_cal_cosim -o $@ $^

logic: build/logic/bukira_cal_gates.spice

build/logic/bukira_cal_gates.spice: rtl/bukira_cal.sv scripts/synth_logic.ys scripts/netlist_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys
	$(PYTHON) scripts/netlist_to_spice.py build/logic/bukira_cal.json $(KIT_SPICE) bukira_cal $@

test: all
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

receiver: all
	signoff sim signoff/bukira.toml receiver --corner tt

signoff: all
	signoff run signoff/bukira.toml

# recorded in doc/tia_sweep.rst; plain ngspice outside CI, with the sign-off
# tool's corner models, supply and temperature (CORNER = tt, ss_cold or ff_hot)
CORNER ?= tt
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
tia-sweep: netlists
	@mkdir -p build/tia_sweep
	@case "$(CORNER)" in \
	  tt) set -- tt nom nom res_typical__cap_typical 1.8 27 ;; \
	  ss_cold) set -- ss high high res_high__cap_high 1.62 -40 ;; \
	  ff_hot) set -- ff low low res_low__cap_low 1.98 85 ;; \
	  *) echo "unknown corner $(CORNER)"; exit 1 ;; \
	esac; \
	{ echo "* $(CORNER)"; \
	  for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $$p"; done; \
	  echo ".include $(MODELS)/continuous/parameters_fet_$$1.spice"; \
	  echo ".include $(MODELS)/continuous/parameters_res_$$2.spice"; \
	  echo ".include $(MODELS)/continuous/parameters_cap_$$3.spice"; \
	  for m in global fet bjt diodes resistors capacitors; do echo ".include $(MODELS)/continuous/models_$$m.spice"; done; \
	  echo ".include $(MODELS)/corners/$$1.spice"; \
	  echo ".include $(MODELS)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(MODELS)/rescap/$$4.spice"; \
	  echo ".include $(MODELS)/rescap/$$4__lin.spice"; \
	  echo ".temp $$6"; \
	  echo ".param vdd=$$5"; } > build/tia_sweep/corner.spice
	cd benches && ngspice -b tia_sweep.sp > ../build/tia_sweep/$(CORNER).log 2>&1
	@grep -E '^(code|replica|zero|device|g2_slope|iip3|best|window)' build/tia_sweep/$(CORNER).log || true

# each block's shortest bench at the crossings of the specification's ranges;
# outside CI, recorded in doc/crossings.rst
CROSSINGS := ss_hv_cold ff_lv_hot ff_hv_cold ss_low_rc ff_high_rc
CROSSING_BENCHES := clockgen rsw stability noise powerdown dac detector
crossings: all
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 \
	    || { echo "$$bench at $$corner: run failed"; status=1; }; \
	  grep -E "^($$bench $$corner:|row )" build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# core layout in Magic, then its finger-merged extraction for the benches
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || (tail -20 build/layout/core.log; false)
	@test -s $@

# Magic's own parallel-device merging: one device per finger would more than
# double the sign-off's CPU time
extract: build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds layout/extract.tcl
	$(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 || (tail -20 build/layout/extract.log; false)
	@grep -q '^.ends' $@

# detector runs on a patched copy under build/runs, outside CI, recorded in
# doc/detector.rst
comparator-offset-run:
	sh scripts/recorded_run.sh comparator_offset tests/runs/comparator_offset.patch calibration tt

sampling-instant-run:
	sh scripts/recorded_run.sh sampling_instant tests/runs/sampling_instant.patch calibration tt

clean:
	rm -rf build

# The project's test command: build, known-answer and script tests, then the
# whole sign-off of the drawn core (beside the receiver's, to save wall time)
# and of the receiver. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN
# passes CI while every miss is on signoff/pending.
check: all
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@echo "signoff run signoff/core.toml (in the background) and signoff/bukira.toml"
	@signoff run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	  signoff run signoff/bukira.toml 2>&1 | tee build/signoff.log; \
	  wait $$core; cat build/signoff_core.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
