* Petlux supply current against photocurrent: 1 nA, 100 nA and 1 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1
save pulse vdd vsupply#branch

* VDD also carries the photocurrent itself, which the reset switch returns to the node.
* Each figure averages whole periods after the first.
tran 100p 1u
let half = v(vdd)[0]/2
meas tran ta when v(pulse)=half rise=2
meas tran tb when v(pulse)=half rise=10
meas tran isupply avg i(vsupply) from=ta to=tb
let ivdd_1u_ua = -isupply*1e6
set half = $&half
echo "ivdd_1u_ua = $&ivdd_1u_ua"

alter iph dc=100n
tran 100p 4u
meas tran ta when v(pulse)=$half rise=2
meas tran tb when v(pulse)=$half rise=4
meas tran isupply avg i(vsupply) from=ta to=tb
let ivdd_100n_ua = -isupply*1e6
echo "ivdd_100n_ua = $&ivdd_100n_ua"

alter iph dc=1n
tran 10n 220u
meas tran ta when v(pulse)=$half rise=2
meas tran tb when v(pulse)=$half rise=3
meas tran isupply avg i(vsupply) from=ta to=tb
let ivdd_1n_ua = -isupply*1e6
echo "ivdd_1n_ua = $&ivdd_1n_ua"
.endc
.end
