* Petlux detector trip at 1 nA with the window logic clocked, on the whole macro
* One run is one case: clk_delay < 0 keeps CLK stopped, otherwise CLK runs at 50 MHz with its
* first rising edge clk_delay ns after the node's release. characterise/trip_shift.py takes the
* shift of each clocked case against the stopped one.

.param clk_delay = -1
.param above = 3m
.param trelease = 300n
.param tstop = 1u
.param tmax = 200p
.csparam vsup = {vdd}
.csparam trelease = {trelease}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam clk_delay = {clk_delay}
.csparam vset = {vtrip + above}

* supply, IBIAS, photodiode, PD and PULSE load as in benches/frame.inc
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
.include $ROOT/benches/ibias_source.inc
xibias ibiassrc 0 ibias_source
vibias ibiassrc ibias 0
idark ipd 0 50f
cdiode ipd 0 30f
iph ipd 0 1n
rpd pdsrc pd 1k
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
cpulse pulse 0 100f

* CLK: stopped, or 50 MHz set by .control. trelease is a whole number of CLK periods, so the first
* edge falls clk_delay ns after the release. By the logic's phases, its reset synchroniser lets go
* at the second CLK edge after PD falls (about 80 ns), and its first capture and window edges
* (phases 13 and 15) come about 360 and 400 ns in, inside the ramp, which takes about 280 ns.
vclk clk 0 pulse(0 0 0 0.15n 0.15n 9.85n 20n)
vwsel wsel 0 0

* RANGE = 0 through 1 kOhm
vrange rangesrc 0 0
rrange rangesrc range 1k

xdut ipd ibias pd range pulse clk wsel wsel
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15 ovf ready vdd 0 petlux

* IPD hold
* The node is held through a conductance that falls to exactly zero over 1 ns, so the release
* leaves no switch resistance or charge on it. The ramp starts from the same voltage in every run.
vhold hold 0 {vtrip + above}
vgrip grip 0 pwl(0 1 {trelease} 1 {trelease + 1n} 0)
bhold ipd hold i = 1m*v(grip)*v(ipd, hold)

* PULSE from the release on, which ends the run. At ff the detector fires once as it wakes,
* during the hold, so the run's stop is armed only at the release.
bstop pulse_after 0 v = v(pulse)*u(time - {trelease})

.control
set num_threads=1
let half = vsup/2
let trig_level = vsup/4
let tramp = trelease + 200n
let stop_level = 0.9*vsup

if clk_delay ge 0
  let tclk = clk_delay*1n
  alter @vclk[pulse] = [ 0 $&vsup $&tclk 0.15n 0.15n 9.85n 20n ]
end

* The run ends once PULSE is nearly high after the release, so tstop only bounds a run that
* never trips.
save ipd vdd pulse_after xdut.xanalog.xcore.trig xdut.xanalog.rst
stop when v(pulse_after) > $&stop_level
tran 10p $&tstop 0 $&tmax

* Each event must come after the release. TRIG is taken at a quarter of VDD, because at ff RST
* pulls the node back before TRIG reaches half of VDD. RST's rising edge, which ends the period,
* is the figure that the shift is taken on.
let after = time gt trelease
let trig_peak = vecmax(v(xdut.xanalog.xcore.trig)*after)
let rst_peak = vecmax(v(xdut.xanalog.rst)*after)
meas tran trig_release find v(xdut.xanalog.xcore.trig) at=$&trelease
if (trig_peak gt trig_level) and (rst_peak gt half) and (trig_release lt trig_level)
  meas tran vstart find v(ipd) at=$&trelease
  meas tran vramp find v(ipd) at=$&tramp
  meas tran ttrig when v(xdut.xanalog.xcore.trig)=$&trig_level rise=1 td=$&trelease
  meas tran trst when v(xdut.xanalog.rst)=$&half rise=1 td=$&trelease
  meas tran vdd_ramp avg v(vdd) from=$&trelease to=$&ttrig
  let trip_ns = (ttrig - trelease)*1e9
  let rst_ns = (trst - trelease)*1e9
  let slope_mv_us = (vstart - vramp)/(tramp - trelease)*1e-3

  * against the set values, in microvolts, for where a shift comes from: VDD over the ramp and
  * the node itself 200 ns in
  let vdd_ramp_uv = (vdd_ramp - vsup)*1e6
  let vramp_uv = (vramp - vset)*1e6
  echo "trip_ns = $&trip_ns"
  echo "rst_ns = $&rst_ns"
  echo "vstart_v = $&vstart"
  echo "slope_mv_us = $&slope_mv_us"
  echo "vdd_ramp_uv = $&vdd_ramp_uv"
  echo "vramp_uv = $&vramp_uv"
else
  echo "no trip after the release"
end
.endc
.end
