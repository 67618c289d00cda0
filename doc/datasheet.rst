Petlux datasheet
================

Petlux is a SKY130 hard macro that turns the photocurrent of an on-die tap photodiode into a
pulse stream and a 16-bit window count, for optical-power monitoring in transceiver chips. It
covers 1 nA to 1 uA with a full-scale rate above 12 MHz at every corner, and it gives its second
pulse 79 to 153 ns after leaving power-down (run N), so it can follow a link's power-saving states.

The converter is an inverter-based current-to-frequency converter. The photocurrent discharges
the integration node IPD from VDD. When the node reaches the trip point of a current-starved
pfet_01v8_lvt inverter, an RC one-shot fires a reset pulse of 1.2 to 2.5 ns that brings the node
back to VDD and appears on PULSE. Each pulse removes one charge packet, the node capacitance
times the trip swing, so the rate is close to I/Q at low light. At high light the detector delay
and the reset width add a dead time to each period, which compresses the rate by 9 to 13% at
1 uA. A behavioural model in Python describes the transfer with parameters taken from block
simulations at each corner, and its inverse turns a rate or a window count back into a
photocurrent with the compression removed. Over temperature and supply the model takes the die
temperature and the supply, and two calibration counts, at 100 nA and 1 uA, correct a part
without knowing its process.

The window counter and wake sequencer (petlux_ctrl) counts PULSE in a prescaler and an upper
count clocked by PULSE itself, hands both to the CLK domain in codes that change one bit per
step, and publishes the pulses of each window of 64, 512, 4096 or 32768 CLK cycles on COUNT. PD
powers the analog blocks down, holds the integration node in reset, stops CLK inside the macro
and resets the logic. The routed logic sits inside the macro, so a chip places one hard macro,
``petlux``, 80 x 172.965 um, with every pin and its LEF.

Block diagram
-------------

::

     IPD ---+---------------------------+
            |                           |
      petlux_integ                 petlux_det                  petlux_oneshot
      reset PMOS, dummy, MIM  -->  lvt input, footer  --TRIG-->  latch and RC  --RST--> petlux_obuf --> PULSE
            ^                      starved by NB                    |
            +----------------------------- RSTB --------------------+
     IBIAS --> petlux_bias --NB--> detector footer        (petlux_core = integ + det + oneshot; every block drawn)

     PULSE, CLK, PD, WSEL[1:0] --> petlux_ctrl --> COUNT[15:0], OVF, READY

Pins
----

=============  ==============  ==================================================================
Pin            Type            Function
=============  ==============  ==================================================================
VDD, VSS       supply          1.62 to 1.98 V, shared by the analog blocks and the logic
IPD            analog input    photodiode cathode and integration node; the photocurrent flows
                               out of the pin
IBIAS          analog input    5 uA reference current, sunk while PD is low; held at 1.03 to
                               1.22 V by the macro, and never to rise above VDD. A source with
                               a few pF on the pin, such as a pad, lengthens the first period
                               after PD falls beyond the 2% wake-up row
PD             digital input   power-down, active high and asynchronous; also resets the logic
CLK            digital input   window clock, 1 to 50 MHz
WSEL[1:0]      digital input   static window select, 64 x 8^WSEL CLK cycles
PULSE          digital output  one pulse per integration period, low while PD is high
COUNT[15:0]    digital output  pulses in the last complete window, saturating at 65535
OVF            digital output  the last complete window held more than 65535 pulses
READY          digital output  COUNT holds a complete window since PD fell
=============  ==============  ==================================================================

PD must be pulsed once VDD is valid before COUNT, OVF or READY are used, because nothing else
resets the logic. PULSE runs without it. After PD falls the logic waits 16 CLK cycles before its
first window starts.

Operating conditions
--------------------

===============================================  =======  =======  =======  ======
Parameter                                        Min      Typ      Max      Unit
===============================================  =======  =======  =======  ======
Supply VDD                                       1.62     1.80     1.98     V
Temperature                                      0        27       70       C
Photocurrent, specified range                    1 n               1 u      A
IBIAS reference                                           5                 uA
IBIAS source compliance                          1.22              VDD      V
CLK frequency                                    1                 50       MHz
Photodiode junction capacitance, as simulated             30                fF
Capacitance outside the macro on IPD                                30       fF
Photodiode dark current, as simulated                     50                fA
Capacitance on IBIAS, source and wiring                             0.5      pF
PULSE load                                                         100      fF
===============================================  =======  =======  =======  ======

The photodiode is a bench model. Its capacitance adds to the node capacitance and enters the
model as C_pd, so a different diode only needs that parameter changed. The capacitance on IPD
and on IBIAS is what the rows were simulated with.

Absolute maximum ratings
------------------------

