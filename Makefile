CONFIG := signoff/stolvo.toml
PYTHON ?= python3
SIM := signoff sim $(CONFIG)
BUILD := build

.PHONY: all rtl test pytest signoff lane lane-long lane-long-ss lane-long-ss-cold lane-long-ss-wire2x blocks logic offset channel txchain deser trim trim-jump wire2x cases plots clean flow flow-drc flow-plot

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
# The layout stand-in: the lane and the blocks bench at every corner with every wire load doubled.
wire2x:
	$(SIM) lane blocks --corner tt,ss,ss_cold,ff --at wire_scale=2 -j 8 --out $(BUILD)/signoff/wire2x

# STORED CORNER DATA
# tests/cases/corner_*.json, each made by the blocks bench at its corner and stamped with the
# digest of what it depends on.
CASE_CORNERS := tt ss ss_cold ff

cases: $(addprefix cases-,$(CASE_CORNERS))

cases-%:
	$(PYTHON) -m stolvo.corner_cases $*

# TWO PRBS9 PERIODS OUTSIDE CI
# Each run compares 1024 bits in about 1110 simulated bits, some 80 CPU-minutes at the
# 4 CPU seconds a bit of the 144-bit lanes.
lane-long: lane-long-ss lane-long-ss-cold lane-long-ss-wire2x

lane-long-ss:
	$(SIM) lane_long --corner ss --out $(BUILD)/signoff/lane_long_ss

lane-long-ss-cold:
	$(SIM) lane_long --corner ss_cold --out $(BUILD)/signoff/lane_long_ss_cold

lane-long-ss-wire2x:
	$(SIM) lane_long --corner ss --at wire_scale=2 --out $(BUILD)/signoff/lane_long_ss_wire2x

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

# LOGIC FLOW
# The stock flow of the per-bit logic with its derated timing, then the kit's KLayout deck on the
# routed GDS. The deck's copy runs on two threads, and its latch-up rule only with LATCHUP=1.
FLOW_RUN := $(BUILD)/signoff/flow
FLOW_GDS = $(wildcard $(FLOW_RUN)/spec/flow/tt/orfs/results/asap7/stolvo_logic/base/6_final.gds)
DRC_RUN := $(BUILD)/flow_drc
LATCHUP ?= 0

flow:
	$(SIM) flow --out $(FLOW_RUN)

flow-drc:
	test -n "$(FLOW_GDS)" || { echo "flow-drc: no routed GDS under $(FLOW_RUN); run make flow first"; exit 1; }
	mkdir -p $(DRC_RUN)
	sed -e 's/^threads(8)/threads(2)/' $(if $(filter 1,$(LATCHUP)),,-e '/ACTIVE.LUP.1/d') \
	  $(FLOW_HOME)/platforms/asap7/drc/asap7.lydrc > $(DRC_RUN)/asap7.lydrc
	/usr/bin/time -v klayout -b -r $(DRC_RUN)/asap7.lydrc -rd in_gds=$(abspath $(FLOW_GDS)) \
	  -rd report_file=$(abspath $(DRC_RUN))/markers.lyrdb > $(DRC_RUN)/drc.log 2>&1
	$(PYTHON) -m stolvo.drc_markers $(DRC_RUN)/markers.lyrdb --latchup $(LATCHUP)

flow-plot:
	test -n "$(FLOW_GDS)" || { echo "flow-plot: no routed GDS under $(FLOW_RUN); run make flow first"; exit 1; }
	$(PYTHON) -m stolvo.plot_layout $(FLOW_GDS) --output doc/plots/layout.png

LANE_RUN := $(BUILD)/signoff/stolvo.sim.lane/spec/lane/tt

WIRE2X_SS_RUN := $(BUILD)/signoff/stolvo/spec/lane/ss_wire_scale_2

plots:
	$(PYTHON) -m stolvo.plot_channel
	$(PYTHON) -m stolvo.plot_eye $(LANE_RUN) --corner tt --after-ns 8 --output doc/plots/eye_tt.png
	$(PYTHON) -m stolvo.plot_eye $(WIRE2X_SS_RUN) --corner ss --vdd 0.665 --after-ns 8 --output doc/plots/eye_ss_wire2x.png
	$(PYTHON) -m stolvo.plot_bathtub tests/cases/corner_ss.json
	$(PYTHON) -m stolvo.plot_training
	$(PYTHON) -m stolvo.plot_margins

clean:
	rm -rf $(BUILD)

# CROSSED CORNERS
# Not part of CI. Every bench runs at every crossed corner, each into its own folder. The command
# bench blocks runs alone at the end: the tool runs it at wire_scale 1 and 2 together, because of
# the doubled-load row of the locked limits, and each run keeps two ngspice runs going.
CROSSED_CONFIG := benches/crossed.toml
CROSSED_CORNERS := ff_hot_low ff_hot_high ss_passives_low ff_passives_high tt_res_high tt_cap_high
CROSSED_DECKS := channel driver sampler deser txchain rxclock
CROSSED_BLOCKS_CORNERS := ff_hot_low ff_hot_high ss_passives_low ff_passives_high
CROSSED_DECK_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_DECKS),crossed-$(bench)-$(corner)))
CROSSED_BLOCKS_RUNS := $(foreach corner,$(CROSSED_BLOCKS_CORNERS),crossed-blocks-$(corner))

.PHONY: crossed crossed-decks crossed-blocks

crossed:
	$(MAKE) -k -j2 crossed-decks; decks=$$?; \
	$(MAKE) -k -j1 crossed-blocks; blocks=$$?; \
	test $$decks -eq 0 && test $$blocks -eq 0

crossed-decks: $(CROSSED_DECK_RUNS)

crossed-blocks: $(CROSSED_BLOCKS_RUNS)

# A run's printout is kept beside its folder whether it passed or not.
crossed-%:
	@mkdir -p $(BUILD)/crossed/$(lastword $(subst -, ,$*))
	@signoff sim $(CROSSED_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --out $(BUILD)/crossed/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)) \
	  > $(BUILD)/crossed/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)).log 2>&1; status=$$?; \
	tail -n 3 $(BUILD)/crossed/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)).log; exit $$status

# The same benches at a locked corner, for comparison (make locked-sampler-ff)
locked-%:
	@mkdir -p $(BUILD)/locked/$(lastword $(subst -, ,$*))
	@signoff sim $(CROSSED_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --out $(BUILD)/locked/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)) \
	  > $(BUILD)/locked/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)).log 2>&1; status=$$?; \
	tail -n 3 $(BUILD)/locked/$(lastword $(subst -, ,$*))/$(firstword $(subst -, ,$*)).log; exit $$status
