# Jialf: build and run the benches of the switched-capacitor filter.
#   make netlist                 xschem leaf cells -> build/netlist/*.spice; rtl/ctrl.sv -> kit cells (ctrl.spice)
#   make typ RANGE=wide|narrow   installs what the project imports; the filter and vocm benches at typical,
#                                side by side; figures and a PNG under build/
#   make corners RANGE=...       the filter at every corner side by side, vocm under 10 fixed-seed mismatch samples,
#                                and the mismatch records (offset, pm_dm) in doc/records/
#   make crossings               each block's shortest bench at the crossing corners, into doc/records/
#   make vcmi                    the common modes at the corners of the input window, every corner, into doc/records/
#   make fullscale               the output common mode with a full-scale DC input, every corner, into doc/records/
#   make layout RANGE=...        draw the OTA core, sign it off (signoff/ota.toml), the filter at tt on its extraction
#   make params                  the model's block benches at tt, both ranges: the committed parameter files jialf/params/*.json
#   make thd RANGE=...           one transistor run at 0.4 Vpp (THD after 60 and 25 periods) beside the model's THD,
#                                into doc/records/; make thd-model RANGE=... reruns the model's half alone
#   make ctrl / make flow        the control logic's Icarus benches / its stock OpenROAD flow
#   make range-change            a range change while running, both orders, ss_hot, into doc/records/
#   make stage-clkfall           the filter at tt, both ranges, with the next stage closed at the clk fall (outside
#                                the datasheet's use; it fails the gain at fc), into doc/records/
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
comma := ,
space := $(subst ,, )
# wall times printed up front: estimates for this target alone on 8 cores, from the per-run times of the CI run
# on 5c1de64 (OTA core extracted); the make runs the README names ran side by side and took longer
TYP_MIN := 12
CORNERS_MIN := 13
MISMATCH_MIN := 10
CROSSINGS_MIN := 5

.PHONY: netlist requirements typ corners crossings vcmi layout test check clean
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $*

# gates: the control logic's gate netlist, rtl/ctrl.sv mapped by Yosys to the kit's standard cells
netlist: build/netlist/ctrl.spice
build/netlist/ctrl.spice: rtl/ctrl.sv scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $@

# gates: a range change while running (R7), both orders, ss_hot, outside CI: four whole-filter runs, two at a
# time, into doc/records/range_change.txt
.PHONY: range-change
range-change: netlist build/gds/ota_core.gds requirements
	@echo "make range-change: narrow to wide and wide to narrow at ss_hot, each against a run that stays in the"
	@echo "  final range (4 whole-filter runs side by side); then doc/records/range_change.txt"
	scripts/range_change.sh

# make typ / corners judge nothing by signoff's exit status (it also judges rows of the other range and exits 1
# when one of them misses); scripts/sim.py fails them when a bench gives no figures, and says which rows it judged out of range.
requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

typ: netlist build/gds/ota_core.gds requirements
	@echo "make typ RANGE=$(RANGE): at tt, side by side: the filter (50 clock periods, one core)"
	@echo "  and vocm with its 10 mismatch samples (11 short runs on the other cores): about $(TYP_MIN) min; then the PNG"
	@rm -f build/typ_$(RANGE).txt
	$(PYTHON) scripts/sim.py --narrow $(NARROW) --corner tt --log build/typ_$(RANGE).txt filter vocm
	$(PYTHON) -m jialf.plot build/signoff/jialf.sim.filter+vocm build/typ_$(RANGE).png

corners: netlist build/gds/ota_core.gds requirements
	@echo "make corners RANGE=$(RANGE): the filter at $(CORNERS) side by side with vocm at tt and its 10 mismatch"
	@echo "  samples (about $(CORNERS_MIN) min on 8 cores); then the mismatch records, 10 fixed seeds at tt: the filter's"
	@echo "  untrimmed offset (DC input 0) and pm_dm (about $(MISMATCH_MIN) min), into doc/records/mismatch_$(RANGE).txt"
	@rm -f build/corners_$(RANGE).txt
	$(PYTHON) scripts/sim.py --narrow $(NARROW) --corner $(subst $(space),$(comma),$(CORNERS)) --log build/corners_$(RANGE).txt filter & \
	  f=$$!; $(PYTHON) scripts/sim.py --narrow $(NARROW) --corner tt --log build/corners_$(RANGE).txt vocm; v=$$?; \
	  wait $$f && [ $$v -eq 0 ]
	RANGES=$(NARROW) scripts/mismatch.sh

