# Petlux build, simulation and sign-off

SIGNOFF_CONFIG := signoff/petlux.toml
CORE_CONFIG := signoff/petlux_core.toml
TYPICAL := tt_1v80_27C
LOGIC := build/logic
PYTHON_EXE ?= python3

.PHONY: all logic logic-test cosim-smoke layout layout-plot run test signoff crossings pending clean

all: logic

# logic for d_cosim
logic: $(LOGIC)/petlux_ctrl.vvp

$(LOGIC)/petlux_ctrl.vvp: rtl/petlux_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -s petlux_ctrl -o $@ $<

# logic testbenches, printed as figures for the logic bench
logic-test: $(LOGIC)/tb_petlux_ctrl.vvp $(LOGIC)/tb_reset.vvp
	vvp -n $(LOGIC)/tb_petlux_ctrl.vvp
	vvp -n $(LOGIC)/tb_reset.vvp

$(LOGIC)/tb_petlux_ctrl.vvp: rtl/petlux_ctrl.sv tests/logic/tb_petlux_ctrl.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

$(LOGIC)/tb_reset.vvp: rtl/petlux_ctrl.sv tests/logic/tb_reset.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

# d_cosim plumbing, run where the vvp lies
# ngspice lowers the case of the sim_args path, so the deck names the vvp relative to its own
# folder rather than through the project path.
cosim-smoke: $(LOGIC)/petlux_ctrl.vvp
	sed 's|$$ROOT/build/logic/||' benches/ctrl_cosim.inc > $(LOGIC)/ctrl_cosim.inc
	sed 's|$$ROOT/benches/||' tests/logic/cosim_smoke.sp > $(LOGIC)/cosim_smoke.sp
	cd $(LOGIC) && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || { cat cosim_smoke.log; exit 1; }
	grep -E '^(count|expected|error_lsb) = ' $(LOGIC)/cosim_smoke.log
	grep -q '^error_lsb = 0$$' $(LOGIC)/cosim_smoke.log

# drawn converter core, from the script's device table
layout: build/layout/petlux_core.gds

build/layout/petlux_core.gds: layout/petlux_core.py
	$(PYTHON_EXE) layout/petlux_core.py

# picture of the drawn core for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py

# whole converter at the typical corner
run: logic layout
	signoff sim $(SIGNOFF_CONFIG) monotonic --corner $(TYPICAL)
	signoff sim $(SIGNOFF_CONFIG) system --corner $(TYPICAL)

signoff: logic layout
	signoff run $(CORE_CONFIG)
	signoff run $(SIGNOFF_CONFIG)

# blocks and loop at the range crossings, kept out of CI
crossings:
	signoff run crossings/petlux_crossings.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: logic layout
	$(MAKE) --no-print-directory logic-test
	$(MAKE) --no-print-directory cosim-smoke
	status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(SIGNOFF_CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
