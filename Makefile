# odicij DQ slice: set-up, benches, tests and sign-off
SHELL := /bin/bash

VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
PACKAGES := numpy scipy scikit-rf cocotb matplotlib pytest
CONFIG  := signoff/odicij.toml
CORNER  ?= typical

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK  ?= ihp-sg13g2
export MPLBACKEND := Agg

.PHONY: all setup lane check test layout layout-caps signoff channel plots bench blocks crossed scan-points synth flow clean
BLOCKS  := tx_clock_path tx_cij_path tx_2to1_history pod_driver rx_frontend clock_path rx_deserializer

all: check

# Python packages in a project venv, so an empty HOME works
$(STAMP):
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

setup: $(STAMP)

# Regenerate the committed channel ladders and the loss plot
channel: setup
	$(PY) model/channel.py --write --plot

# The lane at one corner through the sign-off tool's simulation command; each stage's line of
# the progress file is shown as it ends
LANE_PROGRESS = build/signoff/odicij.sim.lane/spec/lane/$(CORNER)/progress.txt
lane: setup layout
	@rm -f $(LANE_PROGRESS); tail -n +1 -F $(LANE_PROGRESS) 2>/dev/null & watcher=$$!; \
	signoff sim $(CONFIG) lane --corner $(CORNER); status=$$?; \
	kill $$watcher; cat build/signoff/odicij.sim.lane/spec/table.md; exit $$status

# Any one bench at one corner, e.g. make bench BENCH=delay CORNER=typical
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Block check decks, one after another at one corner (BLOCKS=pod_driver for one)
blocks: setup layout
	for block in $(BLOCKS); do signoff sim benches/blocks/blocks.toml $$block --corner $(CORNER) || exit 1; done

# Crossed corners, run once by hand and never in CI: the delay bench and the block decks, then the
# interpolator and sampler benches
CROSSED_BENCHES ?= delay pod_driver tx_clock_path tx_cij_path rx_frontend clock_path rx_deserializer
crossed: setup layout
	signoff sim -j 3 --samples 0 --out build/signoff/crossed benches/crossed/crossed.toml $(CROSSED_BENCHES); \
	status=$$?; cat build/signoff/crossed/spec/table.md; \
	signoff sim -j 3 --samples 0 --out build/signoff/crossed_rx benches/crossed/rx.toml interp sampler || status=1; \
	cat build/signoff/crossed_rx/spec/table.md; exit $$status

# Margin-scan points of the model rerun on the transistor lane at typical, once by hand and never in
# CI: the centre, both width and height edges and a dirty point, each on one PRBS7 period
SCAN_POINTS_RUN = build/signoff/scan_points/spec/scan_points/typical
scan-points: setup layout
	signoff sim benches/scan_points/scan_points.toml scan_points --corner typical --out build/signoff/scan_points; \
	status=$$?; cat $(SCAN_POINTS_RUN)/scan_points.rst || status=1; exit $$status

# The committed plots: pad eye, model bathtub and margin-scan shmoo of one corner's lane run, the
# logic's training trace and the picture of the drawn block
LANE_RUN = build/signoff/odicij.sim.lane/spec/lane/$(CORNER)
plots: export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
plots: setup layout
	ODICIJ_PLOT=$(CURDIR)/doc/plots/pad_eye_$(CORNER).png signoff sim $(CONFIG) lane --corner $(CORNER)
	$(PY) -m model.lane_model $(LANE_RUN)/blocks.json --bathtub-png doc/plots/bathtub_$(CORNER).png
	$(PY) benches/training.py $(LANE_RUN)/blocks.json --corner $(CORNER) --run-dir build/training --shmoo-png doc/plots/shmoo_$(CORNER).png
	$(PY) benches/logic.py --run-dir build/logic --plot doc/plots/training_trace.png
	klayout -zz -rd png=1 -r layout/tx_cij_clock.py

test: setup
	$(PY) -m pytest -q tests

# The drawn compensation clock: build/layout/tx_cij_clock.gds and its plot
layout: export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	mkdir -p build/layout
	klayout -zz -r layout/tx_cij_clock.py

# Extracted wiring capacitance of the drawn block on its clock nets and loaded nodes
CAP_NETS := clkd_e clkd_s clkd_o CLKT CLKTB xdelay_e1 xdelay_s1 xdelay_o1 xdelay_e2 xdelay_s2 xdelay_o2 xmux_y tapb
layout-caps: setup layout
	signoff extract signoff/tx_cij_clock.toml tx_cij_clock
	$(PY) layout/net_caps.py build/extracted/tx_cij_clock.spice $(CAP_NETS)

# Whole sign-off, the drawn block first and then the slice, each with its own log. Both run even
# when the first fails. OPEN (everything failing is pending) passes, FAIL and ERROR do not.
SIGNOFF_CONFIGS := signoff/tx_cij_clock.toml $(CONFIG)
# signoff starts its runs in the order of the rows, one a job, and the flow's rows come last, so
# every run of the slice (47 with the mismatch samples) is started at once. The benches' ngspice
# runs then queue for ODICIJ_SLOTS slots, seven beside the flow's two threads, so that the lanes'
# seven long runs go in one round. Some 70 runs at once on 8 cores would each cost more CPU (a
# quarter more at two runs a core).
SIGNOFF_JOBS ?= 48
signoff: export ODICIJ_FLOW_CORES ?= 2
signoff: export ODICIJ_SLOTS ?= 7
signoff: export ODICIJ_SLOT_DIR := $(CURDIR)/build/slots
signoff: setup layout
	@echo "== signoff/pending"
	@cat signoff/pending
	@unset MAKEFLAGS MFLAGS; failed=0; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff_$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee $$log; status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || failed=1 ;; *) failed=1 ;; esac; \
	done; exit $$failed

# The tests run beside the sign-off, which needs none of their output; either failing fails the check
check:
	$(MAKE) -j 2 test signoff

# The logic mapped to the kit's cells, with its size and its timing at slow and fast
synth:
	python3 logic/synth/synth.py

# The logic placed and routed by the kit's OpenROAD flow, timed at slow and fast after routing
# (ODICIJ_FLOW_CORES=2 by default)
flow:
	python3 benches/flow.py --run-dir build/flow

clean:
	rm -rf build
