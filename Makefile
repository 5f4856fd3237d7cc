# ==============================================================================
# Makefile    builds, benches, loop runs, tests and sign-off of ladfrac
# ==============================================================================

SHELL    := bash
CONFIG   := signoff/ladfrac.toml
CORNER   ?= tt
BUILD    := build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

BENCHES  := bias pfd sense pump dac dacinl dacgate filter vco mmd buffer

.PHONY: all setup logic meas test test-logic test-meas test-cosim loop loop-full loop-behavioural \
        loop-dac-compare loop-cycles loop-accept signoff clean $(addprefix bench-,$(BENCHES))

all: logic meas

# ------------------------------------------------------------------------------
# Set-up on a fresh machine (Debian packages; the image has the EDA tools)
# ------------------------------------------------------------------------------

APT_PACKAGES := g++ make time gawk
EDA_TOOLS    := ngspice verilator iverilog vvp signoff

setup:
	@if [ "$$(id -u)" = 0 ]; then \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq --no-install-recommends $(APT_PACKAGES) > /dev/null; \
	else \
	  echo "setup: not root, assuming $(APT_PACKAGES) are installed"; \
	fi
	@for tool in $(EDA_TOOLS); do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is missing"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Logic for the loop decks (Verilator models loaded by d_cosim)
# ------------------------------------------------------------------------------

# vlnggen takes Verilator's options after its own name, so ngspice must not
# reorder its arguments (POSIXLY_CORRECT).
VLNGGEN      := $(shell dirname $$(command -v ngspice))/../share/ngspice/scripts/vlnggen
LOGIC_SOURCES := rtl/ladfrac_mash.sv benches/loop_logic.sv
BEHAV_SOURCES := $(LOGIC_SOURCES) benches/loop_behav.sv

# The library takes the name of the one .v file that vlnggen is given, so the
# sources are joined into one; $(1) is the top module.
define verilate
	rm -rf $(@D) && mkdir -p $(@D)
	cat $^ > $(@D)/$(basename $(@F)).v
	cd $(@D) && POSIXLY_CORRECT=1 ngspice $(VLNGGEN) --no-timing -Wno-fatal -Wno-lint \
	  --top-module $(1) $(basename $(@F)).v > vlnggen.log 2>&1
	test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }
endef

logic: $(BUILD)/logic/loop/loop_logic.so $(BUILD)/logic/behav/loop_behav.so

$(BUILD)/logic/loop/loop_logic.so: $(LOGIC_SOURCES)
	$(call verilate,ladfrac_loop_logic)

$(BUILD)/logic/behav/loop_behav.so: $(BEHAV_SOURCES)
	$(call verilate,ladfrac_loop_behav)

# divider and modulator at the VCO rate, for the loop bench's accept mode
$(BUILD)/logic/vco/loop_vco.so: $(LOGIC_SOURCES) spice/behavioural/divider_b.sv
	$(call verilate,ladfrac_loop_vco)

# Control logic checks: Icarus testbench, lint and synthesis
.PHONY: test-ctrl lint-ctrl synth-ctrl

test-ctrl:
	bash tests/logic/run_ctrl.sh

lint-ctrl:
	verilator --lint-only -Wall --top-module ladfrac_ctrl rtl/ladfrac_mash.sv rtl/ladfrac_ctrl.sv

synth-ctrl:
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth_ctrl.log -p 'read_slang rtl/*.sv; synth -top ladfrac_ctrl; stat'

# ------------------------------------------------------------------------------
# Measurement tool
# ------------------------------------------------------------------------------

MEAS_SOURCES := meas/measure.cpp meas/waveform.cpp

meas: $(BUILD)/meas/ladmeas

$(BUILD)/meas/ladmeas: meas/ladmeas.cpp $(MEAS_SOURCES) meas/measure.hpp meas/waveform.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/ladmeas.cpp $(MEAS_SOURCES)

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

