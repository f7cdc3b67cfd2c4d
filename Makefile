# Orcavel build, simulation and sign-off

CONFIG := signoff/orcavel.toml
LOGIC := build/dwa_cosim.so

.PHONY: all logic model layout sim test signoff pytest pending crossings clean

all: logic

# DWA logic for d_cosim
logic: $(LOGIC)

$(LOGIC): rtl/dwa.sv rtl/dwa_cosim.sv rtl/build_cosim.tcl
	tclsh rtl/build_cosim.tcl

# Real-number loop model for Icarus
model: build/loop_model.vvp

build/loop_model.vvp: rtl/loop_model.sv rtl/dwa.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/loop_model.sv rtl/dwa.sv

# First integrator layout: GDS of ota, cmfb, sc1 and integ1 in build/layout
layout:
	tclsh layout/build.tcl

# Typical DC tracking of the whole modulator
sim: logic layout
	signoff sim $(CONFIG) dc_tracking --corner tt

# Everything that CI runs; the open items are printed whatever the outcome
test: logic layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/integ1.toml || status=1; \
	tclsh tests/run_pytest.tcl || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff: logic layout
	signoff run $(CONFIG)
	signoff run signoff/integ1.toml

pytest:
	tclsh tests/run_pytest.tcl

# Block benches once at the crossings of the ranges, outside CI
crossings:
	tclsh bench/crossings.tcl

# DWA logic: testbench and reset test in Icarus, and the stock OpenROAD flow in build/flow
.PHONY: logic_bench logic_flow

logic_bench:
	tclsh bench/logic_bench.tcl

logic_flow:
	tclsh flow/run.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
