Design failures
===============

Short notes on what broke during design, why, and what was changed. Each one was found in a
schematic bench run.

ngspice stepped over the reset pulses
-------------------------------------

At 1 nA the period came out 10% short or up to 75% long and changed from period to period,
and the node rose to 2.16 V after some resets. ngspice's default truncation-error control took
steps of several ns across the 2 ns reset pulse inside a 50 us ramp, so the charge that the
switch delivered was wrong. With ``trtol=1`` the periods at 1 nA agree to 0.1% and the rate follows the photocurrent
from 1 nA to 1 uA. The option is set for every run in ``signoff/petlux.toml``.

Minimum-length PMOS leakage broke the power-down current
---------------------------------------------------------

The first cut drew 183 nA from VDD in power-down at ff, 1.98 V and 70 C, against a limit of
100 nA. A pfet_01v8 at L 0.15 um leaks about 30 nA per micron there, and every logic gate of the
one-shot and detector had one such device off. All PMOS in those blocks moved to L 0.25 um
(about 3 pA per micron), with widths scaled by 1.5 to keep their drive. The power-down current
fell below 1 nA.

The lvt input leaked through the held detector node
---------------------------------------------------

In power-down the detector input sits at VDD and its node X is held low, so the 10 um
pfet_01v8_lvt saw the whole supply at zero gate drive and leaked about 80 nA at ff and 70 C.
A pfet_01v8 header between VDD and the lvt source, turned off by PD, removes that path.

A plain diode bias settled too slowly
-------------------------------------

With the IBIAS pin's 0.5 pF on the diode node, the footer current took 44 to 49 ns at tt to come
within 2% after PD fell, against 50 ns at every corner. The pin now feeds the diode through a
PMOS in common gate, which is also the power switch, so the pin settles through that device's
1/gm and rests about 0.4 V higher. Settling is now 24 to 28 ns at all three corners.

The full-scale bench ended before its last pulse at ss
------------------------------------------------------

At ss the 26th pulse came after the end of the 1.6 us run, so the measure failed and the row
had no figure. The rate is now taken over 16 periods from the 4th pulse in a 2 us run, which
holds down to 9 MHz.

The half-size dummy over-cancelled the pedestal
-----------------------------------------------

With a dummy of exactly half the switch (2 um against 4 um), the ramp started 6.5 to 10.8 mV
below VDD, and at ff it missed the 10 mV pedestal budget. The switch sends a little more than
half of its channel charge into VDD, so the dummy took back too much. At 1.7 um the pedestal is
within 0.9 mV at all three corners. Without any dummy it is about 56 mV at tt.

Wake-up and overload benches ran out of time at ss
--------------------------------------------------

The first sign-off run gave no wake or overload figures at ss, because the pulses that the
settled period and the recovery window needed came after the end of the run at 13.5 MHz. PD now
falls at 1 us instead of 2 us in the wake bench, and the overload bench runs to 3.4 us with
each of its three windows checked to lie inside its own phase.

Dead time at ff against rate at ss
----------------------------------

Compression at ff with low capacitance and the rate at ss with high capacitance pull C_int in
opposite directions, because the trip swing is 0.35 V at ff and 0.73 V at ss. With a 46 fF
integration capacitor the rate at ss was 12.6 MHz, with little margin over 12 MHz. Raising the
footer current to 20 uA or widening the lvt made the ss rate worse, and a shorter lvt doubled
the compression at ff. The one-shot capacitor went from 100 fF to 55 fF, RSTB is now taken from
the latch ahead of the RST buffer, and the integration capacitor went to 40 fF. That gives
about 13.5 MHz at ss and 12.5% compression at ff on the nominal schematic.

The detector delay, from the node crossing its DC trip to RST rising, is 3.8 ns at tt, 4.6 ns at
ss and 3.5 ns at ff in the ``reset`` bench, well over the first budgets of 2.5, 3.4 and 2.0 ns.
Most of it is the lag of the high-impedance node X, whose gain is only about 21, together with
the Miller kick of its swing back onto the input. The reset pulse is 1.7, 2.5 and 1.2 ns. The
compression and rate rows are met with these figures, so the budgets were moved rather than the
detector rebuilt in this cut.

The detector node X held most of the dead time
----------------------------------------------

A timing run of the loop at ss split the 7.1 ns from the trip crossing to the end of the
reset into 3.5 ns for X to reach the squaring inverter, 1 ns of logic and 2.5 ns of pulse. X
charges with the difference between the lvt input current, which grows exponentially along
the ramp, and the footer current, so its delay scales with the charge on X. Scaling the
footer current and the input together (20 uA, W 20 um) made it worse, because the wider input
adds its gate to the integration node and its drain to X. A shorter lvt (L 0.35 um) doubled
the compression at ff through its smaller trip swing. The input is now drawn with X on two
inner drains and the footer is smaller, which took the dead time at ss to 6.0 ns on the
schematic with the same trip swing.

Compression at ff on the first extracted core
---------------------------------------------

The first extraction of the core gave 13.36 MHz at ss and 14.54% compression at ff on the
worst of 10 samples, against 14.06 MHz and 11.42% on the schematic. The integration node
gained 6.6 fF of wiring and the logic nets 3 to 9 fF each, which together added about 1 ns of
dead time at ff. Shrinking the integration MIM could not pay for it, because the rate at ss
has no more room. The footer current went from 10 to 15 uA instead. That adds a similar few
tens of mV to the trip swing at every corner, which is a larger share of the 0.35 V at ff than
of the 0.69 V at ss, so the charge packet grows most where compression binds. With the
footer and bias diode at L 1 um for matching and the MIM at 3.75 um, the extracted core gives
13.35 MHz at ss and 12.65% at ff on the worst sample. The swing at ss is 0.75 V against the
project's 0.8 V row, which is why the current stops at 15 uA.

Reset settling at the range crossings
-------------------------------------

With the reset switch at L 0.35 um the node settled to 4.2 mV at ss with low res and cap, and to
1.7 mV at ff, 70 C and 1.62 V, against 1 mV. Both corners pair the shortest one-shot pulse with
the least gate drive on the switch. The switch is now L 0.25 um, which settles them to 0.4 and
0.2 mV and still leaks under 1 pA at ff and 70 C. The dummy followed the switch to L 0.25 um.

The drawn core broke the benches that reached inside it
-------------------------------------------------------

Once the core had its layout key, the reset bench stopped with an unknown petlux_integ, because
the extracted core is flat and the sub-blocks were only defined through the core's schematic
list. The benches that hold the sub-blocks directly now include their files. The one-shot's Q,
which the reset bench uses as its marker, became xoneshot_q in the extracted netlist and
xoneshot.q in the schematic, so Q is now a port of the one-shot and a net of the core, with one
name in both. The estimated wire loads in the core failed LVS and were removed.

The circuit fault stopped reaching the simulated core
-----------------------------------------------------

