# khova-stim: build, own tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl channel own-tests codes signoff test crossings clean

all: rtl

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_tb.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/sequencer_tb.sv rtl/sequencer.sv

# The sequencer's bench and reset test, and the stock flow on the sequencer
.PHONY: sequencer flow
sequencer: rtl
	signoff sim signoff/stim.toml sequencer --corner tt --out build/sequencer

flow:
	signoff sim signoff/stim.toml flow --corner tt --out build/flow

# The whole channel at tt, full scale
channel: rtl layout
	signoff sim signoff/stim.toml channel --corner tt

own-tests: rtl
	bash tests/run.sh

# Whole-channel code tests at codes 1 to 16, recorded in doc/notes/code-runs.md
codes: rtl
	bash tests/codes.sh

# Power-up with either rail first, outside CI; the last run is recorded in
# doc/notes/clock-stop-anodic.md
.PHONY: powerup
powerup: rtl
	@status=0; for deck in tests/powerup_vdd_first.sp tests/powerup_vddd_first.sp; do \
	  bash tests/ngspice.sh $$deck || status=1; \
	done; exit $$status

signoff: rtl
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Every sign-off configuration at once, each into its own log, then the own tests;
# the last line counts the own tests. The block configurations are short, so they
# run beside the channel's instead of ahead of it.
test: rtl
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > build/logs/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; done; \
	bash tests/run.sh > build/own-tests.log 2>&1 || status=1; \
	cat build/own-tests.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	tail -n 1 build/own-tests.log; \
	exit $$status

# Crossings of the specification's ranges, once outside CI (make -j2 crossings);
# the figures go into doc/notes/crossings.md
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := trip compliance stability channel
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)-$(bench).log))

crossings: $(CROSSING_LOGS)
	@cat $^; ! grep -L '^exit 0$$' $^ | grep .

build/crossings/%.log: rtl
	@mkdir -p build/crossings
	@corner=$(firstword $(subst -, ,$*)); bench=$(lastword $(subst -, ,$*)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$* > $@ 2>&1; \
	echo "exit $$?" >> $@

clean:
	rm -rf build

# LAYOUT
# The drawn splitter cores, built from the script; their GDS is never committed
PYTHON_EXE ?= python3

.PHONY: layout layout-png

DRAWN := splitter_n splitter_p booster_n booster_p comparator integrator electrode_monitor

layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds)

build/layout/splitter_%.gds: layout/splitter.py layout/drawing.py
	$(PYTHON_EXE) layout/splitter.py $*

build/layout/booster_%.gds: layout/booster.py layout/drawing.py
	$(PYTHON_EXE) layout/booster.py $*

build/layout/comparator.gds build/layout/integrator.gds build/layout/electrode_monitor.gds: \
    build/layout/%.gds: layout/%.py layout/drawing.py
	$(PYTHON_EXE) layout/$*.py

layout-png: layout
	$(PYTHON_EXE) layout/picture.py $(DRAWN)

test: layout
signoff: layout

# The whole channel with CLK stopped for 2 ms in mid-anodic, outside CI because a
# whole-channel run costs about 18 CPU minutes; recorded in doc/notes/clock-stop-anodic.md
.PHONY: clock-stop-anodic
clock-stop-anodic: rtl
	bash tests/ngspice.sh tests/clock_stop_anodic.sp

# The whole channel with CLK stopped for 20 us in mid-cathodic, outside CI for the same
# reason; its last run is recorded in doc/notes/clock-stop-anodic.md
.PHONY: clock-stop-cathodic
clock-stop-cathodic: rtl
	bash tests/ngspice.sh tests/clock_stop_cathodic.sp

# The whole channel with RST_N applied in the interphase gap, outside CI for the same
# reason; its last run is recorded in doc/notes/clock-stop-anodic.md
.PHONY: reset-in-gap
reset-in-gap: rtl
	bash tests/ngspice.sh tests/reset_in_gap.sp

# The hold deck outside CI, from below the window at ss_cold and ff_hot and from
# above it at every corner, about 20 CPU minutes a run; recorded in
# doc/notes/hold-runs.md. A run passes when signoff finds all five hold rows met.
HOLD_RUNS := ss_cold-below ff_hot-below tt-above ss_cold-above ff_hot-above

.PHONY: hold
hold: $(foreach run,$(HOLD_RUNS),build/hold/$(run).log)
	@cat $^; ! grep -L '^exit 0$$' $^ | grep .

