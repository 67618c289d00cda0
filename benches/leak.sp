* Petlux zero-input leakage at the integration node, loop idle
.include $ROOT/cells/petlux_integ.spice
.include $ROOT/cells/petlux_det.spice
.include $ROOT/cells/petlux_oneshot.spice

* ngspice puts gmin across every junction. The default 1e-12 S adds about 1 pA per volt on
* each, more than the devices leak below ff, so we lower it to a value that adds a few aA.
.option gmin=1e-18

vsupply vdd 0 {vdd}

* node forced offset volts below VDD, the source current is the leakage
vforce vdd ipd dc 0

* integration node, reset switch off, photodiode dark
* In RANGE = 1 the packet switch joins M to the node and the precharge is off.
.param range = 0
xinteg ipd m nb rstb pkb pcb vdd 0 petlux_integ
vrstb rstb 0 {vdd}
vpkb pkb 0 {vdd*(1-range)}
vpcb pcb 0 {vdd*range}
cdiode ipd 0 30f

* bias from the bench IBIAS source
.include $ROOT/benches/ibias_source.inc
xibias ibias 0 ibias_source
xbias ibias pd nb vdd 0 petlux_bias
.include $ROOT/build/layout/petlux_analog_wiring.spice
xwiring ipd nb pd rst 0 petlux_wiring

* detector, awake and not cleared
xdet ipd trig nb pd rst 0 vdd 0 petlux_det
vpd pd 0 0
vrst rst 0 0

* TRIG load
.include $ROOT/benches/trig_load.inc
xload trig vdd 0 trig_load

.control
set num_threads=1
save ipd vdd vforce#branch
dc vforce 0 0.8 5m

* the sweep must reach the bottom of the swing
let n = length(v(ipd))
let swing = v(vdd)[n-1] - v(ipd)[n-1]
if (n = 161) and (abs(swing - 0.8) lt 1m)
  let ileak_pa = vecmax(abs(i(vforce)))*1e12
  echo "ileak_pa = $&ileak_pa"
end
.endc
.end