The dummy-polarity fault patched the schematic alone, so once the benches simulated the
extracted core it left the figure untouched. The patch now makes the same slip in the layout
script as well and rebuilds the layout, and the pedestal moves to 60 to 108 mV.

Stale copies in the benches
---------------------------

After the footer was resized, the bias bench read 17.6 uA, because its replica footer was still
the old W 4 um L 1 um device. The replica now carries the footer's name in its comment. The
TRIG load of the detector benches, which was a copy of the one-shot's set gate in four decks,
is now the one-shot itself held cleared by its own PD, so it cannot fall out of step.

The jitter bench read the wrong noise plot
------------------------------------------

With an AC sweep added ahead of ``.noise`` to find the detector's bandwidth, the integrated
noise landed in plot noise3 instead of noise2, and the bench lost its figure. It now reads the
plot that ``.noise`` leaves current.

The reset bench's trip sweep dominated the CI time
--------------------------------------------------

On the extracted core the reset bench took 8 to 9 minutes at ss and ff in the sign-off runs,
against under a minute at tt run by hand. Its log showed dynamic gmin stepping at every point of
the 2001-point DC sweep of the separate trip detector, which the sign-off runs need and a plain
ngspice run of the same deck did not. The faults rerun this bench at every corner, so a full CI
run on commit ec6eb3e took more than 30 minutes. The sweep now covers 0.25 to 0.9 V below VDD in
1 mV steps (651 points), which holds every trip swing met at the corners and crossings (0.40 to
0.75 V), and the bench measures the third pulse instead of the fifth. The reset bench at ss then
took 3.4 minutes with the same pedestal and settling figures, but a full CI run on commit
377f4ee still took 1943 s. The separate trip detector is now gone from the bench: its only
figure, the detector delay tdet_ns, fed no row, and the trip itself is the trip bench's. The
reset bench at ss then took 27 s (signoff sim signoff/petlux.toml reset --corner ss_1v62_0C),
with pedestal -0.80 mV and settling 0.14 mV.

The loop's period drifted at 1 nA under the default tolerances
---------------------------------------------------------------

The first comparison of the model with the whole loop on the extracted core missed by 0.5% at
1 nA and tt, with the model slow. The loop's own periods, taken one by one, came out 49.12 to
49.61 us in the same run, and shortening the time step moved them without settling them.
ngspice's default current tolerance of 1 pA plus 0.1% of the branch current is 0.2% of a 1 nA
photocurrent, and the charge of each ramp accumulates that error. With ``reltol=1e-4`` and
``abstol=1e-15`` in the model's decks the periods agree to 0.02% at the same run time, and the
model's error at 1 nA fell to 0.01%. The other loop benches keep the defaults. Their rows are
read at 10 nA or above and within margins far larger than this error.

The detector delay came out negative at 1 nA and ff
---------------------------------------------------

The model bench stopped at ff because the detector delay at 1 nA was -2.2 ns and the dead time
there negative, which the parameter checks refuse. The trip came from a sweep in 0.5 mV steps,
and TRIG swings within about a millivolt, so the interpolated trip was 0.1 mV off. At the 1 nA
slope of 12 mV/us that is 9 ns of delay. A third sweep in 20 uV steps about the trip now places
it to 2 ns at that slope, and the delay at 1 nA and ff reads 7.6 ns.

The top level's vias broke met2 spacing on the core's tracks
------------------------------------------------------------

The first top level dropped its met3 wires onto the core's NB, RST and PD tracks with the same
via2 as everywhere else. Its met2 landing is 0.28 um tall, 0.01 um more on each side than the
0.26 um track, and the core's tracks sit on a 0.4 um pitch, so the landing came 0.13 um from the
neighbouring tracks (KLayout m2.2 and Magic met2.2, six and 54 places). The top now lands each
via where the track above or below is absent, with the landing flush with the track on the
other side. On the PD track that spot lies only in the 4 um break between RSTB and DONE, which
puts the PD wire over the timing resistor. PD is static while the converter runs, so it was
left there.

The bias and buffer wells were too close
----------------------------------------

The first placement kept the bias and the output buffer 1 um apart, and their n-wells were
then closer than 1.27 um (nwell.2a). The buffer now sits 1.4 um right of the bias.

The buffer's output had two vias for its peak current
-----------------------------------------------------

The first drawn output buffer passed sign-off with two via1 between each OUT strap and met2.
That is thin for the roughly 1 mA peaks into the 100 fF PULSE load, so the vias and the met2
now run up each strap through the channel (14 via1). The rise time at ss moved from 0.306 to
0.307 ns.

The bias diode could not stand between two plain dummies
--------------------------------------------------------

The diode is drawn as one finger of the footer's 1/1 um, with a VSS dummy on each side so that
it sees the edges that a finger inside the footer's strip sees. A dummy sharing the diode's
drain side would have NB on its drain, so LVS would count it as a device. The left dummy shares
the diode's VSS source at the footer's 0.28 um poly gap, and the right one has a diffusion of
its own, 0.84 um from the NB side. The diode's gate is tied to its drain on li, because the
IBIAS drops pass 0.16 um from the gate on met1.

An ideal photocurrent drove IPD to -73 V at 1 mA
------------------------------------------------

The first bench for the least PULSE period fed 1 mA from an ideal current source. The reset
switch cannot hold the node up against that, and between resets IPD fell to -73 V. A real
photodiode forward-biases first, so the bright-light bench adds the photodiode's own n+ junction
(10 x 10 um), which holds IPD near -1.6 V at 1 mA. At 100 uA the node stays above 0.7 V and the
junction carries nothing.

A Gray prescaler was too slow for the least pulse period
--------------------------------------------------------

The first counter for bright light had a 3-bit Gray prescaler on falling-edge flops. At the
slow corner it missed setup by 0.50 ns (0.86 ns clock to output, 0.61 ns through the next-state
mux and 0.38 ns setup against 1.58 ns). An earlier cut, whose whole upper count was enabled from
the pulse clock, put 35 flops on that clock and missed setup by 0.44 ns and pulse width by
0.025 ns. The prescaler is now a 4-bit Johnson counter on rising-edge flops behind a clock
inverter, where each step is a wire or one inverter, and the upper count runs on its own
generated clock, which leaves four flops at the full rate.

The gate-level runs did not take the SDF at first
-------------------------------------------------

Icarus refused the flow's slow-corner SDF because its triples have no typical value, and once
they did it read the INTERCONNECT delays in the testbench's 1 ps units while it read the cell
delays in ns. The flow bench now annotates from a run-time copy with each triple set to its
maximum and the INTERCONNECT values in ps. The testbenches' check that the outputs clear 0.5 ns
after PD rises then failed on the slow netlist, whose reset path takes about 4 ns. On the routed
netlist the check now looks 10 ns after PD rises, and on the RTL it keeps 0.5 ns (1 ns in the
reset test).

The new flow rows ran the flow three times at once
--------------------------------------------------

The first CI run with the gate-level rows ended in SIGNOFF FAIL on every flow row. Those rows
named no corner, so signoff ran the flow bench at all three corners, and the three flows
overwrote each other's files in ``build/flow`` until two of them stopped on a missing database.
The new logic and flow rows now name the typical corner alone, as the earlier flow rows do,
because the flow reports its own slow and fast corners in one run.

The model ran fast above the specified range
--------------------------------------------

On the extracted core of commit 305a284 the characterisation sweep put the model 1.35% fast at
3 uA and 6.11% fast at 10 uA at ff (0.99 and 2.88% at tt, 1.12 and 2.01% at ss), while it held
within 0.53% from 1 nA to 1 uA (``signoff sim characterise/petlux_characterise.toml sweep
--corner X``). At 10 uA the dead time is about half the period, so every block figure weighs
heavily there. We cut the loop's own waveform into periods with a copy of
``benches/model/loop.sp`` that saved IPD, TRIG, RSTB and RST, and compared each figure with its
block deck at ff:

==================================================  ========  ========  ========
Figure at ff, extracted core (ns)                    1 uA      3 uA      10 uA
==================================================  ========  ========  ========
t_det, ``ramp.sp``                                   2.928     2.010     1.265
t_det, loop                                          3.257     2.293     1.466
t_rst, ``reset.sp``                                  1.640     1.640     1.640
t_rst, loop                                          1.650     1.647     1.645
ramp, model (C_node dV / I_net)                      32.110    10.610    3.001
ramp, loop (RSTB rising to the trip crossing)        31.844    10.507    3.065
period, loop, settled                                36.750    14.447    6.176
period, loop, as ``loop.sp`` counted it              36.750    14.452    6.267
==================================================  ========  ========  ========

The one-shot fired exactly once per trip crossing at all three currents. Four things differed:

- ``ramp.sp`` had no photodiode on the node, so the node fell at I/C_core, 1.5 times the loop's
  slope, and the detector delay came out 0.2 to 0.33 ns short.
- ``reset.sp`` forced TRIG with a 0.2 ns edge, where the detector's own edge is 0.2 to 0.3 ns
  from 10% to 90%, so the reset width was 5 to 10 ps short.
- V_start was extrapolated from the node 2 and 4 ns after RSTB rises. The node's capacitance
  grows along the ramp, from 84 fF after the reset to 97 fF at the trip at 1 uA, and to only
  90 fF at 10 uA because X lags a fast ramp. The charge of a ramp was therefore not C_node times
  the extrapolated swing. At 1 uA the model's ramp was 0.27 ns too long, which hid the short
  detector delay, and at 10 uA it was 0.06 ns too short.
- ``loop.sp`` counted from the second pulse after PD falls, while the footer's bias is still
  settling. At 10 uA the first periods are 8.81, 6.65 and 6.31 ns against a settled 6.18 ns, so
  the loop's rate read 1.5% low.

The block decks now follow the loop. ``ramp.sp`` carries the bench photodiode (30 fF and 50 fA)
and prints TRIG's edge, which ``reset.sp`` uses for its forced TRIG. ``reset.sp`` fires TRIG one
detector delay after the node reaches the trip, so the reset starts as deep below the trip as
in the loop, and from 100 nA up it runs the ramp on to the trip. There V_start is taken from
the ramp's length on C_node. The loop is counted from the first pulse at least 150 ns after
PD falls. The model takes nothing from the loop. The same sweep then gave these errors on the
extracted core:

==========  =======================  =========  =========
Corner      worst, 1 nA to 1 uA      3 uA       10 uA
==========  =======================  =========  =========
ff          0.21% (30 nA)            0.06%      0.13%
tt          0.06% (1 uA)             0.07%      0.09%
ss          0.08% (1 nA)             0.06%      0.10%
==========  =======================  =========  =========

The model rows of ``signoff/petlux.toml`` (``signoff sim signoff/petlux.toml model --corner X``)
read 0.13, 0.09 and 0.08% at 1 nA, 100 nA and 1 uA at ff, 0.00, 0.04 and 0.06% at tt and 0.08,
0.02 and 0.04% at ss, with a linearity error of 0.09, 0.03 and 0.08%.

The forced TRIG stopped the reset deck at low currents
------------------------------------------------------

Once the reset deck fired TRIG one detector delay after the node reached the trip, four of the
25 points of the model's grid failed at 1 nA or 30 nA (ss at 1.8 V and 0 C, ff at 1.62 and
1.8 V at 27 C, tt with res and cap high), and ngspice stopped with "timestep too small" on the
forcing source at the instant TRIG began to rise (``signoff run characterise/petlux_grid.toml``).
At a slow slope the detector is still switching at that moment, and an ideal source held its
NOR's output. Moving the edge by 10 ps did not help. TRIG is now forced through 10 Ohm, and the
failing points run. The edge's top also lasts at least 0.1 ns, so that a 1 ns edge no longer
puts two points of the PWL at one time.

The calibrated correction between grid points
---------------------------------------------

The one-point calibration leaves 0.05 to 0.10% on the grid's own points of ss, tt and ff
(``make grid`` on 0f72226), which the off-grid rows took as the stated error, rounded up to
0.1%. Off the grid it left 0.110% at tt, 45 C and 1.7 V, and 0.209% at ff, 70 C and 1.98 V, both
at 1 uA (7c55df2). The model with the process known is 0.13 and 0.14% off at those points, so
most of it is the grid's interpolation of the dead time, not the calibration. The hot corner at
the highest supply lies where the temperature and supply curves of the grid meet furthest from
their centre, and the grid has no point there. We tried three ways to join the two curves, each
evaluated on the same loop rates of the off-grid run:

==========================================  ================  ================
Interpolation                               tt, 45 C 1.7 V    ff, 70 C 1.98 V
==========================================  ================  ================
PCHIP, supply change added (kept)           0.110%            0.209%
PCHIP, supply change as a factor            0.052%            0.377%
straight lines, supply change added         0.305%            0.209%
==========================================  ================  ================

No form meets 0.1% at both points, and the added form is the best overall, so it stays. Both rows
are listed in ``signoff/pending`` with these figures. A grid point at each corner of the range
would remove the largest part.

One calibration count cannot place the capacitors
-------------------------------------------------

The calibration places a part on the ss-tt-ff line by its rate at 100 nA, 27 C and 1.8 V. A part
whose res and cap alone sit at a corner has the gain of a part part-way along that line, but the
temperature curve of tt. Over their grid points tt with res and cap high was left 0.86% off and
tt with both low 0.95% off, and off the grid 0.58 and 0.78%, against an aim of 0.5%. The gain
alone cannot tell the two apart, and they differ by about 0.9% over 0 to 70 C, so a single count
leaves about half of that on one of them whatever it assumes. Three estimates were tried on the
grid's loop rates:

==========================================  ======  ======  ======  ================  ================
Estimate                                     ss      tt      ff      res, cap high     res, cap low
==========================================  ======  ======  ======  ================  ================
position on the ss-tt-ff line (kept)         0.08%   0.05%   0.10%   0.86%             0.95%
the typical shape alone, C scaled            1.97%   0.05%   3.10%   0.17%             0.21%
line position shrunk to 0.77 of its offset   0.48%   0.05%   1.03%   0.82%             0.90%
==========================================  ======  ======  ======  ================  ================

The line keeps the MOS corners, which move the gain most, within 0.1%, so it stays. The aim's row
is listed in ``signoff/pending``. A second calibration at another temperature would measure the
part's own coefficient and remove the ambiguity.

The kit's junction stopped the absmax bench at 0.1 V forward
------------------------------------------------------------

The ``absmax`` bench clamps IPD with the kit's n+/p-well junction
(sky130_fd_pr__diode_pw2nd_05v5), as a photodiode would clamp it. In its first run, on commit
5dfe690, a 1 x 1 um junction with its 4 um perimeter stopped the transient at ss, 70 C and
30 uA with a too-small timestep as IPD passed -0.1 V. The same junction alone on a capacitor and
a current source stops at the same voltage, and it runs through with its perimeter at zero. The
bench now leaves the perimeter at zero, so the bottom junction sets the clamp.

The kit takes a diode's area in um2 under its 1u scale. The ``bright`` bench's junction
(``area=100e-12``) is therefore 1e-10 um2 and not the 10 x 10 um that its comment and "An ideal
photocurrent drove IPD to -73 V at 1 mA" give, and the -1.6 V that it gives at 1 mA belongs to
that far smaller diode. With the 1 um2 junction of the ``absmax`` bench IPD sits at -0.87 to
-0.92 V at 1 mA (characterisation on commit 18f838a).

The 14-bit Gray increment missed the upper clock
------------------------------------------------

With the upper count widened to 14 bits, its next state went from Gray to binary, added one and
went back to Gray. At the slow corner that took about 5 ns after a 0.87 ns clock-to-output, and
setup failed by 0.09 ns against the 6.32 ns upper period. A binary copy of the count now steps
beside the Gray register, so the increment is a carry chain and the Gray code one XOR row on top.

The parity mend first watched a bit that moves one pulse before the upper edge
-------------------------------------------------------------------------------

The upper count's step was first gated on johnson[0], which changes one pulse before every upper
edge, so the path had 1.58 ns and failed by 0.83 ns at the slow corner. johnson[2] gives the same
answer on the cycle and has held still for three pulses by then. The SDC gives that path three
pulse periods and no hold check against the upper edge that the same pulse edge makes.

The prescaler's loop sits at the slow corner's limit
----------------------------------------------------

The self-correcting feedback adds a gate to the prescaler's loop, and each Johnson bit now
drives four loads, one of them a capture flop far off in the clk domain. At the slow corner
(ss, 100 C, 1.6 V) a dfrtp_1 then takes 0.78 to 0.85 ns to fall, and the router's repair puts a
0.24 to 0.30 ns buffer between johnson[1] and the next stage, so the least PULSE period of
1.58 ns leaves almost nothing. Five flow runs at 60 to 70% utilisation, with the feedback
!j3 & (j0 | !j2) or !j3 & (j1 | !j2), gave a worst slow-corner slack of -0.030 to +0.044 ns,
by placement alone. Four changes were tried and dropped:

- a look-ahead flop holding !j1 & j2, so that the feedback is one NOR gate: the critical path
  moved to the look-ahead's own gate and the shift behind it (nine runs at 55 to 70%, -0.031
  to +0.015 ns);
- the kit's dfrtp_4 for the prescaler: its clock-to-output is 1.02 ns there (-0.18 ns);
- buffers of their own in front of the capture flops (-0.024 ns);
- timing-driven global placement off, or a setup repair margin of 0.3 ns (-0.031 and
  -0.015 ns).

The flow is deterministic, and the run kept (!j3 & (j1 | !j2) at 70%) meets setup with
0.014 ns at the slow corner. Any change of the RTL or the flow settings draws a new placement,
so a change that fails the slack rows by a few ps is this limit and not a logic error. The
Liberty corner lies outside the specification's range (1.62 V, 0 to 70 C).

The kit's clkdlybuf4s cells fail Magic's licon.8a
-------------------------------------------------

The first whole-macro DRC found 42 licon.8a errors (poly enclosure of a poly contact), all inside
``sky130_fd_sc_hd__clkdlybuf4s15_1``, which the flow had used as output buffers. The flow now
leaves the clkdlybuf4s family out (``DONT_USE_CELLS`` in ``flow/config.mk``).

The tap ring's corners and its via stack
----------------------------------------

The first ring drew its vertical bars between the horizontal ones, which left li gaps of 0.08 um
at the corners (li.3), and its met1-to-met4 stack had two met3 pads 0.02 um apart (met3.2 and
met3.6). The vertical bars now run the ring's full height and one met3 plate covers the stack.

The first upset case could not fail
-----------------------------------

The prescaler upset cases first ran at a 10 ns pulse period, so every window held 128 pulses. A
prescaler stuck on its second cycle of eight states still counts every eighth pulse right, so
windows of a multiple of 8 pulses read exactly, and the case passed with the correction taken
out. At 13.7 ns a window holds about 93 pulses, and the same mutants now fail 8 of 8 and 4 of 8
cases.

Forces do not reach the routed netlist under SDF interconnect
-------------------------------------------------------------

On the routed netlist with the slow-corner SDF, forcing the prescaler's nets, its flops' D
inputs or their UDP outputs changed nothing that the loads saw, because Icarus feeds each load
from its own interconnect copy of the driver. The case read its state back and failed, rather
than passing on an unforced netlist. The upset cases now run on the same routed netlist at zero
delay, where the forces reach the loads, and the SDF run leaves them out.

80% utilisation failed in CTS
-----------------------------

With the core cut to 80% utilisation, detailed placement inside CTS failed (DPL-0036) once the
clock buffers were added. The logic stays at 70%.

The clock tree undid the clock gating
-------------------------------------

