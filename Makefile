# nowsar: build, benches and tests. Every target runs from the project's root.
#   make adc     the converter's main bench at typical: wake, calibration, the 8 DC codes
#   make test    the project's own short tests, then the whole sign-off run
#   make check   the project's own short tests alone (Python, and the controller's Icarus bench)
#   make rtl     the controller compiled for ngspice's d_cosim (build/rtl)
#   make gmid    the gm/ID tables of the kit's devices (build/gmid) and doc/gmid.png
#   make sim BENCH=name CORNER=tt    one bench at one corner
#   make cpar    the top-plate parasitic and the dummy it asks for, at every corner
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
BENCH ?= adc
CORNER ?= tt

RTL := rtl/nowsar_ctrl.sv rtl/nowsar_ctrl_cosim.sv

.PHONY: all setup rtl adc sim cpar check test gmid clean

all: rtl

# Python packages that the project imports (tests, plots); the EDA tools are the machine's.
setup:
	@for t in ngspice iverilog vvp signoff; do command -v $$t >/dev/null || { echo "setup: $$t is not installed" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

build/rtl/nowsar_ctrl_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

rtl: build/rtl/nowsar_ctrl_cosim.vvp

adc: setup rtl
	signoff sim signoff/nowsar.toml adc --corner tt --samples 0

sim: rtl
	signoff sim signoff/nowsar.toml $(BENCH) --corner $(CORNER)

cpar:
	signoff sim signoff/nowsar.toml cpar

check:
	$(PYTHON) -m pytest -q tests
	bash tools/ctl_tb.sh

test: setup rtl check
	signoff run signoff/nowsar.toml

gmid:
	$(PYTHON) gmid/gmid.py --out build/gmid
	$(PYTHON) gmid/gmid.py --plot doc/gmid.png

clean:
	rm -rf build
