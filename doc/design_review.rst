Design review
=============

The plan was reviewed before the first circuit was drawn, and a second reading of the plan
added two more cases. Each entry below is a case that failed on the plan as written. The table
gives the fix that the design took and the run that shows it. Figures named in the last column
come from the schematic benches in ``signoff/petlux.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reset switch drops channel charge and gate feedthrough on the node when it opens,
       so each ramp started 30 to 70 mV above VDD and every charge packet was 5 to 16% larger
       than C_int times the trip swing.
     - high
     - A half-size dummy on the node is turned on one gate delay after the switch opens and
       takes the charge back. What is left is part of V_start, which the model measures at
       each corner.
     - ``reset`` bench (``reset.pedestal_mv``), ``rate_1u``, the model rows
   * - The dead-time budget was set at the typical corner, but compression binds at ff with low
       capacitance, where C_int dV is smallest.
     - high
     - Dead time is budgeted and printed per corner (``transfer.t_dead_ns``), and the rate budget
       is set at ss with high capacitance.
     - ``compression_1u`` at ff, ``rate_1u`` at ss
   * - A standard pfet_01v8 detector input trips near 1 V below VDD at ss, which leaves about
       10.6 MHz at 1 uA. No PMOS has a zero-TC point near the intended bias.
     - high
     - The input is a pfet_01v8_lvt of 10/0.5 um in weak inversion at about 10 uA, and its trip
       is measured by a forced sweep at every corner.
     - ``trip`` bench (``trip.dv_v``), ``rate_1u`` at ss
   * - An edge-triggered one-shot stalls with the node at 0 V after an overload or at power-up,
       because TRIG never falls again.
     - high
     - The one-shot is a reset-dominant latch set by the level of TRIG, and the detector output
       is cleared for the length of every reset pulse, so TRIG is re-evaluated after each one.
     - ``startup``, ``overload`` (``overload.rate_err_pct``), ``monotonic`` up to 10 uA
   * - With PD high the held switch carries the photocurrent from VDD, so a power-down current
       taken with light reads 1 to 10 uA.
     - high
     - ``powerdown.ivdd_na`` is taken in a dark phase only. The light phases count pulses.
     - ``pd_current``, ``pd_no_pulse``
   * - The first COUNT after wake-up was taken against the reset value and held the pulses of the
       settle time (28 instead of 23 at tt, 1 uA, 50 MHz).
     - high
     - The Gray count is sampled at the start of the first window too, and READY rises at the
       end of that window.
     - ``system`` bench (``function_tt``, ``function``), logic testbench first-window check
   * - The bias was promised within 1% at 100 ns, but at ff the second trip comes 60 to 70 ns
       after PD falls, and a 4% error in NB moves the first period by about 3.5%.
     - medium
     - The footer current must be within 2% of its final value 50 ns after PD falls. The bias
       input is a common-gate PMOS that is also the power switch, so the IBIAS pin settles
       through its 1/gm rather than through the diode.
     - ``bias`` bench (``bias.settle_ns``), ``wake_first_period``
   * - The leakage-to-rate figure was 50 times too small and had the wrong sign. Leakage charges
       the node towards VDD, so each pA lowers the rate by about 20 Hz (30 Hz at ff).
     - low
     - The model takes the leakage averaged over the integration swing, not the row's largest
       magnitude.
     - ``leak_int``, ``model_1n`` (``model.err_1n_pct``)
   * - The one-shot fires again if TRIG is still high when its pulse ends. A TRIG that falls
       later than the pulse (mismatch, slow corner, short RC) gives two pulses per packet, and
       rate, compression and the count all still pass with a doubled reading.
     - high
     - The detector node is pulled low by RST for the whole pulse, so TRIG falls within a few
       hundred ps of the pulse start at every corner. The rate and transfer benches count the
       trip crossings at IPD and print the pulses that had none.
     - ``fullscale.extra_pulses`` and ``transfer.extra_pulses`` on every mismatch sample
   * - Nothing resets the logic when the supply rises with PD low, so READY can come up high
       with a random COUNT.
     - medium
     - PD must be pulsed once VDD is valid before COUNT, OVF or READY are used. The pin table
       states it. PULSE does not depend on it.
     - pin table in the README; ``logic_reset`` checks the outputs after a PD pulse
   * - The one-shot latch has two stable states at the power-down operating point, so it can
       come up set and fire one internal reset while PD is high.
     - low
     - PD clears the latch through a third device in its NOR. The latch's Q is a port of the
       one-shot, so benches probe it by one name on the schematic and the extracted core.
     - ``powerdown.rst_pulses`` (project row ``pd_no_reset``) at every corner
   * - The reset pulse is set by a poly resistor and a MIM, while the switch that it must
       settle is a transistor. Slow transistors with low res and cap, or fast ones at 1.62 V
       and 70 C, leave the node 1.7 to 4.2 mV short of VDD when the switch opens.
     - medium
     - The switch is L 0.25 um, which settles both cases under 0.5 mV.
     - ``make crossings`` (``doc/crossings.rst``), project row ``reset_settle_low_supply``

Review of the drawn macro and the count under bright light
----------------------------------------------------------

With the core drawn and the specification met, the plan for the rest of the macro and the logic
was reviewed the same way. These are the cases it found.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - IPD is the gain. Each fF of top-level wiring on it lowers the full-scale rate by about
       1.1%, and 12 fF uses up the rate margin at ss. Estimated wire loads hid what the drawn
       top would add.
     - high
     - The core is placed with its integration capacitor at the IPD pin, which is a met4 stub
       straight onto the top plate, and no switching wire runs beside it. The benches take the
       top's wiring from the extraction of the drawn macro (0.12 fF on IPD).
     - ``macro_rate_1u`` on the extracted macro, ``rate_1u`` and the model rows with the top's
       wiring
   * - The window counter was timed for a 40 MHz PULSE, but the front end makes 215 to 414 MHz at
       100 uA and up to 516 MHz at 1 mA (ff, 1.98 V, 0 C). A counter that misses edges reads low
       with OVF clear, the one answer an optical-power monitor must never give.
     - high
     - A 4-bit Johnson prescaler on PULSE, timed at the least period with 15% room, clocks a Gray
       upper count every fourth pulse. The ``bright`` bench measures the least period and pulse
       widths of the drawn macro, and the SDC's PULSE clock is those figures divided by 1.15.
     - ``bright_*`` rows, ``slack_slow``, ``slack_fast``, ``width_slow``, ``width_fast``,
       ``logic_bench`` and ``gate_bench`` cases down to 1.82 ns
   * - The 24-bit pulse count wraps at 512 MHz in the longest window at a 1 MHz CLK, so a window
       could read low with OVF clear.
     - high
     - The clk domain adds each cycle's increase into a 17-bit window sum that stops at 65536, so
       no window can wrap whatever its length.
     - testbench cases with saturation at the high rate (``logic_bench``, ``gate_bench``)
   * - A divided clock that is not declared leaves its registers untimed, and the Gray bound
       covered only the registers of the pulse clock.
     - medium
     - The upper clock is a generated clock on a named kit XOR gate, and the crossing bound
       covers every register of pulse and upper. Prescaler and upper count together form one
       code that the clk domain rebuilds within 1 LSB, with the upper count's parity checked
       against the prescaler.
     - ``slack_slow``, ``slack_fast``; ``gate_bench`` on the netlist with the slow-corner SDF
   * - After PD falls the first PULSE edge can come about 2 ns later at 100 uA, so the pulse side
       may leave reset with an edge in flight.
     - medium
     - PD reaches every pulse-side register within 1.2 ns (a bound in the SDC), and at the first
       edge only the first Johnson bit has a new value, so every outcome is a state of the
       prescaler's cycle. The clk side's 16 settle cycles absorb it.
     - testbench cases with PD pulsed under light, on the RTL and the routed netlist
   * - In power-down the bench's IBIAS source drives the pin to its 1.8 V compliance, above a
       1.62 V supply, and the bias input's p+ diffusion then returns 0.11 nA into VDD.
       ``pd_current`` has only an upper limit, so a larger reverse current would pass it.
     - low
     - The pin table states that IBIAS must stay between 1.22 V and VDD, in power-down too.
     - project row ``pd_reverse_current``; ``doc/crossings.rst``

Review of the gain over temperature and supply
----------------------------------------------

A monitor reads its photocurrent through the gain, so the plan to characterise that gain and
correct it was reviewed the same way, with the figures of a run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The gain at 10 nA rises 18 to 27% from 0 to 70 C and about 3.5% from 1.62 to 1.98 V, and
       neither figure was stated. The model took one temperature and supply per corner, so it
       could not correct a reading with the die temperature.
     - high
     - The gain is characterised at 0, 27 and 70 C and at 1.62, 1.8 and 1.98 V for each
       process, and the datasheet states each coefficient. The model interpolates its block
       parameters in temperature and supply, and its API takes both.
     - ``make grid`` (``grid_rate_1u``, ``grid_model``), the off-grid row ``off_grid_model``
       with the process known
   * - The specification's corners tie the MOS process to res and cap (ss with high, ff with
       low), so a gain measured once cannot tell a slow MOS process from a large capacitor,
       and a correction that needs the process cannot be used on a part. With the typical
       coefficient alone, a part calibrated at 27 C reads up to 3.1% off at ff and 2.0% at ss.
     - high
     - The grid characterises the MOS process apart from res and cap (ss, tt and ff at nominal
       res and cap, tt with both high and with both low). The model takes one calibration
       count at a known current, temperature and supply, places the part on the ss-tt-ff line
       by it, and corrects every later reading without being told the process. The datasheet
       states the error left for each process.
     - off-grid rows ``off_grid_calibrated_*`` against each process's stated error (tt and ff
       listed in ``signoff/pending`` at 0.11 and 0.21%, the res-cap corners at 0.58 and 0.78%
       against the 0.5% aim)
   * - A zero-TC bias for the detector input would need a |Vgs| of 1.4 V or more, far beyond
       the 0.8 V swing that the rate at ss allows.
     - medium
     - No temperature target is set on the circuit. The input's |Vgs| is swept against
       temperature over its current density, and a footer current that cuts the coefficient
       by a third (about three times the present one) breaks the rate at ss and the 0.8 V
       swing row, so the bias is unchanged.
     - ``vgs`` bench in ``make grid`` (``vgs_falls``), datasheet design notes

Review of the macro with its logic
----------------------------------

Putting the routed window logic inside the drawn macro was reviewed by reading the plan and the
project's records, with the kit's Liberty figures for the clock energy, before the logic moved.
A later review of the drawn macro added the prescaler's states off its cycle and the voltage on
IPD under bright light. The rows named below are in ``signoff/petlux_macro.toml`` unless another
file is given.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Each flip-flop takes about 0.04 pJ on its clock pin every cycle, so 110 of them on a
       50 MHz CLK would draw about 0.13 mA, thirty times the analog part, in power-down too.
     - high
     - The clk domain samples the pulse count and adds it into the window sum once every 64
       cycles, behind two kit clock gates, and only the reset synchroniser and a 6-bit phase
       counter see every CLK edge. A third gate stops CLK while PD is high and drives those
       flops and the two gates itself, with no clock buffer between.
     - ``macro_pd_stopped_ua`` and ``macro_pd_clocked_ua`` at every corner, on the whole
       extraction; ``macro_active_ua`` at tt (ss and ff printed) in
       ``characterise/petlux_macro_active.toml``, out of CI because one run takes more than
       30 minutes; the logic testbenches in RTL and on the routed netlist
   * - Magic joins every p-tap into one substrate node, so LVS of the whole macro would match
       even with no metal from the logic's ground to VSS.
     - high
     - The substrate-cut marker (81/53) covers the logic's die, so its taps get a node of their
       own and only the metal of its grid reaches VSS.
     - LVS of ``petlux`` against the analog schematics and the routed logic's CDL netlist
   * - The stock grid puts straps and pins on met5, which would block the chip's grid over the
       whole macro, while a free met5 lets chip wires cross IPD. The LEF had no antenna areas.
     - high
     - The logic's grid has met1 rails and one pair of met4 straps, which run the height of the
       macro and are its VDD and VSS pins, and the routes stay at or below met4. The LEF
       obstructs met5 over the analog part with 5 um of margin and gives every signal pin the
       gate and diffusion area that the flat extraction finds on it.
     - LEF check of ``petlux``; ``build/layout/petlux.lef``
   * - The loop had never run beside the switching logic on the same supply.
     - medium
     - The logic's spare rows are filled with decap cells. A run on the whole extraction starts
       the node just above the trip at the 1 nA slope and compares the crossing with CLK at
       50 MHz, at four phases, against CLK stopped.
     - ``characterise/petlux_trip_shift.toml`` and ``characterise/trip_shift.py``, out of CI
       (``doc/trip_shift.rst``; datasheet, "Trip with the logic running"): at most 0.029% of
       the 1 nA period at tt and 0.038% at ff, against 0.1%
   * - A flow that must end before any layout check, and a flow bench that reruns it beside
       the whole macro's LVS, would push CI past 30 minutes and empty the files that LVS reads.
     - medium
     - The analog part and the benches' wiring do not depend on the flow. The flow runs once,
       on a branch with the macro's assembly and its configuration beside the analog
       configurations, and holds a lock while it runs. The ``flow`` bench waits for that lock
       and reads the run of the present sources.
     - ``make test``, ``flow/run_flow.py``
   * - The Johnson prescaler's eight states off its cycle formed a second cycle, so an upset
       left every later window wrong, with OVF clear, until the next PD.
     - high
     - The feedback !j3 & (j1 | !j2) leads every state off the cycle back within five steps,
       and it meets the least PULSE period at the slow corner, with 0.014 ns to spare. The
       upper count skips a step whose parity would disagree with the prescaler, which mends
       their pairing.
     - testbench cases that force each off-cycle state (``logic_cases`` in RTL,
       ``gate_zero_delay_cases`` on the routed netlist, ``signoff/petlux.toml``), planted fault
       ``prescaler_no_return``
   * - At 1 mA the photodiode holds IPD near -1.6 V, about 3.6 V across the lvt input's gate
       oxide at 1.98 V, and the datasheet gave no rating.
     - medium
     - The datasheet gives absolute maximum ratings, with the photocurrent above which IPD
       leaves VSS - 0.3 V to VDD + 0.3 V at some corner.
     - ``characterise/petlux_absmax.toml`` (datasheet, "Absolute maximum ratings")

Review of the low-light range
-----------------------------

The plan for the second range, a packet capacitor behind the RANGE pin, was worked by hand at
the worst corners before it was drawn. These are the cases it found. The rows are in
``signoff/petlux.toml``, and the figures come from the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A precharge switch in series with the reset switch would carry every RANGE = 0 reset.
       At ss, 1.62 V and low res and cap it would leave about 20 mV of the reset unsettled,
       and a precharge wide enough to avoid that holds some 70 fC of channel charge.
     - high
     - The reset switch stays on VDD and carries every RANGE = 0 reset. In RANGE = 1 its gate
       is held off while PD is low, and a separate packet switch joins M to IPD.
     - every RANGE = 0 row on the extraction (``rate_1u``, ``reset_settle``,
       ``reset_pedestal_*``)
   * - With the precharge held off while RSTB is low, the node and M would float in
       power-down in RANGE = 1 and reach VSS within 2 us at 100 nA.
     - high
     - PD holds the node through the reset switch in both ranges (RSTB = not (PD or Q and not
       RANGE)), with the precharge on and the packet switch off.
     - ``range_pd_hold`` (IPD within 50 mV of VDD at 1 and 10 uA), ``range_pd_no_pulse``,
       ``range_pd_current``
   * - Above about 1.2 uA at ss the packets cannot keep up, and nothing would return the
       photocurrent. IPD would run far below VSS.
     - high
     - An nfet clamp of 4/0.5 um from VDD to IPD, its gate on the detector's bias NB, holds IPD
       near -0.13 V in overload and leaks well under a pA at the node's levels.
     - ``range_ipd_30u``, ``range_monotonic`` (saturation current printed), ``range_leak``
   * - Each switch's channel charge is a large part of a 5 fC packet. A dummy sized for the
       RANGE = 0 case would leave about 0.5 fC at RANGE = 1's own voltages, which does not
       scale with the swing and moves with temperature.
     - medium
     - Both new switches carry dummies sized at M near VDD and the node near the trip, and the
       packet switch sits with its dummy in a well of its own on M. RANGE = 1 has its own
       points in the grid.
     - ``range_packet`` (the packet against C_p times its swing, with mismatch),
       ``range_gain_ratio``, and ``model_r1_10p``, ``model_r1_1n`` and ``model_r1_30n``, whose
       dV1 comes from a packet into a held node with both switches' charge in it; the RANGE = 1
       grid points of ``make grid`` (``make grid-range``)
   * - The first discharge in RANGE = 1 lasts several steady periods. At 20 nA, WSEL 0 and
       50 MHz it outlasts a window, so a window opened at PD would publish one or two pulses
       against four or five.
     - high
     - In RANGE = 1 the first window opens at the first PULSE after the settle time, and the
       dark is declared only after 8192 CLK steps without a PULSE, when READY rises with
       COUNT 0.
     - ``range_count`` at 100 nA and 20 nA with the logic in co-simulation; logic testbench
       cases for the dark and for a change of RANGE in each direction
   * - Once drawn, the range's devices and wiring on IPD lowered the rate at ss, so 44 fF
       outside the macro no longer met 12 MHz.
     - medium
     - The datasheet allows the benches' 30 fF photodiode.
     - ``rate_1u`` at ss
