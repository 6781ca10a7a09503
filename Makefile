PYTHON ?= python3
# the kit's PCells need the klayout module, which this interpreter carries
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup rtl layout layout-png flow sim test measure-test mutations signoff pending crossings vco-mismatch clean spectrum tuning plots \
  plots-setup profile cancellation model-floor

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build/rtl/ctrl.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl.sv rtl/ctrl_cosim.sv

rtl: build/rtl/ctrl.vvp

# the drawn core from the kit's PCells
build/layout/core.gds: layout/core.py ip/gate_quad.sp ip/bpsk_mod.sp ip/driver.sp
	$(PYTHON_EXE) layout/core.py

layout:
	$(PYTHON_EXE) layout/core.py

layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py

# the controller through the kit's OpenROAD flow; FLOW_WORK moves its outputs
FLOW_WORK ?= build/flow

flow:
	flow/run.sh $(FLOW_WORK)

# the whole transmitter at typical
sim: setup rtl
	signoff sim signoff/tyrgate.toml tx --corner tt

measure-test: setup
	$(PYTHON) -m pytest -q tests

# planted faults in measure.py and core.sp's measurement, each on a copy, outside CI (about 2.5 min)
mutations: setup
	$(PYTHON) tests/mutations.py

signoff: rtl build/layout/core.gds
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# each block's shortest bench and the whole transmitter at the crossings of the ranges, outside CI;
# the log and each run's figures go to build/crossings/, a missed row is reported, not hidden
CROSSINGS := slow_fastpass,fast_slowpass,fast_hot_low,slow_fastpass_cold,fast_slowpass_low
crossings: rtl build/layout/core.gds
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml core pulse_gen bias vco tx --corner $(CROSSINGS) --samples 0 -j 6 \
	  --out build/crossings/run > build/crossings/crossings.log 2>&1; status=$$?; \
	  cat build/crossings/crossings.log; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the pending list is printed by the signoff recipe, pass or fail
test: measure-test signoff

# the vco bench under 16 mismatch samples at slow_hot and fast_cold, two simulations at a time
# (49 min for both on 8 cores, 2026-12-23); each sample's start-up and largest device voltage
# go to build/vco-mismatch/CORNER.csv
MISMATCH_CORNERS := slow_hot fast_cold
MISMATCH_SAMPLES := 16

vco-mismatch:
	@mkdir -p build/vco-mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  signoff sim signoff/tyrgate.toml vco --corner $$corner --samples $(MISMATCH_SAMPLES) -j 2 \
	    --out build/vco-mismatch/$$corner > build/vco-mismatch/$$corner.log 2>&1; \
	  status=$$?; cat build/vco-mismatch/$$corner.log; [ $$status -eq 0 ] || exit 1; \
	  csv=build/vco-mismatch/$$corner.csv; echo "sample,startup_ns,vmax_device_v" > $$csv; \
	  for sample in $$(seq 1 $(MISMATCH_SAMPLES)); do \
	    log=build/vco-mismatch/$$corner/spec/vco/$${corner}_sample_$$sample/command.log; \
	    startup=$$(sed -n 's/^startup_ns = //p' $$log); vmax=$$(sed -n 's/^vmax_device_v = //p' $$log); \
	    if [ -z "$$startup" ] || [ -z "$$vmax" ]; then echo "vco-mismatch: no figures in $$log"; exit 1; fi; \
	    echo "$$sample,$$startup,$$vmax" >> $$csv; \
	  done; \
	  echo "$$corner:"; cat $$csv; \
	done

clean:
	rm -rf build

# outside CI, at tt, slow_hot and fast_cold: spectrum, the model's long record of random words (its
# spectrum into the two 50 ohm loads, 10 dB bandwidth and peak in 1 MHz against -41.3 dBm/MHz, model
# figures); tuning, the VCO's frequency against vtune for each band (schematic). Each log sits beside
# its run folder, as signoff refuses an --out holding files it did not write
LONG_CORNERS := tt,slow_hot,fast_cold

spectrum tuning: rtl build/layout/core.gds
	@mkdir -p build
	signoff sim benches/spectrum.toml $@ --corner $(LONG_CORNERS) --samples 0 -j 3 \
	  --out build/$@ > build/$@.log 2>&1; status=$$?; \
	  cat build/$@.log; exit $$status

