* Petlux under bright light: least PULSE period, high and low time at 100 uA and 1 mA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 pwl(0 100u 0.3u 100u 0.301u 1m)
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* At 1 mA the node falls faster than the reset can lift it, and the photodiode's own junction
* then holds IPD about a diode drop below VSS. A 10 x 10 um n+ junction stands in for it.
xjunction 0 ipd sky130_fd_pr__diode_pw2nd_05v5 area=100e-12 perim=40e-6

.control
set num_threads=1
save v(pulse) v(vdd) v(ipd)
tran 5p 0.55u 0 5p
let half = v(vdd)[0]/2

* twenty periods in each phase, after the first 100 ns of it
let k = 1
let period_100u = 1
let high_100u = 1
let low_100u = 1
let period_1m = 1
let high_1m = 1
let low_1m = 1
while k le 20
  meas tran ta when v(pulse)=half rise=$&k td=0.12u
  meas tran tf when v(pulse)=half fall=1 td=$&ta
  meas tran tb when v(pulse)=half rise=1 td=$&tf
  if (tb - ta) lt period_100u
    let period_100u = tb - ta
  end
  if (tf - ta) lt high_100u
    let high_100u = tf - ta
  end
  if (tb - tf) lt low_100u
    let low_100u = tb - tf
  end
  meas tran ta when v(pulse)=half rise=$&k td=0.4u
  meas tran tf when v(pulse)=half fall=1 td=$&ta
  meas tran tb when v(pulse)=half rise=1 td=$&tf
  if (tb - ta) lt period_1m
    let period_1m = tb - ta
  end
  if (tf - ta) lt high_1m
    let high_1m = tf - ta
  end
  if (tb - tf) lt low_1m
    let low_1m = tb - tf
  end
  let k = k + 1
end

* the last edge of each phase must lie inside it
meas tran last_100u when v(pulse)=half rise=21 td=0.12u
meas tran last_1m when v(pulse)=half rise=21 td=0.4u
if (last_100u lt 0.3u) and (last_1m lt 0.55u)
  let period_100u_ns = period_100u*1e9
  let high_100u_ns = high_100u*1e9
  let low_100u_ns = low_100u*1e9
  let period_1m_ns = period_1m*1e9
  let high_1m_ns = high_1m*1e9
  let low_1m_ns = low_1m*1e9
  echo "period_100u_ns = $&period_100u_ns"
  echo "high_100u_ns = $&high_100u_ns"
  echo "low_100u_ns = $&low_100u_ns"
  echo "period_1m_ns = $&period_1m_ns"
  echo "high_1m_ns = $&high_1m_ns"
  echo "low_1m_ns = $&low_1m_ns"
end
.endc
.end
