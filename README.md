# Petlux

Petlux is a SKY130 hard macro that turns the photocurrent of an on-die tap photodiode into a
pulse rate and a 16-bit window count, for optical-power monitoring in transceiver chips. It
has two ranges, chosen by the static RANGE pin. With RANGE low it covers 1 nA to 1 uA with a
full-scale rate above 12 MHz, and it gives its second pulse 79 to 153 ns after leaving
power-down, so it can follow a link's power-saving states. With RANGE high each pulse returns a
small packet of charge from a second capacitor instead of resetting the node, which raises the
gain 9.4 to 17.9 times (9.43 at ss, 10.95 at tt, 16.0 at ff at least, at 1 nA with mismatch)
and gives at least 1.44 kHz at 10 pA, for 10 pA to 100 nA (extracted analog part, run N: CI on
a clean clone of 85e7226).

The macro that a chip places is `petlux`, 80 x 172.965 um. It holds the drawn analog part
(`petlux_analog`: converter core, bias and output buffer) and the window logic (`petlux_ctrl`,
routed by the stock OpenROAD flow) with every pin: IPD, IBIAS, PD, RANGE and PULSE on the left edge,
CLK, WSEL[1:0], COUNT[15:0], OVF and READY on the bottom edge, and VDD and VSS as met4 straps
the height of the macro. Its LEF is `build/layout/petlux.lef`, written by `make macro`.

The converter is an inverter-based current-to-frequency converter. The photocurrent discharges
the integration node from VDD. When the node reaches the trip point of a current-starved
pfet_01v8_lvt inverter, an RC one-shot fires a pulse of about 1.5 ns that resets the node to
VDD. Each pulse removes a charge packet of C_int times the trip swing, so the rate is

    f = I / (C_int * dV + I * t_dead)

where the dead time t_dead is the detector delay plus the reset width. At 1 uA the dead time
compresses the rate by 9 to 13%. A behavioural model in Python, with its parameters taken from
block simulations of the extracted core at each corner, describes the transfer and corrects it.
The datasheet is `doc/datasheet.rst`. Its absolute maximum ratings allow 30 uA of photocurrent,
below the 32 to 35 uA at which IPD leaves VSS - 0.3 V at ss, 1.62 V and 0 C (extracted macro,
`characterise/petlux_absmax.toml` and `characterise/absmax_threshold.py` on commit 18f838a).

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

The figures below come from run O: `.ci/run` with `CI=true` and an empty HOME on a clean clone of
commit 2043986, whose circuit is that of 85e7226, the present one with the low-light range. It
exited 0 in 2145 s, above the 30 minutes that CI aims at (listed in `signoff/pending`), with
SIGNOFF PASS on the four drawn analog levels and the whole macro (DRC, LVS, extraction, LEF and
its two power-down rows) and SIGNOFF OPEN on `signoff/petlux.toml`: 64 of 65 rows met, the
RANGE = 1 monotonic row open as listed, and the six planted faults caught. Run N, CI on 85e7226
itself, gave the same figures wherever its record holds them. The RANGE = 1 rows are in the
datasheet's "Low-light range".

Every bench of the whole converter simulates the extracted core, bias and buffer (Magic,
capacitance only), joined by the analog top level's extracted wiring. Benches that hold a part
of the core alone (leak, trip, jitter) stay on the schematic. Rows with mismatch run 10
fixed-seed samples at each corner. The corners are tt 1.8 V 27 C, ss 1.62 V 0 C with high res
and cap, and ff 1.98 V 70 C with low res and cap. The earlier runs, the figures that only they
record and the longest benches of each run are in [doc/runs.rst](doc/runs.rst).

