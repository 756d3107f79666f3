# fukuro-rx

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/rx.toml
CORNERS := tt ss_cold ss_hot ff_hot
VDD ?= 1.62
SEED ?= 7
SAMPLES ?= 2
CORNER ?= tt
JOBS ?= 6
RUNS := runs
comma := ,
# Commit that a record names, dirty only if a source differs from it, since records are written under runs/
REVISION = $(shell git describe --always)$(shell git diff --quiet HEAD -- . ':(exclude)runs' || echo -dirty)
space := $(empty) $(empty)

.PHONY: test smoke typical corners mc mismatch decode8 range model crossings detector signoff gds extracted layout datasheet plots record

test:
	python3 -m pytest -q tests

smoke: extracted
	signoff sim $(CONFIG) frontend startup --corner tt -j 2 --out build/smoke

typical: extracted
	python3 scripts/follow.py --out build/typical signoff sim $(CONFIG) decode --corner tt --samples 0

corners: extracted
	@mkdir -p $(RUNS)
	@echo "# make corners on commit $(REVISION), $$(date -u +%F): decode of 1011 at -70 dBm at $(CORNERS), extracted core" > $(RUNS)/corners.txt
	python3 scripts/follow.py --out build/corners signoff sim $(CONFIG) decode --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 2>&1 | tee -a $(RUNS)/corners.txt

mc: extracted
	@mkdir -p $(RUNS)
	@echo "# make mc VDD=$(VDD) SEED=$(SEED) SAMPLES=$(SAMPLES) CORNER=$(CORNER) on commit $(REVISION), $$(date -u +%F): decode of 1011 at -70 dBm, the plain run and $(SAMPLES) mismatch samples, extracted core" > $(RUNS)/mc.txt
	python3 scripts/follow.py --out build/mc signoff sim $(CONFIG) decode --corner $(CORNER) --at vdd=$(VDD) --samples $(SAMPLES) --seed $(SEED) 2>&1 | tee -a $(RUNS)/mc.txt

# Collect each corner's block apart and append it whole, pass or fail, so that
# corners run side by side keep their blocks apart.
decode8: extracted
	@mkdir -p $(RUNS) build/decode8
	@echo "# make decode8 CORNER=$(CORNER) on commit $(REVISION), $$(date -u '+%Y-%m-%d %H:%M UTC'): 10110100 with the threshold from rest" > build/decode8/$(CORNER).txt
	python3 scripts/follow.py --out build/decode8/$(CORNER) signoff sim $(CONFIG) decode8 --corner $(CORNER) 2>&1 | tee -a build/decode8/$(CORNER).txt; \
	status=$$?; cat build/decode8/$(CORNER).txt >> $(RUNS)/decode8.txt; exit $$status

# Source EMF peaks for the range runs, 200u being -70 dBm: -60, -40 and -20 dBm at maximum gain,
# -30 and -20 dBm at maximum gain at ss_cold, and -50 and -20 dBm at the lowest gain step
RANGE_MAX := 632u,6.32m,63.2m
RANGE_LOW := 2m,63.2m
RANGE_SS_COLD := 20m,63.2m

