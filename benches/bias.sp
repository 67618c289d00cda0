* Petlux bias: footer current settling after PD falls, and supply current in power-down
.include $ROOT/cells/petlux_bias.spice
.include $ROOT/cells/petlux_det.spice

* Trapezoidal integration rings point to point in the replica current once it is flat, which
* reads as a slow tail, so we integrate with Gear.
.option method=gear

* supply
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1

* IBIAS reference
.include $ROOT/benches/ibias_source.inc
xibias ibias 0 ibias_source

* PD through 1 kOhm, high for 1 us
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rpd pdsrc pd 1k

xdut ibias pd nb vdd 0 petlux_bias
.include $ROOT/build/layout/petlux_analog_wiring.spice
xwiring vddload nb pd 0 0 petlux_wiring

* replica of the detector footer (xfooter), drain held at vdd/2 through an ammeter
xreplica sense nb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vsense drain sense 0
vdrain drain 0 {vdd/2}

* The detector is the real footer load. It has its own supply, so that vsupply carries the
* bias block alone.
vload vddload 0 {vdd}
xdet vddload trig nb 0 0 0 vddload 0 petlux_det

.control
set num_threads=1
save v(vddsrc) v(pd) v(nb) i(vsupply) i(vsense)
tran 20p 1.5u 0 20p
let half = v(vddsrc)[0]/2
let ist = i(vsense)
let n = length(time)
let tend = time[n-1]

* PD falls: first sample below half supply
let pdlow = v(pd) lt half
let tpd = vecmin(time*pdlow + (tend + 1)*(1 - pdlow))

* settled current, and a check that it is flat
let late = (time gt 1.4u) and (time le 1.5u)
let earlier = (time gt 1.3u) and (time le 1.4u)
let ifin = mean(ist*late)/mean(late)
let iprev = mean(ist*earlier)/mean(earlier)
let flat = abs(ifin - iprev) lt 1e-3*abs(ifin)

* settling: last sample outside 2% of the settled current
let outside = (abs(ist - ifin) gt 0.02*ifin) and (time gt tpd)
let tout = vecmax(time*outside)

* supply current with PD high, after the pin has reached its compliance
let hold = (time gt 0.5u) and (time le 0.95u)
let ivdd = mean(i(vsupply)*hold)/mean(hold)
let pdhigh = vecmin(v(pd)*hold + v(vddsrc)[0]*(1 - hold)) gt 0.9*v(vddsrc)[0]

let awake = (tpd lt tend) and (ifin gt 1e-6) and flat
if awake
  let settle_ns = (tout - tpd)*1e9
  let ist_ua = ifin*1e6
  echo "settle_ns = $&settle_ns"
  echo "ist_ua = $&ist_ua"
end
if pdhigh
  let ivdd_pd_na = -ivdd*1e9
  echo "ivdd_pd_na = $&ivdd_pd_na"
end
.endc
.end
