# Petlux

Petlux is a SKY130 hard macro that turns the photocurrent of an on-die tap photodiode into a
pulse rate and a 16-bit window count, for optical-power monitoring in transceiver chips. It
covers 1 nA to 1 uA with a full-scale rate above 12 MHz, and it wakes from power-down in about
100 ns, so it can follow a link's power-saving states.

The converter is an inverter-based current-to-frequency converter. The photocurrent discharges
the integration node from VDD. When the node reaches the trip point of a current-starved
pfet_01v8_lvt inverter, an RC one-shot fires a pulse of about 1.7 ns that resets the node to
VDD. Each pulse removes a charge packet of C_int times the trip swing, so the rate is

    f = I / (C_int * dV + I * t_dead)

where the dead time t_dead is the detector delay plus the reset width. At 1 uA the dead time
compresses the rate by 7 to 13%, which the model corrects.

```
   IPD ---+------------------------------+
          |                              |
    petlux_integ                    petlux_det                 petlux_oneshot
    reset PMOS + dummy, MIM  --->   lvt input, footer  --TRIG-->  latch + RC     --RST--> petlux_obuf --> PULSE
          ^                         starved by NB                   |                        ^
          +-------------------------- RSTB -------------------------+                        |
                                                                                            PD
   IBIAS --> petlux_bias --NB--> detector footer          (petlux_core = integ + det + oneshot)

   PULSE, CLK, PD, WSEL[1:0] --> petlux_ctrl (SystemVerilog) --> COUNT[15:0], OVF, READY
```

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make run` | Simulates the whole converter at the typical corner and prints the rate from 1 nA to 10 uA and the window count of the circuit with its logic. |
| `make test` | Builds the logic, runs the logic testbenches, then `signoff run signoff/petlux.toml`, and prints `signoff/pending`. |

`.ci/run` installs what these need and calls `make test`.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| IPD | analog input | photodiode cathode and integration node (the photocurrent flows out of the pin) |
| IBIAS | analog input | 5 uA reference current, sunk while PD is low |
| PD | digital input | power-down, active high and asynchronous, also resets the logic |
| CLK | digital input | bench clock, 1 to 50 MHz |
| WSEL[1:0] | digital input | static window select, 2^(6+3*WSEL) CLK cycles (64, 512, 4096 or 32768) |
| PULSE | digital output | one pulse per integration period, low while PD is high |
| COUNT[15:0] | digital output | pulses in the last complete window, saturating at 65535 |
| OVF | digital output | the last complete window held more than 65535 pulses |
| READY | digital output | COUNT holds a complete window since PD fell, low while PD is high |

PD must be pulsed once VDD is valid before COUNT, OVF or READY are used, because nothing else
resets the logic. PULSE runs without it. While PD is high the macro sinks no IBIAS current, and
VDD carries the photocurrent through the held reset switch, so the power-down current is
specified dark.

## Blocks

| Block | File | Function |
|---|---|---|
| petlux_integ | `cells/petlux_integ.spice` | pfet_01v8 reset switch (4/0.35 um), half-size dummy, 40 fF cap_mim_m3_1 |
| petlux_det | `cells/petlux_det.spice` | pfet_01v8_lvt input (10/0.5 um) against a 10 uA footer, cleared by RST, gated by PD |
| petlux_oneshot | `cells/petlux_oneshot.spice` | reset-dominant latch set by the level of TRIG, timed by res_high_po and cap_mim_m3_1 |
| petlux_bias | `cells/petlux_bias.spice` | power-gated mirror from IBIAS, common-gate input |
| petlux_obuf | `cells/petlux_obuf.spice` | PULSE driver for 100 fF, held low by PD |
| petlux_core, petlux | `cells/petlux_core.spice`, `cells/petlux.spice` | the levels above, with estimated wire loads |
| petlux_ctrl | `rtl/petlux_ctrl.sv` | window counter and wake sequencing |

The benches are plain ngspice decks in `benches/`. Every whole-circuit deck includes
`benches/frame.inc`, which holds the bench models of the outside world: the photodiode's 50 fA
dark current and 30 fF, a 5 uA IBIAS source with 1.8 V compliance, 10 MOhm and 0.5 pF, PD through
1 kOhm, 100 fF on PULSE and 1 Ohm in the supply. The design review is in
`doc/design_review.rst` and the failures met during design in `doc/failures.rst`.

## Tools

The project needs these tools on the PATH: `signoff`, ngspice 45 (with XSPICE d_cosim and its
Icarus code model), Icarus Verilog, yosys, GNU make and Python 3 with the packages in
`requirements.txt`. The kit is sky130A under `$PDK_ROOT`. `signoff` is the project's sign-off:
only a last line of SIGNOFF PASS is signed off, and rows not yet met are listed in
`signoff/pending`.
