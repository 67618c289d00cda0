* Petlux gain of the low-light range against RANGE = 0 at 1 nA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

* gmin as in the leakage bench, well below what the devices leak
.option gmin=1e-15

* The default current and charge tolerances (1 pA, 10 fC) are a tenth of the 10 pA photocurrent
* and twice a packet, and let the packets wander by 20% from one period to the next. These hold
* the rate to 0.02% of the value that a hundred times tighter tolerances give.
.option abstol=1e-14 chgtol=1e-16

iph ipd 0 1n
.include $ROOT/benches/range_start.inc

.control
set num_threads=1
save ipd vdd pulse

* RANGE = 0: one whole period after the pre-discharge's pulse
alter vrange dc=0
tran 50n 140u
let half = v(vdd)[0]/2
let vrange_high = v(vdd)[0]
meas tran ta when v(pulse)=half rise=1
meas tran tb when v(pulse)=half rise=2
let period0 = tb - ta
let tstop1 = 0.75*period0 + 2u
set half = $&half
set period0 = $&period0
set tstop1 = $&tstop1

* RANGE = 1: two periods once the first packet has set M's charge. The run covers two periods
* down to a gain ratio of 5.
set vrange_high = $&vrange_high
alter vrange dc=$vrange_high
tran 20n $tstop1
meas tran tc when v(pulse)=$half rise=2
meas tran td when v(pulse)=$half rise=4
let period1 = (td - tc)/2
let gain_ratio = $period0/period1
let period0_us = $period0*1e6
let period1_us = period1*1e6
echo "period0_us = $&period0_us"
echo "period1_us = $&period1_us"
echo "gain_ratio = $&gain_ratio"
.endc
.end
