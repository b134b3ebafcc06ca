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
channel: rtl
	signoff sim signoff/stim.toml channel --corner tt

own-tests: rtl
	bash tests/run.sh

# Whole-channel code tests at codes 2 to 16, recorded in doc/notes/code-runs.md
codes: rtl
	bash tests/codes.sh

signoff: rtl
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Every sign-off configuration, then the own tests; the last line counts the own tests
test: rtl
	@mkdir -p build; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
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

layout: build/layout/splitter_n.gds build/layout/splitter_p.gds

build/layout/splitter_%.gds: layout/splitter.py
	$(PYTHON_EXE) layout/splitter.py $*

layout-png: layout
	$(PYTHON_EXE) layout/picture.py splitter_n splitter_p

test: layout
signoff: layout

# The whole channel with CLK stopped for 2 ms in mid-anodic, outside CI because a
# whole-channel run costs about 18 CPU minutes; recorded in doc/notes/clock-stop-anodic.md
.PHONY: clock-stop-anodic
clock-stop-anodic: rtl
	bash tests/ngspice.sh tests/clock_stop_anodic.sp

# The whole channel with RST_N applied in the interphase gap, outside CI for the same
# reason; its last run is recorded in doc/notes/clock-stop-anodic.md
.PHONY: reset-in-gap
reset-in-gap: rtl
	bash tests/ngspice.sh tests/reset_in_gap.sp

# 300 samples of the mismatch command for the code-1 timeout rate, outside CI
.PHONY: mismatch-code1
mismatch-code1:
	signoff sim signoff/stim.toml mismatch --corner tt --samples 300 -j 2 --out build/mismatch-code1

# MODEL
# The real-number model of the channel with its cycle and train testbenches, in Icarus
.PHONY: model
MODEL_SOURCES := model/stim_channel.sv rtl/sequencer.sv

model: build/model/cycle_tb.vvp build/model/train_tb.vvp

build/model/%_tb.vvp: model/%_tb.sv $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -o $@ $< $(MODEL_SOURCES)

rtl: model
