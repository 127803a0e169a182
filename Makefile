#---------------------------------------------------------------------
# Makefile  Simulation targets of spar-ladder
#---------------------------------------------------------------------
CONFIG     := signoff/spar_ladder.toml
CLK_CONFIG := signoff/spar_ladder_clk.toml
SIM        := signoff sim $(CONFIG)
CLK_SIM    := signoff sim $(CLK_CONFIG)
CORNERS := tt slow fast
PYTHON  := build/venv/bin/python

.PHONY: typical typical-resistor typical-clock test fddta-corners noise-contributors startup-corners cutoff-attempts clean

# main job at typical in both modes side by side: response, step and
# power; the clock mode's response and step on the held pair, with the
# clock path alone, since its power comes from a clocked run
typical: layout venv
	$(MAKE) --no-print-directory -j2 typical-resistor typical-clock

typical-resistor: layout venv
	$(SIM) ac step power --corner tt -j 3

typical-clock: layout venv
	$(CLK_SIM) ac step clock_path --corner tt -j 3

# unit tests of the scripts, then the whole sign-off on every
# configuration: the two filter configurations side by side, then the
# drawn blocks' own. Each filter configuration's last runs are a few long
# ones (the clocked power-ups, the dropouts), so run one after the other
# they leave cores idle at their ends. Side by side each one's last long
# runs overlap the other's work. Each ngspice run holds about 1.4 GB, and
# a model or tones job runs two, so with 6 and 5 jobs the two peaked at 16
# runs and 22 of the machine's 24 GB. The resistor mode, with less work,
# takes 4, one job fewer, so that the peak stays near 20 GB; no whole
# make test has run with 4.
CLK_JOBS := 6
RES_JOBS := 4
BLOCK_CONFIGS := signoff/fddta.toml signoff/ota5t.toml signoff/bias.toml signoff/ladder_caps.toml

# one sign-off run, timed: $(1) the configuration, $(2) its cores
signoff_run = echo "== signoff run $(1) -j $(2)"; start=$$(date +%s); \
	signoff run $(1) -j $(2); status=$$?; \
	echo "== $(1) took $$(( ($$(date +%s) - start) / 60 )) minutes"; exit $$status

.PHONY: signoff-clock signoff-resistor

test: layout venv
	$(PYTHON) -m unittest discover -s tests -v
	@$(MAKE) --no-print-directory -j2 --output-sync=target signoff-clock signoff-resistor
	@set -e; for c in $(BLOCK_CONFIGS); do \
	    echo "== signoff run $$c"; start=$$(date +%s); signoff run $$c; \
	    echo "== $$c took $$(( ($$(date +%s) - start) / 60 )) minutes"; \
	done
	@echo "== signoff/pending"; cat signoff/pending

signoff-clock:
	@$(call signoff_run,$(CLK_CONFIG),$(CLK_JOBS))

signoff-resistor:
	@$(call signoff_run,$(CONFIG),$(RES_JOBS))

# Python environment of the measurement package, made again when
# requirements.txt changes
VENV_DONE := build/venv/installed.txt

.PHONY: venv

venv: $(VENV_DONE)

$(VENV_DONE): requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	$(PYTHON) -m pip freeze > $@

# design review runs
# one FDDTA at each corner: VDDL for Gm = 33.3 nS, Gm, A0 and c3/c1
fddta-corners: layout
	@for c in $(CORNERS); do $(SIM) fddta_block --corner $$c; done

noise-contributors: layout venv
	$(SIM) noise_parts --corner tt
	$(PYTHON) scripts/noise_contributors.py

startup-corners: layout venv
	@for c in $(CORNERS); do $(SIM) startup --corner $$c; done
	@for c in $(CORNERS); do $(CLK_SIM) startup --corner $$c; done

# the three tuning-resistor attempts of the cutoff row, at the corners and
# the two temperature crossings, recorded in records/cutoff_attempt_N.txt
cutoff-attempts: layout
	python3 scripts/cutoff_attempts.py

# DC gain with the source's common mode away from VCM at tt, slow and fast,
# for the input common-mode tolerance of the port table, recorded in
# records/input_cm.txt (signoff sim exits 1 where a point misses a row)
INPUT_CM_SIM := $(SIM) ac --corner tt,slow,fast --at vcmoff=-40m,-30m,-20m,15m,20m -j 1 --out build/input_cm

