* Petlux model block: detector delay against the ramp's slope, and the node's capacitance
* The parameters iph (photocurrent), ipre and tpre (a fast pre-discharge that brings the node
* near the trip, so that only the last of the swing runs at the slope under test), va (level
* above the trip for the capacitance), vtrip, cpd and idark (the bench photodiode), tstep and
* tstop come from model/bench.py.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/ibias_source.inc
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/model/block.inc

* The default current tolerance, 1 pA plus 0.1 %, lets the charge of a 1 nA ramp drift by up to
* 1 % from one period to the next; these tolerances hold it to 0.02 %.
.option reltol=1e-4 abstol=1e-15

* one-shot idle, and the switch let go at 20 ns with a 0.2 ns edge
vpd pd 0 0
vq xcore.q 0 0
vrst rst 0 0
vrstb xcore.rstb 0 pwl(0 0 20n 0 20.2n {vdd})

iph ipd 0 {iph}
ipre ipd 0 pwl(0 0 20.2n 0 20.3n {ipre} {tpre} {ipre} {tpre+0.1n} 0)

* The bench photodiode stays on the node, because the detector delay depends on the slope at
* the trip and the loop's slope is iph over the whole node with the photodiode.
idark ipd 0 {idark}
cdiode ipd 0 {cpd}

.control
set num_threads=1
* In RANGE = 1 the decks run at the range benches' gmin (benches/range_monotonic.sp): the
* default 1e-12 S across every junction adds about 1 pA per volt to the node, a tenth of 10 pA.
if range = 1
  option gmin=1e-15
end
save ipd vdd xcore.trig
tran $&tstep $&tstop
let half = v(vdd)[0]/2
let last = length(time) - 1
let trig_up = v(xcore.trig) gt half
let edges = trig_up[1,last] and not(trig_up[0,last-1])
let rises = floor(mean(edges)*length(edges) + 0.5)
if (rises = 1) and (trig_up[0] = 0)
  meas tran ta when v(ipd)=$&va fall=1
  meas tran tb when v(ipd)=$&vtrip fall=1
  meas tran ttrig when v(xcore.trig)=$&half rise=1
  * the node's charge from va to the trip at the test current, less the photodiode
  let ccore_f = (iph + idark)*(tb - ta)/(va - vtrip) - cpd
  let tdet_s = ttrig - tb
  echo "ccore_f = $&ccore_f"
  echo "tdet_s = $&tdet_s"
  * TRIG's edge as a straight ramp through its 10 % and 90 % points, for the reset deck
  let low = 0.1*v(vdd)[0]
  let high = 0.9*v(vdd)[0]
  meas tran ttrig_low when v(xcore.trig)=$&low rise=1
  meas tran ttrig_high when v(xcore.trig)=$&high rise=1
  let tedge_s = (ttrig_high - ttrig_low)/0.8
  echo "tedge_s = $&tedge_s"
end
.endc
.end