| Row | Limit | Worst | Where | Typical (tt) | Netlist | Status |
|---|---|---|---|---|---|---|
| rate_1u, pulse rate at 1 uA | at least 12 MHz | 12.81 MHz | ss, sample 5 | 17.09 to 17.89 MHz | extracted macro | met, 6.8% margin |
| macro_rate_1u, the same on the analog part's own configuration | at least 12 MHz | 12.97 MHz | ss | 17.34 MHz | extracted analog part, flat | met |
| compression_1u, at 1 uA against the 10 nA slope | at most 15% | 13.26% | ff, sample 8 | 9.89 to 10.93% | extracted macro | met, 1.74 points margin |
| leak_int, integration node leakage | at most 50 pA | 0.79 pA | ff | 0.005 pA | schematic | met |
| wake_second_pulse, after PD falls at 1 uA | at most 1000 ns | 153 ns | ss | 115 ns | extracted macro | met |
| wake_first_period, against the settled period | at most 2% | 0.004% | ss | 0.003% | extracted macro | met |
| pd_current, dark, PD high | at most 100 nA | 0.60 nA | ff | 0.16 nA | extracted macro | met |
| pd_no_pulse, at 1 uA and 10 uA with PD high | 0 pulses | 0 | all | 0 | extracted macro | met |
| active_current at 100 nA | at most 30 uA | 4.93 uA | tt | 4.93 uA | extracted macro | met |
| function_tt and function, window count error | at most 1 LSB | 0 LSB | all | 0 LSB | extracted macro, logic in Icarus | met |
| monotonic, least ratio of successive rates, 1 nA to 10 uA | at least 1 | 2.28 | ff | 2.38 | extracted macro | met |
| startup, second pulse after the supply ramp | at most 5 us | 0.81 us | ss | 0.69 us | extracted macro | met |
| logic_bench, self-checking testbench | 0 failures | 0 |  | 0 failures, with the prescaler upset cases | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 |  | 0 | RTL | met |
| jitter, estimated from .noise (stretch) | below 1% | 0.12% | ff | 0.08% | schematic, estimate | met |
| model_1n, model against the loop at 1 nA | within 3% | 0.098% | ff | 0.004% | model and extracted macro | met |
| model_100n, at 100 nA | within 3% | 0.071% | ff | 0.037% | model and extracted macro | met |
| model_1u, at 1 uA | within 3% | 0.064% | tt | 0.064% | model and extracted macro | met |
| linearity after correction, 7 currents from 1 nA to 1 uA (stretch) | within 0.5% | 0.088% | ss | 0.044% | model and extracted macro | met |
| flow_routed, route and antenna violations | 0 | 0 |  |  | stock flow | met |
| slack_slow, slack_fast, 5% derate | at least 0 ns | 0.021 and 0.106 ns |  |  | stock flow | met, 21 ps at the slow corner |

The rate at ss and the compression at ff move against each other through the integration
capacitor, so both keep margin on the extracted macro: 6.8% on the rate and 1.74 points on
compression. The macro also sinks the 5 uA IBIAS reference while awake. The jitter estimate
integrates the detector's input-referred noise up to the detector's own -3 dB bandwidth at the
trip, adds the kT/C reset noise of the node, and is 0.08% at tt. The photocurrent's own shot
noise, 1/sqrt(N) for the N electrons of a packet, is 0.18% of a period at tt (0.16 to 0.23% over
the corners). It belongs to the input and is not part of the estimate.

The project's own rows (pulse integrity, resets, recovery and the bright-light periods) and the
planted faults' effects are listed for run O in [doc/runs.rst](doc/runs.rst). The whole macro's
rows are in "Layout" below.

