# vesh track-and-hold

PYTHON ?= python3
CONFIG := signoff/vesh.toml
SIM := signoff sim $(CONFIG)
export PYTHONPATH := $(CURDIR)/python

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all typical tables sizes pytest layout merged rules couplings layout-plot signoff test switch clock psrr headroom crossings plots input-cm kickback trim-codes power-corners track-duty ti-windows clean

all: typical

# every testbench of the rows at typical, without the mismatch samples
TYPICAL := function settle sfdr power startup ota_ac loop cm_loop boost_loop noise trim
typical: merged
	$(SIM) $(TYPICAL) --corner tt --samples 0 -j 8 --out build/typical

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

# extracted OTA core with its parallel fingers merged, which signoff/vesh.toml simulates
# The core's own configuration extracts, because vesh.toml names the merged netlist itself.
EXTRACTED := build/extracted/ota_core.spice
MERGED := build/merged/ota_core.spice

merged: $(MERGED)

$(MERGED): build/gds/ota_core.gds python/vesh/merge.py
	signoff extract signoff/ota_core.toml ota_core
	$(PYTHON) -m vesh.merge $(EXTRACTED) $@

# own latch-up and wide-line spacing checks on the drawn core
rules: layout
	$(PYTHON) -m vesh.rules build/gds/ota_core.gds --cell ota_core

# coupling capacitances of the extracted core, P side against N side
# It reads the flat netlist that the merged netlist's rule extracts.
couplings: $(MERGED)
	$(PYTHON) -m vesh.couplings $(EXTRACTED)

layout-plot: layout
	$(PYTHON) layout/plot_layout.py

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: tables pytest layout rules merged signoff

# block testbenches outside the rows
switch:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml switch --corner $$corner || exit 1; done

clock:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml clock --corner $$corner || exit 1; done

# supply rejection in hold, mismatch samples at typical, then each corner nominal
psrr: layout
	signoff sim bench/blocks.toml psrr --corner tt --samples 5 -j 2 --out build/psrr
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml psrr --corner $$corner --out build/psrr/$$corner || exit 1; done

# OTA device margins over the output swing at the low supply, cold
# Device probes need the schematic, because extraction renumbers the devices.
headroom:
	signoff sim bench/blocks.toml headroom --corner ss_cold --schematic --out build/headroom

# crossings outside CI: passives against transistors, and ff at the low supply hot
CROSSINGS := ff_hot_low,ss_cold_fastpass,ff_cold_slowpass
CROSSING_BENCHES := switch clock ota_ac cm_loop boost_loop trim startup function

crossings: layout
	signoff sim bench/blocks.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 8 --out build/crossings

# datasheet figures outside CI: input common-mode range, kickback, trim codes, power at every corner
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
INPUT_CMS := 0.25,0.275,0.3,0.35,0.4,0.425,0.45,0.5,0.55,0.6,0.65,0.7,0.75,0.775,0.8,0.85,0.9,0.925,0.95
TRIM_BENCHES := sfdr settle loop power startup

input-cm: layout
	signoff sim bench/blocks.toml input_cm --corner $(DATASHEET_CORNERS) --at cm=$(INPUT_CMS) -j 3 --out build/input_cm

kickback: layout
	signoff sim bench/blocks.toml kickback --corner $(DATASHEET_CORNERS) -j 3 --out build/kickback

trim-codes: merged
	$(SIM) $(TRIM_BENCHES) --corner $(DATASHEET_CORNERS) --at trim1=0 --at trim0=0,1 --samples 0 -j 3 --out build/trim_codes/low
	$(SIM) $(TRIM_BENCHES) --corner $(DATASHEET_CORNERS) --at trim1=1 --at trim0=1 --samples 0 -j 3 --out build/trim_codes/high
	$(SIM) sfdr --corner tt --at trim1=0,1 --at trim0=0,1 -j 3 --out build/trim_codes/mismatch
	signoff sim bench/blocks.toml ota_ac --corner $(DATASHEET_CORNERS) --at trim1=0,1 --at trim0=0,1 -j 3 --out build/trim_codes/ota

power-corners: merged
	$(SIM) power trim --corner $(DATASHEET_CORNERS) -j 3 --out build/power_corners

# function and settle with CLK high for a quarter and for half of the 25 ns period
track-duty: merged
	$(SIM) function settle --corner $(DATASHEET_CORNERS) --at duty=0.25,0.5 -j 2 --out build/track_duty

# ti_timing's figures read from three first edges 100 ns apart, every corner
ti-windows: merged
	$(SIM) ti_timing --corner $(DATASHEET_CORNERS) --at first=208.775e-9,308.775e-9,408.775e-9 --samples 0 -j 6 --out build/ti_windows

# datasheet plots from fresh runs, outside CI
# The layout picture is drawn narrower than by layout-plot, to keep it under 100 kB.
PLOTS_RUN := build/plots

plots: merged
	$(SIM) settle --corner tt,ss_hot -j 2 --out $(PLOTS_RUN)/settle
	$(SIM) ota_ac loop noise --corner tt -j 2 --out $(PLOTS_RUN)/small_signal
	$(PYTHON) doc/plots/datasheet_plots.py --settle $(PLOTS_RUN)/settle --small-signal $(PLOTS_RUN)/small_signal --out doc
	$(SIM) model --corner tt --out $(PLOTS_RUN)/model
	$(PYTHON) doc/plots/spectrum_plot.py --run $(PLOTS_RUN)/model/spec/model/tt --out doc/spectrum.png
	$(PYTHON) layout/plot_layout.py build/gds/ota_core.gds doc/ota_core_layout.png --width 560

clean:
	rm -rf build
