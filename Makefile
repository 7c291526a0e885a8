# =============================================================================
# Makefile    build and check targets of kaplinestore
# =============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
YOSYS    ?= yosys
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

export PDK_ROOT

.DELETE_ON_ERROR:
.PHONY: logic check-logic test

# -----------------------------------------------------------------------------
# Control logic
# -----------------------------------------------------------------------------

# abc hangs when TERM is unset or dumb and when TMPDIR is a long path, so
# both are set for the Yosys run.
build/logic/kls_ctrl.v: rtl/kls_ctrl.sv logic/synth.tcl
	@mkdir -p $(@D)
	TERM=xterm TMPDIR=/tmp $(YOSYS) -q -l build/logic/synth.log -c logic/synth.tcl -- \
		rtl/kls_ctrl.sv $(LIBERTY) $@

build/logic/kls_ctrl.sp: build/logic/kls_ctrl.v logic/verilog_to_spice.py
	$(PYTHON) logic/verilog_to_spice.py $< -o $@ --top kls_ctrl \
		--source rtl/kls_ctrl.sv --command "make logic"

cells/kls_ctrl.sp: build/logic/kls_ctrl.sp
	cp $< $@

logic: cells/kls_ctrl.sp

# Rebuild from scratch, so that a stale build never hides a change.
check-logic:
	rm -f build/logic/kls_ctrl.v build/logic/kls_ctrl.sp
	$(MAKE) --no-print-directory build/logic/kls_ctrl.sp
	@diff -u cells/kls_ctrl.sp build/logic/kls_ctrl.sp || \
		{ echo "cells/kls_ctrl.sp differs from the RTL: run make logic"; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests
