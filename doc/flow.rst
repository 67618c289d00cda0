Logic through the stock flow
============================

The window counter and wake sequencer (``rtl/petlux_ctrl.sv``) is synthesised, placed and
routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow (ORFS), and the routed block
is placed as a cell in the macro by ``layout/petlux.py``. We keep our own part of the flow in
``flow/``:

================  ============================================================
File              Contents
================  ============================================================
config.mk         ORFS design configuration
petlux_ctrl.sdc   clocks, clock gates, ports, derates and the crossing and release bounds
pdn.tcl           power grid: met1 rails and one pair of met4 straps, pins on met4
pins.tcl          pin sides: digital pins on the bottom edge, pulse, pd and range on the top
                  edge
corner_slack.tcl  hook after the final report: slack and pulse width of each corner, slow SDF
run_flow.py       runs ORFS, writes the CDL netlist, runs the gate-level testbenches, prints
                  the figures
cell_bins.py      lists the cells whose devices fall in a model bin that ngspice rejects at
                  tt, ss or ff, for ``DONT_USE_CELLS``
================  ============================================================

Running it
----------

``make flow`` runs ``flow/run_flow.py all``: it empties ``build/flow/``, runs the ORFS
``finish`` target with ``WORK_HOME`` set to ``build/flow``, writes the routed netlist as CDL
(``6_final.cdl``, OpenROAD's ``write_cdl`` with the kit's cell netlists) for the macro's LVS,
runs the logic testbenches on the routed netlist and prints the figures below.
``make flow-build`` does the first two steps only, and ``make flow-report`` prints the figures
of the run of the present sources, making that run first if there is none.

A run holds ``build/flow.lock`` from start to end and leaves ``build/flow/stamp.json`` with a
digest of its inputs (the RTL, ``config.mk``, the SDC and the three Tcl files) and whether it
passed. In ``make test`` the flow runs once, on a branch with the macro's assembly and its
sign-off (``make macro-branch``) beside the analog configurations. The branch takes the lock
before anything else starts, so the ``flow`` bench of ``signoff/petlux.toml``, which runs
``make flow-report``, waits for the routed files instead of reading a run in progress, and
never starts a second flow that would empty them under the macro's LVS.

=============================  ===============================================================
Figure                         Source
=============================  ===============================================================
route_violations               detailed-route DRC violations after the router's last
                               iteration, plus antenna violations after its repairs
slack_slow_ns                  worst of setup and hold slack at the slow corner, on the
                               extracted design
slack_fast_ns                  the same at the fast corner
width_slack_slow_ns            worst clock pulse-width slack at the slow corner
width_slack_fast_ns            the same at the fast corner
gate_checks                    checks made by ``tb_petlux_ctrl`` on the routed netlist with the
                               slow-corner SDF
gate_failures                  its failures
gate_missed_cases              its cases with any failure
gate_reset_unknowns            outputs of ``tb_reset`` still unknown after reset, with the SDF
gate_zero_delay_failures       failures of ``tb_petlux_ctrl`` on the routed netlist at zero
                               delay, with the prescaler upset cases
gate_zero_delay_missed_cases   its cases with any failure
=============================  ===============================================================

The script exits non-zero and prints no figure when ORFS fails, a report is missing, a line
cannot be read, a testbench does not compile, times out, prints an SDF error or prints no count.

Settings
--------

======================  ===================================================================
Setting                 Value
======================  ===================================================================
Platform                sky130hd (sky130_fd_sc_hd)
CORNERS                 slow fast
SLOW_LIB_FILES          sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES          sky130_fd_sc_hd__ff_n40C_1v95.lib
Derate                  0.95 early, 1.05 late, on cells and nets
DIE_AREA, CORE_AREA     80 x 131.84 um, core 2 um inside (47 rows), 72% utilisation
PLACE_DENSITY           0.78
PDN_TCL                 ``flow/pdn.tcl``: met1 rails, one pair of met4 straps 1.6 um wide
MAX_ROUTING_LAYER       met4
IO_CONSTRAINTS          ``flow/pins.tcl``
FILL_CELLS              decap_12, 8, 6, 4 and 3, with fill_2 and fill_1 for the last sites
DONT_USE_CELLS          the platform's list, buf_16, the clkdlybuf4s cells and dlygate4sd3_1
CTS_ARGS                ``-no_insertion_delay -dont_use_dummy_load``, buffers clkbuf_2, 4, 8,
                        trees on capture_clk, window_clk, pulse and upper_clock only
SETUP_SLACK_MARGIN      0.1 ns
HOLD_SLACK_MARGIN       0.1 ns
TNS_END_PERCENT         100
NUM_CORES               4
======================  ===================================================================

