PYTHON ?= python3

.PHONY: all gmid
all: gmid

gmid: build/gmid/sg13_hv_nmos.csv

build/gmid/sg13_hv_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
