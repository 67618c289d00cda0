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
current of less than 0.1 nA back into the supply. The bench saves no pin voltages, so we have not
traced where it comes from. The row is judged on its largest figure.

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