Beyond these ratings the macro may be damaged, and its behaviour there is not specified. The
photocurrent rating is the current up to which IPD stays within VSS - 0.3 V and VDD + 0.3 V at
every corner, from power-down through wake-up and the loop's first periods. The figures marked
"run" come from the ``absmax`` bench on the extracted macro (the blocks' extractions joined by
the top's wiring), all on commit 18f838a:

- **Sweep**: ``signoff run -j 2 characterise/petlux_absmax.toml``, at 1, 3, 10, 30, 100 and
  300 uA and 1 mA at each corner and at 0 and 70 C for each. It ends with SIGNOFF PASS.
- **Bisection**: ``python3 characterise/absmax_threshold.py ss_1v62_0C tt_1v80_27C
  tt_1v80_27C:0 --low 30u --high 100u`` and ``python3 characterise/absmax_threshold.py
  ff_1v98_70C ff_1v98_70C:0 --low 100u --high 300u``, which narrow the photocurrent at which
  IPD leaves its range to within 10%.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
     - Source
   * - Supply VDD
     -
     - 1.98
     - V
     - run, sweep (the highest supply simulated)
   * - Photocurrent out of IPD, continuous
     -
     - 30
     - uA
     - run, bisection (32.3 to 34.9 uA at ss_1v62_0C)
   * - Voltage on IPD, PD, CLK, WSEL[1:0] and the outputs
     - VSS - 0.3
     - VDD + 0.3
     - V
     - kit, sky130_fd_pr__diode_pw2nd_05v5 model
   * - Voltage on IBIAS
     - VSS - 0.3
     - VDD
     - V
     - schematic, ``cells/petlux_bias.spice``
   * - Temperature
     - 0
     - 70
     - C
     - run, sweep (the range simulated)

The kit's files on this machine give no voltage limit for the 1.8 V devices. Its device list
(``libs.tech/xschem/sky130_fd_pr/README.md``, "XSCHEM Device symbols for the Google-Skywater
SKY130 Process Design Kit", section "Device list") names pfet_01v8, pfet_01v8_lvt and nfet_01v8
as 1.8 V devices, and gives figures only for the higher-voltage ones (for example 5 V gate and
10.5 V drain for the g5v0d10v5 devices). The supply and temperature ratings are therefore the
highest supply and the temperature range that the macro has been simulated at. The kit's
standard-cell Liberty files go from -40 to 100 C, which does not rate the analog blocks.

The 0.3 V beyond the rails stays below the knee of the kit's junctions. With js and n of
sky130_fd_pr__diode_pw2nd_05v5 (the n+ to p-well model in ``libs.ref/sky130_fd_pr/spice``, whose
area is in um2 under the kit's scale) a junction passes about 20 pA per um2 at 0.3 V forward and
27 C. IBIAS must stay at or below VDD, because the bias block's input PMOS has its p+ source on
the pin and its n-well on VDD.

Photocurrent
~~~~~~~~~~~~

Each run of the sweep starts in power-down, lets PD fall at 50 ns and runs to 600 ns, which
holds at least five periods of the loop. The table gives the photocurrent at which the lowest IPD
first falls below VSS - 0.3 V (bisection) and the lowest IPD at three currents (sweep).

=====================  =====================  ==========  ==========  ==========
Corner                 IPD leaves its range   Lowest IPD  Lowest IPD  Lowest IPD
                                              at 30 uA    at 100 uA   at 1 mA
=====================  =====================  ==========  ==========  ==========
ss_1v62_0C             32.3 to 34.9 uA        -0.18 V     -0.85 V     -0.92 V
ss_1v62_0C, 70 C                              -0.10 V     -0.78 V     -0.87 V
tt_1v80_27C            63.7 to 68.6 uA        0.31 V      -0.79 V     -0.90 V
tt_1v80_27C, 0 C       63.7 to 68.6 uA        0.30 V      -0.84 V     -0.92 V
tt_1v80_27C, 70 C                             0.34 V      -0.65 V     -0.87 V
ff_1v98_70C, 0 C       107.1 to 114.7 uA      0.66 V      -0.17 V     -0.92 V
ff_1v98_70C            122.9 to 131.6 uA      0.68 V      -0.06 V     -0.87 V
=====================  =====================  ==========  ==========  ==========

ss at 0 C is the worst corner. The order follows the trip point (V_trip under "Model
parameters": 0.92 V at ss, 1.25 V at tt, 1.61 V at ff), which leaves the node less room to fall
during the dead time, and cold is worse at every process. IPD is lowest in the first period
after PD falls. From the third pulse on it stays higher, at 100 uA 0.07 V at tt and 0.53 V at
ff, but -0.59 V at ss. The highest IPD, 30 to 50 mV above VDD, comes as PD falls, so the upper
limit never binds. Over the same runs PULSE stayed within -0.03 V and VDD + 0.05 V, and IBIAS sat
at 1.03 to 1.16 V while awake. In power-down IBIAS rose to the bench source's 1.80 V compliance,
which is 0.18 V above VDD at ss.

Above the photocurrent rating the photodiode's own junction clamps IPD. The bench models it as a
1 x 1 um n+ junction, which clamps lower than a full-size photodiode, and holds IPD at -0.87 to
-0.92 V at 1 mA. That puts up to 2.9 V across the detector's lvt gate oxide (4.23 nm, ``toxe`` in
the kit's pfet_01v8_lvt models) and from drain to source of the reset switch at 1.98 V.

Electrical characteristics
--------------------------

Every figure comes from one of these runs:

- **Run O**: CI on a clean clone of commit 2043986 (``.ci/run`` with ``CI=true`` and an empty
  HOME, which calls ``make test``). Its circuit is that of commit 85e7226, the present one with
  the low-light range. It exited 0 in 2145 s on 8 cores with SIGNOFF PASS on the five drawn
  configurations and the macro, and SIGNOFF OPEN on ``signoff/petlux.toml`` (64 of 65 rows, the
  open one being the RANGE = 1 monotonic row listed in ``signoff/pending``), with the six
  planted faults caught. Loop and wake-up rows simulate the extracted core, bias and output
  buffer, joined by the analog top level with its drawn wiring, and the window count rows add
  the logic's RTL in Icarus. Rows with mismatch ran 10 fixed-seed samples at each corner. The
  table below is this run.
- **Run N**: CI on a clean clone of commit 85e7226, the same circuit, with the same verdicts in
  1894 s. The RANGE = 1 figures under "Low-light range" come from it. Every figure that its
  record holds is run O's to the last digit (``doc/runs.rst``).
- **Run M**: CI on a clean clone of commit 829c7fc, the first with the delivered macro's
  clock tree as it now is, before the low-light range. It exited 0 in 1466 s on 8 cores with
  SIGNOFF PASS on all six configurations, the whole macro's among them, and the five faults
  caught. The whole macro's power-down figures under "Supply current" come from it.
- **Run J**: ``make characterise`` on commit 0f72226, on the extracted macro (the blocks'
  extractions joined by the top's wiring) before the low-light range. Its first part compares
  the model with the loop from 100 pA to 10 uA at the three corners, records the wake-up trace
  and the supply current, and ends with SIGNOFF PASS. Its grid part (``characterise/petlux_grid.toml``) takes the model's
  parameters and the loop's gain at 25 points of process, temperature and supply, with tables
  up to 1 uA, and ends with SIGNOFF PASS. The off-grid part (``characterise/petlux_off_grid.toml``)
  ran on commit 7c55df2, which adds that file, and ended with SIGNOFF OPEN on three rows of the
  one-point calibration. The plots and ``doc/model_sweep.rst`` are written from this run.
- **The grid run on e90b84a**: ``make grid``'s grid stage (``signoff run -j 2
  characterise/petlux_grid.toml``) on commit e90b84a, which takes the block tables from 100 pA to
  10 uA and runs the loop up to 10 uA at each of the 25 points. It ends with SIGNOFF PASS, and its
  loop rates at 10 nA, 100 nA and 1 uA are run J's to the last digit. ``model/petlux_grid.json``
  is written from it. Its off-grid stage (``signoff run -j 2 characterise/petlux_off_grid.toml``)
  ran on commit 422c366 at 11 points and ends with SIGNOFF OPEN on the one row listed below.
  ``doc/temperature.rst`` is written from both.

Corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high res and cap) and ff (1.98 V, 70 C, low res
and cap). "Worst" is the worst corner or mismatch sample against the limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - Pulse rate
     - 1 uA
     - at least 12 MHz
     - 17.09 to 17.89 MHz
     - 12.81 MHz (ss, sample 5)
     - extracted macro, run O
   * - Rate compression, before correction
     - 1 uA against the 10 nA slope
     - at most 15%
     - 9.89 to 10.93%
     - 13.26% (ff, sample 8)
     - extracted macro, run O
   * - Monotonic transfer, least ratio of successive rates
     - 1 nA to 10 uA sweep
     - at least 1
     - 2.38
     - 2.28 (ff)
     - extracted macro, run O
   * - Leakage at the integration node
     - zero input, over the swing
     - at most 50 pA
     - 0.005 pA
     - 0.79 pA (ff)
     - schematic, run O
   * - Second pulse after PD falls
     - 1 uA
     - at most 1000 ns
     - 115 ns
     - 153 ns (ss)
     - extracted macro, run O
   * - First full period against the settled one
     - 1 uA, after PD falls
     - at most 2%
     - 0.003%
     - 0.004% (ss)
     - extracted macro, run O
   * - Second pulse after the supply ramp
     - 1 uA, PD low
     - at most 5 us
     - 0.69 us
     - 0.81 us (ss)
     - extracted macro, run O
   * - Supply current, power-down
     - dark, PD high
     - at most 100 nA
     - 0.16 nA
     - 0.60 nA (ff)
     - extracted macro, run O
   * - Supply current, active
     - 100 nA input
     - at most 30 uA
     - 4.93 uA
     - 4.93 uA (tt only)
     - extracted macro, run O
   * - Window count error, whole circuit with its logic
     - after wake-up, WSEL = 0
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - extracted macro and RTL, run O
   * - Model against the transistors, rate
     - 1 nA
     - within 3%
     - 0.004%
     - 0.098% (ff)
     - model and extracted macro, run O
   * - Model against the transistors, rate
     - 100 nA
     - within 3%
     - 0.037%
     - 0.071% (ff)
     - model and extracted macro, run O
   * - Model against the transistors, rate
     - 1 uA
     - within 3%
     - 0.064%
     - 0.064% (tt)
     - model and extracted macro, run O
   * - Linearity after the model's correction (stretch)
     - 7 currents, 1 nA to 1 uA
     - within 0.5%
     - 0.044%
     - 0.088% (ss)
     - model and extracted macro, run O
   * - Period jitter (stretch, an estimate from .noise)
     - 1 uA
     - below 1%
     - 0.08%
     - 0.12% (ff)
     - schematic, run O
   * - PULSE rise and fall time
     - 10 to 90%, 100 fF
     - at most 0.5 ns
     - 0.22 ns rise, 0.18 ns fall
     - 0.31 ns rise (ss)
     - extracted buffer, run O

The macro also sinks the 5 uA IBIAS reference while PD is low. Under bright light at ff,
1.98 V and 0 C the least PULSE period is 2.79 ns at 100 uA and 2.23 ns at 1 mA, with high times
of 1.44 and 1.43 ns and low times of 1.35 and 0.80 ns (extracted macro, run O). The window
counter is timed for a PULSE clock of 1.58 ns with 1.05 ns high, which these exceed by more
than 15%. The jitter estimate covers the kT/C noise of the reset and the
detector's input-referred noise up to its own bandwidth. The photocurrent's own shot noise,
1/sqrt(N) for the N electrons of a packet, belongs to the input and adds 0.14 to 0.20% of a
period at 1 uA (model, run C on commit 9556fc3).

Transfer and correction
-----------------------

The model in ``model/petlux_model.py`` follows the plan's equation with every term taken from a
block simulation at the corner::

    f(I) = (I + I_dark - I_leak) / (C_node * dV(I) + (I + I_dark - I_leak) * t_dead(I))
    dV(I) = V_start(I) - V_trip
    t_dead(I) = t_det(I) + t_rst(I)
    C_node = C_core + C_pd

C_core is the charge that the node gives up from 20 mV below VDD to the trip at 100 nA, over that
swing, with the switch held open. V_trip comes from a forced DC sweep of the node, placed to 20 uV. V_start and
t_rst come from a transient of the one-shot, the switch and the node, with TRIG driven once the
node has come down to about the trip. t_det is the time from the node's crossing of V_trip to TRIG at
the slope of each current. I_leak is the current that the node draws from VDD over its swing with
the loop held open. The block decks are in ``benches/model``, and ``model/bench.py`` runs them
on the extracted core at each corner before it runs the whole loop that the model is compared
with. The loop never feeds a parameter.

To turn a window count into a photocurrent, take the rate from the count and invert the model
at the corner that matches the part's conditions::

    import petlux_model as m

    p = m.load_params("model_params.json")        # one corner's parameters
    current = m.current_from_count(p, count=1493, f_clk=50e6, wsel=2)

At tt, 1 uA gives 18.41 MHz, so a 4096-cycle window at 50 MHz holds 1508 pulses. The plain
packet charge times the rate reads that as 0.898 uA, and the model's inverse gives 0.9998 uA,
within one LSB (0.07%) of the input (model, run J). These figures come from run J's
parameters, of the core before the low-light range. The count itself is exact to one pulse,
because a window holds either floor or ceiling of f times its length. ``window_count`` gives
COUNT, OVF and the LSB for a rate, and ``current_from_rate`` inverts a rate measured on PULSE.

Model parameters
~~~~~~~~~~~~~~~~

These parameters are run J's, on the core before the low-light range, and read the delivered
core's rate several percent high. The delivered core's parameters are made at each corner by the
model bench. The table is of the extracted macro with the 30 fF photodiode. The trip noise is an
estimate from ``.noise`` at the trip, integrated up to the -3 dB frequency of TRIG.

===============  =======  ======  ======  ======  =======  =======  =====  ======  ========
Corner           C_node   V_trip  dV      dV      t_det    t_det    t_rst  I_leak  trip
                 (fF)     (V)     1 nA    1 uA    1 nA     1 uA     (ns)   (pA)    noise
                                  (V)     (V)     (ns)     (ns)                    (uV)
===============  =======  ======  ======  ======  =======  =======  =====  ======  ========
tt_1v80_27C      89.4     1.2548  0.5459  0.5416  12.46    3.56     2.38   1.09    270
ss_1v62_0C       93.1     0.9219  0.6997  0.6953  45.63    4.24     3.62   1.38    195
ff_1v98_70C      87.0     1.6082  0.3708  0.3663  7.05     3.26     1.66   1.95    351
===============  =======  ======  ======  ======  =======  =======  =====  ======  ========

The detector delay is long at 1 nA because the node crosses the trip slowly, but it is under
0.1% of the 32 to 65 us period there. Every current of the sweep and the model's
error at each are in ``doc/model_sweep.rst``, which ``model/plots.py`` writes from the run.

Model error over the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~

In run J the model holds the extracted macro's rate within 0.23% from 100 pA to 10 uA at all
three corners (0.09% at tt, 0.11% at ss, 0.22% at ff, the last at 30 nA), a decade beyond the
specified range at each end. The linearity after correction is 0.03, 0.08 and 0.09% at tt, ss
and ff. At 10 uA the dead time is about half the period, and the model holds there because each
block deck reproduces what the loop does at that slope (``doc/failures.rst``, "The model ran
fast above the specified range"). The sweep, its table and the two plots below are run J's, on
the core before the low-light range.

.. image:: petlux_rate.png

.. image:: petlux_compression.png

The compression points of the transistors are one minus the loop's rate over the model's
I/(C_node dV) at the same corner. The dashed lines are the 12 MHz and 15% limits, and the shaded
band is the specified range.

Temperature and supply
----------------------

The gain is 1/(C_node dV), and the swing dV is one |Vgs| of the detector's lvt input at the
footer current. That |Vgs| falls by 1.64 mV/K at every MOS process, so the gain rises with
temperature, and by more where the swing is small: 0.24 %/K at ss, 0.28 %/K at tt and
0.35 %/K at ff. The supply moves the gain far less, by 8 to 12 %/V, about 3.5% over the whole
supply range. The table gives the gain at 10 nA, where neither dead time nor leakage counts, on
the extracted macro with the top level's IPD wiring (run J, and the grid run on e90b84a, which
gave the same figures). Both runs, the table and the plot below are of the core before the
low-light range. The MOS process is characterised apart from res and cap, because a part's gain
alone cannot tell them apart.

.. list-table::
   :header-rows: 1

   * - Process
     - Gain at 27 C, 1.8 V (kHz/nA)
     - 0 C
     - 70 C
     - Coefficient (ppm/K)
     - 0 to 70 C
     - 1.62 V
     - 1.98 V
     - Supply (%/V)
     - Rate at 1 uA, 0 / 27 / 70 C (MHz)
   * - ss, nominal res and cap
     - 17.42
     - 16.39
     - 19.30
     - +2390
     - +17.8%
     - 17.15
     - 17.65
     - +8.0
     - 14.98 / 15.84 / 17.40
   * - tt, nominal res and cap
     - 20.45
     - 19.04
     - 23.10
     - +2832
     - +21.3%
     - 20.07
     - 20.78
     - +9.6
     - 17.27 / 18.42 / 20.56
   * - ff, nominal res and cap
     - 24.70
     - 22.68
     - 28.70
     - +3486
     - +26.6%
     - 24.15
     - 25.18
     - +11.5
     - 20.33 / 21.94 / 25.05
   * - tt, res and cap high
     - 19.32
     - 17.99
     - 21.83
     - +2844
     - +21.4%
     - 18.96
     - 19.63
     - +9.5
     - 16.29 / 17.38 / 19.41
   * - tt, res and cap low
     - 21.58
     - 20.11
     - 24.37
     - +2820
     - +21.2%
     - 21.18
     - 21.93
     - +9.7
     - 18.26 / 19.47 / 21.72

The coefficient is the change from 0 to 70 C over 70 K, taken against the gain at 27 C. The
supply sensitivity is the change from 1.62 to 1.98 V over 0.36 V, at 27 C. The capacitors move
the gain by about 5.5% either way but leave the coefficient where tt has it, because they
change C_node and not the swing.

.. image:: petlux_gain_temperature.png

Correcting a count with the die temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``model/petlux_grid.py`` holds the model at five points of each process: 0, 27 and 70 C at
1.8 V, and 1.62 and 1.98 V at 27 C. Each point is a full parameter set from the block decks, with
its tables against current from 100 pA to 10 uA (``model/petlux_grid.json``, written from the
grid run on e90b84a). Between points each parameter follows the temperature curve at 1.8 V plus
the supply's own change at 27 C, both as monotone cubics. The model raises an error outside 0 to
70 C, 1.62 to 1.98 V or 100 pA to 10 uA, and for a rate or count that no current inside its
tables gives. With the process known, ``grid.rate``, ``grid.current_from_rate`` and
``grid.current_from_count`` take the process's name, the temperature and the supply, and they
hold the loop within 0.15% up to 10 uA at the grid's points.

The grid was made on commit e90b84a, before the low-light range redrew the core, and has not
been held against the delivered core, so the accuracy figures here and below are of that
earlier core.

A part is calibrated once, at a known temperature and supply, with two known photocurrents:
100 nA, where the reading gives the gain, and 1 uA, where the dead time's share of the period
also counts. The two readings place the part among the grid's processes, on the line from ss
through tt to ff and on the line from res and cap low to high, whose shifts from tt add, and the
model keeps that blend at every other temperature and supply. The process is never given. A part
that this plane places more than a quarter step outside the grid's square (the MOS skews sf and
fs do) is placed on the ss-tt-ff line by its 100 nA reading instead, with its dead time scaled to
match the 1 uA reading. For example, a tt part calibrated at 27 C and 1.8 V with WSEL 3 and a
50 MHz CLK counts 1321 at 100 nA and 12072 at 1 uA. At 70 C the same 100 nA counts 1490, which
the calibration's own conditions would read as 0.1130 uA and the die temperature corrects to
0.10006 uA (model, grid run on e90b84a)::

    import petlux_grid as g

    grid = g.load_grid(g.GRID_FILE)
    part = grid.calibrate([100e-9, 1e-6], temp=27, vdd=1.8, count=[1321, 12072],
                          f_clk=50e6, wsel=3)
    current = part.current_from_count(1490, f_clk=50e6, wsel=3, temp=70, vdd=1.8)

One LSB of the 100 nA count is 0.08% and moves the part along the res-cap line, so the
calibration counts should be averaged over several windows. A single current and count still
give the one-point calibration, which places the part on the ss-tt-ff line alone.

The table gives the largest error in the corrected photocurrent left over each process's five
grid points at 10 nA, 100 nA and 1 uA (model, grid run on e90b84a), against the loop's own
rates, so these figures exclude the counts' quantisation.

.. list-table::
   :header-rows: 1

   * - Process
     - Process known
     - Calibration at 100 nA and 1 uA
     - One point at 100 nA
     - tt's coefficients alone
     - No correction
   * - ss, nominal res and cap
     - 0.06%
     - 0.10%
     - 0.08%
     - 1.97%
     - 10.9%
   * - tt, nominal res and cap
     - 0.07%
     - 0.07%
     - 0.05%
     - 0.05%
     - 13.0%
   * - ff, nominal res and cap
     - 0.15%
     - 0.12%
     - 0.10%
     - 3.10%
     - 16.3%
   * - tt, res and cap high
     - 0.07%
     - 0.07%
     - 0.86%
     - 0.17%
     - 13.1%
   * - tt, res and cap low
     - 0.07%
     - 0.07%
     - 0.92%
     - 0.20%
     - 12.9%

Away from the grid the calibration was held against the loop at eleven points: one for each
process of the grid, the two far corners of the range at ss and ff, and four processes that the
grid does not hold (sf, fs, ss with res and cap high at 1.62 V and 0 C, ff with both low at 1.98 V
and 70 C). Over 1 nA, 10 nA, 100 nA and 1 uA the corrected photocurrent is within 0.33% at every
point, and within 0.24% at 1 uA, where the one-point calibration left up to 0.79% (off-grid run
on 422c366). The MOS skews are held least well, 0.32% at sf (1 nA) and 0.29% at fs
(100 nA). At ff, 70 C and 1.98 V the corrected photocurrent is 0.21% off at 1 uA, of which 0.14%
is the grid's own interpolation there. That misses the 0.1% that the one-point calibration left
on ff's grid points, so the row stays in ``signoff/pending``. Every point is in
``doc/temperature.rst``, and ``doc/characterisation.rst`` gives them by current.

Supply current
~~~~~~~~~~~~~~

VDD carries the photocurrent as well as the blocks' own current, because the reset switch
returns each packet from VDD. At 1 uA the detector and one-shot also switch 12 to 27 million
times a second.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 nA
     - 100 nA
     - 1 uA
   * - tt_1v80_27C
     - 3.30 uA
     - 4.74 uA
     - 16.57 uA
   * - ss_1v62_0C
     - 2.47 uA
     - 3.57 uA
     - 12.07 uA
   * - ff_1v98_70C
     - 5.20 uA
     - 7.52 uA
     - 26.08 uA

.. image:: petlux_supply.png

The figures average whole periods on the extracted analog part (``supply`` bench, run J). They
and the plot are run J's, on the circuit before the low-light range, not re-read on the
delivered circuit. The dashed line is the specification's active limit, which applies at
100 nA.

The whole macro adds the logic. These figures come from the whole flat extraction, dark for
power-down and at 100 nA with CLK at 50 MHz for the active figure, over one 64-cycle frame that
holds one capture edge and one window edge (power-down: ``macro_powerdown`` bench of
``signoff/petlux_macro.toml`` in run M; active: ``characterise/petlux_macro_active.toml``,
commit 1f5cc87, ``signoff sim`` at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-down, CLK stopped
     - Power-down, CLK at 50 MHz
     - 100 nA, CLK at 50 MHz
   * - tt_1v80_27C
     - 0.009 uA
     - 0.79 uA
     - 32.9 uA
   * - ss_1v62_0C
     - 0.36 uA
     - 0.94 uA
     - 33.4 uA
   * - ff_1v98_70C
     - 0.042 uA
     - 0.89 uA
     - 43.2 uA

The limits are 2 uA with CLK stopped and 3 uA with CLK at 50 MHz in power-down at every corner,
and 30 uA active at tt, the specification's active figure applied to the whole macro. The active
figure is missed by 2.9 uA and listed in ``signoff/pending``; ``doc/failures.rst`` ("The clock
tree undid the clock gating") has the four attempts.

The split at tt below takes the analog part from its own benches (``supply`` bench, run J, and
``pd_current``, run O) and the logic as the rest. The figures at 1 MHz are not simulated: the
logic's part at 50 MHz is scaled by 1/50, which holds because every edge of the 64-cycle frame
costs the same energy at either rate, and the logic's leakage (the power-down figure with CLK
stopped) is far below it.

.. list-table::
   :header-rows: 1

   * - tt_1v80_27C
     - Analog part
     - Logic
     - Whole macro
   * - 100 nA, CLK at 50 MHz
     - 4.74 uA
     - 28.2 uA
     - 32.9 uA
   * - 100 nA, CLK at 1 MHz (scaled)
     - 4.74 uA
     - 0.56 uA
     - 5.3 uA
   * - Power-down, CLK at 50 MHz
     - 0.16 nA
     - 0.79 uA
     - 0.79 uA
   * - Power-down, CLK at 1 MHz (scaled)
     - 0.16 nA
     - 0.024 uA
     - 0.024 uA
   * - Power-down, CLK stopped
     - 0.16 nA
     - 0.009 uA
     - 0.009 uA

In power-down the run gate stops CLK at the macro's pin, so the logic draws its leakage and the
gate's own clock pin, and the analog part 0.60 nA or less at every corner (run O).

Design note: the detector's bias and the coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``vgs`` bench sweeps the gate of the lvt input as drawn (W 10 um, L 0.5 um, four fingers)
with its drain at 0.68 V, where X trips the squaring inverter, at 0, 27 and 70 C (run J,
1.8 V). The swing's relative coefficient falls as the current density rises, because |Vgs|
grows towards the device's zero-TC point while its slope falls:

=================  ===========  ===========  ===========  ==========  ==========
Footer current     tt, 27 C     tt, mV/K     tt, %/K      ss, %/K     ff, %/K
=================  ===========  ===========  ===========  ==========  ==========
1.5 uA (0.1x)      0.364 V      -1.98        -0.54        -0.43       -0.74
4.5 uA (0.3x)      0.438 V      -1.85        -0.42        -0.35       -0.54
15 uA (as built)   0.540 V      -1.64        -0.30        -0.26       -0.37
45 uA (3x)         0.671 V      -1.34        -0.20        -0.18       -0.23
150 uA (10x)       0.900 V      -0.82        -0.09        -0.09       -0.10
=================  ===========  ===========  ===========  ==========  ==========

A coefficient a third smaller needs about three times the footer current (2.6 to 3.1 times
across the processes). At ss, 1.62 V and 0 C that raises |Vgs| from 0.68 to about 0.80 V, so the
swing grows from 0.71 V to 0.83 V or more. That breaks the 0.8 V swing row, and with 93 fF and
7 ns of dead time it gives 1/(93 fF x 0.83 V / 1 uA + 7 ns) = 11.9 MHz at 1 uA, below the
specification's 12 MHz. The swing row alone stops the footer near 2.4 times, where the
coefficient is only 26 to 30% smaller. A larger swing would help compression at ff, but the rate
and swing at ss bind first, so no bias inside the budgets cuts the coefficient by a third, and
the detector is unchanged. The correction above takes the coefficient out instead.

Wake-up
-------

.. image:: petlux_wake.png

The trace is the ``wake`` bench of run J at 1 uA, with PD falling at 0 ns, on the core before
the low-light range. The first ramp starts from VDD, so the first period is a full one, and the
second pulse follows 79 to 153 ns after PD falls across the corners (run N, on the extracted
macro).

In power-down the bias sinks nothing, so IBIAS rises to the source's compliance. As PD falls,
the charge held on the pin flows into the bias diode. The detector's footer then starts above
its settled current, which lowers the trip, so the first period runs long until the pin has
come down. The wake-up rows are met with the benches' 0.5 pF on IBIAS.

Logic
-----

petlux_ctrl counts PULSE on its falling edges. A 4-bit Johnson prescaler takes every edge, and
every fourth one steps a 14-bit Gray upper count. Every window is a multiple of 64 CLK cycles,
so the CLK domain samples both codes only once every 64 cycles, two cycles ahead of each window
boundary, rebuilds the pulse count and adds the increase into a window sum that stops at 65536.
COUNT is within 1 LSB of the pulses of its window, or OVF is set, at every photocurrent up to
1 mA and every CLK from 1 to 50 MHz. Kit clock gates pass those two edges in 64 to the sampling
and window flops, and a third gate stops CLK while PD is high, so only the reset synchroniser
and a 6-bit phase counter see every CLK edge, driven by that gate with no clock buffer
between. The prescaler's eight states off its cycle lead
back to it within five pulses, and the upper count skips a step that would break its pairing
with the prescaler, so an upset corrupts at most the window it falls in.

Low-light range
~~~~~~~~~~~~~~~

With RANGE high each period ends with a small packet of charge instead of a full reset, which
raises the gain 9.4 to 17.9 times over RANGE low and covers 10 pA to 100 nA. The reset switch
stays on VDD and holds the node while PD is high in both ranges, and its gate is held off while
PD is low in RANGE = 1. A packet capacitor C_p (cap_mim_m3_1, 1.3 x 1.3 um, about 9 fF with the
wiring and switches on its node M) sits beside it. Between pulses a packet switch joins M to
IPD, so the two ramp down together. Each pulse opens the packet switch, turns on a precharge
PMOS that brings M to VDD, turns it off and closes the packet switch again, and M then shares its
charge into the node. The one-shot's timing ramp starts only when the precharge comes on, so
the precharge always has the RC time. Each gate of the pair waits for the other switch to be off, directly and
after a six-stage loop-back, so the two are never on together: at least 378 ps apart at ff with
mismatch. Both switches carry dummies sized for RANGE = 1's own voltages. Above the range a clamp
returns IPD to VSS, so IPD stays above -0.24 V at 30 uA, and the rate then stays at the loop's
top rate.

The precharge adds C_p times M's swing each period. The switch opens t_det + t_pk after the node
passes the trip, while the node and M fall together, so the model's transfer in this range is::

    f1(I) = I_net1 / (C_p * dV1 + I_net1 * (t_det(I) + t_pk) * C_p / (C_p + C_node(I)))

with dV1 the packet into a node held at the trip, over C_p, so that the switches' own charge is
in it. ``model/bench.py --range 1`` takes C_p and dV1 from two packets into a node held 5 and
55 mV above the trip, t_pk from the detector's edge to the switch's opening in the same deck,
C_node and t_det from ramps of the node near the trip at each current, and the leakage I_leak1
20 mV above the trip from the trip deck, all on the extracted core. The form differs from the
plan's, whose switch shared M into the node within each pulse, because the drawn core shares
between pulses (``doc/failures.rst``).

The figures below are from CI's rows on the extracted analog part (``signoff/petlux.toml``, CI
on a clean clone of 85e7226), the window counts with the logic in Icarus. The mismatch rows run
five fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - RANGE = 1 figure
     - Limit
     - tt
     - ss
     - ff
   * - gain against RANGE = 0 at 1 nA (5 samples)
     - at least 8
     - 10.95 to 11.12
     - 9.43 to 9.53
     - 15.99 to 17.92
   * - rate at 10 pA, leakage included
     - at least 1 kHz
     - 2129 Hz
     - 1440 Hz
     - 3173 Hz
   * - model against the loop at 10 pA, 1 nA and 30 nA
     - within 3%
     - 0.063, 0.050, 0.008%
     - 0.92, 0.92, 0.84%
     - 0.23, 0.17, 0.10%
   * - charge per period at 100 nA (sample 1)
     -
     - 4.71 fC
     - 6.99 fC
     - 2.65 fC
   * - largest packet against the nominal one (5 samples)
     - at most 1.5
     - 1.003
     - 1.017
     - 0.961
   * - switches' non-overlap (5 samples)
     - at least 100 ps at ff
     -
     -
     - 378 ps
   * - leakage at IPD, 70 C
     - at most 5 pA at ff
     -
     -
     - 0.70 pA
   * - least ratio of successive rates, 10 pA to 10 uA
     - at least 1
     - 0.99957, missed
     - 0.99986, missed
     - 0.99986, missed
   * - saturation current
     - printed
     - 0.51 uA
     - 0.47 uA
     - 0.42 uA
   * - lowest IPD at 30 uA
     - at least -0.3 V
     - -0.186 V
     - -0.133 V
     - -0.238 V
   * - first window count at 100 nA and 20 nA, WSEL 0, CLK 50 MHz
     - within 1 LSB
     - 0.15 and 0.42 LSB
     - 0.19 and 0.34 LSB
     - 0.62 and 0.44 LSB
   * - power-down current, dark
     - at most 100 nA at ff
     -
     -
     - 0.62 nA
   * - PULSE edges with PD high at 1 and 10 uA
     - 0
     - 0
     - 0
     - 0
   * - IPD below VDD with PD high at 1 and 10 uA
     - at most 50 mV
     - 13.7 mV
     - 17.6 mV
     - 11.6 mV
   * - supply current at 1 nA
     - 15 uA budget at tt
     - 13.97 uA
     -
     -

The saturation current is where the slope at 1 nA would reach the top rate at 10 uA. Above it
the rate is the loop's top rate (155 MHz at ff, 67 MHz at ss), flat to within the simulation's
period-to-period spread, so the least ratio of successive rates misses 1 by up to 0.043%
(``signoff/pending``).

.. image:: petlux_rate_range1.png

The model against the extracted core from 10 pA to 100 nA, from ``make characterise-range``
(``characterise/petlux_range.toml`` on commit 85e7226, extracted core, nominal devices). It is
within 0.92% up to 30 nA at every corner, and at 100 nA at ff it reads 4.1% below the loop,
which is listed in ``signoff/pending``:

.. include:: model_sweep_range.rst

Over temperature and supply the RANGE = 1 gain has its own grid points at the five processes
(``make grid-range``, the RANGE = 1 bench of ``make grid``, here on commit 85e7226), because
what is left of the switches' charge does not scale with the swing. The model from each point's
block decks is within 0.29% of the loop at all 25 points, and the rate at 10 pA is at least
1659 Hz. The supply coefficient is nearly twice that of RANGE = 0 (+17.2 against +9.6 %/V at
tt); where the difference comes from was not traced. The temperature coefficient is that of
the 1 nA rate from 0 to 70 C at 1.8 V, and the supply coefficient that from 1.62 to 1.98 V at
27 C, both on the loop. A part is calibrated in RANGE = 1 by one rate at 1 nA, 27 C and 1.8 V, which places
it on the MOS process line ss - tt - ff as in RANGE = 0 (``model/petlux_grid_range.py``). The
calibrated correction is the worst error of the photocurrent that this calibration and the
grid's temperature and supply give back from the loop's rate at 10 pA, 1 nA and 30 nA over the
process's five points; the last column is the same with the calibration held at 27 C and 1.8 V,
which shows what the die temperature and supply are worth. One reading cannot tell res and cap
from the MOS process, so the res-cap corners keep up to 1.71%:

.. include:: grid_range.rst

In RANGE = 1 the first period after PD falls, or after RANGE changes, is a full discharge of the
node and M from where they were, about twelve steady periods long. The logic therefore opens the
first window at the first 64-cycle step boundary whose count sample shows that PULSE has moved,
and drops the pulses before it. When no pulse comes within 8192 steps of the first boundary
(524,288 CLK cycles, 10.5 ms at 50 MHz), the dark is declared: READY rises with COUNT 0 and OVF
0, and the windows run on as usual. The dark time is 8192, 1024, 128 or 16 windows at WSEL 0, 1,
2 or 3, the same time at every window length, and a first pulse that comes later is counted in a
normal window. The first window is therefore exact for every window length down to the
photocurrent whose first discharge takes the dark time: with the model's parameters (``make
characterise-range`` on 85e7226) the first discharge holds (C_p + C_node) dV1, 89 fC at ss,
57 fC at tt and 36 fC at ff, so at 50 MHz that is 8.5 pA at ss, 5.4 pA at tt and 4.8 pA at ff
(with its 1.5 pA of leakage), and at 1 MHz fifty times less. These least currents are estimates from the model's
parameters, not simulated.

For example, at 20 nA with WSEL 0 and CLK at 50 MHz the first pulse comes 2.44 us after PD falls
and the next ones about every 290 ns. The first window opens at the step boundary 2.9 us after
PD falls, and it and the next four hold 4 or 5 pulses, against 4.41 at that rate (the RTL
testbench, ``make logic-test`` on commit 2337728). A first window opened at once would have held
no pulse.

RANGE reaches the CLK side through two flip-flops on the capture clock, which passes one edge in
64, so the logic sees a change 66 to 130 CLK cycles after the pin moves. It then ends the window
in progress without publishing it, clears COUNT, OVF and READY, and starts again as after PD,
with one step of 64 cycles as the settle time. A window that ends before the change arrives is
still published and may hold pulses of both ranges, so after a change of RANGE the first COUNT
to use is the one that raises READY again.

Flow and verification
~~~~~~~~~~~~~~~~~~~~~

The logic goes through the stock OpenROAD flow on sky130_fd_sc_hd, at a 50 MHz CLK and a PULSE
clock of 1.58 ns with 1.05 ns high, with slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V)
Liberty and a 5% derate. ``doc/flow.rst`` has the constraints and settings.

