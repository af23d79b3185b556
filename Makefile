# mysenseloop
SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
IN ?= +20mV
PYTHON_EXE ?= python3
CORE := $(BUILD)/core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

.PHONY: all sequencer core core-layout typ testmode corners crossings test unit logic logic-bench flow model model-sim model-icarus plots signoff clean

all: sequencer

sequencer: $(BUILD)/sequencer_ngspice.so

# vlnggen names the library after the first .v file and works in the current folder
$(BUILD)/sequencer_ngspice.so: rtl/sequencer_ngspice.v rtl/sequencer.sv
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && rm -rf sequencer_ngspice_obj_dir && \
	  ngspice vlnggen ../../rtl/sequencer_ngspice.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/vlnggen/sequencer_ngspice.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(,out_bits,29,0)' 'VL_DATA(,out_complements,25,0)' \
	  | cmp -s - $(BUILD)/vlnggen/sequencer_ngspice_obj_dir/outputs.h \
	  || { echo "vlnggen changed the order of the sequencer's outputs:"; cat $(BUILD)/vlnggen/sequencer_ngspice_obj_dir/outputs.h; exit 1; }
	cp $(BUILD)/vlnggen/sequencer_ngspice.so $@

# the drawn input array: layout, LVS against the schematic, C-only extraction, picture
core: $(CORE)/lvs.ok $(BUILD)/extracted/input_array.spice doc/input_array.png

core-layout: $(CORE)/input_array.gds

# Magic keeps going after a Tcl error, so the GDS is removed first and must reappear
$(CORE)/input_array.gds: layout/input_array.tcl
	mkdir -p $(CORE)
	rm -f $@
	cd $(CORE) && $(MAGIC) ../../layout/input_array.tcl > draw.log 2>&1 < /dev/null || { cat draw.log; exit 1; }
	test -f $@ || { cat $(CORE)/draw.log; exit 1; }

$(CORE)/input_array.lvs.spice: $(CORE)/input_array.gds layout/extract.tcl
	rm -f $@
	cd $(CORE) && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1 < /dev/null || { cat extract.log; exit 1; }
	test -f $@ || { cat $(CORE)/extract.log; exit 1; }

# Magic's own C extraction with the kit's tech file counts the plate overlap of
# every cap_cmim again as a wiring capacitor (98 fF beside a 21 fF unit), so the
# capacitance comes from the extraction that signoff simulates.
$(BUILD)/extracted/input_array.spice: $(CORE)/input_array.gds
	signoff extract signoff/input_array.toml input_array

# Netgen reads an inline $ comment as a node, and keeps dummies with both
# plates on AVSS, so both are taken out of its copies first. Netgen prints
# "Circuits match uniquely" even when device sizes differ, so its property
# errors are checked apart.
$(CORE)/lvs.ok: $(CORE)/input_array.lvs.spice ip/input_array.sp
	rm -f $@
	sed 's/[[:space:]]\$$ .*//' ip/input_array.sp > $(CORE)/schematic.spice
	awk '!($$4 == "cap_cmim" && $$2 == $$3)' $(CORE)/input_array.lvs.spice > $(CORE)/layout.spice
	cd $(CORE) && netgen -batch lvs "layout.spice input_array" "schematic.spice input_array" \
	  $(NETGEN_SETUP) lvs.report > netgen.log 2>&1 || { cat netgen.log; exit 1; }
	grep -q '^Final result: Circuits match uniquely\.$$' $(CORE)/lvs.report || { tail -n 40 $(CORE)/lvs.report; exit 1; }
	! grep -qi 'property errors' $(CORE)/lvs.report || { grep -B1 'delta=' $(CORE)/lvs.report; echo "LVS: property errors in $(CORE)/lvs.report"; exit 1; }
	touch $@

doc/input_array.png: $(CORE)/input_array.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@ 800

typ: sequencer core
	tclsh scripts/typ.tcl $(IN)

testmode: sequencer core
	tclsh scripts/testmode.tcl

# every corner, crossing and mismatch sample, recorded in doc/corners-DATE.rst
corners: sequencer core
	tclsh scripts/corners.tcl

crossings: sequencer core
	tclsh scripts/corners.tcl crossings

unit: logic
	tclsh tests/all.tcl

# loop_logic around the real-number model, and the sequencer in ngspice
LOGIC_SOURCES := rtl/loop_logic.sv rtl/sequencer.sv rtl/accumulator.sv model/model_text.sv model/channel_model.sv
LOGIC_PARAMS := tests/cases/model_nominal.params

