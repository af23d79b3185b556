# mysenseloop
SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
IN ?= +20mV

.PHONY: all sequencer typ test unit logic-check logic-bench signoff clean

all: sequencer

sequencer: $(BUILD)/sequencer_ngspice.so

# vlnggen names the library after the first .v file and works in the current folder
$(BUILD)/sequencer_ngspice.so: rtl/sequencer_ngspice.v rtl/sequencer.sv
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && rm -rf sequencer_ngspice_obj_dir && \
	  ngspice vlnggen ../../rtl/sequencer_ngspice.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlnggen/sequencer_ngspice.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	cp $(BUILD)/vlnggen/sequencer_ngspice.so $@

typ: sequencer
	tclsh scripts/typ.tcl $(IN)

unit: logic-check
	tclsh tests/all.tcl

# sequencer against a behavioural loop: period table, masking, test blocks
logic-check: $(BUILD)/logic/sequencer_tb
	$(BUILD)/logic/sequencer_tb | tee $(BUILD)/logic/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/logic/sequencer_tb.log
	grep -q '^reset_unknowns = 0$$' $(BUILD)/logic/sequencer_tb.log

# the logic rows: failed checks in Verilator, unknown outputs after reset in Icarus
logic-bench: $(BUILD)/logic/sequencer_tb $(BUILD)/logic/sequencer_tb.vvp
	@$(BUILD)/logic/sequencer_tb > $(BUILD)/logic/verilator.log 2>&1 || { cat $(BUILD)/logic/verilator.log; exit 1; }
	@vvp -n $(BUILD)/logic/sequencer_tb.vvp > $(BUILD)/logic/icarus.log 2>&1 || { cat $(BUILD)/logic/icarus.log; exit 1; }
	@grep -q '^\$$finish\|finish' $(BUILD)/logic/icarus.log || { echo "the Icarus bench did not finish" >&2; exit 1; }
	@grep '^failures = ' $(BUILD)/logic/verilator.log || { echo "no failure count from Verilator" >&2; exit 1; }
	@grep '^reset_unknowns = ' $(BUILD)/logic/icarus.log || { echo "no unknown count from Icarus" >&2; exit 1; }

$(BUILD)/logic/sequencer_tb.vvp: tests/logic/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $@ tests/logic/sequencer_tb.sv rtl/sequencer.sv > $(BUILD)/logic/iverilog.log 2>&1 \
	  || { cat $(BUILD)/logic/iverilog.log; exit 1; }

$(BUILD)/logic/sequencer_tb: tests/logic/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p $(BUILD)/logic
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module sequencer_tb \
	  --Mdir $(BUILD)/logic/obj -o ../sequencer_tb tests/logic/sequencer_tb.sv rtl/sequencer.sv > $(BUILD)/logic/build.log 2>&1 \
	  || { cat $(BUILD)/logic/build.log; exit 1; }

signoff: sequencer
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; exit $$status

test: sequencer unit signoff

clean:
	rm -rf $(BUILD)
