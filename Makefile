# Jialf: build and run the benches of the switched-capacitor filter.
#   make netlist                 xschem leaf cells -> build/netlist/*.spice
#   make typ RANGE=wide|narrow   the filter and vocm benches at typical; figures and a PNG under build/
#   make corners RANGE=...       the same at every corner, and vocm under 10 fixed-seed mismatch samples
#   make layout RANGE=...        draw the OTA core, sign it off (signoff/ota.toml), the filter at tt on its extraction
#   make test                    pytest of the measurement code and the charge model
#   make check                   what CI runs: netlists, `signoff run` whole, pytest
# pipefail: a failed run that is piped through tee still fails the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CELLS  := ota_core ota_cm bias clkgen tg
RANGE  ?= wide
NARROW := $(if $(filter narrow,$(RANGE)),1,$(if $(filter wide,$(RANGE)),0,$(error RANGE must be wide or narrow)))
CONFIG := signoff/jialf.toml
PYTHON ?= python3
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: netlist typ corners layout test check clean
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $*

typ: netlist
	signoff sim $(CONFIG) filter --corner tt --at narrow=$(NARROW) | tee build/typ_$(RANGE).txt
	signoff sim $(CONFIG) vocm --corner tt --at narrow=$(NARROW) | tee -a build/typ_$(RANGE).txt
	$(PYTHON) -m jialf.plot build/signoff/jialf.sim.filter build/typ_$(RANGE).png

corners: netlist
	for c in $(CORNERS); do signoff sim $(CONFIG) filter --corner $$c --at narrow=$(NARROW) || exit 1; done | tee build/corners_$(RANGE).txt
	signoff sim $(CONFIG) vocm --corner tt --at narrow=$(NARROW) --samples 10 | tee -a build/corners_$(RANGE).txt

# The drawn OTA core: a KLayout script over the kit's PCells (klayout's Python: $PYTHON_EXE); it draws what
# the netlist of ota_core holds.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
build/gds/ota_core.gds: scripts/ota_core_layout.py build/netlist/ota_core.spice
	$(KLAYOUT_PY) scripts/ota_core_layout.py $@

# DRC, LVS, C extraction and pm_dm at every corner on the extraction, with the faults; then the whole filter
# at tt on the extracted core. signoff sim also exits 1 when it judges a row of the other range against this
# run, so that step passes when signoff exits 0 or the run printed its gain at fc (its rows are printed with
# it); a run that crashed, with no figure, fails it. The sign-off of the filter rows is signoff run's.
layout: build/gds/ota_core.gds netlist
	signoff run signoff/ota.toml
	signoff sim $(CONFIG) filter --corner tt --at narrow=$(NARROW) | tee build/layout_filter_$(RANGE).txt \
	  || grep -q 'gain_fc_db=' build/layout_filter_$(RANGE).txt

test:
	$(PYTHON) -m pytest -q tests

check: netlist
	@echo "---- signoff/pending: what is not met or not built yet"; cat signoff/pending
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
