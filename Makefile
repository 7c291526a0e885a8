# =============================================================================
# Makefile    build and check targets of kaplinestore
# =============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
YOSYS     ?= yosys
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

export PDK_ROOT

.DELETE_ON_ERROR:
.PHONY: setup logic generated rebuild layout layout-png test signoff check macro-tt
.PHONY: margin-100 crossings stopped-clock retention-curve sweeps

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------

FLOW_RUN  := build/logic/flow
FLOW_V    := $(FLOW_RUN)/orfs/results/sky130hd/kls_ctrl/base/6_final.v
FLOW_SPEF := $(FLOW_RUN)/orfs/results/sky130hd/kls_ctrl/base/6_final.spef

# The flow bench's own run, on two threads with every stage run again
$(FLOW_V): rtl/kls_ctrl.sv $(wildcard flow/*) benches/flow.py
	$(PYTHON) benches/flow.py --out $(FLOW_RUN)

build/logic/kls_ctrl.routed.sp: $(FLOW_V) logic/spice.tcl
	$(YOSYS) -q -l build/logic/spice.log -c logic/spice.tcl -- \
		$< kls_ctrl $(KIT_SPICE) $(LIBERTY) rtl/kls_ctrl.sv $@

build/logic/kls_ctrl.ordered.sp: build/logic/kls_ctrl.routed.sp logic/port_order.py
	$(PYTHON) logic/port_order.py $< $@

# The flow's own extraction writes the SPEF beside the final Verilog.
build/logic/kls_ctrl.sp: build/logic/kls_ctrl.ordered.sp $(FLOW_V) logic/wire_caps.py
	$(PYTHON) logic/wire_caps.py $< $(FLOW_SPEF) $@

cells/kls_ctrl.sp: build/logic/kls_ctrl.sp
	cp $< $@

logic: cells/kls_ctrl.sp

# -----------------------------------------------------------------------------
# Typed-out netlists and stimulus
# -----------------------------------------------------------------------------

cells/kls_array.sp: cells/gen_array.py
	$(PYTHON) cells/gen_array.py > $@

generated: logic cells/kls_array.sp
	$(PYTHON) benches/gen_stimulus.py

# Rebuild every generated file from scratch into build/, where the sign-off
# configuration compares it with the committed copy.
rebuild:
	rm -rf build/logic build/generated
	$(MAKE) --no-print-directory build/logic/kls_ctrl.sp
	@mkdir -p build/generated
	$(PYTHON) cells/gen_array.py > build/generated/kls_array.sp
	$(PYTHON) benches/gen_stimulus.py --out build/generated

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a script error, so the log and the GDS are checked.
build/layout/kls_core.gds: layout/kls_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kls_core.tcl \
		< /dev/null > magic.log 2>&1
	@if grep -q "^Error parsing" build/layout/magic.log || [ ! -s $@ ]; then \
		grep -A3 "^Error parsing" build/layout/magic.log; rm -f $@; exit 1; fi

layout: build/layout/kls_core.gds

# The committed picture of the core, drawn again by hand after a layout change
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-png: build/layout/kls_core.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/kls_core_layout.png --size 700

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy spicelib matplotlib

test:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, even after one fails.
signoff: layout
	status=0; for config in signoff/kls_core.toml signoff/kaplinestore.toml; do \
		signoff run $$config || status=1; done; exit $$status

# CI's test command. The tests and the drawn core's sign-off run beside the
# macro configuration, whose benches take most of the time, and their output
# follows it. Every part runs, and any failure fails the whole.
check: rebuild layout
	@mkdir -p build
	status=0; \
	$(PYTHON) -m pytest -q tests > build/check-tests.log 2>&1 & tests=$$!; \
	signoff run signoff/kls_core.toml > build/check-kls_core.log 2>&1 & core=$$!; \
	signoff run signoff/kaplinestore.toml || status=1; \
	wait $$tests || status=1; \
	wait $$core || status=1; \
	echo; cat build/check-tests.log; echo; cat build/check-kls_core.log; \
	exit $$status

macro-tt: layout
	signoff sim signoff/kaplinestore.toml macro --corner tt

# -----------------------------------------------------------------------------
# Recorded sweeps outside CI
# -----------------------------------------------------------------------------

# Each writes its table into build/sweeps/NAME/spec; doc/sweeps.rst records
# the results.
SWEEP_JOBS ?= 2

margin-100: layout
	signoff sim signoff/kaplinestore.toml column --corner ss,fs --samples 100 -j $(SWEEP_JOBS) \
		--out build/sweeps/margin-100

CROSSINGS := ss_hot,ff_low,ss_rc_low,ff_rc_high

# The offset row is a sigma, which --samples 0 would drop without a word, so
# the offset bench runs on its own with the row's samples.
crossings: layout
	status=0; \
	signoff sim sweeps/crossings.toml column decoder stopped --corner $(CROSSINGS) \
		--samples 0 -j $(SWEEP_JOBS) --out build/sweeps/crossings || status=1; \
	signoff sim sweeps/crossings.toml offset --corner $(CROSSINGS) \
		-j $(SWEEP_JOBS) --out build/sweeps/crossings-offset || status=1; \
	exit $$status

stopped-clock: layout
	signoff sim sweeps/crossings.toml stopped --corner tt,ss,ff,sf,fs -j $(SWEEP_JOBS) \
		--out build/sweeps/stopped-clock

# The model bench at ff with holds of 10 us to 10 ms, beside a transistor read
# after each hold. The bench runs two ngspice processes itself.
CURVE_DIR := build/sweeps/retention-curve

retention-curve: layout
	signoff sim sweeps/retention.toml retention_curve --corner ff -j 1 --out $(CURVE_DIR)
	cp $(CURVE_DIR)/spec/retention_curve/ff/retention-curve.csv $(CURVE_DIR)/retention-curve.csv
	cat $(CURVE_DIR)/retention-curve.csv

sweeps: margin-100 crossings stopped-clock retention-curve
