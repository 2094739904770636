PYTHON ?= python3
CENTROID := design/centroid.txt
VIEWS := build/rtl/centroid.svh build/spice/centroid.spice build/spice/cell_array.spice
STIMULI := build/benches/function_codes.spice build/benches/settling_codes.spice build/benches/power_codes.spice build/benches/unit_match.sp
RTL := rtl/dac_logic.sv rtl/dac_logic_cosim.sv

.PHONY: all views rtl stimuli array tools test main timing clean

all: views rtl stimuli

stimuli: $(STIMULI)

build/benches/%_codes.spice: glassbias/stimulus.py
	$(PYTHON) -m glassbias.stimulus $* $@

build/benches/unit_match.sp: benches/make_unit_match.py
	$(PYTHON) $< $@

views: $(VIEWS)

build/rtl/centroid.svh: $(CENTROID) glassbias/centroid.py
	$(PYTHON) -m glassbias.centroid svh $< $@

build/spice/centroid.spice: $(CENTROID) glassbias/centroid.py
	$(PYTHON) -m glassbias.centroid spice $< $@

# signoff compares this with the committed spice/cell_array.spice
build/spice/cell_array.spice: $(CENTROID) glassbias/centroid.py
	$(PYTHON) -m glassbias.centroid array $< $@

# regenerate the committed array netlist after editing the centroid file
array: build/spice/cell_array.spice
	cp $< spice/cell_array.spice

rtl: build/rtl/dac_logic.vvp

build/rtl/dac_logic.vvp: $(RTL) build/rtl/centroid.svh
	iverilog -g2012 -I build/rtl -o $@ $(RTL)

main: all
	signoff sim signoff/glassbias.toml function --corner tt

tools:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest==9.2.0

test: all tools
	$(PYTHON) -m pytest -q tests
	signoff run signoff/glassbias.toml

# CPU time of one run of each bench at tt, for the design review
timing: all
	benches/time_benches.sh

clean:
	rm -rf build spec