The model rows run `model/bench.py` at each corner. It takes the model's parameters from block
decks on the extracted blocks (`benches/model`: a forced trip sweep, open-loop ramps for the
node's capacitance and the detector delay at each current, and the one-shot's reset for the
reset width and the ramp's start), with the top level's wiring on the core's ports, and only
then runs the whole loop at seven currents from 1 nA to 1 uA to compare. Outside CI, `make
characterise` takes the same comparison from 100 pA to 10 uA (`doc/characterisation.rst`).

In RANGE = 1 the model is

    f1 = I_net1 / (C_p * dV1 + I_net1 * (t_det + t_pk) * C_p / (C_p + C_node))

because the packet switch joins M to the node between pulses, and each pulse precharges M and
shares it back. `model/bench.py --range 1` (the `model_range` bench) takes C_p and dV1 from two
packets into a node held just above the trip, so that the switches' charge is in dV1, t_pk from
the same deck, C_node and t_det from ramps near the trip, and the leakage where the node sits,
all on the extracted core; then it runs the loop in RANGE = 1 at 10 pA, 1 nA and 30 nA. The model
is within 0.92% of the loop at every corner in run N (rows `model_r1_*`), and `make
characterise-range` on 85e7226 holds it within 0.92% from 10 pA to 30 nA at the three corners;
at 100 nA at ff it reads 4.1% low, which is listed in `signoff/pending`
(`doc/model_sweep_range.rst`, `doc/petlux_rate_range1.png`).

## Temperature and supply

The gain is 1/(C_node dV), and the swing is one |Vgs| of the lvt input, which falls 1.64 mV/K at
every process, so the gain rises with temperature. `make grid` characterises it at five
processes, with the MOS process apart from res and cap, each at 0, 27 and 70 C at 1.8 V and at
1.62 and 1.98 V at 27 C, on the extracted macro. The grid run of `make grid` on commit e90b84a
gave these figures for the gain at 10 nA, the same as run J's. Both runs are of the core before
the low-light range, and the grid has not been held against the delivered core, so this table
and the grid's figures below are of that earlier core.

| Process | Gain at 27 C, 1.8 V | Temperature coefficient | 0 to 70 C | Supply | Error after calibration | One point only |
|---|---|---|---|---|---|---|
| ss, nominal res and cap | 17.42 kHz/nA | +2390 ppm/K | +17.8% | +8.0 %/V | 0.10% | 0.08% |
| tt, nominal res and cap | 20.45 kHz/nA | +2832 ppm/K | +21.3% | +9.6 %/V | 0.07% | 0.05% |
| ff, nominal res and cap | 24.70 kHz/nA | +3486 ppm/K | +26.6% | +11.5 %/V | 0.12% | 0.10% |
| tt, res and cap high | 19.32 kHz/nA | +2844 ppm/K | +21.4% | +9.5 %/V | 0.07% | 0.86% |
| tt, res and cap low | 21.58 kHz/nA | +2820 ppm/K | +21.2% | +9.7 %/V | 0.07% | 0.92% |

The model holds a parameter set from the block decks at each of those 25 points
(`model/petlux_grid.json`), with tables from 100 pA to 10 uA, interpolates in temperature and
supply, and takes the die temperature and supply in `rate`, `current_from_rate` and
`current_from_count`. It raises an error outside the temperature, supply and current that the
grid covers. Two counts at known currents (100 nA and 1 uA) at a known temperature and supply
calibrate a part without its process, and the last two columns are the error left over the
grid's points at 10 nA, 100 nA and 1 uA after that calibration and after one count at 100 nA
alone. Off the grid the model with the process known holds the loop within 0.25% up to 1 uA and
0.66% at 10 uA. The calibrated correction holds eleven off-grid points within 0.33% from 1 nA to
1 uA, four of them at processes that the grid does not hold (sf, fs, and the specification's
slow and fast corners with their res and cap), where one count left up to 0.79% at 1 uA. The
datasheet shows how to correct a count, and gives the supply current from 1 nA to 1 uA.

In RANGE = 1 the grid has its own points at the same 25 conditions (`make grid-range`, the
RANGE = 1 bench of `make grid`, on commit 85e7226, extracted core), with the model from each
point's block decks within 0.29% of the loop at 10 pA, 1 nA and 30 nA, and `model/petlux_grid_r1.json`
holds them. The gain at 1 nA rises 0.28 to 0.42 %/K and 14 to 20 %/V. One rate at 1 nA, 27 C and
1.8 V places a part on the MOS process line, and the correction with the die temperature and
supply then holds the loop within 0.07 to 0.33% at ss, tt and ff and within 1.71% at the res-cap
corners (`doc/grid_range.rst`).

A footer current about three times the present one would cut the coefficient by a third, but it
would raise the swing at ss above 0.8 V and the rate at 1 uA below 12 MHz, so the detector's
bias is unchanged.

Every row of the specification is built and met on the drawn analog part. `signoff/pending`
holds one row of the off-grid characterisation, out of CI: the calibrated correction at ff,
70 C and 1.98 V (0.21% at 1 uA) against the 0.1% that the one-point calibration left over ff's
grid points. It also holds the whole macro's active current with its logic running (32.9 uA at
tt against 30 uA, out of CI) and the macro's added wiring on IPD (0.10 fF on the analog part's
0.10 fF, against 0.12 fF allowed in all).

## Layout

![petlux layout](doc/petlux_layout.png)

