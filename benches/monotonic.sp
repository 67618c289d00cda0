* Petlux monotonic transfer: pulse rate over a rising photocurrent sweep, 1 nA to 10 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1n
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

.control
set num_threads=1
set ratio_min = 1e3
set previous = 0

* one period after the first at each step, half a decade apart
foreach current 1n 3n 10n 30n 100n 300n 1u 3u 10u
  alter iph dc=$current
  let stop = 50n + 3.3*80f/$current + 100n
  let step = stop/5000
  tran $&step $&stop
  let half = v(vdd)[0]/2
  meas tran t2 when v(pulse)=half rise=2
  meas tran t3 when v(pulse)=half rise=3
  let rate = 1/(t3 - t2)
  echo "rate_$current = $&rate"
  if $previous > 0
    let ratio = rate/$previous
    if ratio < $ratio_min
      set ratio_min = $&ratio
    end
  end
  set previous = $&rate
end
echo "rate_ratio_min = $ratio_min"
.endc
.end