build/hold/%.log: | rtl layout
	@mkdir -p build/hold
	@corner=$(firstword $(subst -, ,$*)); side=$(lastword $(subst -, ,$*)); \
	start=-14; [ $$side = below ] || start=14; \
	signoff sim signoff/stim.toml hold --corner $$corner --at start_mv=$$start --at tstop=260e-6 \
	  --out build/hold/$* > $@ 2>&1; status=$$?; \
	met=$$(grep -c -E '^row hold_(final|pulses|wrong_pulses|held|fault), met' $@); \
	[ "$$met" -eq 5 ] || status=1; \
	echo "exit $$status" >> $@

# 300 samples of the mismatch command for the code-1 timeout rate, outside CI
.PHONY: mismatch-code1
mismatch-code1:
	signoff sim signoff/stim.toml mismatch --corner tt --samples 300 -j 2 --out build/mismatch-code1

# MODEL
# The real-number model of the channel with its cycle and train testbenches, in Icarus
.PHONY: model
MODEL_SOURCES := model/figures.sv model/stim_channel.sv rtl/sequencer.sv

model: build/model/cycle_tb.vvp build/model/train_tb.vvp build/model/hold_tb.vvp

build/model/%_tb.vvp: model/%_tb.sv $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -o $@ $< $(MODEL_SOURCES)

rtl: model

# DATASHEET
# Plots of doc/datasheet.md, outside CI. The machine's Python has no matplotlib,
# so it is installed into a virtual environment under build/.
DATASHEET_VENV := build/datasheet/venv
DATASHEET_PYTHON := $(DATASHEET_VENV)/bin/python
DATASHEET_PLOTS := doc/datasheet_cycle.png doc/datasheet_residual.png \
  doc/datasheet_compliance.png doc/datasheet_offset.png doc/datasheet_hold.png
DATASHEET_GENERATOR := doc/datasheet/plots.py doc/datasheet/readers.py
DATASHEET_CASES := $(shell sed -n 's/^def \([a-z_]*\)():$$/\1/p' tests/datasheet_plots_test.py | grep -vx 'main\|plots')
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- circuits benches rtl model || echo ' with uncommitted changes')
MODEL_CYCLE_VVP ?= build/model/cycle_tb.vvp
MODEL_TRAIN_VVP ?= build/model/train_tb.vvp
DATASHEET_CODES := 1 2 4 8 16
DATASHEET_CODE_LOGS := $(foreach code,$(DATASHEET_CODES),build/tests/code_$(code)/run.log)
DATASHEET_CHANNEL_LOG := build/datasheet/channel-tt/spec/channel/tt/channel.log
DATASHEET_FIGURES := build/datasheet/channel-tt/spec/channel/tt/figures.txt

.PHONY: datasheet datasheet-test

datasheet: datasheet-test $(DATASHEET_PLOTS)

$(DATASHEET_PYTHON):
	python3 -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install --quiet matplotlib

datasheet-test: $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) tests/datasheet_plots_test.py $(DATASHEET_CASES)

# Model traces at tt
# The model's parameters are the block runs of the channel bench at tt
$(DATASHEET_FIGURES): $(DATASHEET_CHANNEL_LOG)

build/datasheet/cycle_tt.csv: model $(DATASHEET_FIGURES)
	@mkdir -p build/datasheet
	vvp -n $(MODEL_CYCLE_VVP) +figures=$(DATASHEET_FIGURES) +trace=$@ > build/datasheet/cycle_tt.log

build/datasheet/train_tt.csv: model $(DATASHEET_FIGURES)
	@mkdir -p build/datasheet
	vvp -n $(MODEL_TRAIN_VVP) +figures=$(DATASHEET_FIGURES) +trace=$@ > build/datasheet/train_tt.log

doc/datasheet_cycle.png: build/datasheet/cycle_tt.csv $(DATASHEET_GENERATOR) | $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet/plots.py cycle --trace $< --out $@ \
	  --run "make datasheet at $(DATASHEET_COMMIT)"

doc/datasheet_offset.png: build/datasheet/train_tt.csv $(DATASHEET_GENERATOR) | $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet/plots.py offset --trace $< --out $@ \
	  --run "make datasheet at $(DATASHEET_COMMIT)"

