* Petlux overload recovery: pulsing resumes at 1 uA after 100 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 pwl(0 1u 1.5u 1u 1.501u 100u 2u 100u 2.001u 1u)
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1
tran 20p 3.4u
let half = v(vdd)[0]/2

* ten periods before, during and after the overload
meas tran ta when v(pulse)=half rise=1 td=0.5u
meas tran tb when v(pulse)=half rise=11 td=0.5u
meas tran tc when v(pulse)=half rise=1 td=1.6u
meas tran td when v(pulse)=half rise=11 td=1.6u
meas tran te when v(pulse)=half rise=1 td=2.3u
meas tran tf when v(pulse)=half rise=11 td=2.3u
let rate_before = 10/(tb - ta)
let rate_overload = 10/(td - tc)
let rate_after = 10/(tf - te)

* each window must sit inside its own phase
if td < 2u
  let rate_100u_mhz = rate_overload/1e6
  echo "rate_100u_mhz = $&rate_100u_mhz"
end
if tb < 1.5u
  let rate_err_pct = 100*abs(rate_after - rate_before)/rate_before
  echo "rate_err_pct = $&rate_err_pct"
end
.endc
.end
