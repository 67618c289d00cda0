Characterisation
================

The model takes its parameters from block decks on the extracted blocks, and CI holds it against
the whole loop at 1 nA, 100 nA and 1 uA at the specification's three corners. Two make targets
outside CI hold it over a wider field. ``make characterise`` compares it with the loop from
100 pA to 10 uA at the three corners, and ``make grid`` takes its parameters at 25 points of
process, temperature and supply, which the model interpolates, and then holds that grid against
the loop at points between and beyond them. Every figure here is on the extracted analog part
(the blocks' extractions joined by the top level's wiring), and the runs are listed in
``doc/runs.rst``.

The model against the loop
--------------------------

In run J (``make characterise`` on commit 0f72226) the model held the loop within 0.23% from
100 pA to 10 uA at all three corners. Its parameters and the error at each current of the sweep
are in ``doc/model_sweep.rst``, which ``model/plots.py`` writes from the run.

The grid
--------

The grid holds five processes: ss, tt and ff with nominal res and cap, and tt with res and cap
both high or both low. Each has five points, 0, 27 and 70 C at 1.8 V and 1.62 and 1.98 V at 27 C.
At each point ``model/grid_bench.py`` takes a full parameter set from the block decks, with
tables against current at the characterisation's eleven currents from 100 pA to 10 uA, and runs
the loop at 10 nA, 100 nA, 1 uA, 3 uA and 10 uA. ``model/build_grid.py`` writes the parameters
and the loop's rates to ``model/petlux_grid.json``.

``model/petlux_grid.py`` raises an error for a temperature outside 0 to 70 C, a supply outside
1.62 to 1.98 V, a photocurrent outside 100 pA to 10 uA, and a rate or count that no current
inside the tables gives. The inverse therefore reaches up to the model's own rate at 10 uA, and a
reading taken at 10 uA can lie just beyond it when the model reads the loop a little low there.

On the grid's own points the model holds the loop within 0.15% at every loop current up to
10 uA (grid run of ``make grid`` on e90b84a, ``signoff run -j 2
characterise/petlux_grid.toml``). Off the grid, with the process known, it holds within 0.25% up
to 1 uA at the seven points whose process the grid holds, and within 0.66% at 10 uA (off-grid
run on 422c366, ``signoff run -j 2 characterise/petlux_off_grid.toml``). The largest errors are
at tt with res and cap high at 60 C and 1.65 V (0.25% at 1 uA, 0.66% at 10 uA) and at ff, 70 C
and 1.98 V (0.14 and 0.58%), far from the grid's centre in temperature and supply. Every point is
in ``doc/temperature.rst``.

Calibration
-----------