logic: logic-bench sequencer
	grep -q '^failures = 0$$' $(BUILD)/logic/verilator.log || { cat $(BUILD)/logic/verilator.log; exit 1; }
	grep -q '^reset_unknowns = 0$$' $(BUILD)/logic/icarus.log || { cat $(BUILD)/logic/icarus.log; exit 1; }
	tclsh scripts/cosim.tcl

# the logic rows: failed checks in Verilator, unknown outputs after reset in Icarus
logic-bench: $(BUILD)/logic/loop_logic_tb $(BUILD)/logic/reset_tb.vvp
	@$(BUILD)/logic/loop_logic_tb +params=$(LOGIC_PARAMS) > $(BUILD)/logic/verilator.log 2>&1 || { cat $(BUILD)/logic/verilator.log; exit 1; }
	@vvp -n $(BUILD)/logic/reset_tb.vvp +params=$(LOGIC_PARAMS) > $(BUILD)/logic/icarus.log 2>&1 || { cat $(BUILD)/logic/icarus.log; exit 1; }
	@grep '^failures = ' $(BUILD)/logic/verilator.log || { echo "no failure count from Verilator" >&2; exit 1; }
	@grep '^reset_unknowns = ' $(BUILD)/logic/icarus.log || { echo "no unknown count from Icarus" >&2; exit 1; }

$(BUILD)/logic/reset_tb.vvp: tests/logic/reset_tb.sv $(LOGIC_SOURCES)
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s reset_tb -o $@ tests/logic/reset_tb.sv $(LOGIC_SOURCES) > $(BUILD)/logic/iverilog.log 2>&1 \
	  || { cat $(BUILD)/logic/iverilog.log; exit 1; }

$(BUILD)/logic/loop_logic_tb: tests/logic/loop_logic_tb.sv $(LOGIC_SOURCES)
	mkdir -p $(BUILD)/logic
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style --timescale 1ns/1ps \
	  --top-module loop_logic_tb --Mdir $(BUILD)/logic/obj -o ../loop_logic_tb \
	  tests/logic/loop_logic_tb.sv $(LOGIC_SOURCES) > $(BUILD)/logic/build.log 2>&1 \
	  || { cat $(BUILD)/logic/build.log; exit 1; }

# The model's parameters from block simulations at each corner, and its SNDR
# over the ten mismatch draws of the array, through the model bench
MODEL_CORNERS := tt ss_cold ff_hot
model: model-sim core
	@for corner in $(MODEL_CORNERS); do \
	  echo "model: block simulations and model runs at $$corner"; \
	  signoff sim signoff/channel.toml model --corner $$corner --samples 0 || exit 1; \
	  test -f $(BUILD)/signoff/channel.sim.model/spec/model/$$corner/sndr.txt || exit 1; \
	  cat $(BUILD)/signoff/channel.sim.model/spec/model/$$corner/sndr.txt; \
	done

# loop_logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh scripts/flow.tcl

# Datasheet plots from the last whole signoff run of the channel: the model's
# transfer and spectrum with the typical corner's parameters, and the recovery
# bench's codes at tt. Needs matplotlib.
PLOT_PYTHON ?= python3
RUN := $(BUILD)/signoff/channel/spec
plots: model-sim
	$(PLOT_PYTHON) scripts/plots.py --model $(BUILD)/model/model_top --params $(RUN)/model/tt/nominal.params \
	  --recovery $(RUN)/recovery/tt/codes.dat --out doc

# real-number model of the analog side with the sequencer, in Verilator and Icarus
MODEL_SOURCES := model/model_text.sv model/model_top.sv model/channel_model.sv rtl/sequencer.sv

model-sim: $(BUILD)/model/model_top

model-icarus: $(BUILD)/model/model_top.vvp

$(BUILD)/model/model_top: $(MODEL_SOURCES)
	mkdir -p $(BUILD)/model
	verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-ZERODLY --top-module model_top \
	  --Mdir $(BUILD)/model/obj -o ../model_top $(MODEL_SOURCES) > $(BUILD)/model/build.log 2>&1 \
	  || { cat $(BUILD)/model/build.log; exit 1; }

$(BUILD)/model/model_top.vvp: $(MODEL_SOURCES)
	mkdir -p $(BUILD)/model
	iverilog -g2012 -s model_top -o $@ $(MODEL_SOURCES) > $(BUILD)/model/iverilog.log 2>&1 \
	  || { cat $(BUILD)/model/iverilog.log; exit 1; }

signoff: sequencer
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee $(BUILD)/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 $(BUILD)/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	done; exit $$status

test: sequencer core model-sim unit signoff

clean:
	rm -rf $(BUILD)