MODEL_SOURCES := model/params.cpp model/loop.cpp model/standin.cpp model/analysis.cpp model/runs.cpp
MODEL_HEADERS := $(wildcard model/*.hpp)
CTRL_SOURCES  := rtl/ladfrac_mash.sv rtl/ladfrac_ctrl.sv

.PHONY: model test-model

model: $(BUILD)/model/ladmodel $(BUILD)/model/test_model

# Verilator builds the loop and the logic together; its own make runs the
# compiler with the flags below and no -march.
$(BUILD)/model/ladmodel: model/ladmodel.cpp model/ctrl_logic.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(CTRL_SOURCES)
	rm -rf $(BUILD)/model/obj && mkdir -p $(BUILD)/model/obj
	verilator --cc --exe --build -j 1 --no-timing -Wno-fatal -Wno-lint -Wno-style \
	  --top-module ladfrac_ctrl -Mdir $(BUILD)/model/obj -o ladmodel \
	  -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" \
	  $(CTRL_SOURCES) $(addprefix $(CURDIR)/,model/ladmodel.cpp model/ctrl_logic.cpp $(MODEL_SOURCES)) \
	  > $(BUILD)/model/verilator.log 2>&1 || { cat $(BUILD)/model/verilator.log; exit 1; }
	cp $(BUILD)/model/obj/ladmodel $@

$(BUILD)/model/test_model: tests/model/test_model.cpp $(MODEL_SOURCES) $(MODEL_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/model/test_model.cpp $(MODEL_SOURCES)

test-model: $(BUILD)/model/test_model
	bash tests/model/run.sh

# ------------------------------------------------------------------------------
# Logic bench (the control logic closed around the model)
# ------------------------------------------------------------------------------

.PHONY: logic-bench

logic-bench: $(BUILD)/logic_bench/logic_bench

$(BUILD)/logic_bench/logic_bench: model/logic_bench.cpp model/ctrl_logic.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(CTRL_SOURCES)
	rm -rf $(@D)/obj && mkdir -p $(@D)/obj
	verilator --cc --exe --build -j 1 --no-timing -Wno-fatal -Wno-lint -Wno-style \
	  --top-module ladfrac_ctrl -Mdir $(@D)/obj -o logic_bench \
	  -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" \
	  $(CTRL_SOURCES) $(addprefix $(CURDIR)/,model/logic_bench.cpp model/ctrl_logic.cpp $(MODEL_SOURCES)) \
	  > $(@D)/verilator.log 2>&1 || { cat $(@D)/verilator.log; exit 1; }
	cp $(@D)/obj/logic_bench $@

# ------------------------------------------------------------------------------
# Block benches at one corner (make bench-vco CORNER=ss)
# ------------------------------------------------------------------------------

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

# The loop bench is the split run of the plan. The other modes run through
# the same bench with LOOP_MODE set, and are recorded, not signed off.
loop: logic meas
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The whole loop on transistors, 1.5 us at word B from lock
loop-full: logic meas
	LOOP_MODE=transistor signoff sim $(CONFIG) loop --corner $(CORNER)

# The settling run alone (charge path on transistors, phase model of the ring)
loop-behavioural: logic meas
	LOOP_MODE=settle signoff sim $(CONFIG) loop --corner $(CORNER)

# The DAC's effect on the phase error at the PFD (settled runs, DAC on and off)
loop-dac-compare: logic meas
	LOOP_MODE=compare signoff sim $(CONFIG) loop --corner $(CORNER)

# The two cycles runs on transistors, divider 0.5 ns early and late
loop-cycles: logic meas
	LOOP_MODE=cycles signoff sim $(CONFIG) loop --corner $(CORNER)

# The settling run's phase model against the same case with the ring,
# divider and dacgate clocked at the VCO rate (about 50 minutes of CPU)
loop-accept: logic meas
	LOOP_MODE=accept signoff sim $(CONFIG) loop --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: logic meas
	bash tests/run.sh

test-logic:
	bash tests/logic/run_mash.sh icarus

test-meas:
	bash tests/meas/run.sh

test-cosim: logic
	bash tests/logic/run_cosim.sh

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: logic meas
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
