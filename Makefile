# khova-stim: build, own tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl channel own-tests codes signoff test clean

all: rtl

rtl: build/rtl/sequencer.vvp build/rtl/sequencer_tb.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/sequencer_tb.sv rtl/sequencer.sv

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

clean:
	rm -rf build
