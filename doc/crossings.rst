Range crossings
===============

The specification's corners pair slow transistors with low supply, cold and high res and cap
(ss_1v62_0C), and fast transistors with high supply, hot and low res and cap (ff_1v98_70C). The
supply may be anywhere from 1.62 to 1.98 V and the temperature from 0 to 70 C, and the poly
resistor and MIM capacitor vary apart from the transistors, so a chip can also see the other
combinations. We run each block's shortest testbench and the three short loop benches once at
those crossings, outside CI.

Corners
-------

==================  =======  =======  ====  ============
Corner              Process  VDD      Temp  Res and cap
==================  =======  =======  ====  ============
ss_1v98_0C          ss       1.98 V   0 C   high
ss_1v62_70C         ss       1.62 V   70 C  high
ff_1v62_70C         ff       1.62 V   70 C  low
ff_1v98_0C          ff       1.98 V   0 C   low
ss_1v62_0C_rclow    ss       1.62 V   0 C   low
ff_1v98_70C_rchigh  ff       1.98 V   70 C  high
==================  =======  =======  ====  ============

The last two set the passives against the transistors. The benches are ``trip`` (detector),
``leak`` (integration node), ``reset`` (reset switch and one-shot), ``bias``, ``obuf``, and the
loop benches ``fullscale``, ``transfer`` and ``powerdown``. The rows keep the limits they have
in sign-off. Each corner gets one nominal run without mismatch samples.

Running it
----------

The configuration is ``crossings/petlux_crossings.toml``. It is kept out of ``signoff/`` because
CI runs every configuration there. Run it from the project root with::

    make crossings

which calls ``signoff run crossings/petlux_crossings.toml`` and leaves its logs, the table
(``spec/table.md``) and all figures (``spec/values.csv``) in ``build/signoff/petlux_crossings``.
The run takes 15 to 17 minutes on a shared 8-core machine.

Results
-------

The figures come from the schematic, with junction areas and estimated wire loads between the
blocks, because this configuration lists the cells without the core's layout. The drawn core is
judged at the specification's corners by ``signoff/petlux.toml``.

The current record was printed by ``make crossings`` on commit 0d5476a, after the mend described
below. It took 1010 s and ended in SIGNOFF PASS, with all 17 rows met at all six crossings.

=====================  ================  ==========  ===========  ===========  ==========  ================  ==================
Row                    Limit             ss_1v98_0C  ss_1v62_70C  ff_1v62_70C  ff_1v98_0C  ss_1v62_0C_rclow  ff_1v98_70C_rchigh
=====================  ================  ==========  ===========  ===========  ==========  ================  ==================
rate_1u                at least 12 MHz   15.04       16.84        27.31        23.22       16.34             25.59
compression_1u         at most 15 %      6.25        8.69         10.89        7.60        7.40              10.27
leak_int               at most 50 pA     0.000163    0.653        0.892        0.000262    0.000153          0.892
pd_current             at most 100 nA    0.048       -0.074       0.030        0.049       0.027             0.197
pd_no_pulse            at most 0 pulses  0           0            0            0           0                 0
single_pulse_1u        at most 0 pulses  0           0            0            0           0                 0
single_pulse_transfer  at most 0 pulses  0           0            0            0           0                 0
pd_no_reset            at most 0 pulses  0           0            0            0           0                 0
trip_swing_low         at least 0.3 V    0.726       0.625        0.420        0.523       0.751             0.400
trip_swing_high        at most 0.8 V     0.726       0.625        0.420        0.523       0.751             0.400
reset_pedestal_high    at most 10 mV     0.375       -0.267       -0.318       -0.112      -0.954            0.387
reset_pedestal_low     at least -10 mV   0.375       -0.267       -0.318       -0.112      -0.954            0.387
reset_settle           at most 1 mV      0.093       0.112        0.224        0.128       0.489             0.073
bias_settle            at most 50 ns     25.0        33.6         32.1         24.4        25.9              30.6
obuf_rise              at most 0.5 ns    0.187       0.278        0.227        0.159       0.294             0.165
obuf_fall              at most 0.5 ns    0.162       0.224        0.179        0.139       0.206             0.152
obuf_pd_pulses         at most 0 pulses  0           0            0            0           0                 0
=====================  ================  ==========  ===========  ===========  ==========  ================  ==================