===================================  ======================  ===================
Figure                               Value                   Source
===================================  ======================  ===================
Detailed-route and antenna errors    0                       ``make flow``, 2337728
Worst slack, slow corner             0.021 ns                ``make flow``, 2337728
Worst slack, fast corner             0.106 ns                ``make flow``, 2337728
Pulse-width slack, slow and fast     0.166 and 0.438 ns      ``make flow``, 2337728
Flip-flops and clock gates           122 and 3               ``make flow``, 2337728
Cells after routing                  1005, 120 taps, 135     ``make flow``, 2337728
                                     decaps
Die                                  80 x 131.84 um          ``flow/config.mk``
===================================  ======================  ===================

The die is 8.16 um taller than the one in the drawn macro below (80 x 123.68 um, commit
1f5cc87), because the low-light logic would have raised its utilisation from 70% to 77%. The
macro has not been redrawn around it yet.

The self-checking testbench passes on the RTL (0 failures in 1195177 checks) and on the routed
netlist with the slow-corner SDF (0 failures in 1194464 checks), and the reset test leaves no
output unknown on either (``make logic-test`` and ``make flow`` on commit 2337728). It covers
pulse periods down to 1.82 ns at random phases against CLK, at CLK 1 and 50 MHz, with PD toggled
under light, and in the low-light range both changes of RANGE in a window, the 20 nA case above,
the dark and a first pulse one capture before the dark time. Its prescaler upset cases, which
force each state off the cycle, pass on the RTL and on the routed netlist at zero delay.

