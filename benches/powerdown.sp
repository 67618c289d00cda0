* Petlux power-down: dark supply current, and no pulses with light while PD is high
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 pwl(0 0 1u 0 1.001u 1u 2u 1u 2.001u 10u)
vpd pdsrc 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)

.control
set num_threads=1
tran 1n 3.6u
let half = v(vdd)[0]/2

* dark phase, taken from the transient and not from the operating point
meas tran idark avg i(vsupply) from=0.5u to=1u
let ivdd_na = -idark*1e9

* light phases, PD high: count pulse starts
let above = v(pulse) gt half
let n = length(above)
let t = time[1,n-1]
let rise = not(above[0,n-2]) and above[1,n-1] and (t lt 3u)
let pulses = floor(mean(rise)*length(rise) + 0.5)

* The reset switch must hold the node at VDD under light while PD is high, in either range.
meas tran ipd_low min v(ipd) from=1u to=2.9u
meas tran vdd_pd find v(vdd) at=2.9u
let ipd_drop_mv = (vdd_pd - ipd_low)*1000

* internal resets while PD is high, one more if RST starts high
let rst_up = v(xdut.rst) gt half
let rst_rise = not(rst_up[0,n-2]) and rst_up[1,n-1] and (t lt 3u)
let rst_pulses = rst_up[0] + floor(mean(rst_rise)*length(rst_rise) + 0.5)

* the loop must run once PD falls, or the count above proves nothing
meas tran tawake when v(pulse)=half rise=1 td=3u
if tawake > 3u
  echo "ivdd_na = $&ivdd_na"
  echo "pulses = $&pulses"
  echo "rst_pulses = $&rst_pulses"
  echo "ipd_drop_mv = $&ipd_drop_mv"
end
.endc
.end
