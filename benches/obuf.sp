* Petlux output buffer: edges into the PULSE load, delay, and no pulses in power-down
.include $ROOT/cells/petlux_obuf.spice

* supply
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1

* RST stand-in: 2 ns pulses every 20 ns through 1 kOhm
vin insrc 0 pulse(0 {vdd} 10n 200p 200p 2n 20n)
rin insrc in 1k

* PD through 1 kOhm, rising at 60 ns while IN keeps pulsing
vpd pdsrc 0 pwl(0 0 60n 0 60.2n {vdd})
rpd pdsrc pd 1k

xdut in pd out vdd 0 petlux_obuf
cload out 0 100f

.control
set num_threads=1
save v(vddsrc) v(in) v(pd) v(out)
tran 5p 150n 0 5p
let supply = v(vddsrc)[0]
let half = supply/2
let n = length(time)
let t = time[1,n-1]

* PD rises: first sample above half supply
let pdhigh = v(pd) gt half
let tpd = vecmin(time*pdhigh + (time[n-1] + 1)*(1 - pdhigh))

* the first pulse, PD low, must swing OUT up to the rail and back down
let before = time lt 14n
let after = (time ge 14n) and (time lt 30n)
let outmax = vecmax(v(out)*before)
let outmin = vecmin(v(out)*after + supply*(1 - after))
let swing = (outmax gt 0.9*supply) and (outmin lt 0.1*supply)
if swing
  let v10 = 0.1*supply
  let v90 = 0.9*supply
  meas tran tr10 when v(out)=v10 rise=1
  meas tran tr90 when v(out)=v90 rise=1
  meas tran tf90 when v(out)=v90 fall=1
  meas tran tf10 when v(out)=v10 fall=1
  meas tran tin when v(in)=half rise=1
  meas tran tout when v(out)=half rise=1
  let rise_ns = (tr90 - tr10)*1e9
  let fall_ns = (tf10 - tf90)*1e9
  let delay_ns = (tout - tin)*1e9
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
end

* pulses that start while PD is high, counted only if IN kept pulsing
let inrise = not(v(in)[0,n-2] gt half) and (v(in)[1,n-1] gt half) and (t gt tpd)
let outrise = not(v(out)[0,n-2] gt half) and (v(out)[1,n-1] gt half) and (t gt tpd)
let inpulses = mean(inrise)*length(inrise)
let pd_pulses = mean(outrise)*length(outrise)
if (tpd lt time[n-1]) and (inpulses ge 2)
  echo "pd_pulses = $&pd_pulses"
end
.endc
.end