# A failed decode is recorded and the next runs still go, so the signoff lines carry a leading dash.
range: extracted
	@mkdir -p $(RUNS) build/range
	@echo "# make range on commit $(REVISION), $$(date -u '+%Y-%m-%d %H:%M UTC'): decode of 1011, extracted core, vs_peak is the source EMF peak; made by make range" > $(RUNS)/range.txt
	@echo "## maximum gain at tt: -60, -40 and -20 dBm" >> $(RUNS)/range.txt
	-python3 scripts/follow.py --out build/range/max_tt signoff sim $(CONFIG) decode --corner tt --samples 0 --at vs_peak=$(RANGE_MAX) -j 3 2>&1 | tee -a $(RUNS)/range.txt
	@echo "== maximum gain at ss_cold beside the lowest gain step at tt"
	-python3 scripts/follow.py --out build/range/max_ss_cold signoff sim $(CONFIG) decode --corner ss_cold --samples 0 --at vs_peak=$(RANGE_SS_COLD) -j 2 2>&1 | tee build/range/max_ss_cold.log & \
	python3 scripts/follow.py --out build/range/low_tt signoff sim $(CONFIG) decode --corner tt --samples 0 --at vs_peak=$(RANGE_LOW) --at gain1_high=0 --at gain0_high=0 -j 2 2>&1 | tee build/range/low_tt.log; \
	wait
	@echo "## maximum gain at ss_cold: -30 and -20 dBm" >> $(RUNS)/range.txt
	cat build/range/max_ss_cold.log >> $(RUNS)/range.txt
	@echo "## lowest gain step (gain1 and gain0 low) at tt: -50 and -20 dBm" >> $(RUNS)/range.txt
	cat build/range/low_tt.log >> $(RUNS)/range.txt

mismatch: extracted
	@mkdir -p $(RUNS)
	@echo "# make mismatch: frontend and lnta_stability at tt, 30 fixed-seed mismatch samples (seed 5), extracted core; made by make mismatch" > $(RUNS)/mismatch.txt
	signoff sim $(CONFIG) frontend lnta_stability --corner tt --samples 30 --seed 5 -j $(JOBS) --out build/mismatch 2>&1 | tee -a $(RUNS)/mismatch.txt
	@echo "# mean and spread of the 30 samples, from each sample's logs, by scripts/sample_stats.py" >> $(RUNS)/mismatch.txt
	python3 scripts/sample_stats.py build/mismatch frontend tt 30 gain_db | tee -a $(RUNS)/mismatch.txt
	python3 scripts/sample_stats.py build/mismatch lnta_stability tt 30 mu_min core_ma | tee -a $(RUNS)/mismatch.txt

model: extracted
	@mkdir -p $(RUNS)
	@echo "# make model on commit $(REVISION): the model bench at $(CORNERS), extracted core, then BER and sensitivity yield" > $(RUNS)/model.txt
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 --out build/model 2>&1 | tee -a $(RUNS)/model.txt
	python3 -m fukuro.model_report build/model $(RUNS)/model_ber.csv 2>&1 | tee -a $(RUNS)/model.txt

crossings:
	JOBS=$(JOBS) scripts/crossings.sh

detector: extracted
	signoff sim $(CONFIG) detector_sweep --corner ss_cold

signoff: extracted
	signoff run $(CONFIG)

gds:
	@mkdir -p build/gds
	python3 layout/core.py build/gds/core.gds

extracted: gds
	@echo "== extraction of the core, fingers merged"
	signoff extract signoff/core.toml -D merged=
	python3 layout/merge_fingers.py build/extracted/core.spice build/extracted/core_merged.spice

layout: extracted
	@echo "== DRC, LVS and extraction of the core"
	signoff run signoff/core.toml --only drc,lvs,pex -j 1
	@echo "== layout picture"
	klayout -zz -r doc/plots/core_layout.py
	@echo "== extracted core at tt: s11 and frontend"
	signoff sim signoff/rx.toml s11 frontend --corner tt -j 2 --out build/signoff/layout

datasheet:
	python3 scripts/datasheet.py

plots:
	python3 doc/plots/make_plots.py $(if $(EXT),--ext "$(EXT)") $(if $(SCH),--sch "$(SCH)") $(if $(MODEL),--model "$(MODEL)") \
		$(if $(LABEL_EXT),--label-ext "$(LABEL_EXT)") $(if $(LABEL_SCH),--label-sch "$(LABEL_SCH)") \
		$(if $(LABEL_MODEL),--label-model "$(LABEL_MODEL)") $(PLOTS)

record:
	python3 scripts/record_run.py $(if $(COMMIT),--commit $(COMMIT)) "$(NAME)" "$(KIND)" "$(FOLDER)" $(COMMAND)
