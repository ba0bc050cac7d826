CONFIG := signoff/stolvo.toml
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BUILD := build

.PHONY: all rtl test pytest signoff lane lane-standin channel txchain deser plots clean

all: rtl

# LOGIC BUILD
rtl: $(BUILD)/rtl/lane_tx.vvp $(BUILD)/rtl/lane_rx.vvp
	for module in prbs9_gen ser16to8 des8to16; do \
	  yosys -q -p "read_slang rtl/$$module.sv; synth -top $$module" || exit 1; \
	done

$(BUILD)/rtl/lane_tx.vvp: rtl/prbs9_gen.sv rtl/ser16to8.sv benches/logic/lane_tx.sv
	mkdir -p $(@D)
	iverilog -g2012 -s lane_tx -o $@ $^

$(BUILD)/rtl/lane_rx.vvp: rtl/des8to16.sv benches/logic/lane_rx.sv
	mkdir -p $(@D)
	iverilog -g2012 -s lane_rx -o $@ $^

# TESTS AND SIGN-OFF
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# LANE
lane:
	$(SIM) lane --corner tt

lane-standin:
	STOLVO_STANDIN=all $(SIM) lane --corner tt

# BLOCK BENCHES
channel:
	$(SIM) channel --corner tt

txchain:
	for corner in tt ss ss_cold ff; do $(SIM) txchain --corner $$corner || exit 1; done

deser:
	for corner in tt ss ff; do $(SIM) deser --corner $$corner || exit 1; done

LANE_RUN := $(BUILD)/signoff/stolvo.sim.lane/spec/lane/tt

plots:
	$(PYTHON) -m stolvo.plot_channel
	$(PYTHON) -m stolvo.plot_eye $(LANE_RUN) --corner tt --after-ns 8 --output doc/plots/eye_tt.png

clean:
	rm -rf $(BUILD)
