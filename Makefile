# Zebline

PYTHON ?= python3
CORNER ?= tt

GDS = build/gds/zebline_core.gds
VVP = build/rtl/zebline_seq.vvp
OSDI = build/model/zebline.osdi
PACKAGES = build/python.stamp
RAMP_RUN = build/signoff/zebline.sim.ramp

.PHONY: check ramp packages gmid signoff mismatch crossings layout layout-plot model rtl holds \
	records cards logic flow schematic plots datasheet calibration

check: $(PACKAGES)
	@echo "check: running the tests, about 4 minutes on one core"
	$(PYTHON) -m pytest -v tests

ramp: $(PACKAGES) $(GDS) $(VVP)
	@echo "ramp: extracting the drawn core and running the whole circuit at $(CORNER) from the supply ramp through a code-15 row, about 3 minutes on one core"
	signoff sim signoff/zebline.toml ramp --corner $(CORNER) -j 1 --out $(RAMP_RUN)
	@echo "ramp: bias settling and figures of the run at $(CORNER)"
	@cat $(RAMP_RUN)/spec/ramp/$(CORNER)/post.log
	@echo "ramp: drawing the row into doc/ramp.png"
	$(PYTHON) -m zebline.plot_ramp $(RAMP_RUN) doc/ramp.png

# install the Python packages once for each change of the list
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@echo "packages: installing requirements.txt with pip, a few seconds when they are already there"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

gmid: $(PACKAGES)
	$(PYTHON) -m zebline.gmid

# draw the core on every call, because a planted layout fault patches a copy in place
layout: $(PACKAGES)
	$(PYTHON) layout/core.py $(GDS)

$(GDS): layout/core.py $(PACKAGES)
	@echo "layout: drawing the core into $@, a few seconds"
	$(PYTHON) layout/core.py $@

layout-plot: $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/core_layout.png

mismatch: $(PACKAGES) $(GDS)
	$(PYTHON) -m zebline.mismatch --samples 100 -j 2

signoff: $(PACKAGES) $(GDS) $(VVP) $(OSDI)
	signoff run signoff/zebline.toml

crossings: $(PACKAGES) $(GDS) $(VVP)
	$(PYTHON) -m zebline.crossings --schematic

holds: $(PACKAGES)
	$(PYTHON) -m zebline.holds

model: $(OSDI)

$(OSDI): model/zebline.va
	mkdir -p $(dir $@)
	openvaf model/zebline.va -o $@

rtl: $(VVP)

RTL = rtl/zebline_seq.sv rtl/zebline_gate_model.sv

$(VVP): $(RTL) rtl/zebline_holds.svh
	@echo "rtl: compiling the sequencer and its clock gate model for Icarus into $@, under a second"
	mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -s zebline_seq -o $@ $(RTL)

logic: $(PACKAGES)
	$(PYTHON) -m benches.logic

flow: $(PACKAGES)
	$(PYTHON) -m benches.flow

records: $(PACKAGES) $(OSDI) $(GDS) $(VVP)
	$(PYTHON) -m zebline.records

# the whole macro's calibration at the three corners, about 40 minutes each, three at a time
calibration: $(PACKAGES) $(GDS) $(VVP)
	@echo "calibration: running the whole macro's start-up slope calibration at the three corners, about 40 minutes on three cores"
	for corner in tt ss_1v62_m40c ff_1v98_85c; do \
		signoff sim benches/calibration.toml calibration --corner $$corner -j 1 \
			--out build/calibration/$$corner > build/calibration_$$corner.log 2>&1 & \
	done; wait
	cat build/calibration_*.log
	! grep -h "^row .*\(missed\|not measured\)" build/calibration_*.log

cards: $(PACKAGES) $(GDS)
	$(PYTHON) -m zebline.cards -j 2

schematic: $(PACKAGES) $(GDS) $(VVP)
	signoff sim signoff/zebline.toml ramp row_conversion dark_frame code_consistency absolute_gain gain_switching back_to_back budget --schematic --out build/schematic -j 4

plots: $(PACKAGES)
	$(PYTHON) -m zebline.plot_datasheet build/signoff/zebline

datasheet: $(PACKAGES)
	$(PYTHON) -m zebline.datasheet --extracted build/signoff/zebline --schematic build/schematic