The delivered macro, 80 x 172.965 um (13837 um^2, LEF of run N on 85e7226), is drawn by `layout/petlux.py`. It places the
analog part's GDS at the top left and the routed logic's GDS (`6_final.gds` of the flow) below
it as cells, and draws the few straight wires that join them in a 6 um channel: PULSE from the
buffer straight down onto the logic's pin and out to the left edge, PD from the left edge to the
logic and up to the analog part, IBIAS to the left edge, and the analog part's supplies across to
the straps. A VSS tap ring encloses the analog part. The logic's grid is met1 rails and one pair
of met4 straps, which the macro carries up past the analog part to its top as the VDD and VSS
pins, so the logic's current meets the analog part's only at the pins. The substrate-cut marker
(81/53) covers the logic's die, so that LVS must find the metal from the logic's ground to VSS.
`layout/lef.py` writes the LEF with each pin's antenna gate and diffusion area from the flat
extraction, and obstructs met5 over the analog part with a 5 um margin only.

| Part | Area | Share |
|---|---|---|
| Whole macro | 13837 um^2 | 100% |
| Window logic, the flow's die of 47 rows | 10547 um^2 | 76.2% |
| Analog part (core, bias, buffer) | 1653 um^2 | 11.9% |
| Channel, tap ring and straps | 1637 um^2 | 11.8% |

| Pin | Metal | Position (um, from the lower-left corner) |
|---|---|---|
| IPD | met4 | left edge, y 164.315 to 165.315 |
| IBIAS | met3 | left edge, y 135.29 to 135.59 |
| PULSE | met3 | left edge, y 134.29 to 134.59 |
| RANGE | met2 | left edge, y 133.59 to 133.89 |
| PD | met2 | left edge, y 132.89 to 133.19 |
| CLK | met2 | bottom edge, x 5.68 to 5.82 |
| WSEL[1:0], COUNT[15:0], OVF, READY | met2 | bottom edge, x 54.44 to 77.58, each 0.14 wide (the LEF gives each one) |
| VDD | met4 | strap, x 53.5 to 55.1, full height |
| VSS | met4 | strap, x 56.7 to 58.3, full height |

The figures are from the flow and `make macro` of run N (CI on a clean clone of 85e7226). The
macro passes DRC (KLayout and Magic), LVS against the analog schematics and the logic's CDL
netlist, extraction and the LEF check in `signoff/petlux_macro.toml` (run N). On IPD the macro adds 0.10 fF to the
analog part's 0.10 fF (flat extractions on 00d43e4), because the stub crosses the tap ring to
reach the edge.

| Whole macro's supply current (whole extraction) | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Power-down, dark, CLK stopped | at most 2 uA | 0.009 uA | 0.36 uA | 0.042 uA | `signoff/petlux_macro.toml`, run M |
| Power-down, dark, CLK at 50 MHz | at most 3 uA | 0.79 uA | 0.94 uA | 0.89 uA | `signoff/petlux_macro.toml`, run M |
| 100 nA, CLK at 50 MHz | at most 30 uA at tt | 32.9 uA, missed | 33.4 uA | 43.2 uA | `characterise/petlux_macro_active.toml`, 1f5cc87 |

| Split at tt | Analog part | Logic | Whole macro |
|---|---|---|---|
| 100 nA, CLK at 50 MHz | 4.74 uA | 28.2 uA | 32.9 uA |
| 100 nA, CLK at 1 MHz (scaled, not simulated) | 4.74 uA | 0.56 uA | 5.3 uA |
| Power-down, CLK at 50 MHz | 0.16 nA | 0.79 uA | 0.79 uA |
| Power-down, CLK at 1 MHz (scaled, not simulated) | 0.16 nA | 0.024 uA | 0.024 uA |
| Power-down, CLK stopped | 0.16 nA | 0.009 uA | 0.009 uA |

The analog part's figures are its own benches (`supply`, run J; `pd_current`, run O), and the
logic is the rest. The 1 MHz rows scale the logic's part at 50 MHz by 1/50. The active figure
misses 30 uA by 2.9 uA and is listed in `signoff/pending`; `doc/failures.rst` has the four
attempts. With CLK at 50 MHz the logic takes about 1.0 pJ a cycle.

