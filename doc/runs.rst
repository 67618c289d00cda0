Runs
====

Every figure in the README and the datasheet names the run that made it. A CI run is
``.ci/run`` on a clean clone of one commit, which installs the tools' packages and calls
``make test``. The characterisation runs are make targets kept out of CI, each on the extracted
macro (the blocks' extractions joined by the top level's wiring).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
     - Verdict
     - Wall time
   * - G
     - ``.ci/run``
     - 6ee3092
     - SIGNOFF PASS on five configurations
     - 1663 s (27.7 min)
   * - H
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - 63abc65
     - SIGNOFF PASS on five configurations
     - 1605 s (26.7 min)
   * - J
     - ``make characterise``
     - 0f72226 (off-grid part on 7c55df2)
     - SIGNOFF PASS, off-grid part SIGNOFF OPEN
     - not recorded
   * - K
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - 30a3234
     - SIGNOFF PASS on five configurations
     - 1557 s (26.0 min)
   * - L
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - ee0cc46
     - SIGNOFF PASS on six configurations
     - 2216 s (36.9 min)
   * - M
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - 829c7fc
     - SIGNOFF PASS on six configurations
     - 1466 s (24.4 min)
   * - N
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - 85e7226
     - SIGNOFF PASS on five configurations, SIGNOFF OPEN on ``signoff/petlux.toml``
     - 1894 s (31.6 min)
   * - O
     - ``.ci/run`` with ``CI=true`` and an empty HOME
     - 2043986 (circuit of 85e7226)
     - SIGNOFF PASS on five configurations, SIGNOFF OPEN on ``signoff/petlux.toml``
     - 2145 s (35.8 min)
   * - grid
     - ``signoff run -j 2 characterise/petlux_grid.toml``, the grid stage of ``make grid``
     - e90b84a
     - SIGNOFF PASS
     - 2091 s (34.9 min)
   * - off-grid
     - ``signoff run -j 2 characterise/petlux_off_grid.toml``, the off-grid stage of ``make grid``
     - 422c366
     - SIGNOFF OPEN on one pending row
     - 434 s (7.2 min)

CI runs
-------

Run G
~~~~~

Run G ran ``signoff run`` on the four drawn levels beside ``signoff/petlux.toml`` on 8 cores, and
exited 0 in 1663 s while a flow run and other simulations shared the machine. Every block was
drawn, so every bench simulated the extracted core, bias and buffer (Magic, capacitance only),
joined by the top level with its wiring taken from the extraction of the drawn macro. Benches
that hold a part of the core alone (leak, trip, jitter) stayed on the schematic. Rows with
mismatch ran 10 fixed-seed samples at each corner. The corners were tt 1.8 V 27 C, ss 1.62 V 0 C
with high res and cap, and ff 1.98 V 70 C with low res and cap. The logic of that commit was the
earlier counter, so its logic figures were taken from ``make logic-test`` and ``make flow`` on
commit 02bbe2a.

The project's own rows were all met in run G:

- no pulse without its own trip crossing at 1 uA and 10 nA on every mismatch sample, and no
  internal reset while PD is high
- no more than 1 nA back into the supply in power-down (0.05 nA out of it at least)
- recovery at 1 uA within 0.001% after 100 uA, and PULSE still toggling at 216 MHz or more at
  100 uA
- trip swing 0.40 V (ff) to 0.75 V (ss), ramp pedestal within 2.1 mV, reset settled to 0.17 mV
  (0.23 mV at ff with 1.62 V), footer current settled in 31 ns or less, PULSE edges of 0.31 ns
  or less

Under bright light at ff, 1.98 V and 0 C the least PULSE period was 2.49 ns at 100 uA and
1.94 ns at 1 mA, with high times of 1.32 and 1.30 ns and low times of 1.18 and 0.64 ns. The
window counter's PULSE clock is these figures divided by 1.15, and the ``bright_*`` rows hold
them there.

