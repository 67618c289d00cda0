* Petlux drawn core: full-scale pulse rate at 1 uA
.include $ROOT/cells/petlux_bias.spice
.include $ROOT/cells/petlux_obuf.spice
.include $ROOT/benches/ibias_source.inc

* outside world, as in benches/frame.inc
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
xibias ibiassrc 0 ibias_source
vibias ibiassrc ibias 0
idark ipd 0 50f
cdiode ipd 0 30f
iph ipd 0 1u
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rpd pdsrc pd 1k
cpulse pulse 0 100f

* the blocks and the estimated wires between them, as in cells/petlux.spice
xcore ipd nb pd rst vdd 0 petlux_core
xbias ibias pd nb vdd 0 petlux_bias
xobuf rst pd pulse vdd 0 petlux_obuf
cwnb nb 0 5f
cwrst rst 0 3f
cwpulse pulse 0 5f

.control
set num_threads=1
tran 20p 2u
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