With the logic clocked at 50 MHz beside the loop, the reset edge that ends a 1 nA period moves
by at most 0.029% of the period at tt and 0.038% at ff against CLK stopped, over four CLK
phases, against the 0.1% allowed (whole extraction; `make trip-shift`, `doc/trip_shift.rst`).

### Analog part

The analog part is drawn by four short klayout.db scripts, one for each block and one for its
top level. `layout/petlux_core.py` holds the drawing primitives (boxes, contacts, vias, rails,
finger strips and MIMs), and the bias and buffer scripts import them.
`layout/petlux_analog.py` reads the three block GDS files, places them as cells and draws what
joins them: NB from the bias to the detector footer, RST from the one-shot to the buffer, PD
from its pin to all three blocks, and the VDD and VSS straps.

![petlux_analog layout](doc/petlux_analog_layout.png)

`make layout-plot` writes the pictures of the macro, the analog part and the core
(`doc/petlux_core_layout.png`) from the GDS that `make layout` and `make macro` draw.

The core runs along the top. Its integration capacitor sits at the left end, and the IPD pin is
a short met4 stub at the macro's left edge straight onto that capacitor's top plate, so the top
level adds only 0.10 fF to the integration node and no switching wire runs beside it. Each fF on
IPD moves the rate by about 1.1%, which is why the core is placed this way. The bias and the
output buffer sit under the core, the bias below the detector footer so that NB drops straight
down on met3. RST and PD come down on met3 left of and across the one-shot's timing resistor
respectively. PD is static while the converter runs, so it may cross the resistor, while RST
stays clear of it. The supply straps run down the right edge on met3.

Inside the core the PMOS sit in one row under the VDD rail and the NMOS in a row above the VSS
rail, with six met2 tracks between them for the inner nets. The reset switch and its dummy stand
side by side, and a VSS track shields their IPD drains from RSTB and RSTD. The lvt input has four
fingers with X on the two inner drains. The detector footer is three fingers of 1/1 um, and the
bias diode in the bias block is one finger of the same size and orientation, with a dummy on
each side. The one-shot's timing MIM sits at the right end of the core, with its res_high_po
under the VSS rail.

| Figure | Value | Source |
|---|---|---|
| Analog part's outline | 48.645 x 33.99 um (1653 um^2) | `build/layout/petlux_analog.lef` |
| Core (with the packet capacitor and its switches), bias, buffer | 1249.6, 59.5 and 58.6 um^2 | sign-off of each block |
| Top-level wiring on IPD, NB, RST, PD and RANGE | 0.10, 0.75, 1.03, 4.6 and 5.3 fF | `make layout` (layout/top_wiring.py) |
| DRC (KLayout deck and Magic) | 0 errors on each block and on the analog part | sign-off of each configuration, CI on f49db9a |
| LVS (Magic and netgen) | match on each block and on the analog part | sign-off of each configuration, CI on f49db9a |

| Pin | Metal | Position (um, from the lower-left corner) |
|---|---|---|
| IPD | met4 | left edge, x 0 to 1.225, y 26.475 to 27.475 |
| IBIAS | met3 | bottom edge, x 7.305 to 7.605 |
| PULSE | met3 | bottom edge, x 14.355 to 14.655 |
| PD | met3 | bottom edge, x 25.365 to 25.665 |
| RANGE | met3 | bottom edge, x 33.615 to 33.915 |
| VDD | met3 | bottom edge, x 46.445 to 47.245 |
| VSS | met3 | bottom edge, x 47.845 to 48.645 |

These are the analog part's own pins, which the macro's top level joins. Its bottom-edge pins
are 0.6 um (signals) and 0.8 um (supplies) tall.

## Use

