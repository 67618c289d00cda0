* Petlux low-light range: supply current at 1 nA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.param range = 1

* tolerances of the low-light range benches
.option gmin=1e-15 abstol=1e-14 chgtol=1e-16

vsupply vddsrc 0 {vdd}
iph ipd 0 1n
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
.include $ROOT/benches/range_start.inc

.control
set num_threads=1
save ipd vdd pulse vsupply#branch
tran 20n 30u
let half = v(vdd)[0]/2

* two whole periods from the third pulse, once the pre-discharge has stopped
meas tran ta when v(pulse)=half rise=3
meas tran tb when v(pulse)=half rise=5
meas tran isupply avg i(vsupply) from=ta to=tb
let ivdd_ua = -isupply*1e6
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
