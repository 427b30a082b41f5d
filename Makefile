PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables sizing layout prbs-source sim link layout-plot datasheet model-time test pytest signoff crossings latch-effect clean

all: tables

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

tables:
	cd sizing && $(PYTHON) gmid.py --jobs $(JOBS) && $(PYTHON) delay.py --jobs $(JOBS)

sizing: tables
	cd sizing && $(PYTHON) bridge.py && $(PYTHON) ota.py && $(PYTHON) limit.py && $(PYTHON) predriver.py \
	  && $(PYTHON) rx_front.py && $(PYTHON) rx_chain.py

# one magic script a drawn block, run in build/layout, where it writes BLOCK.gds;
# lvds_tx places the others from their GDS files, so it comes last
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(filter-out lvds_tx,$(basename $(notdir $(wildcard layout/*.tcl)))) lvds_tx
layout:
	@mkdir -p build/layout; status=0; for block in $(BLOCKS); do \
	  rm -f build/layout/$$block.gds; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$block.tcl </dev/null >$$block.log 2>&1); \
	  if [ -s build/layout/$$block.gds ]; then echo "layout $$block: build/layout/$$block.gds"; grep -i "drop" build/layout/$$block.log || true; \
	  else echo "layout $$block: no GDS written, see build/layout/$$block.log"; status=1; fi; \
	done; exit $$status

prbs-source:
	$(PYTHON) bench/prbs7.py

sim: setup layout
	signoff sim signoff/lvds_tx.toml prbs --corner tt --out build/sim

# lvds_tx's extracted macro into lvds_rx, PRBS7 at 1 Gb/s at tt
link: setup layout
	signoff sim signoff/lvds_rx.toml link --corner tt --out build/link

layout-plot: layout
	$(PYTHON) -m lvds_tx.layout_plot doc/layout.png $(foreach block,$(filter-out lvds_tx,$(BLOCKS)),build/layout/$(block).gds)
	$(PYTHON) -m lvds_tx.layout_plot doc/macro.png build/layout/lvds_tx.gds

# tables and curves of doc/datasheet.rst, from the signoff run of make test and two dc sweeps at tt
datasheet: setup layout-plot
	signoff sim signoff/lvds_tx.toml dc --corner tt --samples 0 --at vdd=1.71,1.8,1.98 -j $(JOBS) --out build/datasheet/vdd >build/datasheet-vdd.log
	signoff sim signoff/lvds_tx.toml dc --corner tt --samples 0 --at temp=-40,27,105 -j $(JOBS) --out build/datasheet/temp >build/datasheet-temp.log
	$(PYTHON) -m lvds_tx.datasheet build/signoff/lvds_tx build/datasheet doc

# the model's PRBS15 against the transistor PRBS7 at tt, times from one model bench run
model-time: setup layout
	signoff sim signoff/lvds_tx.toml model --corner tt --samples 0 --out build/model-time >build/model-time.log
	$(PYTHON) -m lvds_tx.model_bench times build/model-time/spec/model/tt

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

test: setup sizing layout pytest signoff

# crossings that the signoff corners omit, outside CI; results in doc/crossings.rst
CROSSINGS := sf fs ff_cold_high_supply ff_hot_high_passives ss_cold_low_passives
crossings: setup layout
	@status=0; for point in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml dc prbs stab enable crossing kick short disabled --corner $$point --samples 0 -j $(JOBS) \
	    --out build/crossings/$$point >build/crossings-$$point.log 2>&1 || status=1; \
	  tail -n 1 build/crossings-$$point.log; \
	done; exit $$status

latch-effect: setup layout
	bash bench/latch_effect.sh

clean:
	rm -rf build