input-cm: layout
	@{ echo "# input_cm.txt  DC gain against the source's common mode (written by make input-cm)"; \
	   echo "# command: $(INPUT_CM_SIM)"; \
	   echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC'), tree: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff ':!signoff/pending' || echo ', with uncommitted edits')"; \
	   $(INPUT_CM_SIM) 2>&1; echo "# exit status $$?"; } > records/input_cm.txt
	@tail -8 records/input_cm.txt

.PHONY: input-cm

# power-up after a supply dropout, at slow for off times from 0.3 to
# 40 ms and at tt and fast for two, recorded in records/dropout.txt;
# about 7 CPU-minutes a run (signoff sim exits 1 where a point misses a
# row, and the record keeps going)
DROPOUT_JOBS       ?= 4
DROPOUT_SLOW_SIM   := $(SIM) dropout --corner slow --at toff=0.3m,1m,3m,6m,10m,20m,30m,40m -j $(DROPOUT_JOBS) --out build/dropout/slow
DROPOUT_CORNER_SIM := $(SIM) dropout --corner tt,fast --at toff=3m,20m -j $(DROPOUT_JOBS) --out build/dropout/corners

dropout: layout
	@{ echo "# dropout.txt  Power-up after a supply dropout (written by make dropout)"; \
	   echo "# commands: $(DROPOUT_SLOW_SIM)"; \
	   echo "#           $(DROPOUT_CORNER_SIM)"; \
	   echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC'), tree: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff ':!signoff/pending' || echo ', with uncommitted edits')"; \
	   echo "# off_ms: supply off time; vddl_return_v: VDDL as the supply returns; branch_max_v: highest"; \
	   echo "# snode in the 2 ms after, near VDD when the start-up branch ran; settle_ms: from the return"; \
	   $(DROPOUT_SLOW_SIM) 2>&1; echo "# exit status $$?"; \
	   $(DROPOUT_CORNER_SIM) 2>&1; echo "# exit status $$?"; } > records/dropout.txt
	@grep settle_ms records/dropout.txt | sed 's/:.*settle_ms=/: settle_ms=/'

.PHONY: dropout

# block benches at the corner crossings, recorded in records/crossings.txt
# about 35 CPU-minutes on 2 cores; the clock mode's filter benches go to
# records/crossings_clk.txt
crossings: layout
	python3 scripts/crossings.py

crossings-clock: layout venv
	python3 scripts/crossings.py --mode clock

# 100 Hz ripple on VDD at tt, slow and fast, recorded in records/supply_ripple.txt
supply-ripple: layout
	python3 scripts/supply_ripple.py

# the clocked tones check at slow and fast, recorded in
# records/tones_check.txt; CI runs it at tt
TONES_SIM := $(CLK_SIM) power --corner slow,fast -j 4 --out build/tones_check

tones-check: layout venv
	@{ echo "# tones_check.txt  Tones clocked against the held pair (written by make tones-check)"; \
	   echo "# command: $(TONES_SIM)"; \
	   echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC'), tree: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches signoff sweeps ':!signoff/pending' || echo ', with uncommitted edits')"; \
	   $(TONES_SIM) 2>&1; echo "# exit status $$?"; } > records/tones_check.txt
	@tail -3 records/tones_check.txt

# clock-mode limit and mode-change cases, recorded in
# records/clock_cases.txt: the clocked ones at tt, slow and fast, 615
# simulated ms, about 140 CPU-minutes at tt's pace with two runs side by
# side; the hold's droop at the three corners; duty and clock at tt
CASE_JOBS ?= 2

clock-cases: layout venv
	python3 scripts/clock_cases.py -j $(CASE_JOBS)

.PHONY: crossings crossings-clock supply-ripple clock-cases tones-check

# mismatch sweeps, 30 samples at signoff's default seed, recorded in records/
# on 3 cores: startup about 17 minutes, vcm and fc about 5, thd about 24
MISMATCH        := python3 scripts/mismatch_record.py --samples 30 --seed 0 --jobs 3
MISMATCH_SWEEPS := startup vcm fc thd fc_clock

.PHONY: mismatch $(addprefix mismatch-,$(MISMATCH_SWEEPS)) mismatch-fc-clock

# every sweep is run and recorded even after one fails
mismatch: layout venv
	@status=0; for s in $(MISMATCH_SWEEPS); do \
	    $(MISMATCH) $$s --target mismatch-$$s || status=1; \
	done; exit $$status

$(addprefix mismatch-,$(MISMATCH_SWEEPS)): layout venv
	$(MISMATCH) $(@:mismatch-%=%) --target $@

# cutoff over 30 samples at tt in clock mode, the clock path and the
# held-pair filter of each sample
mismatch-fc-clock: mismatch-fc_clock

# each device group's share of that spread, rerun on the sweep's first
# samples and added to its record; the ac reruns take about a minute each
SHARE_SAMPLES ?= 6
.PHONY: mismatch-fc_clock-shares
mismatch-fc_clock-shares: layout venv
	python3 scripts/mismatch_shares.py --samples $(SHARE_SAMPLES) --jobs 2

# Verilog-A FDDTA model
# OpenVAF compiles for the host's own CPU unless a target is given.
MODEL_OSDI := build/model/fddta.osdi

.PHONY: model model-thd

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/fddta.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic $< -o $@

# model THD against amplitude at 50 Hz, refitted at each corner in the same
# run, beside the transistors' THD at 100 and 200 mVpp, recorded in
# records/model_thd.txt; about 16 CPU-minutes on 2 cores
MODEL_THD_SIM := $(SIM) model --corner tt,slow,fast --at thd_sweep=1 -j 1 --out build/model_runs/model_thd
MODEL_THD_LOG := build/model_runs/model_thd.log

model-thd: layout venv
	@mkdir -p $(dir $(MODEL_THD_LOG))
	@{ echo "# model_thd.txt  Model THD against amplitude beside the transistors' (written by make model-thd)"; \
	   echo "# command: $(MODEL_THD_SIM)"; \
	   echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC'), tree: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- model spice benches signoff ':!signoff/pending' || echo ', with uncommitted edits')"; \
	   echo "# thd_model_NNNmvpp_pct and thd_transistor_NNNmvpp_pct: THD of the model filter and of the"; \
	   echo "# transistor filter for a differential 50 Hz tone of NNN mVpp. The bench gives dr_db at tt only."; \
	   $(MODEL_THD_SIM) > $(MODEL_THD_LOG) 2>&1; status=$$?; \
	   for corner in tt slow fast; do echo "model $$corner:"; \
	       sed -n 's/^\([a-z_0-9]*\) = /    \1=/p' build/model_runs/model_thd/spec/model/$${corner}_thd_sweep_1.0/command.log; done; \
	   grep -v '^model ' $(MODEL_THD_LOG); echo "# exit status $$status"; } > records/model_thd.txt
	@tail -12 records/model_thd.txt

# drawn blocks: GDS for sign-off and their pictures
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: layout layout-image $(addprefix layout-,$(DRAWN))

layout: $(addprefix layout-,$(DRAWN))

# Magic exits with 0 even when the script stops, so the GDS is written to a
# fresh file that must exist afterwards. It is then renamed into place, so
# that a run started beside this one never finds the GDS missing or half
# written.
$(addprefix layout-,$(DRAWN)): layout-%:
	@mkdir -p build/layout build/gds
	@tmp=build/layout/$*.$$$$.gds; log=build/layout/$*.log; rm -f $$tmp; \
	GDS_OUT=$$tmp magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $$log.$$$$ 2>&1 || true; \
	if test -s $$tmp; then mv -f $$tmp build/gds/$*.gds; mv -f $$log.$$$$ $$log; \
	else tail -20 $$log.$$$$; rm -f $$tmp; echo "layout/$*.tcl wrote no GDS"; exit 1; fi
	@echo "wrote build/gds/$*.gds"

layout-image: layout
	@for cell in $(DRAWN); do "$${PYTHON_EXE:-python3}" scripts/layout_image.py $$cell || exit 1; done

# datasheet plots in doc/img/, from ac, noise and step runs under
# build/plots/ and from records/model_thd.txt (make model-thd)
.PHONY: plots plots-clock

plots: layout venv
	$(PYTHON) scripts/datasheet_plots.py

# VDDL through the late clock and the clock gap at slow, in
# doc/img/clock_events.png, from the runs of make clock-cases
plots-clock: venv
	$(PYTHON) scripts/datasheet_plots.py --clock-events slow

clean:
	rm -rf build
