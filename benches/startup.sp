* Petlux start-up: supply ramp with PD low and the integration node discharged, at 1 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

* 1 us supply ramp from zero, so every node starts discharged
vsupply vddsrc 0 pwl(0 0 10n 0 1.01u {vdd})
iph ipd 0 1u
vpd pdsrc 0 0

.control
set num_threads=1
tran 50p 4u
let vfinal = v(vdd)[length(v(vdd))-1]
let half = vfinal/2
meas tran tstart when v(vddsrc)=0.01 rise=1
meas tran t2 when v(pulse)=half rise=2
let second_pulse_us = (t2 - tstart)*1e6
echo "second_pulse_us = $&second_pulse_us"
.endc
.end