Trip with the logic running
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop shares the macro's VDD and VSS pins with the switching logic and sits 6 um above it. A
run on the whole flat extraction (wiring capacitance, no substrate resistance) holds the
integration node 3 mV above the detector's trip, lets it go at 1 nA, and times the reset edge that
ends the period, with CLK stopped and with CLK at 50 MHz whose first edge falls 0, 5, 10 and 15 ns
after the release. By the logic's phases its first capture and window edges fall inside the ramp.
Every clocked case ends its period later, by at most 0.029% of the 1 nA period at tt (14.1 ns) and
0.038% at ff (12.2 ns), against 0.1%, and well inside the linearity row's 0.5%. With the first CLK
edge 0 or 10 ns after the release, the node is 0.07 to 0.11 mV higher 200 ns in, the charge that
the logic's edges couple onto IPD, and the trip comes 11 to 14 ns later. With the edge at 5 or 15
ns the node is unchanged and the 3 to 7 ns come at the trip itself, most of it at ff between TRIG
and RST. The logic's current lowers VDD by a further 42 to 46 uV through the bench's 1 Ohm source.
Every case is in ``doc/trip_shift.rst``. The tt cases ran on the macro of commit b818dbc, whose
clk_on still had three clkbuf_8 stages, with TRIG taken at half of VDD; the ff cases ran on the
delivered macro of commit 1f5cc87 with TRIG at a quarter of VDD, because at ff RST pulls the node
back before TRIG reaches half (``characterise/petlux_trip_shift.toml``: the tt cases of a
``signoff run``, and ``signoff sim ... --corner ff_1v98_70C``, read by
``characterise/trip_shift.py``).

