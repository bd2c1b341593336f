#-------------------------------------------------------------------------------
# Makefile              tables, allocation, typical run, crossings and tests
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/coamic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := noise thd stability pga_gain supply gains chain

.PHONY: all tables allocation layout layout-plots tt results plots crossings model-records test pytest signoff clean

# ---- main job ---------------------------------------------------------------
all: results

tables:
	$(PYTHON) -m coamic.sweep

allocation: tables
	$(PYTHON) -m coamic.allocate

# GDS of the drawn preamp core, into build/layout; needs gdstk (1.0.2).
layout:
	$(PYTHON) layout/preamp_core.py

# A bench whose row is missed does not stop the others, so the table is whole.
tt: allocation layout
	@mkdir -p build; : > build/tt_missed
	@for bench in $(BENCHES); do \
	  echo "---- $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || echo $$bench >> build/tt_missed; \
	done

results: tt
	$(PYTHON) -m coamic.results $(BENCHES)
	@if [ -s build/tt_missed ]; then \
	  echo "rows missed or not measured in: $$(tr '\n' ' ' < build/tt_missed)"; exit 1; \
	fi

# Layout views in doc/; needs the klayout module of $PYTHON_EXE.
layout-plots: layout
	$${PYTHON_EXE:?the klayout Python} layout/render.py

# Datasheet curves from the runs of tt; needs matplotlib (3.10.0).
plots:
	$(PYTHON) -m coamic.plots

# ---- crossings of the ranges, outside CI --------------------------------------
# Every run gets its own --out folder, so runs of the one configuration share no
# build folder, and CROSSING_JOBS of them run at a time on one ngspice thread each.
CROSSINGS := crossings/crossings.toml
CROSSED   := build/crossings
CROSSING_JOBS ?= 3

crossings: layout
	@rm -rf $(CROSSED); mkdir -p $(CROSSED)
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches coamic crossings signoff || echo ' with local changes')" \
	  > $(CROSSED)/commit
	$(PYTHON) -m coamic.crossings jobs > $(CROSSED)/jobs
	@date +%s > $(CROSSED)/started
	@xargs -P $(CROSSING_JOBS) -L 1 sh -c 'start=$$(date +%s); \
	  echo "---- $$1 at $$0, $$2 samples"; \
	  signoff sim $(CROSSINGS) $$1 --corner $$0 --samples $$2 -j 1 --out $(CROSSED)/$$0.$$1 \
	    > $(CROSSED)/$$0.$$1.log 2>&1; \
	  echo $$? $$(( $$(date +%s) - start )) > $(CROSSED)/$$0.$$1.time' < $(CROSSED)/jobs
	@date +%s > $(CROSSED)/finished
	$(PYTHON) -m coamic.crossings report $(CROSSED) doc/crossings.rst

# ---- model records, outside CI --------------------------------------------------
# The model bench once at each corner, one after the other, then its tables and
# the noise curve into doc/; needs matplotlib (3.10.0). A missed row does not stop
# the records, because they keep failures too.
MODEL_RUNS    := build/model_records
MODEL_CORNERS := tt ss_cold ss_hot ff_hot

model-records: layout
	@rm -rf $(MODEL_RUNS); mkdir -p $(MODEL_RUNS)
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches coamic signoff || echo ' with local changes')" \
	  > $(MODEL_RUNS)/commit
	@for corner in $(MODEL_CORNERS); do \
	  echo "---- model at $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner || \
	    echo "model at $$corner: row missed or not measured"; \
	done
	$(PYTHON) -m coamic.model records doc/model_records.rst $(MODEL_RUNS)

# ---- tests ------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config"; \
	  signoff run $$config; status=$$?; \
	  echo "---- analysis CPU time of each run (bench/corner)"; \
	  grep -sH "Total analysis time" build/signoff/$$name/spec/*/*/run.log \
	    build/signoff/$$name/spec/*/*/command.log | \
	    sed -e "s|^build/signoff/$$name/spec/||" \
	        -e 's#/\(run\|command\).log:Total analysis time (seconds) =# #' -e 's|$$| s|'; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
