* Petlux model comparison: the whole converter in the low-light range at one photocurrent
* The parameters iph, nfirst (the first pulse counted), nper (periods counted), tstep and tstop
* come from model/bench.py.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.param range = 1

* gmin, current and charge tolerances as in the range benches: a 10 pA reading and packets of
* a few fC need them (see benches/range_monotonic.sp)
.option gmin=1e-15
.option abstol=1e-14 chgtol=1e-16

vsupply vddsrc 0 {vdd}
iph ipd 0 {iph}
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
.include $ROOT/benches/range_start.inc

.control
set num_threads=1
save pulse vdd
tran $&tstep $&tstop
let half = v(vdd)[0]/2
let last = length(time) - 1
let up = v(pulse) gt half
let rises = floor(mean(up[1,last] and not(up[0,last-1]))*last + 0.5)
let nlast = nfirst + nper
if rises ge nlast
  meas tran ta when v(pulse)=$&half rise=$&nfirst
  meas tran tb when v(pulse)=$&half rise=$&nlast
  let rate_hz = nper/(tb - ta)
  echo "rate_hz = $&rate_hz"
end
.endc
.end
