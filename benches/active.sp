* Petlux active supply current at 100 nA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 100n
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1
tran 100p 3u
let half = v(vdd)[0]/2

* two whole periods after the first
meas tran ta when v(pulse)=half rise=2
meas tran tb when v(pulse)=half rise=4
meas tran isupply avg i(vsupply) from=ta to=tb
meas tran ireference avg i(vibias) from=ta to=tb
let ivdd_ua = -isupply*1e6
let ibias_ua = ireference*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