Four planted faults were caught. The dummy driven by RSTB moved the pedestal to 60 to 108 mV,
and the integration node routed beside RSTB without its shield moved it to 13 to 16 mV. The
one-shot's timing resistor drawn 7 um long instead of 17 um left the node 2.7 to 4.6 mV short of
VDD when the switch opened. The window sum left uncleared at the first window failed the logic
testbench with 577 failures on the earlier counter. On the RTL of 02bbe2a the same fault gives
5377 failures.

Run H
~~~~~

Run H ran with nothing else on the machine. It gave the same analog figures as run G to the last
digit, and the logic figures of the table of that time. Its longest benches by CPU time were
transfer and fullscale (30 mismatch runs each, about 4060 s each), overload (538 s), the model
(509 s) and wake (349 s). The flow bench was the longest single run (332 s).

Run K
~~~~~

Run K exited 0 with the four faults caught. Its block decks for the model follow the loop more
closely ("The model ran fast above the specified range" in the design failures), so the model
rows come from it:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Worst
   * - model_1n
     - 0.001%
     - 0.14% (ff)
   * - model_100n
     - 0.037%
     - 0.094% (ff)
   * - model_1u
     - 0.058%
     - 0.081% (ff)
   * - linearity after correction, 1 nA to 1 uA
     - 0.035%
     - 0.091% (ff)

The rate, compression, leakage, wake-up, power-down, active, start-up, overload, monotonic and
jitter rows of run K were read against the table and gave run G's figures.

Run L
~~~~~

Run L was the first with the logic inside the macro. It passed all six configurations:
``signoff/petlux.toml`` (51 of 51 rows, the five planted faults caught), the four analog levels
and the whole macro (``signoff/petlux_macro.toml``: DRC, LVS, extraction, LEF and its two
power-down rows). That is over the 30 minutes allowed. Two to four other simulation jobs shared
the machine throughout, and the runs of transfer and fullscale took 60% longer each than in run
K, so the run does not say what a quiet machine gives. The rows that run K measured gave the
same figures in run L.

.. list-table::
   :header-rows: 1

   * - Longest benches, wall time of their runs summed
     - Runs
     - Time
   * - transfer
     - 30
     - 6075 s
   * - fullscale
     - 30
     - 5978 s
   * - whole macro's power-down
     - 3
     - 1374 s
   * - analog part's fullscale
     - 3
     - 731 s
   * - wake
     - 3
     - 714 s

Run M
~~~~~

Run M ran with nothing else on the machine and passed all six configurations:
``signoff/petlux.toml`` (51 of 51 rows, the five planted faults caught), the four analog levels
and the whole macro (DRC, LVS, extraction, LEF and its two power-down rows). Its analog rows gave
run L's figures, and so run G's and, for the model rows, run K's. Its flow, logic and whole-macro
figures are its own. The README's results table is this run.

.. list-table::
   :header-rows: 1

   * - Longest benches, wall time of their runs summed
     - Runs
     - Time
   * - transfer
     - 30
     - 4508 s
   * - fullscale
     - 30
     - 3841 s
   * - whole macro's power-down
     - 3
     - 1080 s
   * - analog part's fullscale
     - 3
     - 501 s
   * - core's fullscale
     - 3
     - 434 s

Run N
~~~~~

Run N was the first CI run on the present circuit, with the low-light range, the one-shot that
waits for the precharge in RANGE = 1 and the redrawn core. ``signoff/petlux.toml`` met 64 of 65
rows, the open one being the RANGE = 1 monotonic row listed in ``signoff/pending``, and caught
the six planted faults. The other five configurations passed. The main configuration took
1583 s. Its longest benches, in minutes of simulation, were transfer (52.5 in 30 runs),
fullscale (25.5 in 30), range_monotonic (24.6 in 3), model (16.3) and packet (12.9). Its record
holds the RANGE = 1 figures of the datasheet's "Low-light range" and, for RANGE = 0, the rate at
1 uA, the compression at ff, the second pulse after PD falls, the dark power-down current at
ff, the active current and the model's largest error. Run O gave each of these to the last
digit.

Run O
~~~~~

