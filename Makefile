# kabdq: circuits, benches and sign-off

PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run/$(CORNER)

CONFIGS = $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all build lane blocks cases unit test signoff $(CONFIGS) plots dqs-sweep clean

all: build

build:
	$(PYTHON) -m compileall -q kabdq

lane: build
	$(PYTHON) -m kabdq.bench lane --corner $(CORNER) --dir $(RUN)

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

# the direct 128-code DQS delay sweep, too long for CI; its figures are recorded in doc/notes
dqs-sweep:
	$(PYTHON) -m kabdq.blocks.dqs_path --full-sweep --corner $(CORNER) --dir build/dqs-sweep/$(CORNER)

plots:
	$(PYTHON) doc/plots/plot_channel.py
	$(PYTHON) doc/plots/plot_lane.py $(RUN)

clean:
	rm -rf build
