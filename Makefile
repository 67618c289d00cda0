# Petlux build, simulation and sign-off

SIGNOFF_CONFIG := signoff/petlux.toml
CORE_CONFIG := signoff/petlux_core.toml
BIAS_CONFIG := signoff/petlux_bias.toml
OBUF_CONFIG := signoff/petlux_obuf.toml
ANALOG_TOP_CONFIG := signoff/petlux_analog.toml
ANALOG_CONFIGS := $(CORE_CONFIG) $(BIAS_CONFIG) $(OBUF_CONFIG) $(ANALOG_TOP_CONFIG)
MACRO_CONFIG := signoff/petlux_macro.toml
ROUTED := build/flow/results/sky130hd/petlux_ctrl/base
LAYOUT := build/layout
BLOCK_GDS := $(LAYOUT)/petlux_core.gds $(LAYOUT)/petlux_bias.gds $(LAYOUT)/petlux_obuf.gds
TYPICAL := tt_1v80_27C
LOGIC := build/logic
PYTHON_EXE ?= python3

.PHONY: all logic logic-test cosim-smoke layout layout-plot macro macro-branch macro-active trip-shift run test signoff crossings macro-crossings range-crossings pending characterise-range grid-range flow flow-build flow-report flow-gatesim model-test characterise grid clean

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

# behavioural model tests
model-test:
	python3 -m pytest -q model

# model against the extracted core from 100 pA to 10 uA, the wake-up trace and the supply current
# at the specification's corners, then the gain's grid; the datasheet's plots and tables, kept
# out of CI
characterise: logic layout
	status=0; \
	signoff run characterise/petlux_characterise.toml || status=1; \
	python3 model/plots.py build/signoff/petlux_characterise --commit $$(git describe --always --dirty) || status=1; \
	$(MAKE) --no-print-directory grid || status=1; \
	exit $$status

# the grid's RANGE = 1 bench alone, as make grid runs it, with its grid file and table
grid-range: logic layout
	status=0; \
	signoff sim characterise/petlux_grid.toml grid_range --out build/signoff/petlux_grid_range || status=1; \
	python3 model/build_grid_range.py build/signoff/petlux_grid_range --commit $$(git describe --always --dirty) || status=1; \
	exit $$status

# the low-light range's model against the extracted core from 10 pA to 100 nA at the
# specification's corners, its datasheet plot and tables; kept out of CI
characterise-range: logic layout
	status=0; \
	signoff run characterise/petlux_range.toml || status=1; \
	python3 model/plots_range.py build/signoff/petlux_range --commit $$(git describe --always --dirty) || status=1; \
	exit $$status

# The model's grid over temperature, supply and process. The grid run writes
# model/petlux_grid.json, which the off-grid run then holds against the loop.
grid: logic layout
	status=0; \
	signoff run characterise/petlux_grid.toml || status=1; \
	python3 model/build_grid.py build/signoff/petlux_grid --commit $$(git describe --always --dirty) || exit 1; \
	python3 model/build_grid_range.py build/signoff/petlux_grid --commit $$(git describe --always --dirty) || status=1; \
	signoff run characterise/petlux_off_grid.toml || status=1; \
	python3 model/grid_plots.py --commit $$(git describe --always --dirty) || status=1; \
	exit $$status

# drawn blocks, the analog top level with its LEF, and the top's wiring for the benches
layout: $(LAYOUT)/petlux_analog.lef $(LAYOUT)/petlux_analog_wiring.spice

$(LAYOUT)/petlux_core.gds: layout/petlux_core.py
	$(PYTHON_EXE) layout/petlux_core.py

$(LAYOUT)/petlux_bias.gds: layout/petlux_bias.py layout/petlux_core.py
	$(PYTHON_EXE) layout/petlux_bias.py

$(LAYOUT)/petlux_obuf.gds: layout/petlux_obuf.py layout/petlux_core.py
	$(PYTHON_EXE) layout/petlux_obuf.py

$(LAYOUT)/petlux_analog.gds: layout/petlux_analog.py $(BLOCK_GDS)
	$(PYTHON_EXE) layout/petlux_analog.py

$(LAYOUT)/petlux_analog.lef: layout/lef.py $(LAYOUT)/petlux_analog.gds
	$(PYTHON_EXE) layout/lef.py petlux_analog

