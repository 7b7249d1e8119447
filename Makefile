# revolvingphase build and test
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/revolvingphase.toml

.PHONY: all netlists lane lane17 lane-open-loop model-cases ring-seeds crossed-corners floorplan test unit signoff pending clean

all: netlists

# netlist every leaf cell
netlists:
	$(PYTHON) tools/netlist.py

# whole transistor lane at the typical corner
lane: netlists
	$(SIGNOFF) sim $(CONFIG) lane --corner tt --at wire_scale=1

# whole transistor lane through the 17 dB channel at the typical corner
lane17: netlists
	$(SIGNOFF) sim $(CONFIG) lane17 --corner tt --at wire_scale=1

# the same lane deck at the typical corner with prop_en tied low, outside CI; it must make errors
OPEN_LOOP_OUT ?= build/lane-open-loop
lane-open-loop: netlists
	LANE_PROP_EN=0 $(SIGNOFF) sim $(CONFIG) lane --corner tt --at wire_scale=1 --out $(OPEN_LOOP_OUT) -j 1 \
	  | tee $(OPEN_LOOP_OUT).log; \
	log=$$(ls $(OPEN_LOOP_OUT)/spec/lane/tt*/command.log 2>/dev/null | head -1); \
	errors=$$(sed -n 's/^errors = \([0-9][0-9]*\)$$/\1/p' "$$log" 2>/dev/null); \
	bits=$$(sed -n 's/^bits = \([0-9][0-9]*\)$$/\1/p' "$$log" 2>/dev/null); \
	test -n "$$errors" -a -n "$$bits" || { echo "lane-open-loop: no errors and bits in the bench's log"; exit 1; }; \
	grep -q "prop_en is tied low" "$$log" || { echo "lane-open-loop: the run did not tie prop_en low"; exit 1; }; \
	echo "lane-open-loop: $$errors errors in $$bits bits with prop_en low ($$log)"; \
	test "$$errors" -gt 0 || { echo "lane-open-loop: the open loop made no errors"; exit 1; }

# logic through the stock flow on asap7 into build/flow, and its routed plot, outside CI
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow
	$(PYTHON) tools/plot_routed.py --work build/flow

# model parameter sets of the four corners for the logic bench, from the model bench's block runs
model-cases: netlists
	$(PYTHON) tools/model_cases.py

# ring over 16 fixed mismatch seeds at the typical corner, outside CI
ring-seeds: netlists
	$(PYTHON) benches/ring_seeds.py

# slice floorplan on paper: the global nets' table in doc/ and its plot
floorplan: netlists
	$(PYTHON) tools/floorplan.py

# logic timing estimate at the ring's top clk_1g, outside CI
.PHONY: logic-timing
logic-timing:
	$(PYTHON) tools/logic_timing.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# slow_cold_high: ss at 0.735 V and -40 C; fast_hot_low: ff at 0.665 V and 125 C; the other three cross
# the passives' spread against the transistors' corner
CROSSINGS = slow_cold_high fast_hot_low slow_fast_passives_hot slow_fast_passives_cold fast_slow_passives_cold
CROSSED_BENCHES = ring backend sampler trim model
crossing_slow_cold_high = --corner ss_cold --at vdd=0.735
crossing_fast_hot_low = --corner ff_cold --at vdd=0.665 --at temp=125
crossing_slow_fast_passives_hot = --corner ss_hot --at res_scale=0.85 --at cap_scale=0.85
crossing_slow_fast_passives_cold = --corner ss_cold --at res_scale=0.85 --at cap_scale=0.85
crossing_fast_slow_passives_cold = --corner ff_cold --at res_scale=1.15 --at cap_scale=1.15
CROSSED_RUNS = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench)__$(crossing).log))

crossed-corners: netlists $(CROSSED_RUNS)

build/crossed/%.log:
	mkdir -p build/crossed
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) $(firstword $(subst __, ,$*)) \
	  $(crossing_$(lastword $(subst __, ,$*))) --out build/crossed/$* -j 1 2>&1 | tee $@.part
	mv $@.part $@

# datasheet and README tables, and the datasheet's plots, from one signoff run folder
RUN ?= build/signoff/revolvingphase
EYE_POINTS = tt:0.7 ss_hot:0.665 ss_cold:0.665 ff_cold:0.735
.PHONY: datasheet
datasheet:
	@test -n "$(LABEL)" || { echo "give LABEL, the words naming the run, such as LABEL='CI run of commit 51454db'"; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN) --label "$(LABEL)"
	$(PYTHON) tools/timing_budget.py $(RUN) --label "$(LABEL)"
	$(PYTHON) tools/layout_shifts.py $(RUN) --run "the $(LABEL) (each bench's printed log)"
	$(PYTHON) tools/plot_block_diagram.py --out doc/plots/block_diagram.png
	for point in $(EYE_POINTS); do corner=$${point%%:*}; \
	  $(PYTHON) tools/plot_eye.py $(RUN)/spec/lane/$$corner/lane --vdd $${point##*:} \
	    --run "lane bench at $$corner, schematic, $(LABEL)" --out doc/plots/eye_$$corner.png || exit 1; done
	$(PYTHON) tools/plot_eye.py $(RUN)/spec/lane/ss_hot_wire_scale_2/lane --vdd 0.665 \
	  --run "lane bench at ss_hot, wire_scale 2, schematic, $(LABEL)" --out doc/plots/eye_ss_hot_wired.png
	$(PYTHON) tools/plot_bathtub.py $(RUN) --label "model bench parameters at tt, $(LABEL)" --out doc/plots/bathtub_tt.png
	$(PYTHON) tools/plot_training.py $(RUN) --label "tt parameter set of the $(LABEL)" --out doc/plots/training.png
	$(PYTHON) tools/plot_bands.py $(RUN) --label "ring and lane benches, schematic, $(LABEL)" --out doc/plots/ring_bands.png

unit:
	$(PYTHON) -m pytest -v tests

# repeat signoff's verdict and its failures that are not pending below the pending list
signoff: netlists
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.log; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	echo "== signoff items not passed and not pending, and the verdict"; \
	grep -E "^(FAIL|OPEN|ERROR) |^ +(fail|error) |^ +and [0-9]+ more|^SIGNOFF" build/signoff.log | grep -v "\[open:"; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# everything CI runs
test: netlists unit signoff

clean:
	rm -rf build
