# Zebline

PYTHON ?= python3
CORNER ?= tt

.PHONY: check ramp gmid signoff mismatch crossings layout layout-plot model rtl holds records logic flow schematic plots datasheet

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

holds:
	$(PYTHON) -m zebline.holds

model:
	mkdir -p build/model
	openvaf model/zebline.va -o build/model/zebline.osdi

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Irtl -o build/rtl/zebline_seq.vvp rtl/zebline_seq.sv

logic:
	$(PYTHON) -m benches.logic

flow:
	$(PYTHON) -m benches.flow

records: model
	$(PYTHON) -m zebline.records

schematic:
	signoff sim signoff/zebline.toml ramp row_conversion dark_frame code_consistency absolute_gain gain_switching back_to_back budget --schematic --out build/schematic -j 4

plots:
	$(PYTHON) -m zebline.plot_datasheet build/signoff/zebline

datasheet:
	$(PYTHON) -m zebline.datasheet --extracted build/signoff/zebline --schematic build/schematic
