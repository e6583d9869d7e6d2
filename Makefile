# kabdq: circuits, benches and sign-off

PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run/$(CORNER)

CONFIGS = $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

RTL = rtl/phy_pkg.sv $(filter-out rtl/phy_pkg.sv,$(wildcard rtl/*.sv))
MODEL_TOPS = model_check lane_train byte_lane

.PHONY: all build python synth lint model logic-build lane blocks cases unit test signoff $(CONFIGS) \
	plots dqs-sweep dqs-static crossed clean

all: build

# everything from source, the logic's synthesis and simulators side by side
build:
	$(MAKE) --no-print-directory -j4 python synth model logic-build

python:
	$(PYTHON) -m compileall -q kabdq

# phy_ctrl with DQ_BITS = 8 through Yosys, and Verilator's lint of both widths
synth: build/rtl/synth.log

build/rtl/synth.log: $(RTL) rtl/synth.ys
	mkdir -p build/rtl
	yosys -q -l $@.tmp -s rtl/synth.ys && mv $@.tmp $@

lint:
	verilator --lint-only -Wall -GDQ_BITS=8 --top-module phy_ctrl $(RTL)
	verilator --lint-only -Wall -GDQ_BITS=1 --top-module phy_ctrl $(RTL)

# the model tops (byte lane, lane training, model check) and the logic bench with its reset test
model: $(addprefix model-,$(MODEL_TOPS))

model-%:
	$(PYTHON) -m kabdq.model build --tops $*

logic-build:
	$(PYTHON) -m kabdq.logic --build

# RL, the DRAM's read latency in ps (e.g. RL=4710), runs the lane at another latency outside CI
lane: build
	$(PYTHON) -m kabdq.bench lane --corner $(CORNER) --dir $(RUN) $(if $(RL),--dram-rl-ps $(RL))

blocks: build
	$(PYTHON) -m kabdq.bench blocks --corner $(CORNER) --dir $(RUN)

cases: build
	$(PYTHON) -m kabdq.bench cases --corner $(CORNER) --dir $(RUN)

unit:
	$(PYTHON) -m unittest discover -s tests -t .

# every configuration whole, side by side, each printed as it finishes
test: build unit
	$(MAKE) --no-print-directory -j$(words $(CONFIGS)) --output-sync=target signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: $(CONFIGS)

$(CONFIGS): signoff-%:
	signoff run signoff/$*.toml

# each block's shortest bench at the crossed corners, outside CI; figures in doc/notes/crossed-corners.md
crossed: python
	$(PYTHON) -m kabdq.crossed --jobs 2

# the DQS step from static stage-boundary codes, too long for CI; figures in doc/notes/dqs-static-steps.md
dqs-static:
	$(PYTHON) -m kabdq.blocks.dqs_path --static --corner $(CORNER) --dir build/dqs-static/$(CORNER)

# the direct 128-code DQS delay sweep, too long for CI
dqs-sweep:
	$(PYTHON) -m kabdq.blocks.dqs_path --full-sweep --corner $(CORNER) --dir build/dqs-sweep/$(CORNER)

plots:
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_lane.py $(RUN)

clean:
	rm -rf build