With the clk domain behind three clock gates, the whole macro still drew 104.6 uA at 100 nA with
CLK at 50 MHz at tt, against 30 uA (``characterise/petlux_macro_active.toml`` on commit 2b4b586,
one 64-cycle frame on the whole extraction). The gated trees were quiet, but CTS balanced their
latency against the ungated branch: the run gate's output drove a root clkbuf_16, two leaf
clkbuf_16 and a chain of three clkbuf_16 delay buffers before the eight full-rate flops, about
3.6 pJ a cycle in all. Four attempts followed, each measured with the same bench at tt
(``signoff run`` or ``signoff sim characterise/petlux_macro_active.toml macro_active``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Whole macro
     - Added by CLK
     - Run
   * - 1. Stock CTS
     - 104.6 uA
     - 99 uA
     - commit 2b4b586
   * - 2. CTS without insertion delay or dummy loads, clkbuf_2, 4 and 8 only: three clkbuf_8 stay
       on clk_on
     - 44.7 uA (55.0 uA at ff)
     - 38.6 uA, 1.39 pJ a cycle
     - commit b818dbc
   * - 3. As 2, with trees only on the gated and pulse clocks (``-clk_nets``): the run gate
       drives its ten sinks itself
     - 32.9 uA (33.4 uA at ss, 43.2 uA at ff)
     - 29.1 uA, 1.05 pJ a cycle
     - b818dbc with the ``CTS_ARGS`` that commit 1f5cc87 keeps, whose flow gives the same routed DEF
       and extraction; kept
   * - 4. As 3, with only the phase counter's two low bits at the full rate, its high bits behind
       a fourth gate once in four cycles and the reset synchroniser's clock stopped after it
       lets go
     - 34.3 uA
     - 29.5 uA
     - commit aa98917; not kept

Attempt 4 halved the Liberty clock-pin energy of the full-rate sinks (the kit gives a dfrtp_1
clock pin 0.041 pJ an edge and a disabled dlclkp about 0.027 pJ) and measured no lower, so the
rest of the 1.05 pJ a cycle is not in those flops. What it is was not found: the candidates are
the run gate's output stage driving clk_on's wire, and the capture and window edges once in 64
cycles. The bench's current with CLK stopped, one PULSE period right after the wake-up, read
6.1, 3.8 and 4.8 uA in runs 2 to 4 of the same analog part, so the CLK share is only as good as
that period; the row judges the whole frame. The row stays in ``signoff/pending`` at 32.9 uA.
The next step is the logic alone at transistor level with its supply split by cell group, to
place the energy that the Liberty does not account for.

Two of the kit's cells side by side broke npc.2
-----------------------------------------------

After the clock tree was rebuilt with small buffers, the placement put a conb_1 tie cell beside
an and3_1, and KLayout's DRC of the whole macro found their nitride poly cut shapes 0.255 um
apart against npc.2's 0.27 um (one marker at 61.05, 61.78 um, in
``characterise/petlux_macro_active.toml``'s DRC on the macro of that flow run). Each cell is clean
alone; the rule asks for such gaps to be merged. ``layout/petlux.py`` now closes the logic's NPC
by half the spacing, which fills only its gaps and notches narrower than 0.27 um, and the
macro's DRC passes (``signoff run signoff/petlux_macro.toml --only drc``, and run M).

The low-light logic crowded the die
-----------------------------------

The range input, its synchroniser and the wait for the first pulse added 619 um2 after
synthesis (6979 against 6360 um2), which put the 44 rows of the die at 80% by the floorplan's
count. The placer raised its density target from 0.78 to 0.84, and after the global route's
repair the legaliser moved cells up to 72 um. On the first runs the inverter of the prescaler's
feedback landed 33 um from its flops, and the slow corner missed setup by 0.058 to 0.20 ns, on
the feedback and once on the 1.5 ns bound from johnson[1] to its capture flop. A 13-bit window
timer for the dark cost about 300 um2 alone, so the idle window sum now counts the dark's steps
instead, and with it the slack was -0.002 ns on one RTL variant at 44 rows.

The runs below are ``flow/config.mk`` of commit 2337728 with the rows, the range pin's x and the
placement density changed on the make command line (``DIE_AREA``, ``CORE_AREA``,
``RANGE_PIN_X``, ``PLACE_DENSITY``). The worst slow-corner slack was on the feedback in each:

.. list-table::
   :header-rows: 1

   * - Rows
     - Range pin x
     - Density
     - Slow setup slack
   * - 44
     - 29.21 um
     - 0.78
     - -0.200 ns (``make flow``)
   * - 44
     - 28.75 um
     - 0.78
     - -0.073 ns
   * - 44
     - 29.21 um
     - 0.86
     - -0.002 ns
   * - 45
     - 29.21 um
     - 0.78
     - -0.009 ns
   * - 46
     - 29.21 um
     - 0.78
     - -0.066 ns
   * - 47
     - 29.21 um
     - 0.78
     - +0.021 ns, kept
   * - 48
     - 29.21 um
     - 0.78
     - -0.012 ns
   * - 48
     - 28.75 um
     - 0.78
     - -0.083 ns
   * - 50
     - 29.21 um
     - 0.78
     - -0.026 ns

From 45 rows on, the spread is the placement scatter of the prescaler's loop that the note above
describes, and more rows do not buy slack. The core keeps 47 rows, which holds the utilisation
near the 70% of the earlier die, and the die is 80 x 131.84 um, 8.16 um taller than before.

The hold buffers leaked through a model bin that ngspice rejects
-----------------------------------------------------------------

A power-down run of the whole extracted macro at ss, 70 C and 1.98 V drew 7.34 uA, and 13.8 nA
once the long devices of the five ``sky130_fd_sc_hd__dlygate4sd3_1`` that the flow's hold repair
had placed were moved off their model bin. That run is not among the project's configurations
and was not repeated here. Each of these cells holds two pfet_01v8_hvt of W 0.42 um and L 0.5 um
(MMIP1 and MI7 in the kit's CDL), and at ss they fall in bin ``phighvt_model.45`` of the kit's
combined models, which covers W 0.42 to 0.55 um and L 0.5 to 1 um. The ngspice corner file's
bin 185 covers W 0.42 to 0.54 um at the same L. The binned parameters there leave BSIM4's range:
Dsub is -0.059 and Pclm -0.145, which ngspice's model check calls fatal, A2 is 1.20 and is
clipped to 1, and Pscbe2 and Pdibl2 are negative. A plain deck stops at the check, while a
signoff run goes on with such a device.

``python3 flow/cell_bins.py`` places one device of each of the 43 sizes in the library's CDL
netlists in a deck at tt, ss and ff (combined models, 70 C) and runs ngspice's model check on it.
It rejects this bin alone and only at ss, and dlygate4sd3_1 is the only cell with a device in
it. The flow now leaves that cell out (``DONT_USE_CELLS`` in ``flow/config.mk``), and the hold
repair uses buf_2 in its place.

The testbench never listed a missed case
----------------------------------------

``tb_petlux_ctrl`` counted missed cases correctly, but its case lines never showed the ``MISS``
note. Icarus returns an empty string for a conditional between a string literal and
``$sformatf``, so the note vanished whatever the failure count. This came to light when the
rebased logic faults were run, because their failing cases printed as clean. The note is now
built in a string variable first, and the faulted runs list each missed case.
The grid held its table ends above 1 uA
---------------------------------------

The first grid took its block tables at the CI sweep's seven currents, 1 nA to 1 uA, and the
model holds a table's end values beyond its last current. Above 1 uA the detector delay keeps
falling with the ramp's slope (3.56 ns at 1 uA, 2.47 ns at 3 uA and 1.58 ns at 10 uA at tt,
27 C and 1.8 V), so the grid kept too long a dead time there and read the loop low without any
warning. At tt, 27 C and 1.8 V it was 5.68% low at 3 uA and 20.13% low at 10 uA, and over the 25
grid points up to 6.76 and 22.49% low (the grid of ``make grid`` on 0f72226 against the loop
rates of the grid run on e90b84a). The characterisation's own parameters, whose tables reach
10 uA, held the loop within 0.23% at its three corners.

The grid now takes its block tables over the characterisation's sweep, 100 pA to 10 uA, and runs
the loop at 3 and 10 uA at every point. A current outside the tables, or a rate that no current
inside them gives, raises an error instead of reading the end values. On the same loop rates the
new grid holds every grid point within 0.10% at 3 and 10 uA.

A second calibration reading needs the res-cap line
---------------------------------------------------

The one-point calibration at 100 nA, 27 C and 1.8 V held processes that the grid does not hold
within 0.40% from 1 nA to 100 nA, but left 0.69 to 0.79% at 1 uA at fs, at ss with res and cap high, at
ff with both low and at tt with both low (off-grid run of ``make grid`` on 091068c). At those
processes the dead time's share of the period at 1 uA is not what the gain's position on the
ss-tt-ff line implies. We tried three ways to use a second reading at 1 uA, each on the same
loop rates of that run:

==============================================  ============  ============  ============
Calibration at 100 nA and 1 uA                  tt, rc high   sf            1 uA, every
                                                1 nA to 1 uA  1 nA to 1 uA  point
==============================================  ============  ============  ============
MOS line, dead time scaled to the 1 uA reading  0.71%         0.32%         0.71%
plane of the MOS and res-cap lines              0.23%         0.58%         0.58%
plane, or the scaled line outside it (kept)     0.23%         0.32%         0.24%
==============================================  ============  ============  ============

The scaled dead time matched 1 uA at 27 C, but at tt with res and cap high it left the part at
0.67 of the way from ss to tt, with that blend's temperature curve, and read 60 C 0.71% off. The
plane placed the res-cap corners on their own line and held them within 0.23%, but it placed sf
1.3 steps beyond ss and 1.0 beyond the low res-cap corner, where its straight extrapolation
read 0.58% off. The kept form uses the plane for a part that it places within a quarter step of
the grid's square and the scaled line for any other. The margin was chosen on the same run, and
the off-grid run on 2995155 gave the same figures with it.

The packet did not settle inside the pulse at ss
------------------------------------------------

The plan closed the packet switch for each one-shot pulse and shared M into the node within it.
At ss, 1.62 V and 0 C the node sits near 0.9 V, so a PMOS packet switch with its gate at VSS is
barely on by the end of the share, and the node's trip level is too high for an NMOS. With
the switch's body at VDD, M was still 135 mV above the node when the 2 ns pulse ended (about
a fifth of the packet short), and 64 mV with the body tied to M (``benches/packet.sp`` at
ss on the schematic). A wider switch would have settled, but its channel charge at ff would
have been larger than the packet there. The switch now joins M to the node between pulses,
and each pulse opens it, precharges M and closes it again, so the share has the whole period.
Its body stays on M. The half of its channel charge that goes to M at each opening is lost
to the precharge, so its dummy sits on M, on during the pulse.