The RST width printed by the reset bench runs from 1.03 ns (ff_1v98_0C) to 1.94 ns
(ss_1v62_70C), and the detector delay from 2.48 to 3.64 ns. All benches ran at all six corners
and printed their figures. Note that ``pd_current`` comes out at -0.074 nA at ss_1v62_70C, a net
current of less than 0.1 nA back into the supply.

We traced it with ``signoff sim crossings/petlux_crossings.toml powerdown --corner ss_1v62_70C
--schematic``, which gives the same -0.0741 nA, and with a copy of that run's deck that adds
zero-volt ammeters on every VDD terminal and on the four terminals of ``xinput`` in the bias
block, averaged over the dark phase (0.5 to 1 us). With PD high the macro sinks no bias current,
so the bench's IBIAS source drives the pin to its 1.8 V compliance (1.798 V), 178 mV above the
1.62 V supply. That forward-biases the p+ diffusion of ``xinput`` on IBIAS (its source in the
netlist) into the n-well, which is tied to VDD. Of the 0.113 nA that enters IBIAS, 0.112 nA
crosses this junction and 0.002 nA goes through the channel to NB. The body terminal returns
0.108 nA of it into VDD, and the drain junction and GIDL pass the other 0.004 nA to NB. The other
blocks draw 0.034 nA, so VDD reads -0.074 nA. PD and IPD sit at 1.62 V, NB and PULSE at 0 V.
The other points below come from the same kind of copy, of decks that ``signoff sim`` wrote with
``--at`` and from ``signoff/petlux.toml`` for tt. Rows that name a compliance other than 1.8 V
have it edited in the copy.

============================  ===========  ===========  ============  ===========
Point                         IBIAS in     Into IBIAS   xinput body   ``ivdd_na``
                              PD (V)       (nA)         into VDD      (nA)
                                                        (nA)
============================  ===========  ===========  ============  ===========
ss 1.62 V 70 C                1.798        0.113        0.108         -0.074
tt 1.62 V 70 C                1.798        0.115        0.108         -0.056
ff 1.62 V 70 C                1.798        0.116        0.108         0.030
ss 1.62 V 0 C                 1.798        0.0003       -0.002        0.027
ss 1.98 V 70 C                1.798        -0.0015      -0.012        0.061
tt 1.80 V 27 C                1.798        0.0000       -0.004        0.036
ss 1.62 V 70 C, VDD + 0.3 V   1.918        2.33         2.20          -2.17
tt 1.80 V 27 C, VDD + 0.3 V   2.098        0.061        0.049         -0.018
ss 1.62 V 70 C, 3.3 V         2.218        4778         3635          -3635
ss 1.62 V 0 C, 3.3 V          2.347        4765         1711          -1711
============================  ===========  ===========  ============  ===========

The same 0.108 nA flows at every 1.62 V point at 70 C. At ff it is hidden by the larger leakage
of the other blocks (0.138 nA), and at 0 C the junction carries only 0.25 pA. At 1.98 V the pin
sits 182 mV below VDD and the junction leaks the other way.

Inside the macro the IBIAS pin reaches only that p+ diffusion, so it must not rise above VDD.
While PD is low the macro holds it at 1.03 V (ff, 1.62 V, 70 C) to 1.22 V (ss, 1.98 V, 0 C) with
4.88 to 4.90 uA, over the six crossings and the specification's three corners (3.4 to 3.6 us of
the same runs). That leaves the junction reverse-biased by 0.46 V or more. While PD is high the
pin goes wherever the source's compliance takes it. With a source that is not limited below VDD
(the 3.3 V rows), the pin stops 0.6 to 0.73 V above VDD and the whole 4.8 uA flows into the
macro, 1.7 to 3.6 uA of it into VDD and the rest through the channel of ``xinput`` into NB and
through the hold device to VSS. The p+ diffusion is also the emitter of the vertical PNP to the
substrate, which the transistor model leaves out, so in silicon part of this current goes into
the substrate. The source's compliance must therefore lie between 1.22 V and VDD. Note that
``pd_current`` has only an upper limit, so a current back into the supply passes it however
large it is.

Reset settling, missed in the first run
---------------------------------------

The first run, on commit b3216cd with the reset switch at L 0.35 um, took 882 s and ended in
SIGNOFF FAIL. Every row but one was met at every crossing. ``reset_settle`` compares the
integration node with a copy of the node whose switch is held on, at the moment the one-shot's
Q falls through 90 % and ends the pulse, and it was missed at two crossings:

==================  ==========  ============  ==========
Corner              RST width   Node short    Pedestal
                    (ns)        of settled    (mV)
                                (mV)
==================  ==========  ============  ==========
ff_1v62_70C         1.28        1.661         -0.309
ss_1v62_0C_rclow    1.46        4.227         -1.998
==================  ==========  ============  ==========

Both are at 1.62 V. The low supply gives the PMOS reset switch the least gate drive, and the
short pulse of ff, or of low res and cap, leaves the node still charging when the switch opens.
Either one alone was met: ss_1v62_70C has the same supply with a 2.05 ns pulse and was 0.548 mV
short, and ff_1v98_0C has the shortest pulse (1.08 ns) at 1.98 V and was 0.478 mV short. The
switch went to L 0.25 um (and its dummy with it), and the two cases settle to 0.22 and 0.49 mV
in the record above. Its leakage at ff and 70 C rose from 0.62 to 0.89 pA.

The ff case is kept in CI as the project row ``reset_settle_low_supply`` (ff_1v98_70C with
``at = {vdd = 1.62}``). The ss case with low res and cap cannot be a CI row, because a row picks
res and cap only through its corner, so it is covered by this run alone and must be rerun with
``make crossings`` after any change to the switch or the one-shot.

Whole macro in power-down
-------------------------

The runs above hold the analog blocks alone. The whole macro's power-down current comes mostly
from the routed logic, so we also run ``macro_powerdown`` on the macro's flat extraction at all
27 crossings of supply (1.62, 1.8 and 1.98 V), temperature (0, 27 and 70 C) and process (tt, ss
and ff). Res and cap follow the convention of ``signoff/petlux_macro.toml``, so they are nominal
at tt, high at ss and low at ff. The configuration is ``crossings/petlux_macro_crossings.toml``,
with one corner for each crossing and the macro sign-off's two rows and limits (2 uA with CLK
stopped, 3 uA with CLK at 50 MHz). Run it from the project root after ``make flow-build`` with::

    make macro-crossings

which assembles and extracts the macro and calls ``signoff run -j 2
crossings/petlux_macro_crossings.toml``. DRC, LVS, extraction and the LEF check run first, as
in the macro's sign-off. Each corner is one run of 2 to 3.5 minutes on a shared core that holds about 6 GB, so two
at a time need 12 GB free. A run that the kernel kills for memory prints no figure, and the row
then fails.

The record below was printed by ``make macro-crossings`` on commit 7f4fce1. The figures come from
the extracted layout (flat, capacitance only) of the macro with the logic of that commit's flow
run, which holds no ``dlygate4sd3_1``. The command took 2274 s on two cores, the macro's assembly
included, and ended in SIGNOFF PASS, with both rows met at all 27 crossings. A first run on the same commit lost
ff_1v80_27C and ff_1v80_70C to the out-of-memory killer while other simulations shared the
machine, and ended in SIGNOFF FAIL. Its other 25 corners printed the same figures as the record.

=======  ======  =========  =========  =========  =========  =========  =========
Process  VDD     Stopped    Stopped    Stopped    Clocked    Clocked    Clocked
                 0 C (nA)   27 C (nA)  70 C (nA)  0 C (uA)   27 C (uA)  70 C (uA)
=======  ======  =========  =========  =========  =========  =========  =========
tt       1.62 V  7.1        7.2        9.0        0.610      0.628      0.663
tt       1.80 V  9.7        9.9        12.0       0.791      0.793      0.796
tt       1.98 V  15.6       15.8       18.2       0.841      0.846      0.858
ss       1.62 V  6.9        7.0        7.5        0.569      0.567      0.595
ss       1.80 V  9.4        9.4        10.1       0.669      0.682      0.703
ss       1.98 V  14.8       14.9       15.6       0.832      0.843      0.854
ff       1.62 V  7.3        8.0        28.6       0.715      0.705      0.708
ff       1.80 V  10.1       11.0       36.7       0.771      0.775      0.806
ff       1.98 V  16.6       17.7       49.5       0.823      0.833      0.880
=======  ======  =========  =========  =========  =========  =========  =========

