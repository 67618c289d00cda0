Logic through the stock flow
============================

The window counter and wake sequencer (``rtl/petlux_ctrl.sv``) is synthesised, placed and
routed on sky130_fd_sc_hd by the stock OpenROAD-flow-scripts flow (ORFS). We keep our own part
of it in ``flow/``:

================  ============================================================
File              Contents
================  ============================================================
config.mk         ORFS design configuration
petlux_ctrl.sdc   clocks, ports, derates and the two exceptions
corner_slack.tcl  hook after the final report, with the slack of each corner
run_flow.py       runs ORFS and prints the figures
================  ============================================================

Running it
----------

From the project root::

    make flow

runs ``flow/run_flow.py``, which empties ``build/flow/``, runs the ORFS ``finish`` target with
``WORK_HOME`` set to ``build/flow`` and prints three figures:

=====================  =======================================================================
Figure                 Source
=====================  =======================================================================
route_violations       detailed-route DRC violations after the router's last iteration, plus
                       nets with antenna violations in the route step's final check
                       (``logs/.../5_2_route.log``, checked against ``5_2_route.json``)
slack_slow_ns          worst of setup and hold slack at the slow corner, on the extracted design
slack_fast_ns          the same at the fast corner
=====================  =======================================================================

The slacks are written by ``corner_slack.tcl`` to ``reports/.../6_corner_slack.rpt``, with the
worst paths of each corner in ``6_corner_paths.rpt``. Setup includes the recovery and
``set_max_delay`` checks, and hold includes removal. The script exits non-zero and prints no
figure when ORFS fails, a report is missing or a line cannot be read. The flow's own output is
in ``build/flow/flow.log``. Nothing is written under ``/opt``.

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

=====  ======  ======  =========  ===========================================================
Clock  Port    Period  High time  Basis
=====  ======  ======  =========  ===========================================================
clk    clk     20 ns   10 ns      50 MHz system clock
pulse  pulse   25 ns   1.2 ns     40 MHz, above the fastest pulse rate (27.6 MHz at 1 uA, ff,
                                  1.98 V, 70 C), with the reset pulse width at ff as high time
=====  ======  ======  =========  ===========================================================

Both clocks get 0.2 ns of setup and 0.05 ns of hold uncertainty. ``wsel`` has 4 ns of input
delay and ``count``, ``ovf`` and ``ready`` 4 ns of output delay against clk (0 ns for hold).
Inputs are driven by a ``buf_4`` and outputs load 10 fF.

The two clocks are unrelated, and only the Gray count crosses between them. We bound it rather
than cut it. Every path from a pulse register into the clk domain has a ``set_max_delay
-ignore_clock_latency`` of 5 ns and no hold check. Because each bit arrives between 0 and 5 ns
after its pulse edge, the bits of one Gray step skew by less than 5 ns, which is well under the
shortest pulse period. OpenSTA has no bus skew check, so the bound stands in for one.

``pd`` clears both domains asynchronously. It has the same kind of 5 ns bound with no hold
check. It also gets an input delay of 0 against clk, only so that the port has a clock.

Results
-------

The figures below come from the ``flow`` bench of the CI run on a clean clone of commit 398d1ba
(``.ci/run``). An earlier run of the same bench entry alone, from a copy of
``signoff/petlux.toml``, gave the same figures in 272 s.

======================  ==========  ==========================================
Figure                  Value       Limiting path
======================  ==========  ==========================================
route_violations        0
slack_slow_ns           0.322 ns    removal, reset_sync[1] to last_sample[1]
slack_fast_ns           0.112 ns    removal, reset_sync[1] to last_sample[1]
======================  ==========  ==========================================

Both slacks are set by hold (removal) inside the clk domain, and the fast one sits at the hold
margin. Setup slack at the slow corner is 1.34 ns (gray_sync[23] to count[1], through the Gray
decoder and the subtractor). The 5 ns bounds on pd and on the Gray count keep at least 3.56 ns
of slack at the slow corner. At the slow corner the 1.2 ns high time of pulse is 0.76 ns over the
flip-flops' minimum pulse width. These path figures are from ``reports/.../6_corner_paths.rpt``
of the same run.

Area and cell count, from ``reports/.../synth_stat.txt`` and ``logs/.../6_report.json`` of the
same run:

============================  ===============================
Item                          Value
============================  ===============================
Cells after synthesis         600 (159 flip-flops), 7273 um2
Logic cells after routing     650, with 24 clock tree cells and 38 repair buffers
Tap cells                     270
Standard cell area            8349 um2, taps included
Die                           148.2 um x 148.2 um (21950 um2)
Utilisation                   41 % of the core
============================  ===============================

Synthesis merged pulse_gray[23] into pulse_bin[23], because the top bit of a Gray count equals
the binary one. The other registers keep their RTL names with a Yosys suffix, for example
``gray_meta[5]$_DFF_PN0_``.

Gate-level simulation
---------------------

The self-checking testbench ``tests/logic/tb_petlux_ctrl.sv`` was run once on the routed
netlist (``build/flow/results/sky130hd/petlux_ctrl/base/6_final.v``) with the kit's cell models
in Icarus::

    make flow-gatesim

This compiles ``primitives.v`` and ``sky130_fd_sc_hd.v`` from
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog``
with ``-DFUNCTIONAL -DUNIT_DELAY=#0.001``. The flip-flop models then switch 1 ps after their clock, and every other
cell has no delay, so the clock tree cannot race the data. A longer flip-flop delay could move a
pulse edge that falls just before a clk edge into the next sample, because the testbench keeps
pulse edges off clk edges by as little as 1 ps. On the netlist of that earlier run it printed
``checks = 114616`` and ``failures = 0``, the same as ``make logic-test`` on the RTL. The
testbench probes only the ports, so nothing it reads was lost in synthesis. This run is kept out
of CI. The reset test (``tb_reset.sv``) was not run on the netlist.

Not covered yet
---------------

The port delays count from the ideal clock edge, not from the clock tree's mean arrival. The
project's block sign-off (timing on its own extraction, layout checks of the GDS, LVS) has not
been run on this layout. Pulse width is reported but not printed as a figure.
