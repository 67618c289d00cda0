Logic through the stock flow
============================

The window counter and wake sequencer (``rtl/petlux_ctrl.sv``) is synthesised, placed and
routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow (ORFS). We keep our own part
of it in ``flow/``:

================  ============================================================
File              Contents
================  ============================================================
config.mk         ORFS design configuration
petlux_ctrl.sdc   clocks, ports, derates and the crossing and release bounds
corner_slack.tcl  hook after the final report: slack and pulse width of each corner, slow SDF
run_flow.py       runs ORFS and the gate-level testbenches, and prints the figures
================  ============================================================

Running it
----------

From the project root::

    make flow

runs ``flow/run_flow.py``, which empties ``build/flow/``, runs the ORFS ``finish`` target with
``WORK_HOME`` set to ``build/flow``, then runs both logic testbenches on the routed netlist, and
prints these figures:

=======================  =====================================================================
Figure                   Source
=======================  =====================================================================
route_violations         detailed-route DRC violations after the router's last iteration, plus
                         nets with antenna violations in the route step's final check
                         (``logs/.../5_2_route.log``, checked against ``5_2_route.json``)
slack_slow_ns            worst of setup and hold slack at the slow corner, on the extracted
                         design
slack_fast_ns            the same at the fast corner
width_slack_slow_ns      worst clock pulse-width slack at the slow corner
width_slack_fast_ns      the same at the fast corner
gate_checks              checks made by ``tb_petlux_ctrl`` on the routed netlist
gate_failures            its failures
gate_missed_cases        its cases with any failure
gate_reset_unknowns      outputs of ``tb_reset`` still unknown after reset, on the routed netlist
=======================  =====================================================================

The slacks are written by ``corner_slack.tcl`` to ``reports/.../6_corner_slack.rpt``, with the
worst paths of each corner in ``6_corner_paths.rpt`` and the pulse-width checks in
``6_corner_width_CORNER.rpt``. Setup includes the recovery and ``set_max_delay`` checks, and
hold includes removal. The same hook writes the SDF of the slow corner. The script exits
non-zero and prints no figure when ORFS fails, a report is missing, a line cannot be read, a
testbench does not compile, times out, prints an SDF error or prints no count. The flow's own
output is in ``build/flow/flow.log`` and the testbenches' in ``build/flow/gatesim/``. Nothing is
written under ``/opt``. ``make flow-gatesim`` reruns only the testbenches on the last routed
netlist.

The sign-off bench ``flow`` runs ``make --no-print-directory flow`` once, with no corners,
because the flow times both of its corners in one session.

Settings
--------

======================  =======================================================
Setting                 Value
======================  =======================================================
Platform                sky130hd (sky130_fd_sc_hd)
CORNERS                 slow fast
SLOW_LIB_FILES          sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB_FILES          sky130_fd_sc_hd__ff_n40C_1v95.lib
Derate                  0.95 early, 1.05 late, on cells and nets
CORE_UTILIZATION        35 %
CORE_ASPECT_RATIO       1
CORE_MARGIN             2 um
PLACE_DENSITY           0.55
SETUP_SLACK_MARGIN      0.1 ns
HOLD_SLACK_MARGIN       0.1 ns
TNS_END_PERCENT         100
NUM_CORES               4
======================  =======================================================

The two Liberty corners are the kit's usual sign-off pair. They lie outside the specification's
range (1.62 to 1.98 V, 0 to 70 C) on both sides, so the slacks are on the safe side. The stock
flow repairs only the corners it is given, which is why both are loaded from synthesis on. The
Liberty files are read from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``.

Constraints
-----------

======  =====================  ========  =========  ==============================================
Clock   Where                  Period    High time  Basis
======  =====================  ========  =========  ==============================================
clk     port clk               20 ns     10 ns      50 MHz system clock
pulse   port pulse             1.58 ns   1.05 ns    the front end at its fastest (1 mA, ff,
                                                    1.98 V, 0 C) with 15% room
upper   upper_clock_gate/X     6.32 ns   3.16 ns    generated from pulse, edges 2, 6 and 10
======  =====================  ========  =========  ==============================================

The pulse clock's period, high time and low time (0.53 ns) are the least that the drawn macro
makes, divided by 1.15. The ``bright`` bench measures them at 100 uA and 1 mA at ff, 1.98 V and
0 C, and six rows of ``signoff/petlux.toml`` (``bright_period_1m`` and its kin) hold them at 1.15
times the SDC's figures or more, so a faster front end fails there first. The counter's flops
take pulse through a clock inverter, because a flop needs about 0.46 ns low at the slow corner
and only 0.33 ns high, so the short low time of pulse is their high time.

The upper clock is bit 1 of the pulse count, the XOR of two Johnson bits, and rises on every
fourth pulse. It is declared on the XOR gate, a kit cell named in the RTL, because CTS fails on a
generated clock at a register output. Every pulse-side register is clocked by pulse or upper, so
the slack rows see all of them.

