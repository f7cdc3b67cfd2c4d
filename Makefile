# Orcavel build, simulation and sign-off

CONFIG := signoff/orcavel.toml
LOGIC := build/dwa_cosim.so

.PHONY: all logic sim test signoff pytest pending clean

all: logic

# DWA logic for d_cosim
logic: $(LOGIC)

$(LOGIC): rtl/dwa.sv rtl/dwa_cosim.sv rtl/build_cosim.tcl
	tclsh rtl/build_cosim.tcl

# Typical DC tracking of the whole modulator
sim: logic
	signoff sim $(CONFIG) dc_tracking --corner tt

# Everything that CI runs; the open items are printed whatever the outcome
test: logic
	status=0; \
	signoff run $(CONFIG) || status=1; \
	tclsh tests/run_pytest.tcl || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff: logic
	signoff run $(CONFIG)

pytest:
	tclsh tests/run_pytest.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
