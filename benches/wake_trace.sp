* Petlux wake-up trace at 1 uA, written for the datasheet
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)

.control
set num_threads=1
save pd ipd pulse vdd
tran 20p 500n
let half = v(vdd)[0]/2
meas tran tpd when v(pd)=half fall=1
meas tran t2 when v(pulse)=half rise=2
let second_pulse_ns = (t2 - tpd)*1e9
echo "second_pulse_ns = $&second_pulse_ns"
wrdata wake_trace.txt v(pd) v(ipd) v(pulse)
.endc
.end
