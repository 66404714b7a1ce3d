# Zebline

PYTHON ?= python3
CORNER ?= tt

.PHONY: check ramp gmid signoff mismatch crossings layout layout-plot

check:
	$(PYTHON) -m pytest -v tests

ramp:
	signoff sim signoff/zebline.toml ramp --corner $(CORNER)
	$(PYTHON) -m zebline.plot_ramp build/signoff/zebline.sim.ramp doc/ramp.png

gmid:
	$(PYTHON) -m zebline.gmid

layout:
	$(PYTHON) layout/core.py build/gds/zebline_core.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/zebline_core.gds doc/core_layout.png

mismatch:
	$(PYTHON) -m zebline.mismatch --samples 100 -j 2

signoff:
	signoff run signoff/zebline.toml

crossings:
	$(PYTHON) -m zebline.crossings --schematic