# Rest voltage with and without insertion
# One mismatch sample's figures, by default the sample with the largest rest voltage
# without insertion in the CI's mismatch run. DATASHEET_HOLD_WINDOW_MV adds a nominal
# monitor window to a file that has no monitor edges of its own.
DATASHEET_HOLD_SAMPLE ?= doc/datasheet/mismatch_sample_7.txt
DATASHEET_HOLD_WINDOW_MV ?=

build/datasheet/hold_figures.txt: $(DATASHEET_HOLD_SAMPLE)
	@mkdir -p build/datasheet
	cp $< $@
	$(foreach edge,above_on_mv above_off_mv below_on_mv below_off_mv,\
	  $(if $(DATASHEET_HOLD_WINDOW_MV),echo "$(edge) = $(DATASHEET_HOLD_WINDOW_MV)" >> $@;))

build/datasheet/hold_%.csv: model build/datasheet/hold_figures.txt
	vvp -n $(MODEL_TRAIN_VVP) +figures=build/datasheet/hold_figures.txt \
	  +insert_en=$(if $(filter on,$*),1,$(if $(filter off,$*),0,$(error hold_$*.csv: on or off))) \
	  +trace=$@ > build/datasheet/hold_$*.log

doc/datasheet_hold.png: build/datasheet/hold_off.csv build/datasheet/hold_on.csv $(DATASHEET_GENERATOR) | $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet/plots.py hold --without build/datasheet/hold_off.csv \
	  --inserted build/datasheet/hold_on.csv --sample "$(notdir $(DATASHEET_HOLD_SAMPLE))" \
	  $(if $(DATASHEET_HOLD_WINDOW_MV),--window-mv $(DATASHEET_HOLD_WINDOW_MV)) --out $@ \
	  --run "make datasheet at $(DATASHEET_COMMIT)"

# Residual against code
# Codes 1 to 16 come from the last make codes logs, code 31 from a
# channel run of its own. Each one that is missing is run here, at 16 to 24 CPU
# minutes a run.
build/tests/code_%/run.log: | rtl
	bash tests/ngspice.sh tests/code_$*.sp

$(DATASHEET_CHANNEL_LOG): | rtl layout
	signoff sim signoff/stim.toml channel --corner tt --out build/datasheet/channel-tt

doc/datasheet_residual.png: build/model-codes/model_codes.csv $(DATASHEET_CODE_LOGS) $(DATASHEET_CHANNEL_LOG) $(DATASHEET_GENERATOR) | $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet/plots.py residual --model build/model-codes/residuals \
	  --schematic $(foreach code,$(DATASHEET_CODES),$(code)=build/tests/code_$(code)/run.log) \
	  --extracted 31=$(DATASHEET_CHANNEL_LOG) --out $@ \
	  --run "make model-codes, code runs and channel bench, make datasheet at $(DATASHEET_COMMIT)"

# Output current against electrode voltage, about 4.5 CPU minutes a corner
build/datasheet/sweep-%.dat: benches/datasheet_sweep.sp benches/datasheet.toml $(wildcard circuits/*.spice) \
    build/layout/splitter_n.gds build/layout/splitter_p.gds
	@mkdir -p build/datasheet
	signoff sim benches/datasheet.toml sweep --corner $* --out build/datasheet/sweep-$* \
	  > build/datasheet/sweep-$*.log 2>&1 || { cat build/datasheet/sweep-$*.log; exit 1; }
	cp build/datasheet/sweep-$*/spec/sweep/$*/sweep.dat $@

doc/datasheet_compliance.png: build/datasheet/sweep-tt.dat build/datasheet/sweep-ss_cold.dat $(DATASHEET_GENERATOR) | $(DATASHEET_PYTHON)
	$(DATASHEET_PYTHON) doc/datasheet/plots.py compliance \
	  --sweep tt=build/datasheet/sweep-tt.dat ss_cold=build/datasheet/sweep-ss_cold.dat --out $@ \
	  --run "extracted splitter cores, other blocks schematic, make datasheet at $(DATASHEET_COMMIT)" \
	  > build/datasheet/compliance.txt
	cat build/datasheet/compliance.txt

# MODEL AT EVERY CODE
# The model from the tt block runs at codes 1 to 31 beside the transistor runs, outside
# CI; recorded in doc/notes/model-codes.md
.PHONY: model-codes
model-codes: rtl
	bash benches/model_codes.sh

build/model-codes/model_codes.csv: | rtl
	bash benches/model_codes.sh
