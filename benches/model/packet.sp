* Petlux model block: one packet of the low-light range into a node held at a fixed level
* RANGE is high. Between pulses the packet switch joins M to the node; the pulse opens it,
* precharges M and closes it again. The node is held vn volts above ground by a source, so the
* charge that M then shares into it, the switches' own charge included, flows through that
* source.
* TRIG is forced as in the reset deck, and the one-shot runs on its own with RST loaded by the
* output buffer. The parameters range, vn, tfire, tedge and tstop come from model/bench.py.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/ibias_source.inc
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/model/block.inc

* the tolerances of the other model decks, a charge tolerance for a packet of a few fC, and
* the range benches' gmin (benches/range_monotonic.sp)
.option reltol=1e-4 abstol=1e-15 chgtol=1e-17 gmin=1e-15

* PD through 1 kOhm, falling at 20 ns
vpdsrc pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pdsrc pd 1k

* TRIG through 10 Ohm, as in the reset deck: one edge at tfire, high for 1 ns, then low
vtrig trigsrc 0 pwl(0 0 {tfire} 0 {tfire+tedge} {vdd} {tfire+1n} {vdd} {tfire+1n+tedge} 0)
rtrig trigsrc xcore.trig 10

* the node held at vn; the source's current is the charge that reaches the node
vhold ipd 0 {vn}

* RST's load in the macro
xobuf rst pd pulse vdd 0 petlux_obuf
cpulse pulse 0 100f

.control
set num_threads=1
save ipd vdd xcore.trig xcore.pkb vhold#branch
* steps of at most 200 ps; the forced TRIG edge and the switches' own edges set shorter ones,
* and 5 ps steps move the packet by 0.01%
tran 200p $&tstop
let half = v(vdd)[0]/2
* the source's steady current (leakage into the held node) over 5 ns before the pulse, taken
* off the charge over the pulse
let t0 = tfire - 7n
let t1 = tfire - 2n
let t2 = tfire + 20n
meas tran qbase integ vhold#branch from=$&t0 to=$&t1
meas tran qall integ vhold#branch from=$&t1 to=$&t2
* the charge that the packet brings, positive into the node
let qpacket_c = qall - qbase*(t2 - t1)/(t1 - t0)
echo "qpacket_c = $&qpacket_c"
* from TRIG's edge to the packet switch opening, PKB rising through mid-supply
meas tran ttrig when v(xcore.trig)=$&half rise=1
meas tran tpkb_off when v(xcore.pkb)=$&half rise=1 from=$&ttrig
let tpk_s = tpkb_off - ttrig
echo "tpk_s = $&tpk_s"
.endc
.end
