PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizing prbs-source sim plots test pytest signoff crossings clean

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
	signoff sim signoff/lvds_tx.toml prbs --corner tt --out build/sim

plots: sim
	$(PYTHON) -m lvds_tx.plot build/sim/spec/prbs/tt doc/prbs_tt.png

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

# crossings that the signoff corners omit, outside CI; results in doc/crossings.rst
CROSSINGS := "ss_cold --at temp=105" "ff_hot --at vdd=1.71"
PASSIVES := ff_hot_high_passives ss_cold_low_passives
crossings: setup
	@status=0; for point in $(CROSSINGS); do for bench in dc prbs stab enable crossing; do \
	  signoff sim signoff/lvds_tx.toml $$bench --corner $$point --samples 0 --out build/crossings/$$bench || status=1; \
	done; done; \
	for point in $(PASSIVES); do for bench in dc prbs stab enable; do \
	  signoff sim bench/passives.toml $$bench --corner $$point --samples 0 --out build/crossings/passives_$$bench || status=1; \
	done; done; exit $$status

clean:
	rm -rf build
