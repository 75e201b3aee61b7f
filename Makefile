CONFIG = signoff/abitx.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
BLOCKS = driver switch casc_bias

.PHONY: sim test layout clean

# Main simulation: both ranges of the whole amplifier at the typical corner
sim:
	signoff sim $(CONFIG) tb_pa --corner tt --samples 0

# Every row, corner, mismatch sample and planted fault
test:
	signoff run $(CONFIG)

# Drawn core: one Magic script per block, GDS in build/layout
layout: $(BLOCKS:%=build/layout/%.gds)

# Magic writes no EXTBlock (nor nSD on rhigh), so the markers are added to its GDS.
build/layout/%.gds: layout/%.tcl layout/resistor_markers.py
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl
	cd build/layout && $(PYTHON_EXE) ../../layout/resistor_markers.py $*.gds

clean:
	rm -rf build
