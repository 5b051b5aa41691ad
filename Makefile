CONFIG := signoff/julep_therm.toml
SIM := build/signoff/julep_therm.sim
PYTHON ?= python3

.PHONY: run check test signoff optable clean

# Whole channel at typical: power-up and divider steps, then the transfer sweep and its plot
run:
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) -m tools.plot_transfer $(SIM).transfer/spec/transfer/tt/transfer.raw doc/transfer_tt.png "schematic, tt"

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

optable:
	$(PYTHON) -m tools.optable

clean:
	rm -rf build
