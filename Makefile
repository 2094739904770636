PYTHON ?= python3
CENTROID := design/centroid.txt
VIEWS := build/rtl/centroid.svh build/spice/centroid.spice build/spice/cell_array.spice
STIMULI := build/benches/function_codes.spice build/benches/settling_codes.spice build/benches/power_codes.spice build/benches/unit_match.sp build/benches/copy_match.sp
RTL := rtl/dac_logic.sv rtl/dac_logic_cosim.sv

.PHONY: all views rtl stimuli array layout picture tools test main timing clean

all: views rtl stimuli layout logic-flow

stimuli: $(STIMULI)

build/benches/%_codes.spice: glassbias/stimulus.py
	$(PYTHON) -m glassbias.stimulus $* $@

build/benches/unit_match.sp: benches/make_unit_match.py
	$(PYTHON) $< $@

build/benches/copy_match.sp: benches/make_copy_match.py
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

# drawn blocks, for DRC, LVS, extraction and the gradient benches
DRAWN := cell_array bias_mirror trim_comparator
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/cell_array.gds: layout/cell_array.py $(CENTROID) glassbias/centroid.py | tools
	$(PYTHON) layout/cell_array.py

build/gds/trim_comparator.gds: layout/trim_comparator.py glassbias/layers.py | tools
	$(PYTHON) layout/trim_comparator.py

build/gds/bias_mirror.gds: layout/bias_mirror.py glassbias/layers.py | tools
	$(PYTHON) layout/bias_mirror.py

# LU.b, wide-line spacing and current density on every drawn block, by the project's own script
.PHONY: rules
rules: $(DRAWN:%=build/gds/%.gds)
	for gds in $^; do $(PYTHON) layout/rules.py --check --currents $$gds || exit 1; done

# pictures of the drawn blocks for the documents
picture: $(DRAWN:%=build/gds/%.gds)
	for block in $(DRAWN); do $(PYTHON) layout/picture.py build/gds/$$block.gds doc/$$block.png || exit 1; done

rtl: build/rtl/dac_logic.vvp

build/rtl/dac_logic.vvp: $(RTL) build/rtl/centroid.svh
	iverilog -g2012 -I build/rtl -o $@ $(RTL)

# dac_logic on the kit's OpenROAD flow, its slack reports and its routed power
# at typical for the power bench. It runs here because signoff runs its benches
# in parallel.
LOGIC_FLOW := build/logic_flow/power_mw.txt
.PHONY: logic-flow
logic-flow: $(LOGIC_FLOW)

