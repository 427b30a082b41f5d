PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables prbs-source sim test pytest signoff clean

all: tables

tables:
	cd sizing && $(PYTHON) gmid.py --jobs $(JOBS) && $(PYTHON) delay.py --jobs $(JOBS)

prbs-source:
	$(PYTHON) bench/prbs7.py

sim: tables
	signoff sim signoff/lvds_tx.toml prbs --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: tables pytest signoff

clean:
	rm -rf build