Both rows are largest at ff, 1.98 V and 70 C (49.5 nA stopped and 0.880 uA clocked), which is
already the fast corner of ``signoff/petlux_macro.toml``. CI's sign-off of the macro therefore
judges the worst crossing, and no corner was added there. With CLK stopped the current is
leakage, and only ff rises steeply with temperature. With CLK running it follows the supply
more than the process or the temperature.

At ss, 70 C and 1.98 V, where the hold buffers once drew 7.34 uA with CLK stopped (Design
failures, "The hold buffers leaked through a model bin that ngspice rejects"), the macro now
draws 15.6 nA. Note that run M's 0.36 uA and 0.94 uA at ss_1v62_0C (README, "Whole macro's supply
current") came from the logic routed on 829c7fc, before the flow left ``dlygate4sd3_1`` out and
the die grew to 47 rows. The same corner gives 6.9 nA and 0.569 uA here. We did not trace that
difference further.

Low-light range
---------------

The low-light range (RANGE = 1) has a configuration of its own on the extracted core,
``crossings/petlux_range_crossings.toml``, run by ``make range-crossings``. It crosses 1.62 and
1.98 V with 0 and 70 C at each MOS process, with res and cap following the process as in the
specification's corners, and adds four corners where res and cap go against the transistors.
Its benches are the range's shortest ones: ``packet`` (one packet period at 100 nA: the
largest and smallest packet against the drawn packet capacitance times its swing, and the
switches' non-overlap), ``range_gain`` (the gain against RANGE = 0 at 1 nA) and ``model_range``
(the RANGE = 1 model from its block decks against the loop at 10 pA, 1 nA and 30 nA). Each
corner gets one nominal run.

The RANGE = 1 grid points of ``make grid-range`` on eac996e first found the precharge cut short
at 1.62 V with res and cap low or nominal (Design failures, "The precharge ran short at the low
supply"), which CI's corners did not see. After the fix the record below was printed by
``signoff run -j 3 crossings/petlux_range_crossings.toml``, which ``make range-crossings`` runs,
on commit 85e7226: SIGNOFF PASS, with all five rows met at all 16 corners in 1029 s on three
cores beside other runs. An earlier run of the fix, with the new device in its first order
(afd8e4b), also passed; that order later locked the loop at 10 pA at ff (Design failures). Two
of the corners that once failed, tt at 1.62 V and 27 C with res and cap low and ss at 1.62 V
and 27 C, are held in CI by the row ``model_r1_crossing`` of ``signoff/petlux_core.toml``.

==================  ======  =======  =======  ========  ========
Corner              Gain    Packet   Packet   Non-      Model
                    ratio   largest  least    overlap   error
                                              (ps)      (%)
==================  ======  =======  =======  ========  ========
tt_1v62_0C          10.96   1.012    1.012    984       0.084
tt_1v62_70C         12.65   1.006    1.001    870       0.132
tt_1v98_0C          10.98   0.994    0.994    539       0.696
tt_1v98_70C         12.14   0.981    0.979    505       0.195
ss_1v62_0C          9.53    1.015    1.015    1239      0.920
ss_1v62_70C         10.17   1.016    1.016    1122      0.106
ss_1v98_0C          10.05   1.013    1.013    671       0.033
ss_1v98_70C         10.33   1.001    1.001    648       0.158
ff_1v62_0C          13.53   1.003    0.996    793       0.145
ff_1v62_70C         18.02   0.976    0.806    688       0.056
ff_1v98_0C          12.89   0.968    0.966    438       0.137
ff_1v98_70C         16.96   0.953    0.866    399       0.233
tt_1v62_0C_rclow    12.43   1.010    1.009    984       0.124
tt_1v62_70C_rclow   14.80   0.999    0.994    870       0.154
ss_1v62_70C_rclow   13.29   1.015    1.009    1122      0.233
ff_1v98_0C_rchigh   10.37   0.986    0.986    438       0.049
==================  ======  =======  =======  ========  ========

The smallest packet falls to 0.81 of the nominal one at ff, 1.62 V and 70 C, and to 0.87 at ff,
1.98 V and 70 C, against a largest of 0.98 and 0.95 there: at 100 nA and ff the packets of
successive periods differ by up to 17%, while the average that sets the rate stays with the
model (within 0.25% at 30 nA). The row's bound of 0.8 is the project's own, set to catch a
precharge cut short, which leaves the packet near a half. The model's 4.1% at 100 nA and ff
(``signoff/pending``) may be the same effect; it was not traced.
