# hoist-rail build and checks

PYTHON ?= python3
CONFIG := signoff/hoist_rail.toml
BENCH ?= startup
CORNER ?= tt

.PHONY: all rtl test pytest signoff sim clean

all: rtl

# synthesise the controller
rtl: build/rtl/hr_ctrl.sp

build/rtl/hr_ctrl.json: rtl/hr_ctrl.sv scripts/synth_ctrl.tcl
	TMPDIR=/tmp yosys -q -p 'tcl scripts/synth_ctrl.tcl build/rtl'

build/rtl/hr_ctrl.sp: build/rtl/hr_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< -o $@

# run the unit tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# one bench at one corner, while designing
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
