* Petlux transfer: compression at 1 uA against the 10 nA slope, and the dead time
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1

* 1 uA, 16 periods after wake-up
* Steps of at most 100 ps at 1 uA: 20 ps gave a compression 0.025 points higher at ss (10.235
* against 10.211%, sample 1 of CI on 91aef28) in about twice the run time.
tran 100p 2u
let vsup = v(vdd)[0]
let half = vsup/2
let level = vsup - 0.15
meas tran ta when v(pulse)=half rise=4
meas tran tb when v(pulse)=half rise=20
let above = v(ipd) gt level
let n = length(above)
let t = time[1,n-1]
let fall = above[0,n-2] and not(above[1,n-1]) and (t gt ta) and (t le tb)
let extra_high = 16 - floor(mean(fall)*length(fall) + 0.5)
let period_high = (tb - ta)/16
set half = $&half
set level = $&level
set extra_high = $&extra_high
set period_high = $&period_high

* 10 nA, two periods after the first
alter iph dc=10n
tran 1n 40u
meas tran tc when v(pulse)=$half rise=2
meas tran td when v(pulse)=$half rise=4
let above = v(ipd) gt $level
let n = length(above)
let t = time[1,n-1]
let fall = above[0,n-2] and not(above[1,n-1]) and (t gt tc) and (t le td)
let extra_low = 2 - floor(mean(fall)*length(fall) + 0.5)
let period_low = (td - tc)/2

* every pulse must follow its own trip crossing
let extra_pulses = abs($extra_high) + abs(extra_low)
echo "extra_pulses = $&extra_pulses"

* 1/f = Q/I + t_dead at both currents
if extra_pulses = 0
  let compression_pct = 100*(1 - period_low/(100*$period_high))
  let t_dead_ns = 1e9*($period_high - 0.01*period_low)/0.99
  echo "compression_pct = $&compression_pct"
  echo "t_dead_ns = $&t_dead_ns"
end
.endc
.end