Layout
------

.. image:: petlux_layout.png

The delivered macro ``petlux`` is 80 x 172.965 um (13837 um2). The drawn analog part sits at the
top left inside a VSS tap ring, and the routed window logic fills the lower 131.84 um, 6.0 um
below the analog part, so no wire of the logic comes within 5 um of IPD, NB or the detector.
The analog part's PULSE and PD pins drop straight onto the logic's pins on its top edge, and
the top level's own wires (PULSE, PD and IBIAS to the left edge, the supplies to the straps)
run in the channel between them. The outline and pins below are read from the macro's LEF,
``build/layout/petlux.lef``, which ``make macro`` writes from the drawn macro and its flat
extraction (``signoff extract``), in run N on commit 85e7226. Antenna areas are from b248051.

=============  =====  =============================================  ==========================
Pin            Metal  Position (um from the lower-left corner)       Antenna area (um2)
=============  =====  =============================================  ==========================
IPD            met4   left edge, y 164.315 to 165.315, 2.085 long    gate 5.0, diffusion 3.41
IBIAS          met3   left edge, y 135.29 to 135.59                  diffusion 3.73
PULSE          met3   left edge, y 134.29 to 134.59                  gate 0.43, diffusion 3.96
RANGE          met2   left edge, y 133.59 to 133.89                  gate 0.53
PD             met2   left edge, y 132.89 to 133.19                  gate 15.6
CLK            met2   bottom edge, x 5.68 to 5.82                    gate 0.32
WSEL[1:0]      met2   bottom edge, x 62.72 and 61.80 (0.14 wide)     gate 0.159 each
COUNT[15:0]    met2   bottom edge, x 60.88 to 77.58                  diffusion 0.34 each
OVF, READY     met2   bottom edge, x 64.56 and 54.44                 diffusion 0.34 each
VDD            met4   strap x 53.5 to 55.1, the macro's full height
VSS            met4   strap x 56.7 to 58.3, the macro's full height
=============  =====  =============================================  ==========================