All clocks get 0.2 ns of setup and 0.05 ns of hold uncertainty. ``wsel`` has 4 ns of input
delay and ``count``, ``ovf`` and ``ready`` 4 ns of output delay against clk (0 ns for hold).
Inputs are driven by a ``buf_4`` and outputs load 10 fF.

Only the Johnson code and the upper Gray count cross into clk. We bound the crossing rather
than cut it. Every path from a pulse or upper register into the clk domain has a
``set_max_delay -ignore_clock_latency`` of 1.5 ns and no hold check. Each code changes one bit
per step, and because each bit arrives within 1.5 ns of its own clock edge, under the least
pulse period, a sample of each code is one of two neighbouring states. The count rebuild in the
clk domain then corrects an upper count that was caught one step early or late: its parity must
equal Johnson bit 1, and the low bits of the count tell which way to correct it.

``pd`` clears both domains asynchronously. It reaches every pulse-side register within 1.2 ns,
less than one pulse period, so only one pulse edge can fall while the pulse side leaves reset,
and at that edge only the first Johnson bit has a new value. Whether a register takes that edge
or misses it, the prescaler is left in a state of its cycle. ``pd`` has a 5 ns bound to the rest
of the design, no hold check, and an input delay of 0 against clk only so that the port has a
clock.

Results
-------

The figures below come from ``make flow`` on commit 02bbe2a, which is the same flow as the
``flow`` bench of CI.

======================  ==========  ====================================================
Figure                  Value       Limiting path
======================  ==========  ====================================================
route_violations        0
slack_slow_ns           0.124 ns    setup, johnson[1] to johnson[2]
slack_fast_ns           0.086 ns    removal, reset_sync[1] to upper_sync[7]
width_slack_slow_ns     0.140 ns    johnson[1] clock high (after the inverter), 0.356 ns
                                    needed
width_slack_fast_ns     0.429 ns
gate_checks             126068
gate_failures           0
gate_missed_cases       0
gate_reset_unknowns     0
======================  ==========  ====================================================

The crossing bound keeps 0.26 ns of slack at the slow corner (upper to upper_meta[9]) and the
release bound 0.76 ns. Setup inside the clk domain keeps 1.05 ns (upper_sync[9] to count[8]).
These path figures are from ``reports/.../6_corner_paths.rpt`` of the same run.

Area and cell count, from ``reports/.../synth_stat.txt`` and ``logs/.../6_report.json`` of the
same run:

============================  ===============================
Item                          Value
============================  ===============================
Cells after synthesis         469 (110 flip-flops), 5365 um2
Cells after routing           711 with 188 taps, 17 clock buffers and 46 repair buffers
Standard cell area            6411 um2, taps included
Die                           16335 um2
Utilisation                   42 % of the core
============================  ===============================

Gate-level simulation
---------------------

Both testbenches, ``tests/logic/tb_petlux_ctrl.sv`` and ``tests/logic/tb_reset.sv``, run on the
routed netlist (``build/flow/results/sky130hd/petlux_ctrl/base/6_final.v``) in Icarus with the
kit's cell models and the slow-corner SDF that the flow writes. Icarus took the SDF: a PULSE
fall reaches johnson[0] 1.25 ns later on the netlist. The script annotates from a run-time copy
in ``build/flow/gatesim/`` with three changes. Each ``(min::max)`` triple is written as its
maximum, because Icarus would otherwise take the missing typical value. INTERCONNECT delays are
given in ps, because Icarus reads them in the testbench's units and ignores the file's
TIMESCALE. The timing model of ``lpflow_bleeder_1``, which the flow never uses, is left out of
the cell models, because Icarus stops on it. Icarus does not model timing checks, so a
metastable flop is not simulated.

The testbench covers pulse periods of 1.82 to 2.36 ns with 1.34 ns high at random phases
against clk, at clk 50 MHz and 1 MHz, PD pulsed for 5 ns to 2 us while pulses run on, and
saturation at the high rate. These cases accept a count within 1 LSB or OVF set. The earlier
cases keep exact checks, with counted edges at least 3 ns clear of clk edges, so that they also
hold on the netlist. A case with any failure is printed as a miss and counted.

Not covered yet
---------------

The port delays count from the ideal clock edge, not from the clock tree's mean arrival. How
far the upper count may lag the prescaler is not a timing check of its own. The rebuild takes
an upper count up to three pulses late, and the slow-corner netlist shows it 1.77 ns (about one
pulse) after the Johnson code. The Johnson counter has eight states off its cycle that no reset
or edge reaches, and an upset that put it there would stay until the next PD. The project's
block sign-off (timing on its own extraction, layout checks of the GDS, LVS) has not been run on
this layout.
