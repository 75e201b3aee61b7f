SHELL = /bin/bash
.SHELLFLAGS = -eo pipefail -c
CONFIG = signoff/abitx.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
BLOCKS = driver switch casc_bias feed_ramp

.PHONY: sim test layout extract model logic stress-list crossings images flow check-flow pa_ctrl-image datasheet-plots waveforms ramp-plots whole-ramp model-records clean

# Main simulation: both ranges of the whole amplifier at the typical corner
sim:
	signoff sim $(CONFIG) tb_pa --corner tt --samples 0

# Every row, corner, mismatch sample and planted fault, on the drawn core and the whole amplifier.
# The drawn blocks' short run goes on two cores beside the whole amplifier's, and its log is
# printed when it ends.
test: check-flow extract model logic
	status=0; \
	signoff run signoff/pa_core.toml -j 2 > build/pa_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/pa_core.log; \
	exit $$status

# Verilog-A model and the benches' time-step bound, compiled for ngspice
model: build/model/abitx.osdi build/model/step_limit.osdi

build/model/abitx.osdi: model/abitx.va
	mkdir -p build/model
	openvaf $< -o $@

build/model/step_limit.osdi: benches/step_limit.va
	mkdir -p build/model
	openvaf $< -o $@

# Control logic, compiled for ngspice's Icarus co-simulation
logic: build/logic/pa_ctrl.vvp

build/logic/pa_ctrl.vvp: rtl/pa_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# Drawn core: one Magic script per block, GDS in build/layout
layout: $(BLOCKS:%=build/layout/%.gds)

# Magic writes no EXTBlock (nor nSD on rhigh), so the markers are added to its GDS.
build/layout/%.gds: layout/%.tcl layout/resistor_markers.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl
	cd build/layout && $(PYTHON_EXE) ../../layout/resistor_markers.py $*.gds

# Extracted core: Magic writes one device per finger, which makes a whole-amplifier run
# about ten times slower, so parallel fingers are merged back into the drawn units. The
# switch's devices are drawn as units of 10 hv and 8 lv fingers, and the other blocks' as one
# unit each. The ramp block's header is drawn as units of 20 fingers but merged into one device
# for each of its two halves, as in the schematic. It sits in the DC feed, and its 68 units
# made a whole-amplifier run about half as long again.
extract: layout
	signoff extract signoff/pa_core.toml $(BLOCKS) -D extracted= --out build/signoff/extract
	tclsh layout/merge_fingers.tcl build/extracted/driver.spice build/extracted/driver.merged.spice
	tclsh layout/merge_fingers.tcl build/extracted/switch.spice build/extracted/switch.merged.spice \
		sg13_hv_nmos=10 sg13_lv_nmos=8
	tclsh layout/merge_fingers.tcl build/extracted/casc_bias.spice build/extracted/casc_bias.merged.spice
	tclsh layout/merge_fingers.tcl build/extracted/feed_ramp.spice build/extracted/feed_ramp.merged.spice

# Crossings of the supply, temperature and passive ranges, outside CI. The slow and cold
# corner is repeated beside them. Results are recorded in doc/crossings.md.
# The carrier benches run the high range in the sign-off and the low range here.
CROSSINGS = ss_1p08V_m40C,ff_1p08V_85C,ss_bcs_1p08V_m40C,ff_wcs_1p32V_85C
CARRIER_BENCHES = tb_carrier tb_carrier_enable tb_carrier_gap tb_carrier_late
# signoff sim exits non-zero on a missed row, so every part runs and the target fails at the end.
crossings: extract
	mkdir -p build/crossings
	status=0; \
	signoff sim sweeps/crossings.toml tb_pa tb_cbias_start tb_inbuf_start tb_inbuf_loop \
		--corner $(CROSSINGS) --samples 0 --out build/crossings/abitx | tee build/crossings/abitx.log || status=1; \
	signoff sim sweeps/crossings_core.toml tb_switch tb_driver tb_cbias \
		--corner $(CROSSINGS) --out build/crossings/core | tee build/crossings/core.log || status=1; \
	signoff sim $(CONFIG) $(CARRIER_BENCHES) --corner tt,ss_1p08V_m40C,ff_1p32V_85C \
		--at vdd=1.32 --at range=0 --samples 0 --out build/crossings/carrier_low | tee build/crossings/carrier_low.log || status=1; \
	exit $$status