The bottom-edge pins are 0.14 x 0.485 um on the flow's met2 tracks, and COUNT's bits lie in the
order that the flow chose (COUNT[11] at 60.88 um, COUNT[14] at 77.44 um); the LEF gives each
one. The LEF obstructs li1 and met1 to met4 over the whole outline except the pins, and met5
over the analog part with a 5 um margin (x 0 to 54.505, y 132.84 to the top). Below that met5 is
free for the chip's grid, which can land on the VDD and VSS straps. The antenna areas are the
gate and diffusion areas that the flat extraction finds on each pin's net.

===================================  ==================  =======================================
Part                                 Area                Share of the macro
===================================  ==================  =======================================
Whole macro                          13837 um2           100%
Window logic (die of the flow)       10547 um2           76.2%
Analog part (core, bias, buffer)     1653 um2            11.9%
Channel, tap ring and straps         1637 um2            11.8%
===================================  ==================  =======================================

The logic's die holds 47 rows of core (9716 um2), with 135 decap cells in its spare sites. Its grid is met1 rails and one pair of met4 straps, which the macro carries up past
the analog part as its VDD and VSS pins, so the logic's current reaches the pins by its own
metal and meets the analog part's only there. The substrate-cut marker (81/53) covers the
logic's die, so in extraction its taps form a node of their own and LVS needs the metal from its
ground to VSS. The whole macro is signed off by ``signoff/petlux_macro.toml``: DRC clean in
KLayout and Magic, LVS against the analog schematics and the logic's CDL netlist, extraction and
the LEF check.

