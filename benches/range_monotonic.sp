* Petlux low-light range: pulse rate over a rising photocurrent sweep, 10 pA to 10 uA, and IPD at 30 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.param range = 1

* The default gmin of 1e-12 S across every junction would add about 1 pA per volt to the node,
* a tenth of the 10 pA reading. The devices leak far less below ff.
.option gmin=1e-15

* The default current and charge tolerances (1 pA, 10 fC) are a tenth of the 10 pA photocurrent
* and twice a packet, and let the packets wander by 20% from one period to the next. These hold
* the rate to 0.02% of the value that a hundred times tighter tolerances give.
.option abstol=1e-14 chgtol=1e-16

vsupply vddsrc 0 {vdd}
iph ipd 0 1n
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.include $ROOT/benches/range_start.inc

.control
set num_threads=1
save ipd vdd pulse
set ratio_min = 1e3
set previous = 0
set top = 0

* Periods from the third pulse at each step, half a decade apart: two below 300 nA, and twenty
* from there up, where the loop nears its top rate and successive periods alternate by about 0.1%.
foreach current 10p 30p 100p 300p 1n 3n 10n 30n 100n 300n 1u 3u 10u
  alter iph dc=$current
  let now = $current
  let periods = 2
  if now ge 300n
    let periods = 20
  end
  let last = 3 + periods
  * A packet is at most about 8 fC, and the leakage slows the lowest steps by up to a third.
  * At the top of the range a period is the pulse itself, about 15 ns at ss.
  let period = 12f/$current
  if period lt 20n
    let period = 20n
  end
  let stop = 250n + (periods + 2)*period
  let step = stop/1500
  tran $&step $&stop
  let half = v(vdd)[0]/2
  meas tran t3 when v(pulse)=half rise=3
  meas tran t5 when v(pulse)=half rise=$&last
  let rate = periods/(t5 - t3)
  echo "rate_$current = $&rate"
  set rate_$current = $&rate
  if $previous > 0
    let ratio = rate/$previous
    if ratio < $ratio_min
      set ratio_min = $&ratio
    end
  end
  set previous = $&rate
end
echo "rate_ratio_min = $ratio_min"

* The saturation current is where the slope at 1 nA reaches the top rate at 10 uA.
let saturation_ua = $rate_10u/($rate_1n/1n)*1e6
echo "saturation_ua = $&saturation_ua"

* 30 uA, the rating: IPD's lowest level in the running loop from 200 ns, and over the whole run
* with the wake-up, where the clamp's bias is still rising
alter iph dc=30u
tran 50p 400n
let ipd_min = 99
let ipd_wake_min = 99
meas tran ipd_min min v(ipd) from=200n
meas tran ipd_wake_min min v(ipd)
if (ipd_min lt 99) and (ipd_wake_min lt 99)
  let ipd_min_v = ipd_min
  let ipd_wake_min_v = ipd_wake_min
  echo "ipd_min_v = $&ipd_min_v"
  echo "ipd_wake_min_v = $&ipd_wake_min_v"
end
.endc
.end
