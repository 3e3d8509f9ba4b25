# ---------------------------------------------------------------------------
# Makefile    build and logic simulation targets of mintree
# ---------------------------------------------------------------------------

BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: proof

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

PROOF_RUNS := $(BUILD)/signoff/mintree.sim.proof/spec/proof

# signoff sim returns non-zero for any missed row, the supply rows among
# them, so the frames themselves decide this target's status.
proof: cosim layout $(BUILD)/python.stamp
	-signoff sim signoff/mintree.toml proof --corner tt --at base=1.00u,4.00u
	python3 -m mintree.proof_report $(PROOF_RUNS)/tt_base_1.00u $(PROOF_RUNS)/tt_base_4.00u

test: cosim layout $(BUILD)/python.stamp
	python3 -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

$(BUILD)/python.stamp: requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

stimulus:
	python3 -m mintree.stimulus

# after make test; the PNG files are committed
plots:
	python3 -m mintree.plots build/signoff/mintree/spec doc/plots

SEQUENCER_RTL   := rtl/lta_sequencer.sv
COSIM_RTL       := rtl/lta_sequencer_cosim.sv
SEQUENCER_BENCH := tests/sequencer/converter_model.sv tests/sequencer/lta_sequencer_tb.sv

.PHONY: all proof test stimulus plots cosim sequencer-sim

# ---------------------------------------------------------------------------
# Layout of the converter array
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3
ARRAY_GDS  := $(BUILD)/gds/itc_array.gds

layout: $(ARRAY_GDS)

$(ARRAY_GDS): layout/itc_array.py | $(BUILD)/python.stamp
	$(PYTHON_EXE) layout/itc_array.py $@

# the PNG is committed
layout-plot: $(ARRAY_GDS)
	$(PYTHON_EXE) layout/plot.py $(ARRAY_GDS) doc/plots/itc_array_layout.png 360

.PHONY: layout layout-plot

# ---------------------------------------------------------------------------
# Sequencer library for d_cosim
# ---------------------------------------------------------------------------

COSIM_DIR     := $(BUILD)/cosim
COSIM_MARKER  := $(COSIM_DIR)/lta_sequencer_cosim_built.spice

cosim: $(COSIM_MARKER)

# vlnggen names the library after the first source ending in .v, so the
# wrapper is passed through a link of that name. ngspice exits with 0 even
# when Verilator fails, so the library is checked after the build and only
# then is the marker written that bench/lta_sequencer_cosim.spice includes.
$(COSIM_MARKER): $(COSIM_RTL) $(SEQUENCER_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(CURDIR)/$(COSIM_RTL) $(COSIM_DIR)/lta_sequencer_cosim.v
	cd $(COSIM_DIR) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	    ngspice vlnggen -- --top-module lta_sequencer_cosim -j 2 \
	    lta_sequencer_cosim.v $(CURDIR)/$(SEQUENCER_RTL) < /dev/null > vlnggen.log 2>&1 \
	    && test -f lta_sequencer_cosim.so \
	    || { tail -n 30 vlnggen.log; exit 1; }
	echo "* lta_sequencer_cosim.so built by make cosim" > $@

# ---------------------------------------------------------------------------
# Sequencer testbench in Icarus
# ---------------------------------------------------------------------------

SEQUENCER_SIM_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/sequencer)

sequencer-sim:
	@mkdir -p $(SEQUENCER_SIM_DIR)
	@rm -f $(SEQUENCER_SIM_DIR)/lta_sequencer_tb.vvp $(SEQUENCER_SIM_DIR)/sequencer_sim.log
	@iverilog -g2012 -Wall -Wno-timescale -s lta_sequencer_tb \
	    -o $(SEQUENCER_SIM_DIR)/lta_sequencer_tb.vvp $(SEQUENCER_RTL) $(SEQUENCER_BENCH)
	@vvp -n $(SEQUENCER_SIM_DIR)/lta_sequencer_tb.vvp > $(SEQUENCER_SIM_DIR)/sequencer_sim.log \
	    || { cat $(SEQUENCER_SIM_DIR)/sequencer_sim.log; exit 1; }
	@cat $(SEQUENCER_SIM_DIR)/sequencer_sim.log
	@grep -Eq '^failures = [0-9]+$$' $(SEQUENCER_SIM_DIR)/sequencer_sim.log \
	    && grep -Eq '^unknown_outputs = [0-9]+$$' $(SEQUENCER_SIM_DIR)/sequencer_sim.log \
	    || { echo "error: the testbench ended without its figures" >&2; exit 1; }

