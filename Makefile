PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizing prbs-source sim test pytest signoff clean

all: tables

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	cd sizing && $(PYTHON) gmid.py --jobs $(JOBS) && $(PYTHON) delay.py --jobs $(JOBS)

sizing: tables
	cd sizing && $(PYTHON) bridge.py && $(PYTHON) ota.py && $(PYTHON) predriver.py

prbs-source:
	$(PYTHON) bench/prbs7.py

sim: setup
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

test: setup sizing pytest signoff

clean:
	rm -rf build