# Crossings, once, outside CI: each block's shortest bench at the four crossing corners of
# benches/crossings.toml (schematics), into doc/records/crossings.txt.
crossings: netlist
	@echo "make crossings: ota_loop, settle, vocm, bias_dc, clkgen_timing, tg_ron at ss/bcs, ff/wcs, ff 1.08 V 85 C and"
	@echo "  ff 1.32 V -20 C, both ranges: 44 runs, one thread each, every core (about $(CROSSINGS_MIN) min)"
	scripts/crossings.sh

# Records of one bench at every corner (or at the corners given), side by side, wide then narrow (one signoff
# folder a bench), into doc/records/; each fails when a run gives no figures.
#   $(call corner_record,TARGET,BENCH,what the record holds[,CORNERS])
define corner_record
	@c=$$(git rev-parse --short HEAD); git diff --quiet HEAD -- . ':!doc/records' || c="$$c with uncommitted changes"; \
	  echo "Generated by make $(1) on $$(date -u +%Y-%m-%d) at commit $$c: signoff sim signoff/jialf.toml $(2) (benches/$(2).sp), OTA core extracted, the other blocks schematics; $(3)" > doc/records/$(2).txt
	$(PYTHON) scripts/sim.py --narrow 0 --corner $(subst $(space),$(comma),$(or $(4),$(CORNERS))) --log doc/records/$(2).txt $(2)
	$(PYTHON) scripts/sim.py --narrow 1 --corner $(subst $(space),$(comma),$(or $(4),$(CORNERS))) --log doc/records/$(2).txt $(2)
endef
# the datasheet's input window: the output common mode at the window's diagonal corners
VCMI_RECORD := the input window's diagonal corners (benches/window.spi): vcmi high with the input common mode low (hi), then vcmi low with it high (lo), vcmo at 0.60 V; vocm_hi_mv / vocm_lo_mv: the OTA output common mode farther from 600 mV at each corner; vsum1/vsum2: the summing nodes' common modes, beside the CM charge balance's level (_calc).
# the own row vocm_full_scale at every corner (CI runs it at one corner: signoff/jialf.toml says which and why)
FULLSCALE_RECORD := the whole filter with a full-scale DC input (each side 0.2 V from vcmo); vocm_mv: the OTA output common mode farther from 600 mV. CI runs the row vocm_full_scale at one corner (signoff/jialf.toml gives it and why).
# the next stage closed at the clk fall, outside the datasheet's use (it connects the stage no earlier than
# benches/fixture.spi's tnext after the clk fall): no row reads it; the record shows the miss
CLKFALL_RECORD := the filter bench with the next stage closed at the clk fall (tnext = 0), OUTSIDE the datasheet's use and a FAILING case: the filter rows hold gain_fc_db to -3.5 .. -2.5 dB and gain_lo_db to -0.3 .. +0.3 dB; no row reads this bench. The output sampled 5 ns before each clk rise.
.PHONY: fullscale stage-clkfall
stage-clkfall: netlist build/gds/ota_core.gds requirements
	@echo "make stage-clkfall: the filter_clkfall bench at tt, wide then narrow (about 20 min)"
	$(call corner_record,stage-clkfall,filter_clkfall,$(CLKFALL_RECORD),tt)

vcmi: netlist build/gds/ota_core.gds requirements
	@echo "make vcmi: the vcmi bench at $(CORNERS) side by side, wide then narrow (about 10 min)"
	$(call corner_record,vcmi,vcmi,$(VCMI_RECORD))

