# ==============================================================================
# Makefile    builds, benches, loop runs, tests and sign-off of ladfrac
# ==============================================================================

SHELL    := bash
CONFIG   := signoff/ladfrac.toml
CORNER   ?= tt
BUILD    := build
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

BENCHES  := bias pfd sense pump dac dacgate filter vco mmd buffer

.PHONY: all logic meas test test-logic test-meas test-cosim loop loop-dac-off \
        loop-behavioural signoff clean $(addprefix bench-,$(BENCHES))

all: logic meas

# ------------------------------------------------------------------------------
# Logic for the loop decks (Icarus, loaded by d_cosim)
# ------------------------------------------------------------------------------

logic: $(BUILD)/logic/loop_logic.vvp $(BUILD)/logic/loop_behav.vvp

$(BUILD)/logic/loop_logic.vvp: rtl/ladfrac_mash.sv benches/loop_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/logic/loop_behav.vvp: rtl/ladfrac_mash.sv benches/loop_logic.sv spice/behavioural/mmd_b.sv benches/loop_behav.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Measurement tool
# ------------------------------------------------------------------------------

MEAS_SOURCES := meas/measure.cpp meas/waveform.cpp

meas: $(BUILD)/meas/ladmeas

$(BUILD)/meas/ladmeas: meas/ladmeas.cpp $(MEAS_SOURCES) meas/measure.hpp meas/waveform.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/ladmeas.cpp $(MEAS_SOURCES)

# ------------------------------------------------------------------------------
# Block benches at one corner (make bench-vco CORNER=ss)
# ------------------------------------------------------------------------------

$(addprefix bench-,$(BENCHES)): bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

loop: logic meas
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-behavioural: logic meas
	signoff sim $(CONFIG) loopb --corner $(CORNER)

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