# ---------------------------------------------------------------------------
# Long runs outside CI
# ---------------------------------------------------------------------------
# Both keep to two ngspice processes unless OFFSET_JOBS says otherwise.
# Their results are recorded in doc/offset.rst and doc/crossings.rst.

OFFSET_CONFIG  := signoff/mintree.toml
OFFSET_SAMPLES := 300
OFFSET_JOBS    := 2
OFFSET_DIR     := $(BUILD)/offset300

# The summary is written after a missed row too, and the target then fails.
offset300: $(BUILD)/python.stamp
	signoff sim $(OFFSET_CONFIG) offset --corner tt --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) --out $(OFFSET_DIR); \
	status=$$?; \
	python3 -m mintree.post samples $(OFFSET_DIR)/spec/offset offset_pct $(OFFSET_SAMPLES) \
	    > $(OFFSET_DIR)/summary.txt || exit 1; \
	cat $(OFFSET_DIR)/summary.txt; exit $$status

# after make offset300; the PNG is committed
offset300-plot:
	python3 -m mintree.plots offset $(OFFSET_DIR)/spec/offset doc/plots $(OFFSET_SAMPLES)

CROSSINGS_CONFIG  := crossings/mintree_crossings.toml
CROSSINGS_DIR     := $(BUILD)/crossings
CROSSINGS_BENCHES := mirror_loop mirror_step copier ramp_slope detector tree_tie bias_guard bias_startup bad_inputs history

# A missed row still leaves its figures, so the tables are written after a
# failing simulation too, with signoff's own verdicts.
crossings: cosim layout $(BUILD)/python.stamp
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 2 --out $(CROSSINGS_DIR)
	python3 crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_DIR)/spec \
	    > $(CROSSINGS_DIR)/table.rst; status=$$?; cat $(CROSSINGS_DIR)/table.rst; exit $$status

.PHONY: offset300 offset300-plot crossings

# ---------------------------------------------------------------------------
# Sequencer flow
# ---------------------------------------------------------------------------
# The stock OpenROAD flow works under build/flow, and the target prints the
# routed design's slack, route violations and supply current.

sequencer-flow:
	@flow/run_flow.sh

.PHONY: sequencer-flow

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# The model bench runs in CI. The wrong-winner sweep reruns its block runs
# and the comparator_skew bench at each corner, then runs the model over
# random records; the record bench runs the whole macro on random close
# pairs at typical. Both are recorded in doc/model.rst.

MODEL_CONFIG       := signoff/mintree.toml
WRONG_WINNER_DIR   := $(BUILD)/wrong_winner
MODEL_RECORD_DIR   := $(BUILD)/model_record
MODEL_CORNERS      := tt ss_cold ff_hot

wrong-winner: layout $(BUILD)/python.stamp
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(MODEL_CONFIG) model comparator_skew --corner $$corner -j 2 \
	        --out $(WRONG_WINNER_DIR)/$$corner || exit 1; \
	done
	python3 -m mintree.wrong_winner $(WRONG_WINNER_DIR) doc/plots/wrong_winner.png

# after make wrong-winner, whose typical run gives the model's parameters
model-record: cosim layout $(BUILD)/python.stamp
	signoff sim bench/model_record.toml model_record --corner tt --out $(MODEL_RECORD_DIR)
	python3 -m mintree.model_record \
	    $(MODEL_RECORD_DIR)/spec/model_record/tt/post.log $(WRONG_WINNER_DIR)

.PHONY: wrong-winner model-record