fullscale: netlist build/gds/ota_core.gds requirements
	@echo "make fullscale: the vocm_fs bench at $(CORNERS) side by side, wide then narrow (about 5 min)"
	$(call corner_record,fullscale,vocm_fs,$(FULLSCALE_RECORD))

# The drawn OTA core: a KLayout script over the kit's PCells (klayout's Python: $PYTHON_EXE); it draws what
# the netlist of ota_core holds.
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
build/gds/ota_core.gds: scripts/ota_core_layout.py build/netlist/ota_core.spice
	$(KLAYOUT_PY) scripts/ota_core_layout.py $@

# DRC, LVS, C extraction and pm_dm at every corner on the extraction, with the faults; then the whole filter
# at tt on the extracted core (through scripts/sim.py: see make typ). The sign-off of the filter rows is
# signoff run's.
layout: build/gds/ota_core.gds netlist requirements
	signoff run signoff/ota.toml
	@rm -f build/layout_filter_$(RANGE).txt
	$(PYTHON) scripts/sim.py --narrow $(NARROW) --corner tt --log build/layout_filter_$(RANGE).txt filter

test:
	$(PYTHON) -m pytest -q tests

# ---- The model (jialf/model.py): its committed parameter files and the THD record (R10, R15)
#   make params                  the model's block benches and fit (bench thd) at tt in both ranges: jialf/params/*.json (generated)
#   make thd RANGE=...           one transistor run at 0.4 Vpp, tt, beside the model's THD: doc/records/thd_RANGE.txt
#   make thd-model RANGE=...     the model's half of that record alone (after a change of the model)
.PHONY: params thd thd-model
params: netlist build/gds/ota_core.gds requirements
	@echo "make params: bench thd at tt (the model's block benches, the switches' cubic and the fit)"
	@echo "  in both ranges side by side: about 3 min"
	scripts/model_record.sh params wide & w=$$!; scripts/model_record.sh params narrow; n=$$?; wait $$w && [ $$n -eq 0 ]

thd: netlist build/gds/ota_core.gds requirements
	@echo "make thd RANGE=$(RANGE): the whole filter at tt with one tone at fc/4, 0.4 Vpp (143 periods at tclk/500 or less,"
	@echo "  about 26 min), then the model's THD at the same tone (about 2 min)"
	scripts/model_record.sh thd $(RANGE)

thd-model: netlist build/gds/ota_core.gds requirements
	scripts/model_record.sh thd-model $(RANGE)

# CI: the GDS is drawn from the script, the own kit-rules script runs on it, then every configuration in
# signoff/ is run whole, side by side: the drawn core (DRC, LVS, extraction, pm_dm; its log is printed when
# the filter's run ends) beside the filter, whose runs keep the cores busy; then pytest. Both must pass.
check: netlist build/gds/ota_core.gds
	@echo "---- signoff/pending: what is not met or not built yet"; cat signoff/pending
	$(PYTHON) scripts/kit_rules.py build/gds/ota_core.gds ota_core
	@echo "---- signoff run signoff/ota.toml, beside signoff run $(CONFIG) (its log follows the filter's)"
	signoff run signoff/ota.toml > build/signoff_ota.log 2>&1 & o=$$!; \
	signoff run $(CONFIG); j=$$?; wait $$o; s=$$?; \
	echo "---- signoff run signoff/ota.toml (exit $$s)"; cat build/signoff_ota.log; \
	[ $$j -eq 0 ] && [ $$s -eq 0 ]
	$(PYTHON) -m pytest -q tests

# ---- The control logic (ctrl): its benches outside signoff, each in about a second and a minute
#   make ctrl    the Icarus self-checking bench and reset test on rtl/ctrl.sv (logs in build/ctrl)
#   make flow    ctrl through the kit's stock OpenROAD flow, slow and fast corners (work in build/flow)
.PHONY: ctrl flow
ctrl:
	benches/ctrl/run.sh

flow:
	rm -rf build/flow
	flow/run.sh

clean:
	rm -rf build
