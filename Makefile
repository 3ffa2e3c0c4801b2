# vesh track-and-hold

PYTHON ?= python3
CONFIG := signoff/vesh.toml
SIM := signoff sim $(CONFIG)
export PYTHONPATH := $(CURDIR)/python

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all typical tables sizes pytest layout rules layout-plot signoff test switch clock crossings clean

all: typical

# whole circuit at typical
typical:
	$(SIM) function --corner tt
	$(SIM) settle --corner tt
	$(SIM) power --corner tt
	$(SIM) sfdr --corner tt

# gm/ID tables from the PDK models
tables:
	$(PYTHON) -m vesh.gmid --out build/gmid

# OTA device widths from the tables
sizes: tables
	$(PYTHON) -m vesh.size sizing/ota_plan.toml --tables build/gmid --out sizing/ota_sizes.csv

pytest:
	$(PYTHON) -m pytest -v tests

# OTA core layout from its Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/ota_core.gds

build/gds/ota_core.gds: layout/ota_core.tcl
	mkdir -p build/gds build/layout_work
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl < /dev/null
	test -s $@

# own latch-up and wide-line spacing checks on the drawn core
rules: layout
	$(PYTHON) -m vesh.rules build/gds/ota_core.gds --cell ota_core

layout-plot: layout
	$(PYTHON) layout/plot_layout.py

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: tables pytest layout rules signoff

# block testbenches outside the rows
switch:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml switch --corner $$corner || exit 1; done

clock:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml clock --corner $$corner || exit 1; done

# crossings outside CI: passives against transistors, and ff at the low supply hot
CROSSINGS := ff_hot_low,ss_cold_fastpass,ff_cold_slowpass
CROSSING_BENCHES := switch clock ota_ac cm_loop boost_loop trim startup function

crossings: layout
	signoff sim bench/blocks.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 8 --out build/crossings

clean:
	rm -rf build