| Command | What it does |
|---|---|
| `make run` | Simulates the whole converter at the typical corner and prints the rate from 1 nA to 10 uA and the window count of the circuit with its logic. |
| `make layout` | Draws the core, bias and buffer and the macro's top level into `build/layout/`, writes the macro's LEF, and writes `build/layout/petlux_analog_wiring.spice`, the top schematic with the wiring of the drawn top level, which every bench of the whole converter includes. |
| `make macro` | Draws the delivered macro from the analog part and the last routed logic (`layout/petlux.py`), extracts it and writes its LEF, `build/layout/petlux.lef`. |
| `make test` | Builds the logic and the layout, runs the logic testbenches and the model's tests, then `signoff run` on the four drawn analog levels (`signoff/petlux_core.toml`, `petlux_bias.toml`, `petlux_obuf.toml`, `petlux_analog.toml`) and, on a branch beside them, the flow, the macro and its configuration (`make macro-branch`, `signoff/petlux_macro.toml`), beside `signoff/petlux.toml`, and prints `signoff/pending`. |
| `make crossings` | Runs the blocks' shortest benches at the crossings of the supply, temperature and process ranges (`crossings/petlux_crossings.toml`, about 17 minutes, kept out of CI). The record is in `doc/crossings.rst`. |
| `make layout-plot` | Writes the pictures of the drawn macro, analog part and core, `doc/petlux_layout.png`, `doc/petlux_analog_layout.png` and `doc/petlux_core_layout.png`. |
| `make model-test` | Runs the model's tests (pytest). |
| `make flow` | Takes petlux_ctrl through the stock OpenROAD flow with sky130_fd_sc_hd (`flow/`, about 5 minutes), writes its CDL netlist and prints the route violations, the slow and fast slacks and the gate-level testbenches' figures. `make flow-build` runs the flow alone, and `make flow-report` prints the figures of the present sources' run. `doc/flow.rst` has the settings. |
| `make flow-gatesim` | Runs the self-checking testbench on the routed netlist with the kit's cell models, after `make flow`. |
| `make macro-active` | Simulates the whole extracted macro at 100 nA with CLK at 50 MHz at the three corners and prints its supply current, with CLK stopped and running (`characterise/petlux_macro_active.toml`, 30 to 60 minutes a run). Kept out of CI. |
| `make trip-shift` | Starts the integration node 3 mV above the detector's trip at the 1 nA slope on the whole extracted macro, with CLK stopped and at 50 MHz in four phases, at tt and ff (`characterise/petlux_trip_shift.toml`), and writes the trip shifts to `doc/trip_shift.rst` (`characterise/trip_shift.py`). Kept out of CI. |
| `make characterise` | Compares the model with the extracted core from 100 pA to 10 uA at the three corners, records the wake-up trace and the supply current from 1 nA to 1 uA (`characterise/petlux_characterise.toml`), writes the datasheet's plots and `doc/model_sweep.rst`, and then runs `make grid`. Kept out of CI. |
| `make grid` | Takes the model's block parameters and the loop's gain at five MOS and res-cap processes, each at 0, 27 and 70 C at 1.8 V and at 1.62 and 1.98 V at 27 C (`characterise/petlux_grid.toml`), writes them to `model/petlux_grid.json`, holds that grid against the loop at eleven points off it, among them four processes that the grid does not hold (`characterise/petlux_off_grid.toml`), and writes `doc/temperature.rst` and its plots. The grid takes about 35 minutes with two cores and the off-grid points about 8 (`doc/characterisation.rst`). Kept out of CI. |
| `make characterise-range` | Compares the RANGE = 1 model with the extracted core from 10 pA to 100 nA at the three corners (`characterise/petlux_range.toml`, about 9 minutes) and writes `doc/petlux_rate_range1.png` and `doc/model_sweep_range.rst`. Kept out of CI. |
| `make grid-range` | Runs the RANGE = 1 bench of the grid alone at its 25 points (about 13 minutes on six cores), writes `model/petlux_grid_r1.json` and `doc/grid_range.rst`. `make grid` runs the same bench with the rest. Kept out of CI. |
| `make range-crossings` | Runs the low-light range's packet, gain and model benches on the extracted core at the crossings of supply, temperature and process (`crossings/petlux_range_crossings.toml`). The record is in `doc/crossings.rst`. Kept out of CI. |

`.ci/run` installs what these need and calls `make test`.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| IPD | analog input | photodiode cathode and integration node (the photocurrent flows out of the pin) |
| IBIAS | analog input | 5 uA reference current, sunk while PD is low. The macro holds the pin at 1.03 to 1.22 V while PD is low. It must never rise above VDD, in power-down too, so the source's compliance must lie between 1.22 V and VDD. A source with a few pF on the pin, such as a pad, lengthens the first period after PD falls beyond the 2% wake-up row |
| PD | digital input | power-down, active high and asynchronous, also resets the logic |
| CLK | digital input | window clock, 1 to 50 MHz, stopped inside the macro while PD is high |
| WSEL[1:0] | digital input | static window select, 2^(6+3*WSEL) CLK cycles (64, 512, 4096 or 32768) |
| PULSE | digital output | one pulse per integration period, low while PD is high |
| COUNT[15:0] | digital output | pulses in the last complete window, saturating at 65535 |
| OVF | digital output | the last complete window held more than 65535 pulses |
| READY | digital output | COUNT holds a complete window since PD fell, low while PD is high |