The first packet capacitor left too little gain ratio with cap high
-------------------------------------------------------------------

With a 1.8 x 1.8 um MIM the gain ratio at 1 nA was 8.2 at tt on the schematic. Replacing both
switches by ideal ones moved every corner by the same 8 to 9%, so the switches' leftover charge
was not the cause. The kit's MIM is ``2 fF/um2 x (w + dw)(l + dw)`` with both the area term and
dw moving with the cap corner, so a 1.5 um plate moves by about +25 and -21% while the node,
with its fixed 30 fF photodiode, moves by about half that. The ratio is therefore least with cap
high (ss). The plate is now 1.5 x 1.5 um: 9.9 at ss, 11.0 at tt and 12.8 at ff on the
schematic (``benches/range_gain.sp``).

Narrow switches leaked into the node at ff
------------------------------------------

With the packet and precharge switches at W 0.42 um and L 0.25 um, the node leaked 9.2 pA at
ff and 70 C in either range (``benches/leak.sp``), against 0.45 pA without the packet switch
and a limit of 5 pA for RANGE = 1. The reset switch at W 4 um and the same L leaks under 1 pA,
so the narrow device's threshold is lower. At L 0.35 um the node leaks 0.8 pA (RANGE = 0)
and 0.7 pA (RANGE = 1, where the precharge leaks through the closed packet switch). The
precharge then needed W 0.84 um to finish inside the ss pulse: at W 0.42 um M reached only
1.41 of 1.62 V.

PULSE ran too fast for the counter under heavy light in RANGE = 1
-----------------------------------------------------------------

In RANGE = 1 a packet cannot lift the node back above the trip under heavy light, so the
detector fired again as soon as the reset clear let go. At ff, 1.98 V and 0 C PULSE came every
1.49 ns at 100 uA with low times of 0.42 ns, against the 1.58 ns and 0.53 ns of the window
counter's PULSE clock (``benches/bright.sp`` with ``range = 1``). Holding the detector's node X
low for longer did not help, because the overdriven lvt input overpowers any hold device of
reasonable size. The one-shot now gives HOLD, which keeps TRIG low from the pulse until the
packet switch has been closed for a delay, and TRIG takes it as a third input. The period
there is now 2.88 ns with 1.76 ns low.

The overload clamp was too weak at ff
-------------------------------------

With the clamp at W 1 um and L 1 um, IPD went to -0.45 V at 30 uA in RANGE = 1 at tt, and at
W 3 um to -0.37 V at ff, against -0.3 V. A DC check of the clamp alone gave more than 80 uA at
-0.25 V, but in the running loop the detector's input couples each X edge down onto the node
by some 60 mV. At W 4 um and L 0.5 um IPD stays above -0.26 V (``benches/range_monotonic.sp``).

The one-shot rested at mid-supply at 10 pA
------------------------------------------

