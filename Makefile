PYTHON ?= python3
WORKERS ?= 2
SIGNOFF ?= signoff
CONFIG = signoff/kuriq.toml
RTL = rtl/kuriq_pkg.sv rtl/kuriq_sequencer.sv rtl/kuriq_cosim.sv

.PHONY: all layout gmid rtl timing test phase noise crossed trim dark converter mismatch matching signoff check clean

all: rtl timing layout

# the drawn core, from its script
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py circuits/core.sp circuits/mixer.sp circuits/lowpass.sp circuits/replica.sp circuits/memory.sp circuits/integrator.sp
	$(PYTHON) layout/core.py --out $@

gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

rtl: build/rtl/kuriq_cosim.vvp build/rtl/kuriq_cosim_short.vvp

build/rtl/kuriq_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s kuriq_cosim $(RTL)

build/rtl/kuriq_cosim_short.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -DKURIQ_SHORT_WAKE -o $@ -s kuriq_cosim $(RTL)

timing: benches/timing.inc

benches/timing.inc: rtl/kuriq_pkg.sv scripts/timing.py
	$(PYTHON) scripts/timing.py

test:
	$(PYTHON) -m pytest -q tests

# four phases at typical: I, Q, phase and error of each (the 5 uA background row's runs come along)
phase: rtl timing layout
	$(SIGNOFF) sim $(CONFIG) phase --corner tt --samples 0 --at phase=30,120,210,300 --out build/phase

# front-end noise estimate from .noise, sampled and integrated as the memory does
noise:
	$(SIGNOFF) sim $(CONFIG) noise_frontend --corner tt,ss_cold,ff_hot --out build/noise

# each block's shortest bench at the crossed corners, WORKERS runs at a time, into doc/corners.rst
crossed: rtl timing layout
	$(PYTHON) scripts/crossed.py --signoff $(SIGNOFF) --out build/crossed --workers $(WORKERS)

trim: rtl timing layout
	$(PYTHON) scripts/trim.py --out build/trim

# recorded runs, each writing its table under doc/
dark: rtl timing layout
	$(PYTHON) scripts/dark_run.py --out build/dark --jobs $(WORKERS)

converter: rtl timing layout
	$(PYTHON) scripts/converter_run.py --out build/converter --jobs $(WORKERS)

mismatch: rtl timing layout
	$(PYTHON) scripts/mismatch_run.py --out build/mismatch --jobs $(WORKERS)

# I and Q gain and offset, the schematic's from fresh runs against the extracted core's from the
# last whole sign-off (make check), into doc/matching.rst
EXTRACTED_PHASE ?= build/signoff/kuriq/spec/phase
matching: rtl timing layout
	rm -rf build/matching
	$(SIGNOFF) sim $(CONFIG) phase --schematic --corner tt --samples 4 --at phase=30,120,210,300 -j $(WORKERS) --out build/matching/samples
	$(PYTHON) scripts/matching.py --schematic build/matching/samples/spec/phase --extracted $(EXTRACTED_PHASE) \
		--schematic-run "make matching on commit $$(git rev-parse --short HEAD), schematic" \
		--extracted-run "the whole sign-off in $(EXTRACTED_PHASE), extracted core"

signoff: rtl timing layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# the test command: measurement-code tests, then the whole sign-off of each configuration
check: rtl timing layout
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	# the drawn core's sign-off runs beside the channel's, because its memory bench is one long run
	$(SIGNOFF) run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log; \
	$(SIGNOFF) run signoff/crossed.toml | tee build/signoff_crossed.log; \
	wait $$core; cat build/signoff_core.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq "^SIGNOFF (PASS|OPEN)"
	@tail -n 1 build/signoff_crossed.log | grep -Eq "^SIGNOFF (PASS|OPEN)"
	@tail -n 1 build/signoff_core.log | grep -Eq "^SIGNOFF (PASS|OPEN)"