PD must be pulsed once VDD is valid before COUNT, OVF or READY are used, because nothing else
resets the logic. PULSE runs without it. While PD is high the macro sinks no IBIAS current, and
VDD carries the photocurrent through the held reset switch, so the power-down current is
specified dark. The IBIAS pin reaches the p+ diffusion of the bias block's input PMOS, whose
n-well is VDD: a source that pushes the pin above VDD in power-down forward-biases it into VDD
and the substrate (0.11 nA at 1.62 V and 70 C with the bench's 1.8 V source, 2.2 nA at 0.3 V
above VDD, `doc/crossings.rst`).

## Blocks

| Block | File | Function |
|---|---|---|
| petlux_integ | `cells/petlux_integ.spice` | pfet_01v8 reset switch (4/0.25 um), charge-cancelling dummy, 3.75 x 3.75 um cap_mim_m3_1 |
| petlux_det | `cells/petlux_det.spice` | pfet_01v8_lvt input (10/0.5 um, four fingers) against a 15 uA footer, cleared by RST, gated by PD |
| petlux_oneshot | `cells/petlux_oneshot.spice` | reset-dominant latch set by the level of TRIG and cleared by PD, timed by res_high_po and cap_mim_m3_1 |
| petlux_bias | `cells/petlux_bias.spice`, `layout/petlux_bias.py` | power-gated mirror from IBIAS, common-gate input, drawn |
| petlux_obuf | `cells/petlux_obuf.spice`, `layout/petlux_obuf.py` | PULSE driver for 100 fF, held low by PD, drawn |
| petlux_core | `cells/petlux_core.spice`, `layout/petlux_core.py` | integ, det and oneshot, drawn |
| petlux_analog | `cells/petlux_analog.spice`, `layout/petlux_analog.py`, `layout/lef.py`, `layout/top_wiring.py` | the analog part: core, bias and buffer joined by the drawn top level, its LEF, and the top's extracted wiring for the benches |
| petlux | `cells/petlux.spice`, `layout/petlux.py`, `layout/lef.py` | the delivered macro: the analog part and the routed logic, their wires, the tap ring, every pin and the LEF |
| petlux_ctrl | `rtl/petlux_ctrl.sv`, `flow/` | window counter and wake sequencing, and its stock-flow configuration |
| model | `model/petlux_model.py`, `model/bench.py`, `benches/model/` | behavioural model, its block decks and its comparison with the loop |
| model grid | `model/petlux_grid.py`, `model/petlux_grid.json`, `model/grid_bench.py` | the model over temperature, supply and process, its one-point calibration, and the grid's parameters (written by `model/build_grid.py`) |

The benches are plain ngspice decks in `benches/`. Every whole-circuit deck includes
`benches/frame.inc`, which holds the bench models of the outside world: the photodiode's 50 fA
dark current and 30 fF, a 5 uA IBIAS source with 1.8 V compliance, 10 MOhm and 0.5 pF, PD through
1 kOhm, 100 fF on PULSE and 1 Ohm in the supply. The design review is in
`doc/design_review.rst`, the failures met during design in `doc/failures.rst`, and the runs at
the crossings of the supply, temperature and process ranges in `doc/crossings.rst`.

## Tools

The project needs these tools on the PATH: `signoff`, ngspice 45 (with XSPICE d_cosim and its
Icarus code model), Icarus Verilog, yosys, KLayout, Magic, netgen, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make and Python 3 with the packages in
`requirements.txt` (the layout script uses the klayout module, the model numpy and scipy, the
plots matplotlib). The kit is sky130A under `$PDK_ROOT`. `signoff` is the project's sign-off:
only a last line of SIGNOFF PASS is signed off, and rows not yet met are listed in
`signoff/pending`.
