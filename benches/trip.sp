* Petlux detector trip point from a forced DC sweep
.include $ROOT/cells/petlux_integ.spice
.include $ROOT/cells/petlux_det.spice
.include $ROOT/cells/petlux_oneshot.spice

vsupply vdd 0 {vdd}

* IN is forced offset volts below VDD, so the sweep follows {vdd} without a number in .control
vforce vdd in dc 0

* integration node, reset switch off
xinteg in m nb rstb pkb pcb vdd 0 petlux_integ
vrstb rstb 0 {vdd}
vpkb pkb 0 {vdd}
vpcb pcb 0 0
cdiode in 0 30f

* bias from the bench IBIAS source
.include $ROOT/benches/ibias_source.inc
xibias ibias 0 ibias_source
xbias ibias pd nb vdd 0 petlux_bias
.include $ROOT/build/layout/petlux_analog_wiring.spice
xwiring in nb pd rst 0 petlux_wiring

* detector, awake and not cleared
xdet in trig nb pd rst 0 vdd 0 petlux_det
vpd pd 0 0
vrst rst 0 0

* TRIG load
.include $ROOT/benches/trig_load.inc
xload trig vdd 0 trig_load

.control
set num_threads=1
save in vdd trig xdet.x
dc vforce 0 1 0.5m

let vsup = v(vdd)[0]
let half = vsup/2
let n = length(v(trig))
let last = n - 1

* each output must cross half the supply exactly once, upwards
let trig_up = v(trig) gt half
let x_up = v(xdet.x) gt half
let trig_edges = trig_up[1,last] ne trig_up[0,last-1]
let x_edges = x_up[1,last] ne x_up[0,last-1]
let trig_count = floor(mean(trig_edges)*length(trig_edges) + 0.5)
let x_count = floor(mean(x_edges)*length(x_edges) + 0.5)
let trig_ok = (trig_count = 1) and (trig_up[last] = 1)
let x_ok = (x_count = 1) and (x_up[last] = 1)

* X gain against IN, from the sweep
let gain_x = abs(deriv(v(xdet.x)))

if trig_ok
  meas dc vtrip find v(in) when v(trig)=$&half
  meas dc gain_trip find gain_x when v(trig)=$&half
  let vtrip_v = vtrip
  let dv_v = vsup - vtrip
  echo "vtrip_v = $&vtrip_v"
  echo "dv_v = $&dv_v"
  echo "gain = $&gain_trip"
end
if x_ok
  meas dc vtripx find v(in) when v(xdet.x)=$&half
  let vtrip_x_v = vtripx
  echo "vtrip_x_v = $&vtrip_x_v"
end
.endc
.end
