#-------------------------------------------------------------------------------
# Makefile              tables, allocation, typical run and tests
#-------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/coamic.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := noise thd stability pga_gain supply gains chain

.PHONY: all tables allocation tt results test pytest signoff clean

# ---- main job ---------------------------------------------------------------
all: results

tables:
	$(PYTHON) -m coamic.sweep

allocation: tables
	$(PYTHON) -m coamic.allocate

tt: allocation
	@for bench in $(BENCHES); do \
	  echo "---- $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

results: tt
	$(PYTHON) -m coamic.results $(BENCHES)

# ---- tests ------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config"; \
	  signoff run $$config; status=$$?; \
	  echo "---- analysis CPU time of each run (bench/corner)"; \
	  grep -H "Total analysis time" build/signoff/$$name/spec/*/*/run.log | \
	    sed -e "s|^build/signoff/$$name/spec/||" \
	        -e 's|/run.log:Total analysis time (seconds) =| |' -e 's|$$| s|'; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
