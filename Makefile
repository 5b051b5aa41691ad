CONFIG := signoff/julep_therm.toml
SIM := build/signoff/julep_therm.sim
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: run check test signoff optable gds crossings records drift datasheet population nodeset clean

# Whole channel at typical, with the OTA core drawn and extracted: power-up and divider steps, then
# the transfer sweep and its plot
run: gds
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) -m tools.plot_transfer $(SIM).transfer/spec/transfer/tt/transfer.raw doc/transfer_tt.png \
	  "tt, jt_ota extracted, other blocks schematic"

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each run whole even when one before it fails
signoff: gds
	@status=0; for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  signoff run "$$config" || status=1; \
	done; exit $$status

check: test signoff

optable:
	$(PYTHON) -m tools.optable

# Crossing corners, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) -m tools.crossings

# Noise by source, parasitic PNP and op-amp figures; writes doc/block_figures.md.
# JOBS=N runs the corners one after another with N simulations at once.
records: gds
	$(PYTHON) -m tools.block_figures $(if $(JOBS),--jobs $(JOBS))

# Gain drift by block over temperature and supply, outside CI; writes doc/gain_drift.md
drift: gds
	$(PYTHON) -m tools.drift_record

# Datasheet plots: transfer, ac, start-up, model and gain against temperature at the locked corners,
# psrr at tt; outside CI.
# Each run has its own folder, because signoff sim empties its folder first.
DATASHEET := build/datasheet

datasheet: gds
	rm -rf $(DATASHEET)
	for corner in tt ss_cold ff_hot; do \
	  for bench in transfer ac startup model gain_temperature; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out $(DATASHEET)/$$bench-$$corner || exit 1; \
	  done; \
	done
	signoff sim $(CONFIG) psrr --corner tt --out $(DATASHEET)/psrr-tt
	$(PYTHON) -m tools.plot_datasheet $(DATASHEET)
	$(PYTHON_EXE) -m tools.plot_layout

# Mismatch population, 200 samples at tt and 50 at each extreme corner; outside CI.
# Writes doc/population.md, the offset and temperature-error histograms and the die-temperature one.
population:
	$(PYTHON) -m tools.population tt:200 ss_cold:50 ff_hot:50

# Operating-point guesses of the DC benches, fitted over the locked corners; writes benches/nodeset.sp
nodeset: gds
	$(PYTHON) -m tools.nodeset

# OTA core layout, from the klayout.db script
gds:
	$(PYTHON_EXE) layout/jt_ota.py

clean:
	rm -rf build
