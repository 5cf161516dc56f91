PYTHON ?= python3
NGSPICE ?= ngspice

.PHONY: all setup gmid cosim test whole signoff clean
all: setup gmid cosim

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p build && touch $@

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

test: all
	$(PYTHON) -m pytest -q tests

# calibrate at tt and print code, fo error, calibration time and power
whole: all
	signoff sim signoff/aurtune.toml whole --corner tt

signoff: all
	signoff run signoff/aurtune.toml

clean:
	rm -rf build
