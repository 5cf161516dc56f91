NGSPICE ?= ngspice

# Python packages live in a virtual environment under build/, because the system's own python3 may be
# externally managed. Benches run by signoff call python3, so the environment goes first on PATH.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup gmid cosim model test whole replay-check signoff crossings ripple-corners flow records plots clean
all: setup gmid cosim model layout wells

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

gmid: build/gmid/sg13_hv_nmos.csv

build/gmid/sg13_hv_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

# Verilator model of the logic for d_cosim, built by ngspice's vlnggen script
cosim: build/cosim/cal_top.so

build/cosim/cal_top.so: rtl/cal_top.sv rtl/cal_ctrl.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) vlnggen ../../rtl/cal_top.sv ../../rtl/cal_ctrl.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# the Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/aurtune.osdi

build/model/aurtune.osdi: model/aurtune.va
	mkdir -p build/model
	openvaf model/aurtune.va -o $@

test: all
	$(PYTHON) -m pytest -q tests

# calibrate at tt and print code, fo error, calibration time and power
whole: all
	signoff sim signoff/aurtune.toml whole --corner tt

# whole transient against the mismatch replay on samples of a mismatch run, outside CI:
# signoff sim signoff/aurtune.toml mismatch --corner tt --samples 20 --out $(REPLAY_RUN)
REPLAY_RUN ?= build/signoff/aurtune
REPLAY_SAMPLES ?= 3 6 8
replay-check: all
	$(PYTHON) tools/replay_check.py --source $(REPLAY_RUN)/spec/mismatch --samples $(REPLAY_SAMPLES)

signoff: all
	signoff run signoff/aurtune.toml

# crossings of the ranges, outside CI: each block's shortest bench, then the whole circuit
CROSSINGS ?= ss_cold_high,ff_hot_low,ff_hot_passives_wcs,ss_cold_passives_bcs,tt_hot_cap_wcs
crossings: all
	signoff sim signoff/crossings/crossings.toml cccii dac lsup detector highpass zcompliance q step startup loops \
	  --corner $(CROSSINGS) --out build/crossings/short
	signoff sim signoff/crossings/crossings.toml whole --corner $(CROSSINGS) --out build/crossings/whole

# calibration under 10 mV of 2.01 MHz supply ripple at the two corners that CI leaves out, four phases each
RIPPLE_RUN ?= build/ripple
ripple-corners: all
	signoff sim signoff/aurtune.toml whole_ripple --corner ss_cold,ff_hot --out $(RIPPLE_RUN)

# the drawn CCCII+ cell and the two kit rules our script measures on it
.PHONY: layout rules wells pair
layout:
	$(PYTHON) layout/cccii.py --out build/gds/cccii.gds

rules: layout
	$(PYTHON) tools/kitrules.py build/gds/cccii.gds

# Magic's netlist of the cell with the NWell-to-substrate junctions, which neither Magic nor the kit's
# models give. Each well is taken at the lowest voltage its net sees at any corner (vref at ss_cold).
WELL_BIAS := --bias y=1.19 --bias x=1.19 --bias vdda=3.0
wells: layout
	signoff extract -D wells= signoff/cccii.toml cccii --to build/wells/magic --out build/wells/log
	$(PYTHON) tools/wells.py build/gds/cccii.gds build/wells/magic/cccii.spice $(WELL_BIAS) --out build/wells/cccii.spice

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

# Two cells abutted side by side, mirrored and stacked, through the kit's DRC deck on one thread. The
# deck finds no NW.b1 between wells of the two cells, so our own measure of it runs beside it.
PAIR_GDS ?= build/gds/cccii.gds
pair: layout
	$(PYTHON) layout/pair.py $(PAIR_GDS) --out build/pair/cccii_pair.gds
	rm -rf build/pair/drc
	status=0; \
	$(PYTHON) tools/kitrules.py build/pair/cccii_pair.gds --cell cccii_pair --wells || status=1; \
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path build/pair/cccii_pair.gds \
	  --topcell cccii_pair --run_dir build/pair/drc --mp 1 --density_thr 1 --no_density || status=1; \
	exit $$status

# long records, outside CI: the model bench's fit at every corner and the records on it, the bandpass
# at three codes and four BW settings, a whole calibration and the supply rejection at tt
RECORDS ?= build/records
records: all
	signoff sim signoff/aurtune.toml model --corner tt,ss_cold,ff_hot --out $(RECORDS)/fits
	$(PYTHON) tools/records.py --fits $(RECORDS)/fits --out $(RECORDS)/model
	signoff sim signoff/aurtune.toml q --corner tt --at code=0,64,127 --out $(RECORDS)/codes
	signoff sim signoff/aurtune.toml q --corner tt --at code=61 --at bw0=0,1 --at bw1=0,1 --out $(RECORDS)/bandwidths
	signoff sim signoff/aurtune.toml whole --corner tt --out $(RECORDS)/whole
	signoff sim signoff/aurtune.toml psrr --corner tt --out $(RECORDS)/psrr

# the datasheet's plots from the records
plots:
	$(PYTHON) tools/plots.py --codes $(RECORDS)/codes --bandwidths $(RECORDS)/bandwidths \
	  --trajectory $(RECORDS)/whole/spec/whole/tt/trajectory.csv --thd $(RECORDS)/model/thd.csv \
	  --supply $(RECORDS)/psrr/spec/psrr/tt/supply_rejection.csv --out doc

# the calibration logic through the kit's OpenROAD flow, timed at slow and fast
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
