# DIGIT build and checks

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/digit.toml
CORNER ?= typical

.PHONY: all test rtl-test synth pytest convert layout flow signoff lap-sweep fine-sweep hold mismatch element sampler-energy crossing clean

all: test

# unit tests of the logic and the model
test: rtl-test synth pytest

build/rtl:
	mkdir -p $@

rtl-test: | build/rtl
	iverilog -g2012 -Wall -o build/rtl/encoder_tb.vvp rtl/digit_encoder.sv tests/rtl/digit_encoder_tb.sv
	vvp -n build/rtl/encoder_tb.vvp

synth: | build/rtl
	yosys -q -p "read_slang rtl/digit_encoder.sv; synth -top digit_encoder; stat" -l build/rtl/synth.log
	yosys -q -p "read_slang rtl/digit_encoder.sv rtl/digit_engine.sv; synth -top digit_engine; stat" -l build/rtl/engine_synth.log

pytest:
	$(PYTHON) -m pytest -v tests

# one conversion pair at one corner
convert:
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

# drawn ring and its picture; magic exits 0 even when the script fails
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.tcl
	mkdir -p build/layout
	rm -f $@ && magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring.tcl </dev/null > build/layout/ring.log 2>&1 && test -s $@

# wells, diffusion, poly and metals of the ring; metals and power grid of the engine
RING_LAYERS := 31/0,1/0,5/0,8/0,10/0,30/0,50/0,67/0
ENGINE_LAYERS := 10/0,30/0,50/0,67/0,126/0,134/0

doc/ring_layout.png: build/layout/ring.gds layout/gds_png.py
	klayout -zz -r layout/gds_png.py -rd gds=$< -rd png=$@ -rd layers=$(RING_LAYERS) -rd width=2000

# engine through the stock flow, timed at slow and fast
ENGINE_GDS := build/flow/results/ihp-sg13g2/digit_engine/base/6_final.gds
ENGINE_FLOW := flow/run.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl

flow:
	$(PYTHON) benches/flow.py

$(ENGINE_GDS): rtl/digit_encoder.sv rtl/digit_engine.sv $(ENGINE_FLOW)
	bash flow/run.sh

doc/engine_layout.png: $(ENGINE_GDS) layout/gds_png.py
	klayout -zz -r layout/gds_png.py -rd gds=$< -rd png=$@ -rd layers=$(ENGINE_LAYERS) -rd width=560

# every check of the specification
signoff: layout
	$(SIGNOFF) run signoff/ring.toml
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# lap boundary sweep at one corner, outside CI; record the result in doc/lap_sweep.rst
lap-sweep:
	mkdir -p build
	$(SIGNOFF) sim sweeps/lap_sweep.toml lap_sweep --corner $(CORNER) | tee build/lap_sweep_$(CORNER).txt

# hold after a conversion at a locked corner, outside CI; record the result in doc/crossings.rst
hold:
	mkdir -p build
	$(SIGNOFF) sim sweeps/hold.toml hold --corner $(CORNER) | tee build/hold_$(CORNER).txt

# code bins of the converter against the linearity model at one corner, outside CI; record in doc/fine_sweep.rst
fine-sweep: layout
	mkdir -p build
	$(SIGNOFF) sim sweeps/lap_sweep.toml fine_sweep --corner $(CORNER) | tee build/fine_sweep_$(CORNER).txt

# spread of the element shrink split by device group, three mismatch samples, outside CI; record in doc/failures.rst
mismatch:
	mkdir -p build
	$(SIGNOFF) sim sweeps/mismatch.toml mismatch --corner $(CORNER) --samples 3 | tee build/mismatch_$(CORNER).txt

# delay, switch-width test, narrow-pulse shrink and energy of the element in a chain, outside CI; record in doc/budget.rst
element:
	mkdir -p build
	$(SIGNOFF) sim sweeps/element.toml element --corner $(CORNER) --out build/signoff/element_$(CORNER) | tee build/element_$(CORNER).txt

# sampler energy of a 1 ns conversion from its switched capacitance, outside CI
sampler-energy: layout
	mkdir -p build
	$(SIGNOFF) sim sweeps/sampler_energy.toml sampler_energy --corner $(CORNER) | tee build/sampler_energy_$(CORNER).txt

# one bench at a crossing outside the locked corners (sf, fs, slow_hot, fast_hot_low)
crossing:
	mkdir -p build
	$(SIGNOFF) sim sweeps/crossings.toml $(BENCH) --corner $(CORNER) | tee build/crossing_$(BENCH)_$(CORNER).txt
