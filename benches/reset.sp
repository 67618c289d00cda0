* Petlux reset of the integration node in the running loop at 1 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

* The reference integration node stays schematic while the loop's core may be extracted.
.include $ROOT/cells/petlux_integ.spice

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

* settled reference
* A copy of the integration node with its switch held on by a bench source carries the same
* photocurrent from the same VDD pin. It shows where the node would end after an endless
* pulse. We compare the two as the one-shot's Q falls through 90 %, which starts the RSTB
* edge. RSTB itself is no marker: Q kicks it below ground first, and both edges couple tens
* of mV into the node, so the gap at Q is the settling that the pulse left unfinished.
xrefinteg refipd refm 0 refrstb refpkb 0 vdd 0 petlux_integ
vrefrstb refrstb 0 0
vrefpkb refpkb 0 {vdd}
irefph refipd 0 1u
irefdark refipd 0 50f
crefdiode refipd 0 30f

.control
set num_threads=1
save ipd vdd refipd xdut.rst xdut.xcore.rstb xdut.xcore.q

* loop from PD falling at 50 ns
tran 10p 420n
let vsup = v(vdd)[0]
let half = vsup/2
let high = 0.9*vsup
let last = length(time) - 1
let rst_up = v(xdut.rst) gt half
let rst_rises = rst_up[1,last] and not(rst_up[0,last-1])
let rst_falls = rst_up[0,last-1] and not(rst_up[1,last])
let rises = floor(mean(rst_rises)*length(rst_rises) + 0.5)
let falls = floor(mean(rst_falls)*length(rst_falls) + 0.5)

* third pulse, with the ramp after it up to the fourth
if (rises ge 4) and (falls ge 3)
  meas tran ton when v(xdut.rst)=$&half rise=3
  meas tran toff when v(xdut.rst)=$&half fall=3
  meas tran tend when v(xdut.xcore.q)=$&high fall=1 from=$&ton
  meas tran trelease when v(xdut.xcore.rstb)=$&half rise=1 from=$&tend
  let trst_ns = (toff - ton)*1e9
  echo "trst_ns = $&trst_ns"

  * ramp start, extrapolated back from 2 and 4 ns after RSTB rises
  let early = trelease + 2n
  let late = trelease + 4n
  meas tran vearly find v(ipd) at=$&early
  meas tran vlate find v(ipd) at=$&late
  meas tran vddrelease find v(vdd) at=$&trelease
  let vstart_v = 2*vearly - vlate
  let pedestal_mv = (vstart_v - vddrelease)*1000
  echo "vstart_v = $&vstart_v"
  echo "pedestal_mv = $&pedestal_mv"

  * settling against the reference
  meas tran vnode find v(ipd) at=$&tend
  meas tran vsettled find v(refipd) at=$&tend
  let settle_mv = abs(vnode - vsettled)*1000
  echo "settle_mv = $&settle_mv"
end
.endc
.end
