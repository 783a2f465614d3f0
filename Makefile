# kumic-charge-readout

CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/readout.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

RTL := rtl/rdo_seq.sv
VVP := build/rtl/rdo_seq.vvp

.PHONY: all rtl channel logic flow test sim clean

# Run the whole channel at typical
all: channel

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER) -j $(JOBS)

# Run one bench: make sim BENCH=ac CORNER=slow
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

logic: rtl
	bash scripts/logic_bench.sh

# Run the sequencer through the OpenROAD flow
flow:
	bash scripts/flow.sh

# Sign off every configuration, then list what is still open
test: rtl
	@status=0; \
	echo "== measurement tests"; \
	bash tests/model_tb_test.sh || status=1; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -Ev '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

clean:
	rm -rf build
