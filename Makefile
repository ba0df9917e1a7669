SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp
BENCH ?= adc
CORNER ?= tt

RTL := rtl/nowsar_ctrl.sv rtl/nowsar_ctrl_cosim.sv

.PHONY: all setup rtl layout layout-png plots dac adc sim cpar model agree speed crossings check test gmid clean

all: rtl

# Python packages only, since the EDA tools are the machine's
setup:
	@for t in ngspice iverilog vvp signoff; do command -v $$t >/dev/null || { echo "setup: $$t is not installed" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

build/rtl/nowsar_ctrl_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# controller for ngspice's d_cosim
rtl: build/rtl/nowsar_ctrl_cosim.vvp

LAYOUT := build/layout/cdac.gds build/layout/msbdrv.gds
$(LAYOUT) &: layout/dac_core.py layout/msbdrv.py
	$(PYTHON) layout/dac_core.py build/layout

# drawn core, cdac and msbdrv
layout: $(LAYOUT)

# doc/layout.png, committed
layout-png:
	$(PYTHON) layout/dac_core.py build/layout --plot doc/layout.png

# the datasheet's plots from the last sign-off run (make test), committed
plots: layout-png
	$(PYTHON) tools/plots.py --spec build/signoff/nowsar/spec --out doc

# the drawn core's own sign-off run
dac: layout
	signoff run signoff/dac.toml

# converter bench at tt without mismatch
adc: setup rtl layout
	signoff sim signoff/nowsar.toml adc --corner tt --samples 0

# one bench at one corner, make sim BENCH=adc CORNER=tt
sim: rtl layout
	signoff sim signoff/nowsar.toml $(BENCH) --corner $(CORNER)

# top-plate parasitic and dummy at every corner
cpar: layout
	signoff sim signoff/nowsar.toml cpar

# the model's SNDR at slow
model: layout
	signoff sim signoff/nowsar.toml model --corner slow

# adc deck against the model's codes, make agree CORNER=tt
agree: rtl layout
	signoff sim signoff/nowsar.toml agree --corner $(CORNER)

# a benchmark, not a test, of the adc deck's first 6 us with new and former step control
speed: rtl layout
	$(PYTHON) tools/speed.py --out build/speed

# each block's shortest bench once at the five crossing corners, outside CI
# comp_offset takes --samples 2, the fewest that signoff sim accepts, and --at tskew=0 keeps the
# sampler to one run of its sweep.
CROSS_CORNERS := ff_lv_hot ss_lv_hot ff_hv_cold ss_passive_bcs ff_passive_wcs
CROSS_BENCHES := comp_noise comp_offset sampler msbstep pdstress cpar
crossings: rtl layout
	@set -o pipefail; fail=0; for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  case $$b in comp_offset) f="--samples 2";; sampler) f="--at tskew=0";; *) f="";; esac; \
	  echo "== $$b at $$c"; \
	  signoff sim crossings/crossings.toml $$b --corner $$c $$f --out build/crossings/$$b-$$c 2>&1 | tail -n 20 || fail=1; \
	done; done; exit $$fail

# the project's own short tests
check:
	$(PYTHON) -m pytest -q tests
	bash tools/ctl_tb.sh
	bash tools/ctl_bench.sh

# Run both sign-off configurations side by side, since the converter's runs set the time. The dac
# log is printed after, and either failure fails the target.
test: setup rtl layout check
	@mkdir -p build; set +e; signoff run signoff/dac.toml >build/dac-signoff.log 2>&1 & pid=$$!; \
	signoff run signoff/nowsar.toml; s=$$?; wait $$pid; d=$$?; \
	echo "== signoff run signoff/dac.toml (exit $$d)"; cat build/dac-signoff.log; \
	test $$s -eq 0 -a $$d -eq 0

# gm/ID tables (build/gmid) and doc/gmid.png
gmid:
	$(PYTHON) gmid/gmid.py --out build/gmid
	$(PYTHON) gmid/gmid.py --plot doc/gmid.png

clean:
	rm -rf build
