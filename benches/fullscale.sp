* Petlux full-scale pulse rate at 1 uA
* The bias and buffer are named here for the core's own configuration, which lists the core
* alone. Where they are listed cells, signoff supplies them instead.
.include $ROOT/cells/petlux_bias.spice
.include $ROOT/cells/petlux_obuf.spice
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1
* Steps of at most 100 ps: 20 ps gave the same rate to 0.03% at ss (13.0787 against 13.0823 MHz,
* sample 1 of CI on 91aef28) in three times the run time.
tran 100p 2u
let vsup = v(vdd)[0]
let half = vsup/2

* rate over 16 periods, after the wake-up transient
meas tran tfirst when v(pulse)=half rise=4
meas tran tlast when v(pulse)=half rise=20

* every pulse must follow its own trip crossing at IPD
let level = vsup - 0.15
let above = v(ipd) gt level
let n = length(above)
let t = time[1,n-1]
let fall = above[0,n-2] and not(above[1,n-1]) and (t gt tfirst) and (t le tlast)
let crossings = floor(mean(fall)*length(fall) + 0.5)
let extra_pulses = 16 - crossings
echo "extra_pulses = $&extra_pulses"
if extra_pulses = 0
  let rate_mhz = 16/(tlast - tfirst)/1e6
  echo "rate_mhz = $&rate_mhz"
end
.endc
.end
