* Petlux wake-up at 1 uA: second pulse and first full period after PD falls
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

.control
set num_threads=1
tran 20p 3u
let half = v(vdd)[0]/2

* PD falls at the pin, after a long power-down
meas tran tpd when v(pd)=half fall=1
meas tran t1 when v(pulse)=half rise=1 td=1u
meas tran t2 when v(pulse)=half rise=2 td=1u
meas tran t12 when v(pulse)=half rise=12 td=1u
meas tran t22 when v(pulse)=half rise=22 td=1u
let second_pulse_ns = (t2 - tpd)*1e9
let settled = (t22 - t12)/10
let first_period_err_pct = 100*abs((t2 - t1) - settled)/settled
echo "second_pulse_ns = $&second_pulse_ns"
echo "first_period_err_pct = $&first_period_err_pct"
.endc
.end
