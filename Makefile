# vesh track-and-hold

PYTHON ?= python3
CONFIG := signoff/vesh.toml
SIM := signoff sim $(CONFIG)
export PYTHONPATH := $(CURDIR)/python

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all typical tables sizes pytest signoff test switch clock corners clean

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

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: tables pytest signoff

# block testbenches outside the rows
switch:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml switch --corner $$corner || exit 1; done

clock:
	@for corner in $(CORNERS); do signoff sim bench/blocks.toml clock --corner $$corner || exit 1; done

clean:
	rm -rf build
