#-------------------------------------------------------------------------------
# Makefile              tables, allocation, logic, typical run and tests
#-------------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := build/venv
PINNED  := numpy==2.4.6 pytest==8.3.4 gdstk==1.0.2 matplotlib==3.10.0
CONFIG  := signoff/coamic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := noise thd stability pga_gain supply gains chain chop_preamp

.PHONY: all venv tables allocation layout extraction layout-plots flow logic tt results plots crossings crossing-again records model-records test pytest signoff clean

# The pinned packages live in build/venv, and every recipe and bench post finds
# them first on PATH, so a fresh machine needs no Python packages of its own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# The commit that a recorded run came from, marked when the given folders differ.
commit_of = "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(1) || echo ' with local changes')"

# ---- main job ---------------------------------------------------------------
all: results

venv: $(VENV)/pinned

$(VENV)/pinned:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir $(PINNED)
	@echo $(PINNED) > $@

tables: venv
	$(PYTHON) -m coamic.sweep

allocation: tables
	$(PYTHON) -m coamic.allocate

# GDS of the drawn preamp core, into build/layout.
layout: venv
	$(PYTHON) layout/preamp_core.py

# The drawn core's netlist that every bench simulates: Magic's extraction, matched
# by signoff, with the parallel fingers of each device joined into one device.
extraction: layout
	@rm -f build/layout/pre_ota.spice build/layout/pre_fb.spice
	signoff extract layout/extract.toml pre_ota pre_fb
	$(PYTHON) -m coamic.fingers build/extracted build/layout pre_ota pre_fb

# The benches run side by side at tt, one ngspice thread a run, with no more
# jobs than cores. The flow, and after it the benches in which the logic acts,
# take LOGIC_JOBS of them, and the other benches the rest. The mismatch samples
# are left to the test command.
TT_RUNS       := build/tt
LOGIC_BENCHES := chain supply
PLAIN_BENCHES := $(filter-out $(LOGIC_BENCHES),$(BENCHES))
CORES         := $(shell nproc)
LOGIC_JOBS    := $(if $(filter 1 2 3,$(CORES)),1,2)
PLAIN_JOBS    := $(shell echo $$(( $(CORES) > $(LOGIC_JOBS) ? $(CORES) - $(LOGIC_JOBS) : 1 )))

# A group that fails does not stop the other, so the table is whole.
tt: extraction
	@rm -rf $(TT_RUNS); mkdir -p $(TT_RUNS)
	@echo "---- flow, then $(LOGIC_BENCHES) at tt on $(LOGIC_JOBS) cores, log in $(TT_RUNS)/logic.log"
	@{ $(MAKE) --no-print-directory flow FLOW_CORES=$(LOGIC_JOBS) && \
	   signoff sim $(CONFIG) $(LOGIC_BENCHES) --corner tt --samples 0 -j $(LOGIC_JOBS) --out $(TT_RUNS)/logic; \
	 } > $(TT_RUNS)/logic.log 2>&1 & \
	$(MAKE) --no-print-directory allocation && \
	  echo "---- $(PLAIN_BENCHES) at tt on $(PLAIN_JOBS) cores" && \
	  signoff sim $(CONFIG) $(PLAIN_BENCHES) --corner tt --samples 0 -j $(PLAIN_JOBS) --out $(TT_RUNS)/plain; \
	wait
	@echo "---- flow, then $(LOGIC_BENCHES)"; cat $(TT_RUNS)/logic.log

results: tt
	$(PYTHON) -m coamic.results $(BENCHES)

# ---- gain-control logic -----------------------------------------------------
# The stock OpenROAD flow writes only under build/flow, and starts afresh each
# time, so a changed RTL, SDC or config.mk is never mixed with an older step.
FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/gain_ctl/base
FLOW_CORES   ?= 2
KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

flow: venv
	@rm -rf $(FLOW_WORK); mkdir -p $(FLOW_WORK)
	@echo "---- OpenROAD flow of gain_ctl, log in $(FLOW_WORK)/flow.log"
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -f $${FLOW_HOME:?the OpenROAD flow}/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
	  NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -40 $(FLOW_WORK)/flow.log; exit 1; }; \
	echo "flow took $$(( $$(date +%s) - start )) s"
	@# Icarus image of the routed netlist for the chain's d_cosim. The kit's
	@# specify blocks draw "sorry: ifnone" lines, which leave the image whole.
	iverilog -g2012 -o $(FLOW_WORK)/gain_ctl_cosim.vvp rtl/gain_ctl_cosim.sv $(FLOW_RESULTS)/6_final.v \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> $(FLOW_WORK)/cosim.log || \
	  { cat $(FLOW_WORK)/cosim.log; exit 1; }

# Icarus testbenches on the RTL and on the routed netlist of the last flow.
logic: venv
	$(PYTHON) -m coamic.logicbench --gates $(FLOW_RESULTS)/6_final.v

# Layout views in doc/; needs the klayout module of $PYTHON_EXE.
layout-plots: layout
	$${PYTHON_EXE:?the klayout Python} layout/render.py

# Datasheet curves from the runs of tt.
plots: venv
	$(PYTHON) -m coamic.plots

# ---- crossings of the ranges, outside CI --------------------------------------
# Every run gets its own --out folder, so runs of the one configuration share no
# build folder, and CROSSING_JOBS of them run at a time on one ngspice thread each.
CROSSINGS := crossings/crossings.toml
CROSSED   := build/crossings
CROSSING_JOBS ?= 3