# Pictures of the drawn blocks for the README, made from the built GDS
LYP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
images: layout
	mkdir -p doc/images
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/render.py $(LYP) build/layout/$$block.gds doc/images/$$block.png 1000; \
	done

# Control logic through the kit's stock OpenROAD flow, in build/flow, with its figures
FLOW_RESULTS = build/flow/results/ihp-sg13g2/pa_ctrl/base
FLOW_SOURCES = rtl/pa_ctrl.sv $(wildcard flow/*)

flow: $(FLOW_RESULTS)/6_final.gds

$(FLOW_RESULTS)/6_final.gds: $(FLOW_SOURCES)
	tclsh flow/pa_ctrl.tcl

# Tests of how the flow script reads its figures
check-flow:
	tclsh tests/flow_figures.tcl

# Picture of the routed pa_ctrl, generated from the flow's GDS
pa_ctrl-image: $(FLOW_RESULTS)/6_final.gds
	mkdir -p doc/images
	$(PYTHON_EXE) layout/render.py $(LYP) $< doc/images/pa_ctrl.png 600

# Records of the model over supply and temperature in both ranges, outside CI: tb_model
# fits the model at the three corners, and the fitted models are swept in ngspice.
MODEL_CORNERS = tt,ss_1p08V_m40C,ff_1p32V_85C
model-records: extract model
	mkdir -p build/model
	signoff sim $(CONFIG) tb_model --corner $(MODEL_CORNERS) --out build/model/fit | tee build/model/fit.log
	tclsh sweeps/model_records.tcl build/model/fit/spec/tb_model build/model/records.csv
	cp build/model/records.csv doc/model_records.csv

# Plotting environment for the datasheet's curves, outside make test
VENV = build/venv
PLOT_PYTHON = $(VENV)/bin/python

$(PLOT_PYTHON):
	python3 -m venv $(VENV)
	$(PLOT_PYTHON) -m pip install matplotlib==3.11.2

# Curves of the Verilog-A model against supply and temperature, from its records
RECORDS = doc/model_records.csv
# The burst's envelope and spectrum at tt, from tb_ramp, outside CI
ramp-plots: extract model $(PLOT_PYTHON)
	signoff sim signoff/abitx.toml tb_ramp --corner tt --at vdd=1.2 --samples 0 --out build/ramp_plots
	$(PLOT_PYTHON) doc/plots/ramp.py build/ramp_plots/spec/tb_ramp/tt_vdd_1.2/envelope.txt \
		doc/images/ramp_envelope_tt.png doc/images/ramp_spectrum_tt.png

# One whole ramp of the amplifier on transistors at tt and 1.32 V, outside CI (about two
# hours). The result is recorded in doc/ramp.md.
whole-ramp: extract model
	signoff sim sweeps/whole_ramp.toml tb_ramp_whole --corner tt --at vdd=1.32 --samples 0 --out build/whole_ramp

datasheet-plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots/curves.py $(RECORDS) doc/images

# Waveforms of the whole amplifier at the typical corner, high range
waveforms: extract $(PLOT_PYTHON)
	signoff sim sweeps/waveforms.toml tb_waveforms --corner tt --samples 0 --out build/waveforms
	$(PLOT_PYTHON) doc/plots/waveforms.py build/waveforms/spec/tb_waveforms/tt/waveforms.txt \
		doc/images/waveforms_tt.png

# Stress lists of the benches, from the circuits
stress-list:
	tclsh benches/stress_list.tcl

clean:
	rm -rf build