On IPD the macro adds 0.10 fF to the 0.10 fF of the analog part's own top level (flat
extractions of ``petlux`` and ``petlux_analog``, commit 00d43e4), because the IPD stub must cross
the tap ring's left bar to reach the macro's edge. The ring runs under it as bare tap, and the
analog part sits 0.86 um from the edge.

Analog part
~~~~~~~~~~~

.. image:: petlux_analog_layout.png

The analog part is drawn and signed off on its own: the converter core, the bias, the output
buffer and the top level that joins them. DRC is clean in KLayout and Magic and LVS matches on
each block (``signoff/petlux_core.toml``, ``petlux_bias.toml``, ``petlux_obuf.toml``) and on
the analog part (``signoff/petlux_analog.toml``). Its outline and pins below are read from its
own LEF, ``build/layout/petlux_analog.lef``, which ``make layout`` writes. Inside the macro
these pins are joined by the macro's top level, as above.

==========  =====  ==========================================  ==============================
Pin         Metal  Position (um from the lower-left corner)    Size (um)
==========  =====  ==========================================  ==============================
IPD         met4   left edge, y 26.475 to 27.475               1.225 x 1.0
IBIAS       met3   bottom edge, x 7.305 to 7.605               0.3 x 0.6
PULSE       met3   bottom edge, x 14.355 to 14.655             0.3 x 0.6
PD          met3   bottom edge, x 25.365 to 25.665             0.3 x 0.6
RANGE       met3   bottom edge, x 33.615 to 33.915             0.3 x 0.6
VDD         met3   bottom edge, x 46.445 to 47.245             0.8 x 0.8
VSS         met3   bottom edge, x 47.845 to 48.645             0.8 x 0.8
==========  =====  ==========================================  ==============================