# the datasheet's curves (doc/*.png), outside CI: the pulses and the leakage from the tx runs that
# `make test` leaves in build/signoff/tyrgate/spec/tx, then make spectrum and make tuning
plots: plots-setup spectrum tuning layout-png
	$(PYTHON) doc/plots.py

plots-setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib

# outside CI: tx and the model bench at tt, then each transient's time points, Newton iterations and
# CPU seconds from ngspice's rusage, with the time points per ns in each part of the slot
profile: rtl build/layout/core.gds
	@mkdir -p build
	signoff sim signoff/tyrgate.toml tx model --corner tt --samples 0 -j 2 --out build/profile \
	  > build/profile.log 2>&1; status=$$?; tail -n 3 build/profile.log; [ $$status -eq 0 ] || exit 1
	@for bench in tx model; do echo "$$bench at tt:"; $(PYTHON) benches/profile.py build/profile/spec/$$bench/tt 1.2 || exit 1; done

# outside CI, at tt: what the dummies SC and SD cancel. The core bench on the extracted core with an
# uncancelled coupling skew from bp into a, 0 to 1 fF; then the schematic with the dummies and without
# them, the latter in a scratch copy of ip/ benches/ signoff/ whose gate_quad.sp lacks the lines xsc
# and xsd, so the product carries no such switch. signoff sim reads no lock (signoff run and signoff
# lock compare ../shared/lock), so the copy runs inside build/. Each log sits beside its run folder;
# benches/cancellation.py prints the table, slope and budget and draws doc/cancellation.png
CANCEL := build/cancellation
CANCEL_SKEW := 0,0.01f,0.03f,0.1f,0.3f,1f

cancellation: rtl build/layout/core.gds plots-setup
	@mkdir -p $(CANCEL)
	signoff sim signoff/core.toml core --corner tt --samples 0 --at skew=$(CANCEL_SKEW) -j 2 \
	  --out $(CANCEL)/extracted > $(CANCEL)/extracted.log 2>&1; status=$$?; \
	  cat $(CANCEL)/extracted.log; exit $$status
	signoff sim signoff/core.toml core --corner tt --samples 0 --schematic -j 1 \
	  --out $(CANCEL)/schematic > $(CANCEL)/schematic.log 2>&1; status=$$?; \
	  cat $(CANCEL)/schematic.log; exit $$status
	rm -rf $(CANCEL)/nodummy-tree
	mkdir -p $(CANCEL)/nodummy-tree
	cp -r ip benches signoff $(CANCEL)/nodummy-tree/
	@quad=$(CANCEL)/nodummy-tree/ip/gate_quad.sp; dummies='^[xX][sS][cCdD][[:space:]]'; \
	  found=$$(grep -c "$$dummies" $$quad); before=$$(wc -l < $$quad); sed -i "/$$dummies/d" $$quad; \
	  removed=$$(( before - $$(wc -l < $$quad) )); \
	  if [ "$$found" -ne 2 ] || [ "$$removed" -ne 2 ]; then \
	    echo "cancellation: $$removed lines removed from $$quad, not the two lines xsc and xsd"; exit 1; \
	  fi; \
	  if grep -q '^+' $$quad; then echo "cancellation: $$quad has continued lines; one-line devices only"; exit 1; fi; \
	  echo "$$quad: xsc and xsd removed"
	cd $(CANCEL)/nodummy-tree && signoff sim signoff/core.toml core --corner tt --samples 0 --schematic -j 1 \
	  --out ../schematic-nodummy > ../schematic-nodummy.log 2>&1; status=$$?; \
	  cat ../schematic-nodummy.log; exit $$status
	$(PYTHON) benches/cancellation.py $(CANCEL)

# outside CI: the model bench at the four corners with the nominal comparison as well, both sides at the
# simulator's floor (agree_floor_db, under no row), which CI's CPU budget does not hold
model-floor: rtl build/layout/core.gds
	@mkdir -p build
	MODEL_NOMINAL=1 signoff sim signoff/tyrgate.toml model --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 4 \
	  --out build/model-floor > build/model-floor.log 2>&1; status=$$?; cat build/model-floor.log; exit $$status
