* Petlux model block: reset width and the node's start after the reset
* The one-shot runs on its own with RST loaded by the output buffer. A fast pre-discharge brings
* the node to the trip, and TRIG is forced with the detector's edge one detector delay later, so
* the reset starts as deep below the trip as it does in the loop. The parameters iph, ipre, tpre,
* tfire, tedge, vtrip, tstep and tstop come from model/bench.py.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/ibias_source.inc
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/model/block.inc

* The default current tolerance, 1 pA plus 0.1 %, lets the charge of a 1 nA ramp drift by up to
* 1 % from one period to the next; these tolerances hold it to 0.02 %.
.option reltol=1e-4 abstol=1e-15

* PD through 1 kOhm, falling at 20 ns
vpdsrc pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pdsrc pd 1k

* the detector's TRIG edge, 1 ns wide, then held low so that the ramp after the reset runs on
* past the trip without a second pulse
* TRIG is forced through 10 Ohm. A stiff source on the NOR's own output stopped ngspice on its
* timestep at 1 nA, where the detector is still switching when TRIG is forced. The top lasts
* 0.1 ns at least, so that no two points share a time when the edge is capped at 1 ns.
vtrig trigsrc 0 pwl(0 0 {tfire} 0 {tfire+tedge} {vdd} {tfire+max(1n, tedge+0.1n)} {vdd}
+ {tfire+max(1n, tedge+0.1n)+tedge} 0)
rtrig trigsrc xcore.trig 10

* photodiode: the current under test, 50 fA dark current and 30 fF junction
iph ipd 0 {iph}
ipre ipd 0 pwl(0 0 25n 0 25.1n {ipre} {tpre} {ipre} {tpre+0.1n} 0)
idark ipd 0 50f
cdiode ipd 0 30f

* RST's load in the macro
xobuf rst pd pulse vdd 0 petlux_obuf
cpulse pulse 0 100f

.control
set num_threads=1
save ipd vdd xcore.trig xcore.rstb rst
tran $&tstep $&tstop
let half = v(vdd)[0]/2
let last = length(time) - 1
let rst_up = v(rst) gt half
let rises = floor(mean(rst_up[1,last] and not(rst_up[0,last-1]))*last + 0.5)
let falls = floor(mean(rst_up[0,last-1] and not(rst_up[1,last]))*last + 0.5)
if (rises = 1) and (falls = 1)
  meas tran ttrig when v(xcore.trig)=$&half rise=1
  meas tran trelease when v(xcore.rstb)=$&half rise=1 from=$&ttrig
  let trst_s = trelease - ttrig
  * ramp start, extrapolated back from 2 and 4 ns after RSTB rises
  let early = trelease + 2n
  let late = trelease + 4n
  meas tran vearly find v(ipd) at=$&early
  meas tran vlate find v(ipd) at=$&late
  let vstart_v = 2*vearly - vlate
  echo "trst_s = $&trst_s"
  echo "vstart_v = $&vstart_v"
  * The ramp's own length to the trip, where the run reaches it. The node's capacitance grows
  * along the ramp and less so at a fast slope, so the straight line above misses the charge
  * of a fast ramp.
  let vlast = v(ipd)[last]
  if vlast lt vtrip
    meas tran ttrip when v(ipd)=$&vtrip fall=1 from=$&trelease
    let tramp_s = ttrip - trelease
    echo "tramp_s = $&tramp_s"
  end
end
.endc
.end
