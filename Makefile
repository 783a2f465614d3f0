# kumic-charge-readout

CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/readout.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

RTL := rtl/rdo_seq.sv
VVP := build/rtl/rdo_seq.vvp
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/gds/rdo_amp.gds
EXTRACTED := build/layout/rdo_amp.spice

.PHONY: all rtl layout extract layout-png datasheet channel logic flow modestep-mc startsound-tones crossings test sim clean

# Run the whole channel at typical
all: channel

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Draw the charge amplifier core
layout: $(GDS)

$(GDS): layout/rdo_amp.tcl
	@mkdir -p build/layout $(dir $@)
	rm -f $@ build/layout/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rdo_amp.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep -q '^layout: wrote' build/layout/magic.log && test -s $@ || { tail -n 20 build/layout/magic.log; echo "layout: Magic did not write $@" >&2; exit 1; }
	@echo "layout: $@"

# Extract it for the benches
extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) layout/extract.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1 || true
	@grep -q '^extract: wrote' build/layout/extract.log && test -s $@ || { tail -n 20 build/layout/extract.log; echo "extract: Magic did not write $@" >&2; exit 1; }
	@echo "extract: $@, $$(grep -c '^X' $@) devices"

# Draw the datasheet's plots from simulations
# matplotlib comes from PyPI into a venv of its own under build/.
VENV := build/venv
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib numpy

datasheet: rtl extract layout-png $(VENV)/bin/python
	$(VENV)/bin/python scripts/datasheet.py

# Render the layout for the documents
layout-png: $(GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) doc/rdo_amp_layout.png

channel: rtl extract
	signoff sim $(CONFIG) channel --corner $(CORNER) -j $(JOBS)

# Run one bench: make sim BENCH=ac CORNER=slow
sim: rtl extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

logic: rtl
	bash scripts/logic_bench.sh

# Run the sequencer through the OpenROAD flow
flow:
	bash scripts/flow.sh

# Record the mode step over 40 mismatch samples at slow
modestep-mc: rtl extract
	@mkdir -p build/records
	signoff sim records/modestep-mc.toml modestep --corner slow --samples 40 -j $(JOBS) --out build/records/modestep-mc | tee build/records/modestep-mc.txt

# Record the offsets that 100 Hz and 300 Hz tones leave at power-up, outside CI
startsound-tones: rtl extract
	@mkdir -p build/records/startsound-tones
	@status=0; \
	for freq in 100 300; do \
	  for corner in tt slow fast; do \
	    echo "== startsound with a $$freq Hz tone at $$corner"; \
	    signoff sim $(CONFIG) startsound --corner $$corner --at tone_freq=$$freq --samples 0 -j 1 \
	      --out build/records/startsound-tones/$${freq}_$$corner > build/records/startsound-tones/$${freq}_$$corner.txt 2>&1 || status=1; \
	    grep -E '^startsound ' build/records/startsound-tones/$${freq}_$$corner.txt || status=1; \
	  done; \
	done; \
	exit $$status

# Model records, run outside CI
.PHONY: model-noise model-snr model-steps
MODEL_ARGS := build/records/model/tt.args

# Record the model's noise against the block runs at the three corners
model-noise: extract
	bash model/model_records.sh noise

# Keep the block parameters at tt for the model records
$(MODEL_ARGS): $(EXTRACTED) model/rdo_amp_params.spice scripts/model_bench.sh
	bash model/model_records.sh params tt

# Record the output spectrum with a full-scale tone at tt
model-snr: $(MODEL_ARGS)
	bash model/model_records.sh snr

# Record the mode changes and the self-test at tt
model-steps: $(MODEL_ARGS)
	bash model/model_records.sh steps

# Crossings of the corner ranges: name, configuration, corner, supply, temperature, benches
CROSSINGS := fasthotlow:signoff/readout.toml:fast:1.5:70:wcomp,ac,op,stab,selftest,channel \
  slowhot195:signoff/readout.toml:slow:1.95:70:wcomp,ac,op,stab,thd,selftest \
  slowhot15:signoff/readout.toml:slow:1.5:70:wcomp,ac,op,stab,thd,selftest \
  fastcold:signoff/readout.toml:fast:1.95:0:wcomp,ac,op,stab,selftest \
  slowpasslow:records/crossings.toml:slow_passlow:1.5:0:wcomp,ac,op,stab,thd,selftest \
  fastpasshigh:records/crossings.toml:fast_passhigh:1.95:70:wcomp,ac,op,stab,selftest

# Run the shortest block benches once at the crossings, outside CI
crossings: rtl extract
	@mkdir -p build/records/crossings
	@status=0; \
	for entry in $(CROSSINGS); do \
	  set -- $$(echo $$entry | tr ':,' '  '); \
	  name=$$1 config=$$2 corner=$$3 vdd=$$4 temp=$$5; shift 5; \
	  for bench in "$$@"; do \
	    echo "== $$bench at $$name ($$corner, vdd $$vdd, $$temp C)"; \
	    signoff sim $$config $$bench --corner $$corner --at vdd=$$vdd --at temp=$$temp --samples 0 -j 1 \
	      --out build/records/crossings/$${bench}_$$name > build/records/crossings/$${bench}_$$name.txt 2>&1 || status=1; \
	    grep '^row' build/records/crossings/$${bench}_$$name.txt || status=1; \
	  done; \
	done; \
	exit $$status

# Sign off every configuration, then list what is still open
# The measurement tests run side by side, each printing its log when it ends.
TESTS := model_tb_test thd_bench_test wcomp_bench_test stab_bench_test op_bench_test \
  prlin_bench_test channel_bench_test stwindow_bench_test collapse_bench_test startsound_bench_test
test: rtl extract
	@status=0; \
	echo "== measurement tests"; \
	mkdir -p build/tests; \
	pids=""; \
	for name in $(TESTS); do \
	  bash tests/$$name.sh > build/tests/$$name.out 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for name in $(TESTS); do \
	  wait $$1 || status=1; \
	  shift; \
	  cat build/tests/$$name.out; \
	done; \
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
