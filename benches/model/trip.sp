* Petlux model block: detector trip by a forced sweep, leakage over the swing, trip noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/ibias_source.inc
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/model/block.inc

* the tolerances of the other model decks, which a 1 nA ramp needs (see loop.sp)
.option reltol=1e-4 abstol=1e-15

* KLU gives wrong .noise results, so the deck keeps the Sparse solver.
.option sparse

* the node is forced offset volts below VDD; the same source carries the noise input
vforce vdd ipd dc 0

* one-shot idle: Q low, RST low and RSTB high, so the switch is off and the detector awake
vpd pd 0 0
vq xcore.q 0 0
vrst rst 0 0
vrstb xcore.rstb 0 {vdd}

.control
set num_threads=1
* In RANGE = 1 the decks run at the range benches' gmin (benches/range_monotonic.sp): the
* default 1e-12 S across every junction adds about 1 pA per volt to the node, a tenth of 10 pA.
if range = 1
  option gmin=1e-15
end
save ipd vdd xcore.trig vforce#branch

* coarse sweep over the whole swing, for the trip and the leakage
dc vforce 0 1 10m
let vsup = v(vdd)[0]
let half = vsup/2
let last = length(v(ipd)) - 1
let trig_up = v(xcore.trig) gt half
let edges = trig_up[1,last] ne trig_up[0,last-1]
let trig_count = floor(mean(edges)*length(edges) + 0.5)
set found = 0
if (trig_count = 1) and (trig_up[last] = 1) and (trig_up[0] = 0)
  let drop = v(vdd) - v(ipd)
  meas dc coarse find drop when v(xcore.trig)=$&half
  * leakage that charges the node, averaged over the points above the trip
  let above = drop lt coarse
  let ileak_a = -mean(i(vforce)*above)/mean(above)
  let lo = coarse - 15m
  let hi = coarse + 15m
  set lo = "$&lo"
  set hi = "$&hi"
  set ileak = "$&ileak_a"
  * the leakage 20 mV above the trip, the middle of the node's swing in the low-light range
  let near = coarse - 20m
  meas dc inear find i(vforce) at=$&near
  let ileak_trip_a = -inear
  set ileak_trip = "$&ileak_trip_a"

  * fine sweep about the coarse trip
  dc vforce $lo $hi 0.5m
  let half = v(vdd)[0]/2
  let last = length(v(ipd)) - 1
  let trig_up = v(xcore.trig) gt half
  let edges = trig_up[1,last] ne trig_up[0,last-1]
  let trig_count = floor(mean(edges)*length(edges) + 0.5)
  if (trig_count = 1) and (trig_up[last] = 1)
    let drop = v(vdd) - v(ipd)
    meas dc fine find drop when v(xcore.trig)=$&half
    let lo = fine - 0.6m
    let hi = fine + 0.6m
    set lo = "$&lo"
    set hi = "$&hi"
    set found = 1
  end
end

* TRIG swings within about a millivolt, so a third sweep places the trip to 20 uV. At the 1 nA
* slope that is 2 ns of the detector delay.
if $found = 1
  dc vforce $lo $hi 20u
  let half = v(vdd)[0]/2
  let last = length(v(ipd)) - 1
  let trig_up = v(xcore.trig) gt half
  let edges = trig_up[1,last] ne trig_up[0,last-1]
  let trig_count = floor(mean(edges)*length(edges) + 0.5)
  if (trig_count = 1) and (trig_up[last] = 1)
    let drop = v(vdd) - v(ipd)
    meas dc fine find drop when v(xcore.trig)=$&half
    let vtrip_v = v(vdd)[0] - fine
    echo "vtrip_v = $&vtrip_v"
    echo "ileak_a = $ileak"
    echo "ileak_trip_a = $ileak_trip"
    set drop = "$&fine"

    * trip noise: input-referred at TRIG, up to TRIG's -3 dB frequency against the node
    alter vforce dc = $drop
    alter vforce ac = 1
    ac dec 20 1k 10g
    let gain = abs(v(xcore.trig))
    let gain_3db = gain[0]/sqrt(2)
    meas ac fband when vm(xcore.trig)=$&gain_3db fall=1
    set band = "$&fband"
    delete all
    noise v(xcore.trig) vforce dec 20 1k $band
    let vn_trip_v = inoise_total
    echo "vn_trip_v = $&vn_trip_v"
    echo "trip_band_hz = $band"
  end
end
.endc
.end
