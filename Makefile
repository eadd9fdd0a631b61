# DIGIT build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/digit.toml
CORNER ?= typical

.PHONY: all test rtl-test synth pytest convert signoff lap-sweep clean

all: test

# unit tests of the logic and the model
test: rtl-test pytest

build/rtl:
	mkdir -p $@

rtl-test: | build/rtl
	iverilog -g2012 -Wall -o build/rtl/encoder_tb.vvp rtl/digit_encoder.sv tests/rtl/digit_encoder_tb.sv
	vvp -n build/rtl/encoder_tb.vvp

synth: | build/rtl
	yosys -q -p "read_slang rtl/digit_encoder.sv; synth -top digit_encoder; stat" -l build/rtl/synth.log

pytest:
	$(PYTHON) -m pytest -v tests

# one conversion pair at one corner
convert:
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

# every check of the specification
signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# lap boundary sweep at one corner, outside CI; record the result in doc/lap_sweep.rst
lap-sweep:
	$(SIGNOFF) sim sweeps/lap_sweep.toml lap_sweep --corner $(CORNER) | tee build/lap_sweep_$(CORNER).txt
