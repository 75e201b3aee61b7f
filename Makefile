CONFIG = signoff/abitx.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: sim test clean

# Main simulation: both ranges of the whole amplifier at the typical corner
sim:
	signoff sim $(CONFIG) tb_pa --corner tt --samples 0

# Every row, corner, mismatch sample and planted fault
test:
	signoff run $(CONFIG)

clean:
	rm -rf build
