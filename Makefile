CONFIG := signoff/stolvo.toml
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BUILD := build

.PHONY: all rtl test pytest signoff lane blocks logic offset channel txchain deser trim trim-jump wire2x plots clean

all: rtl

# LOGIC BUILD
rtl: $(BUILD)/rtl/lane_logic.vvp
	for module in prbs9_gen ser16to8 des8to16 synchroniser tx_logic divider_reset \
	    word_transfer prbs9_check slicer_window code_walk density_search code_sweep \
	    training_sequencer register_file stolvo_logic; do \
	  yosys -q -p "read_slang --top $$module $(wildcard rtl/*.sv); synth -top $$module; \
	    select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$_DLATCHSR_*; check -assert" || exit 1; \
	done

$(BUILD)/rtl/lane_logic.vvp: rtl/prbs9_gen.sv rtl/ser16to8.sv rtl/des8to16.sv benches/logic/lane_logic.sv
	mkdir -p $(@D)
	iverilog -g2012 -s lane_logic -o $@ $^

# TESTS AND SIGN-OFF
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# LANE
lane:
	$(SIM) lane --corner tt

blocks:
	$(SIM) blocks --corner tt

logic:
	$(SIM) logic

offset:
	for corner in tt ss ss_cold ff; do $(SIM) offset --corner $$corner || exit 1; done

# DOUBLED WIRE LOADS OUTSIDE CI
wire2x:
	$(SIM) lane --corner ss_cold,ff --at wire_scale=2 --out $(BUILD)/signoff/lane_wire2x

# BLOCK BENCHES
channel:
	$(SIM) channel --corner tt

txchain:
	for corner in tt ss ss_cold ff; do $(SIM) txchain --corner $$corner || exit 1; done

deser:
	for corner in tt ss ff; do $(SIM) deser --corner $$corner || exit 1; done

trim:
	for corner in tt ss ss_cold ff; do $(SIM) trim --corner $$corner --out $(BUILD)/signoff/trim_$$corner || exit 1; done

trim-jump:
	for corner in ss ss_cold ff; do $(SIM) trim_jump --corner $$corner --out $(BUILD)/signoff/trim_jump_$$corner || exit 1; done

LANE_RUN := $(BUILD)/signoff/stolvo.sim.lane/spec/lane/tt

plots:
	$(PYTHON) -m stolvo.plot_channel
	$(PYTHON) -m stolvo.plot_eye $(LANE_RUN) --corner tt --after-ns 8 --output doc/plots/eye_tt.png

clean:
	rm -rf $(BUILD)
