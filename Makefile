CONFIG = signoff/abitx.toml

.PHONY: sim test clean

# Main simulation: both ranges of the whole amplifier at the typical corner
sim:
	signoff sim $(CONFIG) tb_pa --corner tt

# Every row, corner, mismatch sample and planted fault
test:
	signoff run $(CONFIG)

clean:
	rm -rf build
