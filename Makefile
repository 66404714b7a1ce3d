# Zebline

PYTHON ?= python3
CORNER ?= tt

.PHONY: check ramp gmid signoff

check:
	$(PYTHON) -m pytest -v tests

ramp:
	signoff sim signoff/zebline.toml ramp --corner $(CORNER)
	$(PYTHON) -m zebline.plot_ramp build/signoff/zebline.sim.ramp doc/ramp.png

gmid:
	$(PYTHON) -m zebline.gmid

signoff:
	signoff run signoff/zebline.toml