A part of unknown process is calibrated at 27 C and 1.8 V with known photocurrents, and the
calibration then serves at every other temperature and supply. Two readings are used, at
100 nA and at 1 uA. At 100 nA the dead time is about 1% of the period and the reading gives the
gain. At 1 uA it is about 10%, and the reading tells a part whose res and cap sit at a corner
from one whose MOS process gives the same gain, because res and cap also move the one-shot's
reset width. The two readings place the part in the plane of the grid's MOS line (ss, tt, ff)
and its res-cap line (low, nominal, high), where the shifts from tt are added. A part that the
plane places more than a quarter of a corner's step outside the grid's square is not a mix of
the grid's processes. The MOS skews sf and fs land there, 1.3 steps beyond ss and 0.8 beyond
ff. Such a part is placed on the MOS line by its 100 nA reading (with its node scaled beyond the
line's ends, as the one-point calibration does), and its dead time is scaled to match the 1 uA
reading.

For example, a tt part at 27 C and 1.8 V counts 1321 at 100 nA and 12072 at 1 uA with WSEL 3 and
a 50 MHz CLK. At 70 C it counts 1490 at 100 nA, which the calibration reads as 0.10006 uA::

    import petlux_grid as g

    grid = g.load_grid(g.GRID_FILE)
    part = grid.calibrate([100e-9, 1e-6], temp=27, vdd=1.8, count=[1321, 12072],
                          f_clk=50e6, wsel=3)
    current = part.current_from_count(1490, f_clk=50e6, wsel=3, temp=70, vdd=1.8)

One LSB of the 100 nA count is 0.08%, and the plane turns it into a position on the res-cap
line, so a calibration should average its counts over several windows. ``grid.calibrate`` with
a single current still gives the one-point calibration, which places the part on the MOS line
alone.

The table gives the error of the corrected photocurrent at 1 nA, 10 nA, 100 nA and 1 uA
after the calibration at 100 nA and 1 uA, from the off-grid run on 422c366, against the loop's
rates without quantisation. The last column is the one-point calibration at 100 nA on the same
loop rates. The first seven points have processes that the grid holds, at temperatures and
supplies between or at the edges of its points, and the last four have processes that it does
not hold.

.. list-table::
   :header-rows: 1

   * - Point
     - Placed
     - 1 nA
     - 10 nA
     - 100 nA
     - 1 uA
     - One point, 1 uA
   * - ss, 1.9 V, 50 C
     - plane
     - 0.01%
     - 0.00%
     - 0.01%
     - 0.02%
     - 0.02%
   * - ss, 1.62 V, 0 C
     - plane
     - 0.05%
     - 0.08%
     - 0.03%
     - 0.07%
     - 0.01%
   * - tt, 1.7 V, 45 C
     - plane
     - 0.02%
     - 0.03%
     - 0.06%
     - 0.09%
     - 0.11%
   * - ff, 1.7 V, 15 C
     - plane
     - 0.02%
     - 0.01%
     - 0.02%
     - 0.04%
     - 0.01%
   * - ff, 1.98 V, 70 C
     - plane
     - 0.07%
     - 0.08%
     - 0.04%
     - 0.21%
     - 0.21%
   * - tt, res and cap high, 1.65 V, 60 C
     - plane
     - 0.06%
     - 0.08%
     - 0.12%
     - 0.23%
     - 0.15%
   * - tt, res and cap low, 1.95 V, 10 C
     - plane
     - 0.08%
     - 0.05%
     - 0.00%
     - 0.02%
     - 0.76%
   * - ss, res and cap high, 1.62 V, 0 C
     - plane
     - 0.03%
     - 0.06%
     - 0.02%
     - 0.07%
     - 0.74%
   * - ff, res and cap low, 1.98 V, 70 C
     - plane
     - 0.03%
     - 0.05%
     - 0.07%
     - 0.19%
     - 0.69%
   * - sf, 1.7 V, 50 C
     - ss end of the MOS line, node x1.070, dead time x0.954
     - 0.32%
     - 0.28%
     - 0.19%
     - 0.14%
     - 0.31%
   * - fs, 1.9 V, 15 C
     - ff end of the MOS line, node x0.895, dead time x1.047
     - 0.24%
     - 0.24%
     - 0.29%
     - 0.24%
     - 0.79%

The calibration holds every point within 0.33%, and 1 uA within 0.24%, where the one-point
calibration left up to 0.79%. The MOS skews are held least well, up to 0.32% at 1 nA for sf.
The row for ff at 70 C and 1.98 V still misses the 0.1% that the one-point calibration left on
ff's grid points (0.21% at 1 uA), and most of that is the grid's own 0.14% there, so it stays
in ``signoff/pending``. The margin of a quarter step was chosen on these same points, so a fresh
set of skewed points would test it independently. The MOS line with a scaled dead time alone,
tried first, left 0.71% at 1 uA for tt with res and cap high, and the plane alone left 0.58% at
1 uA for sf ("A second calibration reading needs the res-cap line" in the design failures).

On the grid's own points the calibration leaves 0.10% at ss, 0.07% at tt, 0.12% at ff and 0.07%
at both res-cap corners over 10 nA, 100 nA and 1 uA (``doc/temperature.rst``). The one-point
calibration left 0.08, 0.05, 0.10, 0.86 and 0.92% there. The plane gives up a little at the MOS
corners, because the model's own error of about 0.05% at 1 uA moves the part along the res-cap
line, and gains most at the res-cap corners.

Run times
---------

The simulations ran with two cores (``-j 2``) on the 8-core machine, which other jobs shared.

.. list-table::
   :header-rows: 1

   * - Stage
     - Command
     - Wall time
     - CPU time
   * - One process of the grid (five points)
     - ``signoff sim characterise/petlux_grid.toml grid -j 2 --corner`` with tt's five points
     - 461 s
     - 768 s
   * - The grid, 25 points and the vgs bench
     - ``signoff run -j 2 characterise/petlux_grid.toml``
     - 2091 s
     - 4032 s
   * - The grid file
     - ``python3 model/build_grid.py build/signoff/petlux_grid``
     - 1 s
     -
   * - Off the grid, 11 points
     - ``signoff run -j 2 characterise/petlux_off_grid.toml``
     - 434 s
     - 798 s
   * - Supply current for the tables
     - ``signoff sim characterise/petlux_characterise.toml supply -j 2``
     - 79 s
     - 118 s
   * - Tables and plots
     - ``python3 model/grid_plots.py``
     - 2 s
     -

A grid point costs about 150 s of CPU and an off-grid point about 70 s, so the whole of
``make grid`` takes about 43 minutes on two cores. The supply bench is part of ``make
characterise``, and the tables read its last run.