Run O is CI on commit 2043986, whose cells, layouts and benches are those of 85e7226, with
nothing else on the machine. Its verdicts are run N's. The main configuration's rows took 1794 s and its
planted faults 300 s. The README's results table and the datasheet's electrical
characteristics come from it.

The project's own rows were all met:

- no pulse without its own trip crossing at 1 uA and 10 nA on every mismatch sample, and no
  internal reset while PD is high
- at least 0.12 nA out of the supply in power-down, against no more than 1 nA back into it
- recovery at 1 uA within 0.0005% after 100 uA, and PULSE still toggling at 188 MHz or more at
  100 uA
- under bright light at ff, 1.98 V and 0 C, least PULSE periods of 2.79 ns at 100 uA and
  2.23 ns at 1 mA, high times of 1.44 and 1.43 ns and low times of 1.35 and 0.80 ns
- trip swing 0.40 V (ff) to 0.75 V (ss), ramp pedestal -0.44 to -1.61 mV, reset settled to
  0.21 mV (0.24 mV at ff with 1.62 V), footer current settled in 31.2 ns or less, PULSE edges
  of 0.31 ns or less

The six planted faults were caught. The prescaler whose states off the cycle never return
failed 8 testbench cases, and the window sum left uncleared at the first window failed 5957
checks. The one-shot's timing resistor drawn 7 um long left the node 1.95 to 3.87 mV short of
VDD when the switch opened. The integration node routed beside RSTB without its shield moved
the pedestal to 12.4 to 15.2 mV, and the dummy driven by RSTB moved it to 57 to 102 mV. Without
their interlock the packet and precharge switches overlapped by 436 to 455 ps at ff.

The whole macro's configuration gave a dark power-down current of 0.010, 0.007 and 0.050 uA with
CLK stopped and 0.79, 0.57 and 0.88 uA with CLK at 50 MHz at tt, ss and ff. The README and the
datasheet still give run M's figures for these rows, on the macro before the low-light range.
The analog part's own configuration gave 12.97 MHz at 1 uA at ss.

Runs outside CI
---------------

Run J
~~~~~

Run J is ``make characterise`` on commit 0f72226. Its first part compared the model with the
loop from 100 pA to 10 uA at the three corners, where the model held the loop within 0.23% over
the whole sweep at every corner. It also recorded the wake-up trace and the supply current. Its
grid part took the model's parameters and the loop's gain at 25 points of process, temperature
and supply, and the off-grid part ran on commit 7c55df2, which added that configuration. The
datasheet's model parameters, sweep errors, supply currents and wake-up trace come from it.

Other records
~~~~~~~~~~~~~

On the logic of 1f5cc87 the routed netlist with the slow-corner SDF passes the self-checking
testbench (0 failures in 126068 checks) and the reset test (0 unknown outputs), and the
pulse-width slacks are 0.162 ns (slow) and 0.436 ns (fast), all from ``make flow``.

The grid on e90b84a
~~~~~~~~~~~~~~~~~~~

The grid stage took the block tables from 100 pA to 10 uA and ran the loop at 10 nA, 100 nA,
1 uA, 3 uA and 10 uA at each of the 25 points. Its loop rates at 10 nA, 100 nA and 1 uA are run
J's to the last digit, and ``model/petlux_grid.json`` is written from it by
``python3 model/build_grid.py build/signoff/petlux_grid --commit e90b84a``. The off-grid stage
ran three times on the same grid. On 091068c, with the calibration's second reading scaling the
dead time alone, it ended with SIGNOFF FAIL, because the new 1 uA row missed at tt with res and
cap high (0.71%) and the pending row of tt had nothing left failing under it. On 2995155, with the plane of the MOS and res-cap lines, it gave the figures
in ``doc/characterisation.rst`` and ended with SIGNOFF FAIL only because two pending rows had no
longer anything failing under them. On 422c366, with those rows removed, it gave the same
figures and ended with SIGNOFF OPEN on ``off_grid_calibrated_ff``. ``doc/temperature.rst`` is
written from the grid and the last off-grid run, with the supply current of
``signoff sim characterise/petlux_characterise.toml supply -j 2`` on 2995155, which gave run J's
figures.