# The benches take the top's wiring from signoff's extraction of the drawn analog top, less what
# the blocks' own extractions hold.
$(LAYOUT)/petlux_analog_wiring.spice: layout/top_wiring.py cells/petlux_analog.spice $(LAYOUT)/petlux_analog.gds
	signoff extract $(CORE_CONFIG) petlux_core
	signoff extract $(BIAS_CONFIG) petlux_bias
	signoff extract $(OBUF_CONFIG) petlux_obuf
	signoff extract $(ANALOG_TOP_CONFIG) petlux_analog
	$(PYTHON_EXE) layout/top_wiring.py

# The delivered macro: the analog top and the routed logic of the last flow run, with its LEF
macro: layout
	@test -f $(ROUTED)/6_final.gds || { echo "no routed logic: run make flow-build first"; exit 1; }
	$(PYTHON_EXE) layout/petlux.py
	signoff extract $(MACRO_CONFIG) petlux
	$(PYTHON_EXE) layout/lef.py petlux --antenna build/extracted/petlux.spice

# pictures of the drawn macro, analog top and core for the documents
layout-plot: macro
	$(PYTHON_EXE) layout/plot_layout.py petlux
	$(PYTHON_EXE) layout/plot_layout.py petlux_analog
	$(PYTHON_EXE) layout/plot_layout.py petlux_core

# The whole macro's supply current with the logic clocked, and the detector's trip with the logic
# clocked against CLK stopped, on the whole extraction. Kept out of CI: a run takes 30 to 60
# minutes, and the flat macro takes about 5.4 GB a run, so no more than four run at once.
macro-active: macro
	signoff run -j 3 characterise/petlux_macro_active.toml

trip-shift: macro
	signoff run -j 2 characterise/petlux_trip_shift.toml
	$(PYTHON_EXE) characterise/trip_shift.py --commit $$(git describe --always --dirty) \
	  --source "signoff run characterise/petlux_trip_shift.toml"

# whole converter at the typical corner
run: logic layout
	signoff sim $(SIGNOFF_CONFIG) monotonic --corner $(TYPICAL)
	signoff sim $(SIGNOFF_CONFIG) system --corner $(TYPICAL)

signoff: logic layout
	for config in $(ANALOG_CONFIGS) $(SIGNOFF_CONFIG); do signoff run $$config || exit 1; done

# blocks and loop at the range crossings, kept out of CI
crossings: layout
	signoff run crossings/petlux_crossings.toml

# the low-light range at the crossings of supply, temperature and process, on the extracted core,
# kept out of CI
range-crossings: logic layout
	signoff run crossings/petlux_range_crossings.toml

# The whole macro in power-down at the 27 crossings of supply, temperature and process, kept out
# of CI. Each corner is one run on the flat extraction, about 6 minutes and 5.4 GB.
macro-crossings: macro
	signoff run -j 2 crossings/petlux_macro_crossings.toml

# stock ORFS flow of the logic, its route and timing figures, and the logic testbenches on the
# routed netlist
flow:
	$(PYTHON_EXE) flow/run_flow.py all

# the flow and its netlists alone, and the figures of a run of the present sources (made first
# if there is none), as the flow bench reads them
flow-build:
	$(PYTHON_EXE) flow/run_flow.py build

flow-report:
	$(PYTHON_EXE) flow/run_flow.py report

# flow, macro and the macro's sign-off, one after the other. make test runs it beside the analog
# configurations, holding the flow's lock from the start so that the flow bench waits for it.
macro-branch: logic layout
	$(PYTHON_EXE) flow/run_flow.py build $(if $(FLOW_LOCK_FD),--lock-fd $(FLOW_LOCK_FD))
	$(MAKE) --no-print-directory macro
	signoff run -j 3 $(MACRO_CONFIG)

# both logic testbenches again on the routed netlist of the last make flow, with its slow-corner
# SDF, as make flow runs them
flow-gatesim:
	$(PYTHON_EXE) flow/run_flow.py --gate-only

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: logic layout
	$(MAKE) --no-print-directory logic-test
	$(MAKE) --no-print-directory model-test
	$(MAKE) --no-print-directory cosim-smoke
	status=0; \
	mkdir -p build/test build/flow; \
	rm -f build/flow/stamp.json; \
	exec 9>build/flow.lock; flock 9; \
	( $(MAKE) --no-print-directory macro-branch FLOW_LOCK_FD=9 > build/test/macro-branch.log 2>&1; \
	  echo $$? > build/test/macro-branch.rc ) & \
	exec 9>&-; \
	for config in $(ANALOG_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run -j 2 $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.rc ) & \
	done; \
	signoff run $(SIGNOFF_CONFIG) || status=1; \
	wait; \
	for config in $(ANALOG_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "== make macro-branch"; cat build/test/macro-branch.log; \
	[ "$$(cat build/test/macro-branch.rc)" = 0 ] || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