The outline is 48.645 x 33.99 um (1653 um2). Of that the core takes 1249.6 um2 with the packet
capacitor and its switches, the bias 59.5 um2 and the buffer 58.6 um2 (the sign-off of each
block).

The IPD pin lands straight on the integration capacitor's top plate, and the analog part's top
level adds 0.10 fF to the integration node (``make layout``, from the extraction of the drawn
analog part). Every fF on IPD lowers the full-scale rate by about 1.1%, so the capacitance
outside the macro on IPD, the photodiode and its wiring together, sets the rate at ss. The
full-scale rate row is met with the benches' 30 fF photodiode. With 44 fF on IPD the rate at
1 uA falls below 12 MHz at ss. The 44 fF figure was measured on commit 02bbe2a, before the
low-light range added devices to the node.

Not met and not built
---------------------

- The calibration at 100 nA and 1 uA leaves 0.21% at ff, 70 C and 1.98 V (1 uA), above the
  0.1% that the one-point calibration left over ff's grid points (off-grid run on 422c366). The
  row is listed in ``signoff/pending``, and ``doc/failures.rst`` has the attempts.
- Jitter is an estimate, because ngspice has no periodic noise analysis.
- The logic has no block sign-off of its own. Its layout is checked inside the macro's
  configuration (DRC, LVS and extraction), and its timing by STA in the flow at the kit's slow
  and fast Liberty corners, with 0.021 ns of setup slack at the slow one (commit 2337728).
- The macro adds 0.10 fF on IPD to the analog part's 0.10 fF, against 0.12 fF in all, because
  the IPD stub must cross the tap ring to reach the macro's edge. This is listed in
  ``signoff/pending``.
- With the logic running, the whole macro draws 32.9 uA at 100 nA with CLK at 50 MHz at tt,
  against the 30 uA that the specification's active figure allows
  (``characterise/petlux_macro_active.toml`` on commit 1f5cc87, whole extraction, one 64-cycle
  frame). The logic draws 28.2 uA of it, about 1.0 pJ a cycle, of which the kit's Liberty places
  about 0.4 pJ in the full-rate flops and gates; four attempts are recorded in
  ``doc/failures.rst``. The row is listed in ``signoff/pending``.
- Above the 30 uA photocurrent rating IPD falls below VSS, to -0.87 to -0.92 V at 1 mA, which
  puts up to 2.9 V across the detector's lvt gate oxide (absmax characterisation on commit
  18f838a). Reliability under such overload was not assessed.
- In RANGE = 1 the least ratio of successive rates from 10 pA to 10 uA is 0.99957 at tt against
  at least 1 (runs N and O): above the saturation current the rate is flat to within the
  simulation's period-to-period spread. Three attempts are recorded in ``doc/failures.rst``, and the row is
  listed in ``signoff/pending``.
- The least photocurrent at which the first RANGE = 1 window is exact is an estimate from the
  model's parameters (see "Low-light range"), not a simulation.