crossings: extraction
	@rm -rf $(CROSSED); mkdir -p $(CROSSED)
	@echo $(call commit_of,cells benches coamic crossings signoff) > $(CROSSED)/commit
	$(PYTHON) -m coamic.crossings jobs > $(CROSSED)/jobs
	@date +%s > $(CROSSED)/started
	@xargs -P $(CROSSING_JOBS) -L 1 sh -c 'start=$$(date +%s); \
	  echo "---- $$1 at $$0, $$2 samples"; \
	  signoff sim $(CROSSINGS) $$1 --corner $$0 --samples $$2 -j 1 --out $(CROSSED)/$$0.$$1 \
	    > $(CROSSED)/$$0.$$1.log 2>&1; \
	  echo $$? $$(( $$(date +%s) - start )) > $(CROSSED)/$$0.$$1.time' < $(CROSSED)/jobs
	@date +%s > $(CROSSED)/finished
	$(PYTHON) -m coamic.crossings report $(CROSSED) doc/crossings.rst

# One run of the crossings again, alone, for example after a fix to its bench:
# make crossing-again CORNER=ss_hot_bcs BENCH=gains
crossing-again: extraction
	@test -n "$(CORNER)" -a -n "$(BENCH)" || { echo "CORNER and BENCH must be set"; exit 2; }
	@start=$$(date +%s); \
	signoff sim $(CROSSINGS) $(BENCH) --corner $(CORNER) -j 1 --out $(CROSSED)/$(CORNER).$(BENCH) \
	  > $(CROSSED)/$(CORNER).$(BENCH).log 2>&1; \
	echo $$? $$(( $$(date +%s) - start )) > $(CROSSED)/$(CORNER).$(BENCH).time
	@echo $(call commit_of,cells benches coamic crossings signoff) > $(CROSSED)/$(CORNER).$(BENCH).rerun
	$(PYTHON) -m coamic.crossings report $(CROSSED) doc/crossings.rst

# ---- datasheet records, outside CI ---------------------------------------------
# Supply rejection, start-up, THD at 1 kHz and 10 kHz, the phase of the chain
# bench's gain changes with 1 kHz and 5 kHz tones and the recovery from overload
# at the four corners, and THD against level at tt, on one ngspice thread a run.
RECORDS      := records/records.toml
RECORDED     := build/records
RECORD_JOBS  ?= 2
CHANGE_TONES := 1000 5000

records: extraction
	@rm -rf $(RECORDED); mkdir -p $(RECORDED)
	@echo $(call commit_of,cells benches coamic records signoff) > $(RECORDED)/commit
	@{ echo "tt thd_level"; for corner in tt ss_cold ss_hot ff_hot; do echo "$$corner startup"; \
	   echo "$$corner psrr"; echo "$$corner thd_1khz"; echo "$$corner thd_10khz"; \
	   echo "$$corner overload"; echo "$$corner overload_held"; \
	   for tone in $(CHANGE_TONES); do echo "$$corner chain $$tone"; done; done; } | \
	  xargs -P $(RECORD_JOBS) -L 1 sh -c 'run=$$0.$$1$${2:+_$$2}; echo "---- $$1 at $$0 $${2:+with a $$2 Hz tone}"; \
	  signoff sim $(RECORDS) $$1 --corner $$0 $${2:+--at tone=$$2} -j 1 --out $(RECORDED)/$$run \
	    > $(RECORDED)/$$run.log 2>&1 || echo "$$1 at $$0 failed, see $(RECORDED)/$$run.log"'
	$(PYTHON) -m coamic.records report $(RECORDED) doc/records.rst

# ---- model records, outside CI --------------------------------------------------
# The model bench once at each corner, one after the other, then its tables and
# the noise curve into doc/; needs matplotlib (3.10.0). A missed row does not stop
# the records, because they keep failures too.
MODEL_RUNS    := build/model_records
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-records: extraction venv
	@rm -rf $(MODEL_RUNS); mkdir -p $(MODEL_RUNS)
	@echo $(call commit_of,cells benches coamic signoff) > $(MODEL_RUNS)/commit
	@for corner in $(MODEL_CORNERS); do \
	  echo "---- model at $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner || \
	    echo "model at $$corner: row missed or not measured"; \
	done
	$(PYTHON) -m coamic.model records doc/model_records.rst $(MODEL_RUNS)

# ---- tests ------------------------------------------------------------------
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn.
# coamic.toml, much the largest, gets every core but two, and the two smaller
# configurations run one after the other on those two, so no more signoff jobs
# run than the machine has cores. Below four cores all run in turn on every core.

signoff: extraction
	@run() { name=$$(basename $$1 .toml); rm -f build/signoff-$$name.status; \
	  signoff run $$1 -j $$2 > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status; }; \
	if [ $(CORES) -ge 4 ]; then \
	  { for config in $(filter-out $(CONFIG),$(CONFIGS)); do run $$config 2; done; } & \
	  run $(CONFIG) $$(( $(CORES) - 2 )); wait; \
	else \
	  for config in $(CONFIGS); do run $$config $(CORES); done; \
	fi
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config"; cat build/signoff-$$name.log; \
	  echo "---- analysis CPU time of each run (bench/corner)"; \
	  grep -sH "Total analysis time" build/signoff/$$name/spec/*/*/run.log \
	    build/signoff/$$name/spec/*/*/command.log | \
	    sed -e "s|^build/signoff/$$name/spec/||" \
	        -e 's#/\(run\|command\).log:Total analysis time (seconds) =# #' -e 's|$$| s|'; \
	  result=$$(cat build/signoff-$$name.status 2>/dev/null || echo 1); \
	  [ "$$result" -eq 0 ] || status=$$result; \
	done; exit $$status

clean:
	rm -rf build