$(LOGIC_FLOW): rtl/dac_logic.sv build/rtl/centroid.svh glassbias/stimulus.py flow/logic_flow.py $(wildcard flow/dac_logic/*)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PYTHON) flow/logic_flow.py -j 2

main: all
	signoff sim signoff/glassbias.toml function --corner tt

tools:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest==9.2.0 klayout==0.30.12 matplotlib==3.10.0

# The Python tests, the rule check and the drawn blocks' runs are mostly
# serial, so they run one after another on two cores beside the whole DAC's
# run, and their reports follow it.
test: all tools
	rm -f build/side_failed; \
	{ $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 || echo pytest >> build/side_failed; \
	  $(MAKE) -s rules > build/rules.log 2>&1 || echo rules >> build/side_failed; \
	  for block in $(DRAWN); do \
	    signoff run -j 2 signoff/$$block.toml > build/$${block}_signoff.log 2>&1 || echo $$block >> build/side_failed; \
	  done; } & side=$$!; \
	signoff run signoff/glassbias.toml; glassbias=$$?; \
	wait $$side; \
	for log in pytest rules $(DRAWN:%=%_signoff); do echo; cat build/$$log.log; done; \
	if test -e build/side_failed; then echo; echo "failed: $$(cat build/side_failed)"; fi; \
	test $$glassbias -eq 0 && test ! -e build/side_failed

# CPU time of one run of each bench at one corner, for the design review
# make timing CORNER=ss_cold JOBS=3
CORNER ?= tt
timing: all
	JOBS=$(JOBS) benches/time_benches.sh $(CORNER)

# static sweep against the clocked DAC's settled currents, tt, both ranges
STATIC_CHECK := build/static_check
.PHONY: static-check
static-check: all
	signoff sim -j 2 --out $(STATIC_CHECK)/linearity benches/plain_check.toml linearity --corner tt --samples 0
	signoff sim -j 2 --out $(STATIC_CHECK)/function signoff/glassbias.toml function --corner tt
	$(PYTHON) -m glassbias.static_check \
	  --range 1 $(STATIC_CHECK)/linearity/spec/linearity/tt_range_ma_1/linearity.dat $(STATIC_CHECK)/function/spec/function/tt_range_ma_1/function.dat \
	  --range 4 $(STATIC_CHECK)/linearity/spec/linearity/tt_range_ma_4/linearity.dat $(STATIC_CHECK)/function/spec/function/tt_range_ma_4/function.dat

# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI, and a table of the figures. Its results are recorded.
# make crossings CROSSINGS=ff_hot_low_supply JOBS=2
CROSSINGS ?= ss_cold_high_supply,ff_hot_low_supply,ss_hot_passives_bcs,ff_cold_passives_wcs
CROSSING_BENCHES ?= compliance settling trim
.PHONY: crossings
crossings: views rtl stimuli
	signoff sim -j $(or $(JOBS),2) --out build/crossings benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS); \
	status=$$?; $(PYTHON) -m glassbias.crossings build/crossings/spec/values.csv $(CROSSINGS) && exit $$status

# Static sweep with 32 fixed-seed samples at ss_cold on the 1 mA range, and the
# mean, spread and worst of DNL and INL. Its results are recorded.
MISMATCH_SAMPLES ?= 32
.PHONY: mismatch
mismatch: all
	signoff sim -j $(or $(JOBS),2) --out build/mismatch signoff/glassbias.toml linearity --corner ss_cold --at range_ma=1 --samples $(MISMATCH_SAMPLES); \
	status=$$?; $(PYTHON) -m glassbias.mismatch build/mismatch/spec/values.csv --samples $(MISMATCH_SAMPLES) && exit $$status

# Input offset of trim_comparator with 32 fixed-seed samples at ss_cold on every
# range, against the 5 mV of the trim budget. Its results are recorded.
OFFSET_SAMPLES ?= 32
.PHONY: comparator-offset
comparator-offset: views
	signoff sim -j $(or $(JOBS),2) --out build/comparator_offset benches/comparator_offset.toml comparator_offset --corner ss_cold --at range_ma=1,2,4 --samples $(OFFSET_SAMPLES); \
	status=$$?; for range in 1.0 2.0 4.0; do \
	  $(PYTHON) -m glassbias.mismatch build/comparator_offset/spec/values.csv --samples $(OFFSET_SAMPLES) --rows comparator_offset_signed --at range_ma=$$range --unit mv || exit 1; \
	done; exit $$status

# Full scale at each trim code at tt, for the datasheet, outside CI
.PHONY: trim-steps
trim-steps: all
	signoff sim -j 2 --out build/trim_steps benches/plain_check.toml trim_steps --corner tt --samples 0 --at range_ma=1,2,4

# The RTL search through d_cosim on the clocked whole DAC at tt, outside CI, as
# the datasheet's production trim: 1 mA, then RANGE changed under the same CAL
# pulse to 2 mA and then to 4 mA, in one run. It prints final_code_1ma,
# final_code_2ma and final_code_4ma, which must equal the trim bench's. Its
# results are recorded.
.PHONY: trim-rtl
trim-rtl: views rtl layout
	signoff sim -j 1 --out build/trim_rtl benches/trim_rtl.toml trim_rtl --corner tt

# VDDA drop at each unit's source from the drawn metal, then the static sweep with
# signoff's rc extraction of the array against the capacitance-only one, tt, 4 mA
# range, mismatch sample 1 of both, outside CI. Its results are recorded.
WIRING := build/wiring
.PHONY: wiring
wiring: views stimuli layout
	mkdir -p $(WIRING)
	$(PYTHON) -m glassbias.wiring drop build/gds/cell_array.gds --map $(WIRING)/drop_map.txt
	signoff sim -j 2 --out $(WIRING)/rc benches/wiring.toml linearity --corner tt --at range_ma=4 --samples 2
	signoff sim -j 2 --out $(WIRING)/c signoff/glassbias.toml linearity --corner tt --at range_ma=4 --samples 2
	$(PYTHON) -m glassbias.wiring compare $(WIRING)/c/spec/linearity/tt_range_ma_4*_sample_1/linearity.dat \
	  $(WIRING)/rc/spec/linearity/tt_range_ma_4*_sample_1/linearity.dat

# The datasheet's plots, from the last whole sign-off run and make trim-steps
SIGNOFF_RUN := build/signoff/glassbias/spec
.PHONY: plots
plots: tools
	$(PYTHON) -m glassbias.plots \
	  --linearity $(SIGNOFF_RUN)/linearity/$(or $(WORST_SWEEP),ss_cold_range_ma_1_sample_4)/linearity.dat "DNL and INL, $(or $(WORST_SWEEP),ss_cold_range_ma_1_sample_4), extracted array and reference blocks" \
	  --settling $(SIGNOFF_RUN)/settling/tt_range_ma_1/settling.dat "Full-scale steps at 100 MS/s, tt, 1 mA, extracted array and reference blocks" \
	  --trim-steps build/trim_steps/spec/trim_steps "Full scale against trim code, tt, schematic bias, extracted array" \
	  --spectrum $(SIGNOFF_RUN)/model/$(or $(WORST_MODEL),ff_hot_range_ma_1_sample_1)/model_record.txt "Model spectrum at 100 MS/s, $(or $(WORST_MODEL),ff_hot_range_ma_1_sample_1)"

clean:
	rm -rf build spec