At 10 pA in RANGE = 1 the node crosses the trip at 0.1 mV/us, and TRIG took microseconds to
rise. At ss, 1.62 V and 0 C the one-shot then settled with Q at 0.67 V, D at 0.74 V and DONE
at 0.71 V for 0.8 ms, with no pulse, while the node ran on below the trip. With TRIG high the
one-shot's RC loop is a single pole with negative feedback, so that midpoint is stable. DONE's
pull-down is now split with a feedback device across its lower half, which gives DONE
hysteresis above its old threshold, and the reset width stays within 2% of what it was. A second stall at
ff, with TRIG at mid-supply, went away with steps of 20 ns, so it was the solver holding an
unstable point with its 1 us steps. SETB now snaps through its threshold once it starts to
fall, through a weak device on the set stack, so that the latch no longer follows a slow TRIG.
Hysteresis on X or on XB was tried first and dropped, because the detector's forced DC sweeps
(``trip``, ``jitter`` and the model's trip deck) then jumped between branches.

Long-channel delay stages broke the break-before-make at ss
-----------------------------------------------------------

The first interlock looped PKB and PCB back through two inverters, the second with L 0.8 um,
which gave 222 ps at ff. At ss, 1.62 V and 0 C those stages were so slow that the precharge
came on only after the pulse had ended, while the packet switch was closing, and the two
overlapped. Six minimum inverters in each loop give 154 ps at ff and 467 ps at ss.

The default tolerances let 10 pA packets wander
-----------------------------------------------

In RANGE = 1 at 10 to 30 pA the rate came out 11% low at one current and 14% high at another,
and single packets varied from 28 to 60 mV. ngspice's default abstol (1 pA) is a tenth of the
photocurrent and its chgtol (10 fC) twice a packet. The RANGE = 1 benches set ``abstol=1e-14``
and ``chgtol=1e-16``, which hold the rate within 0.02% of runs with a hundred times tighter
tolerances, and ``gmin=1e-15``, because the default 1e-12 S across each junction adds about
1 pA per volt to the node.

Strips of one column touched across the channel
-----------------------------------------------

The first drawing of the low-light range failed LVS with PCB joined to QP2 and PKBD in the packet
band and DONE joined to DONEN in the one-shot, while DRC was clean. The layout script kept a
node's contact clear of the gate pads of its own strip only, so a node of a second strip in the
same column ran its met1 up the channel across a gate pad of the other row. Met1 shapes that
touch merge, so neither DRC deck can see them. Strips of a column now share their leading gates
in pairs, a node keeps clear of the gate pads of the strip beside it, a later strip that shares
no gate is placed past everything before it, and the script checks every pair of met1 shapes of
different nets that it draws in a band before it writes the GDS.

The VSS strap between the bands crossed a gate track
----------------------------------------------------

LVS then found PKBE on VSS. The met2 strap that joins the packet band's VSS rail to the rows'
was placed 0.65 um past the D island at the rows' right end, but the packet band reaches
further right than the rows, so the strap crossed the PKBE track. The strap now stands past the ends of both
bands' tracks.

Fingers of unequal width under one diffusion
--------------------------------------------

Putting the TRIG gate's new HOLD device (W 2 um) in one strip with its 1.5 um neighbours failed
Magic's poly.7, because the step in width sat 0.1 um from the wider gate. Moving the precharge
switch (W 0.84 um) into one strip with its 0.42 um dummy made LVS read the dummy as W 0.485 um,
because the wider diffusion round the shared contact reached under the dummy's gate. A step on
an uncontacted node now lies 0.255 um past the wider gate, and a contact beside a narrower gate
stands L/2 + 0.23 um from it.

Islands beside the new capacitors
---------------------------------

The first islands for IPD and M stood 0.3 um from the MIM bottom plates, which met3.2 allows
but capm.2b does not. A bottom plate needs 1.2 um from other met3 (KLayout) and a capm edge
1.34 um (Magic capm.11). The integration capacitor now sits 1.2 um above the IPD island, and the
packet capacitor 1.34 um above the M island.

The analog part ran onto the logic's VDD strap
----------------------------------------------

With the integration capacitor moved over the rows, the output buffer moved 6.1 um to the left
inside the analog part. The macro placed the analog part with its PULSE pin over the logic's
pulse pin, which put its right edge over the logic's VDD strap. The analog part now sits at the
macro's left edge, 0.86 um in as before, and PULSE reaches the logic's pin through a met3 jog.

The analog part's top edge is now a p-tap rail
----------------------------------------------

The packet band's VSS rail is the core's top edge, and its p-implant stood 0.175 um from that of
the tap ring's top bar (KLayout psdm.1, 0.38 um). The ring's top bar moved 0.3 um up.

Wiring on M above the schematic's
---------------------------------

On the schematic, M carries 9.11 fF at tt, 3.66 fF of it beside the packet capacitor. The first
drawing of the packet band gave 12.04 fF on its extraction, 6.60 fF beside the capacitor, with
0.22 fF to PKB against 0.08 fF to PK, so the packet switch's gate wiring put about 0.26 fC of
uncancelled charge into each packet. Both figures come from an AC run at 1 MHz into M on the
flat extraction at tt, with PKB and PCB held at VDD (both switches open, both dummies on) and
M at 1.3 V. A VSS shield on the packet band's top track over both switch columns, and the
precharge switch drawn as one finger beside its dummy, so that M no longer crosses its VDD
contact, brought M to 11.12 fF, 5.68 fF beside the capacitor, with 0.075 fF to PKB and 0.079 fF
to PK (commit 00d43e4). The 2.0 fF that the layout still adds is wiring (2.35 fF of capacitors
on M in the extraction), mostly the packet switch's own well (about 0.3 fF to the substrate),
the M track between the wells and the capacitor's island. From C_p and C_node alone we estimate
the low-light gain about 15% lower on the extraction than on the schematic at equal device
sizes. No RANGE = 1 row was run on the extraction.

The interlock was blind to a late precharge on the drawn core
-------------------------------------------------------------

On the first extraction of the packet band the six-stage loop-backs took about 1 ns at tt,
because their stages sat in three columns apart from the gates they fed and every link ran
the length of the band. The precharge then came on late in the pulse, and PKB, which saw only
the delayed copy of PCB, let the packet switch close while the precharge was still on. Packets
reached 1.48 to 1.92 times the nominal one and the gain ratio fell to 6.7 at ss. Each interlock
gate now takes the other drive both directly and after its loop-back, so that no order of edges
can close one switch while the other is on, and the two chains are drawn side by side between
the gates. The non-overlap on the drawn core is now 380 ps at ff, 680 ps at tt and 1.18 ns at
ss (``signoff sim signoff/petlux.toml packet`` on effe93e). With two stages in each chain the
schematic gave only 20 to 48 ps at ff, so six stages stay.

The packet capacitor on the drawn core
--------------------------------------

With the 1.5 x 1.5 um packet capacitor, the drawn core's wiring on M brought the gain ratio at
ss to 7.8 (7.77 to 7.88 over five mismatch samples), against at least 8. At 1.3 x 1.3 um it is
9.45 at ss, 11.0 at tt and 16.5 at ff (``signoff sim signoff/petlux.toml range_gain`` at each
corner on effe93e, extracted core).

The rate at the top of RANGE = 1 does not rise
----------------------------------------------

Above about 1 uA in RANGE = 1 the loop runs at its own top rate, and the clamp holds IPD near
-0.13 V at ss. The detector then sees the same input at 3 uA and at 10 uA, so the rate is flat
to within the period-to-period spread of the simulation, and the least ratio of successive
rates falls just below 1 at one corner. Averaging two periods gave 0.99876 on the schematic,
twenty periods gave 0.99993 on the schematic, and the drawn core with the present interlock
gives 0.99996 at ss (119.29 MHz at 3 uA and 10 uA), with 1.00011 at tt and 1.00173 at ff
(``signoff sim signoff/petlux.toml range_monotonic`` at each corner on effe93e). The row stays
listed as unmet.

The plan's RANGE = 1 transfer missed the loop by 6%
---------------------------------------------------

The plan's transfer shares M into the node within each pulse, so its packet is C_s dV1 with
C_s the series value of C_p and C_node, and the reset width is its dead time. The drawn core
joins M to the node between pulses instead ("The packet did not settle inside the pulse at
ss" above), so the precharge adds C_p times M's swing each period and the node's capacitance
only enters through the share of the current that falls on M before the switch opens. The
first cut of ``model/bench.py --range 1`` used the plan's form and read 4.8% at 10 pA, 6.2% at
1 nA and 6.4% at 30 nA against the loop at tt, and its leakage came from the trip deck at the
default gmin, which adds about 1 pA per volt (1.06 pA against 0.022 pA at gmin 1e-15 S, as the
range benches run). With the packet C_p dV1, the switch's opening in place of the reset width
and gmin 1e-15 S in the RANGE = 1 decks, it read 2.2 to 2.5%: the packet deck fired its pulse
40 ns after PD fell, while the bias and the detector still settled, and their currents into the
held node moved the packet by a fraction of a fC and more as the charge window grew. Fired 1 us
after PD, the packet holds to 0.02% for windows of 20 to 150 ns, and the model is within
0.27% at 10 pA, 0.016% at 1 nA and 0.059% at 30 nA at tt (``signoff sim signoff/petlux.toml
model_range --corner tt_1v80_27C`` on eac996e's code). From 10 pA to 100 nA the worst is 1.6% at
100 nA at ff (``make characterise-range`` on eac996e).

The model bench stopped at tt on a stiff RANGE source
-----------------------------------------------------

CI on f49db9a failed on the model rows at tt: the reset deck at 1 nA stopped with a timestep too
small as the forced TRIG edge began, with ngspice naming the branch of the 0 V source that the
block decks put straight on the core's RANGE pin. The bench frame drives RANGE through 1 kOhm,
and the block decks now do the same; the deck then runs (2.60 ns reset width, 1.801 V start).

CI ran for 45 to 49 minutes
---------------------------

CI took 2913 s on f49db9a and 2712 s on 91aef28, against the 30 minutes it aims at. In the
second run the main configuration's benches took 301 minutes of simulation over 40.5 minutes,
and the full-scale and transfer benches alone took 186 of them: their 30 runs each (ten
mismatch samples at three corners) stepped at most 20 ps through 2 us at 1 uA. Those 1 uA runs
now step at most 100 ps, which gives the same rate to 0.03% (13.0823 against 13.0787 MHz at ss,
sample 1) and a compression 0.025 points lower (10.211 against 10.235%), in about a third of
the time. The two benches with the logic in Icarus now step at most 250 ps (``system``) and 1 ns
(``system_range``); with 50 ps ``system`` gives the same count and READY's time to 0.01 ns at
tt (1730.18 against 1730.19 ns). An earlier reading of these runs, which took each run folder's
first file as the run's start, had put the co-simulation benches at half an hour each; the
folders are written when the run is queued, and from ``run.log.cmd`` on the runs took at most
0.3 and 2.1 minutes. With these steps, and the low-light rows first among the project's rows so
that the monotonic sweep starts earlier, CI on 85e7226 took 1894 s, the main configuration 1583 s
of it, still above 30 minutes; the monotonic sweep's single run of 11.3 minutes ends that
configuration. This is listed in ``signoff/pending``.

The precharge ran short at the low supply
-----------------------------------------

The RANGE = 1 grid points (``make grid-range`` on eac996e, extracted core) put the model 12.9%
from the loop at 1 nA and 57% at 10 pA at tt with res and cap low, 1.62 V and 27 C, where the
loop ran at 437 kHz/nA against 242 at 1.8 V, and 30% at 10 pA at ss, 1.62 V and 27 C with
nominal res and cap. CI's corners did not see it: ss there has res and cap high, which gives
the longest pulse. The one-shot timed its pulse from Q alone, while the precharge came on only
after PKB had risen and passed its six-stage loop-back. At 1.62 V with a short RC that chain
took the whole pulse: Q fell 1.9 ns after it rose, PCB reached only 0.33 V and for under 0.5 ns,
and M rose to 1.44 V instead of 1.62 V, so each packet held about half its charge and followed
the gates' timing instead of C_p. At 10 pA the slow TRIG edge shortened the precharge further.
The timing ramp's discharge device now has a second NMOS in series, gated by PKBD, so that in
RANGE = 1 the ramp starts only when the precharge comes on and the precharge always has the RC
time. PKBD is high in RANGE = 0 and in power-down, where the device is simply on. With it, in
its final order below, the model is within 0.22% at the first crossing and 0.29% at the second
(``make grid-range`` on 85e7226, extracted core), and the row
``model_r1_crossing`` in ``signoff/petlux_core.toml`` holds both crossings in CI. Drawing it
took a seventh track in the rows' channel for PKBD, which rises beside the discharge device,
and the core grew by 0.4 um in height.

After the change ``make characterise-range`` (afd8e4b) reads the model 3.93% from the loop at
100 nA at ff, the top of the range, where it read 1.6% before: the loop's charge per period
there is 2.2% below the packet of the held-node deck. From 10 pA to 30 nA at ff and at every
current at tt and ss it stays within 1.1%. On 85e7226, with the device's final order below, it
reads 4.08% there and within 0.92% elsewhere. The cause at 100 nA is not traced, and the sweep's
row is listed in ``signoff/pending``.

The first order of the new discharge device locked the loop at 10 pA
--------------------------------------------------------------------

The first cut of that change put the PKBD device between the Q device and VSS. In CI on
91aef28 the RANGE = 1 sweep at ff, 1.98 V and 70 C stopped after its third pulse at 10 pA
(``range_monotonic``, no fifth pulse in 4.8 ms) while the node ran down to 1.26 V. At 10 pA TRIG
rises over microseconds, and Q rose slowly too. The packet switch's chain answered a Q still
near 0.8 V, HOLD then took TRIG away, and with its source lifted by the device below it the Q
device could no longer pull D through DONE's threshold: Q settled at 0.80 V, D at 1.32 V and
DONE at VSS, with the precharge on and no pulse. The PKBD device now sits between the resistor
and the Q device, whose source stays on VSS as before the change, and the same sweep at ff
gives 3173 Hz at 10 pA and runs to 10 uA (``signoff sim signoff/petlux.toml range_monotonic`` at
ff and ss on the circuit of 85e7226). The grid, crossing and characterisation runs were made
again on 85e7226, and the datasheet and the crossings record give those.
