PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := signoff/lundet.toml signoff/lundet_core.toml

.PHONY: all setup pytest signoff test demo noise crossings layout picture flow logic datasheet clean

all: build/sar_trim.vvp

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/sar_trim.vvp: rtl/sar_trim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# SEARCH LOGIC'S TESTBENCH AND RESET TEST IN ICARUS
logic:
	bash tb/run.sh

# RF CORE LAYOUT
layout: build/gds/rfcore.gds

build/gds/rfcore.gds: layout/rfcore.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rfcore.tcl < /dev/null > magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# PICTURE OF THE DRAWN CORE
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/rfcore.gds doc/rfcore_layout.png

# PYTHON PACKAGES
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	@touch $@

# TESTS AS CI RUNS THEM
pytest: setup all layout
	$(PYTHON) -m pytest -q tests

# SIGN-OFF RUNS
# Each run's commit and tree state are written beside its folder, because signoff empties the
# folder when it starts.
signoff: setup all layout
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
	  record=build/signoff/$$(basename $$config .toml).commit; \
	  commit=$$(git rev-parse HEAD) && changes=$$(git status --porcelain) || exit 1; \
	  { echo "commit $$commit"; if [ -z "$$changes" ]; then echo "tree clean"; else echo "tree dirty"; fi; } \
	    > $$record || exit 1; \
	  echo "== signoff run $$config, commit $$commit"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

# CHANNEL AT TT: POWER-UP, SEARCH, SWEEP AT 4 GHZ
demo: setup all layout
	$(PYTHON) -m lundet.demo

# DETECTOR-PATH NOISE, 10 US AVERAGE, WITH ITS CONTRIBUTORS
noise: setup layout
	@for corner in tt slow_hot; do \
	  signoff sim signoff/lundet.toml noise --corner $$corner --out build/noise/$$corner || exit 1; \
	  cp build/noise/$$corner/spec/noise/$$corner/contributors.md build/noise/contributors_$$corner.md || exit 1; \
	  echo "== contributors at $$corner (build/noise/contributors_$$corner.md)"; \
	  cat build/noise/contributors_$$corner.md; \
	done

# EACH BLOCK'S SHORTEST BENCH AT THE CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: setup all layout
	$(PYTHON) -m lundet.crossings

# DATASHEET FROM FINISHED SIGN-OFF RUNS, OUTSIDE CI
datasheet: setup
	$(PYTHON) -m lundet.datasheet --run build/signoff/lundet --core build/signoff/lundet_core

# SEARCH LOGIC THROUGH THE STOCK OPENROAD FLOW
flow:
	bash flow/run.sh

clean:
	rm -rf build
