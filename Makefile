# nowsar: build, benches and tests. Every target runs from the project's root.
#   make adc     the converter's main bench at typical: wake, calibration, the 8 DC codes
#   make test    the project's own short tests, then both sign-off runs (nowsar.toml and dac.toml)
#   make check   the project's own short tests alone (Python, and the controller's Icarus benches)
#   make rtl     the controller compiled for ngspice's d_cosim (build/rtl)
#   make layout  the drawn core: build/layout/cdac.gds and msbdrv.gds (layout/dac_core.py)
#   make dac     the drawn core's own sign-off run (DRC, LVS, extraction, its locked rows)
#   make layout-png  doc/layout.png, the picture of the drawn core (generated; committed)
#   make gmid    the gm/ID tables of the kit's devices (build/gmid) and doc/gmid.png
#   make sim BENCH=name CORNER=tt    one bench at one corner
#   make cpar    the top-plate parasitic and the dummy it asks for, at every corner
#   make model   the Python model's SNDR near Nyquist at slow, its parameters from block decks
#   make agree CORNER=tt   the adc deck on transistors against the model's codes at one corner
#   make speed   a benchmark, not a test: the adc deck's first 6 us at tt, new and former step control
#   make crossings  each block's shortest bench once at the crossings of the specification's ranges
#                (outside CI; results go to doc/crossings.md by hand, failures too)
SHELL := /bin/bash
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp
BENCH ?= adc
CORNER ?= tt

RTL := rtl/nowsar_ctrl.sv rtl/nowsar_ctrl_cosim.sv

.PHONY: all setup rtl layout layout-png dac adc sim cpar model agree speed crossings check test gmid clean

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

LAYOUT := build/layout/cdac.gds build/layout/msbdrv.gds
$(LAYOUT) &: layout/dac_core.py layout/msbdrv.py
	$(PYTHON) layout/dac_core.py build/layout

layout: $(LAYOUT)

layout-png:
	$(PYTHON) layout/dac_core.py build/layout --plot doc/layout.png

dac: layout
	signoff run signoff/dac.toml

adc: setup rtl layout
	signoff sim signoff/nowsar.toml adc --corner tt --samples 0

sim: rtl layout
	signoff sim signoff/nowsar.toml $(BENCH) --corner $(CORNER)

cpar: layout
	signoff sim signoff/nowsar.toml cpar

model: layout
	signoff sim signoff/nowsar.toml model --corner slow

agree: rtl layout
	signoff sim signoff/nowsar.toml agree --corner $(CORNER)

# The benchmark: the adc deck's first 6 us at tt with the step control of bench/pacer.inc and, beside
# it, with the control that it replaced (tools/speed.py); time points, seconds and their ratio.
speed: rtl layout
	$(PYTHON) tools/speed.py --out build/speed

# Crossings of the specification's ranges (crossings/crossings.toml adds their corners to the
# converter's configuration); each block's shortest bench once at each, in build/crossings.
# signoff sim refuses --samples 1 (it takes 0, or 2 or more), so comp_offset runs seeds 1 and 2, the
# fewest it allows; the other benches run without mismatch. The sampler's cal_zero_skew row sweeps
# tskew over six values: --at tskew=0 keeps its one run. Exit 1 if any run failed or missed a row.
CROSS_CORNERS := ff_lv_hot ss_lv_hot ff_hv_cold ss_passive_bcs ff_passive_wcs
CROSS_BENCHES := comp_noise comp_offset sampler msbstep pdstress cpar
crossings: rtl layout
	@set -o pipefail; fail=0; for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  case $$b in comp_offset) f="--samples 2";; sampler) f="--at tskew=0";; *) f="";; esac; \
	  echo "== $$b at $$c"; \
	  signoff sim crossings/crossings.toml $$b --corner $$c $$f --out build/crossings/$$b-$$c 2>&1 | tail -n 20 || fail=1; \
	done; done; exit $$fail

check:
	$(PYTHON) -m pytest -q tests
	bash tools/ctl_tb.sh
	bash tools/ctl_bench.sh

# The drawn core's run (a few short jobs) goes beside the converter's, whose longest runs set the time;
# its log is printed after, and either run's failure fails the target.
test: setup rtl layout check
	@mkdir -p build; set +e; signoff run signoff/dac.toml >build/dac-signoff.log 2>&1 & pid=$$!; \
	signoff run signoff/nowsar.toml; s=$$?; wait $$pid; d=$$?; \
	echo "== signoff run signoff/dac.toml (exit $$d)"; cat build/dac-signoff.log; \
	test $$s -eq 0 -a $$d -eq 0

gmid:
	$(PYTHON) gmid/gmid.py --out build/gmid
	$(PYTHON) gmid/gmid.py --plot doc/gmid.png

clean:
	rm -rf build