The die's width matches the macro's, so the logic sits under the analog part with its bottom
edge on the macro's bottom edge. The straps lie right of the analog part, and the macro carries
them up to its top as its VDD and VSS pins. Routes stay at or below met4, so met5 is left to the
chip. Utilisation was raised from 60% until the flow failed: at 75% the slow corner missed setup
by 0.34 ns, and at 80% CTS could not place its buffers. The low-light range's logic added 619
um2 after synthesis (6979 against 6360 um2), which took the 44 rows of that die to 77%, or 80%
with the tap cells as the floorplan counts them, so the core now has 47 rows
(``doc/failures.rst``, "The low-light logic crowded the die"). The pins pulse, pd and range sit on
the top edge at x 21.39, 26.45 and 29.21 um (``PULSE_PIN_X``, ``PD_PIN_X`` and
``RANGE_PIN_X``), 0.28 um wide on met2.

Magic's DRC finds licon.8a errors inside the kit's buf_16 and clkdlybuf4s cells, which is why
they are left out. dlygate4sd3_1 is left out because its two long pfet_01v8_hvt fall in an ss
model bin that ngspice rejects (``doc/failures.rst``, "The hold buffers leaked through a model
bin that ngspice rejects"). ``python3 flow/cell_bins.py`` checks one device of each size in the
library's CDL netlists at tt, ss and ff, and lists that cell alone. Without it, the hold repair
uses buf_2, 40 of them on commit 2337728.

The clock trees are built only on the gated and pulse clocks, without latency balancing across
the clock gates and without dummy loads, from clkbuf_2, 4 and 8. The run gate drives clk_on's
ten sinks (eight flops and two gates) itself, so no buffer switches at the full CLK rate. With the stock settings, CTS
balanced the gated trees against the ungated branch of clk with a chain of clkbuf_16 delay
buffers, and later three clkbuf_8 stages stood there; they drew most of the macro's supply
current (``doc/failures.rst``, "The clock tree undid the clock gating"). The gated trees need
no balance with clk_on: their flops take data from the full-rate flops at most once in 64
cycles, and the hold checks cover the skew.

The two Liberty corners are the kit's usual sign-off pair. They lie outside the specification's
range (1.62 to 1.98 V, 0 to 70 C) on both sides, so the slacks are on the safe side. The stock
flow repairs only the corners it is given, which is why both are loaded from synthesis on.

Constraints
-----------

=========  ==============================  ========  =========  ===================================
Clock      Where                           Period    High time  Basis
=========  ==============================  ========  =========  ===================================
clk        port clk                        20 ns     10 ns      50 MHz system clock
pulse      port pulse                      1.58 ns   1.05 ns    the front end at its fastest (1 mA,
                                                                ff, 1.98 V, 0 C) with 15% room
upper      upper_clock_gate/X              6.32 ns   3.16 ns    generated from pulse, edges 2, 6
                                                                and 10
=========  ==============================  ========  =========  ===================================

The clk domain runs behind three kit clock gates (dlclkp). ``run_clock_gate`` stops clk while pd
is high. Behind it only the two flops of the reset synchroniser and a 6-bit phase counter take
every edge, with no clock buffer between them and the gate. ``capture_clock_gate`` passes the
edge two cycles ahead of each window boundary, where 18 flops capture the Johnson code and the
upper Gray count and two more take the range input, and ``window_clock_gate``
passes the boundary edge itself, where the rebuild, the window timer (in steps of 64 cycles),
the window sum and the outputs update. Every window length is a multiple of 64 cycles, so
COUNT, OVF and READY change on exactly the cycles they did when the whole domain ran at full
rate. The kit cells' latch checks time the gate enables, and ``set_clock_gating_check`` adds
0.2 ns of setup and 0.1 ns of hold margin to any gate that synthesis might infer.

The pulse clock's period, high time and low time (0.53 ns) are the least that the drawn macro
makes, divided by 1.15. The ``bright`` bench measures them at 100 uA and 1 mA at ff, 1.98 V and
0 C, and six rows of ``signoff/petlux.toml`` hold them at 1.15 times the SDC's figures or more.
The counter's flops take pulse through a clock inverter, because a flop needs about 0.46 ns low
at the slow corner and only 0.33 ns high. The upper clock is bit 1 of the pulse count, the XOR of
two Johnson bits, declared on the XOR gate because CTS fails on a generated clock at a register
output.

The upper count steps only when its parity equals johnson[2], which changes three pulse edges
before each upper edge and one after it. That path gets a ``set_max_delay`` of three pulse
periods and no hold check against the upper edge made by the same pulse edge.

The range input is static and asynchronous. It passes two flops on the capture clock, and
before each first window the capture gate also passes the edge two cycles earlier, so that both
flops have taken it by the first boundary after pd. The port has no input delay, so STA leaves
its path to the first flop untimed, as it should for a synchroniser.

Only the Johnson code and the upper Gray count cross into clk, and we bound the crossing rather
than cut it. Every path from a pulse or upper register into the clk domain has a
``set_max_delay -ignore_clock_latency`` of 1.5 ns and no hold check, so a sample of each code is
one of two neighbouring states. The rebuild then corrects an upper count caught one step early
or late by its parity against Johnson bit 1.

``pd`` clears both domains asynchronously and reaches every pulse-side register within 1.2 ns,
so only the first Johnson bit can change at the one pulse edge that may fall while the pulse
side leaves reset. ``pd`` also closes the run gate, whose latch may take it a cycle late, which
the reset synchroniser absorbs. It has a 5 ns bound to the rest of the design and no hold check.

Results
-------

The figures below come from ``make flow`` on commit 2337728.

======================  ==========  =====================================================
Figure                  Value       Limiting path
======================  ==========  =====================================================
route_violations        0
slack_slow_ns           0.021 ns    setup, johnson[1] to johnson[0] (the feedback)
slack_fast_ns           0.106 ns    removal, reset_sync[1] to the reset of sum[8]
width_slack_slow_ns     0.166 ns
width_slack_fast_ns     0.438 ns
gate_checks             1194464
gate_failures           0
gate_missed_cases       0
gate_reset_unknowns     0
gate_zero_delay_*       0 and 0
======================  ==========  =====================================================

The slow-corner setup slack is small on every placement that was tried, because the prescaler's
loop is at the limit of a dfrtp_1 at that corner (``doc/failures.rst``, "The prescaler's loop
sits at the slow corner's limit"). The other worst slacks are 0.288 ns of hold at the slow corner
and 0.956 ns of setup at the fast one.

============================  ===========================================================
Item                          Value
============================  ===========================================================
Cells after synthesis         634 (122 flip-flops, 3 clock gates), 6979 um2
Cells after routing           1005, with 120 taps, 135 decaps and 252 fill cells
Standard-cell area            8997 um2 with the decaps, of a core of 9439 um2
Die                           10547 um2 (80 x 131.84 um)
============================  ===========================================================

Gate-level simulation
---------------------

Both testbenches, ``tests/logic/tb_petlux_ctrl.sv`` and ``tests/logic/tb_reset.sv``, run on the
routed netlist in Icarus with the kit's cell models and the slow-corner SDF that the flow
writes. The script annotates from a run-time copy in ``build/flow/gatesim/`` with three changes.
Each ``(min::max)`` triple is written as its maximum, because Icarus would otherwise take the
missing typical value. INTERCONNECT delays are given in ps, because Icarus reads them in the
testbench's units and ignores the file's TIMESCALE. The timing model of ``lpflow_bleeder_1``,
which the flow never uses, is left out of the cell models, because Icarus stops on it. Icarus
does not model timing checks, so a metastable flop is not simulated.

``tb_petlux_ctrl`` runs a second time on the same netlist at zero delay, for the prescaler upset
cases. Each of them forces one of the Johnson counter's eight states off its cycle early in a
window, reads the state back, skips that window's count and checks the next window exactly.
With the SDF annotated, Icarus feeds each load from its own interconnect copy of the driver, so
no force reaches the loads, and the SDF run leaves these cases out. The RTL run has them too.

The testbench covers pulse periods of 1.82 to 2.36 ns with 1.34 ns high at random phases
against clk, at clk 50 MHz and 1 MHz, PD pulsed for 5 ns to 2 us while pulses run on, and
saturation at the high rate. These cases accept a count within 1 LSB or OVF set. The earlier
cases keep exact checks, with counted edges at least 3 ns clear of clk edges.

The low-light cases run at clk 50 MHz and are checked exactly against the testbench's model of
the range sequence, and their published counts also against the pulse rate to 1 LSB. They
change range a third of the way into a window of 512 and of 4096 cycles, each way, and go back
to range 0 while range 1 waits for its first pulse. They run the 20 nA case at wsel 0, the dark
with no pulse for 8192 steps, and a first pulse that only the last capture before the dark time
sees. The two dark cases hold most of the testbench's 1.2 million checks, so a run takes about
20 s on the RTL and 50 s on the routed netlist with the SDF.

Not covered
-----------

The port delays count from the ideal clock edge, not from the clock tree's mean arrival. How
far the upper count may lag the prescaler is not a timing check of its own. The logic has no
sign-off of its own block. Its layout is checked inside the macro's configuration
(``signoff/petlux_macro.toml``), whose DRC, LVS and extraction include it.
