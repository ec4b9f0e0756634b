# hoist-rail build and checks

PYTHON ?= python3
CONFIG := signoff/hoist_rail.toml
BENCH ?= startup
CORNER ?= tt

.PHONY: all rtl saves test pytest signoff sim timing clean

HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCHES := startup steady discharge
SAVES := $(BENCHES:%=build/save/%.sp)

all: rtl saves

# synthesise the controller
rtl: build/rtl/hr_ctrl.sp

build/rtl/hr_ctrl.json: rtl/hr_ctrl.sv scripts/synth_ctrl.tcl
	TMPDIR=/tmp yosys -q -p 'tcl scripts/synth_ctrl.tcl build/rtl'

build/rtl/hr_ctrl.sp: build/rtl/hr_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< -o $@

# list the nodes that the stress measurement reads
saves: $(SAVES)

build/save/%.sp: benches/%.sp build/rtl/hr_ctrl.sp scripts/save_nodes.py scripts/stress.py $(wildcard circuits/*.sp)
	$(PYTHON) scripts/save_nodes.py $< --cells 'circuits/*.sp' build/rtl/hr_ctrl.sp --kit-cells $(HD_SPICE) -o $@

# run the unit tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# one bench at one corner, while designing
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ngspice seconds per cycle, recorded in the README
timing: rtl
	@echo "default tolerances:"; ngspice -b benches/timing.sp 2>&1 | grep -i "analysis time"
	@echo "reltol 1e-6:"; ngspice -b -D steady_tol=1 benches/timing.sp 2>&1 | grep -i "analysis time"

clean:
	rm -rf build
