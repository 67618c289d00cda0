* Petlux pin voltages under a steady photocurrent, for the absolute maximum ratings
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc

.param iph=100u

vsupply vddsrc 0 {vdd}
ilight ipd 0 {iph}
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

* Under heavy light the photodiode's own junction clamps IPD below VSS. The kit's diode takes
* its area in um2 (the kit's scale is 1u), so this is a 1 x 1 um junction, which adds 0.9 fF to
* the node. A 30 fF photodiode holds 20 to 40 um2 of junction and clamps about 0.1 V higher, so
* the lowest IPD here errs low. The perimeter stays at zero because the kit's sidewall term
* stops the transient (timestep too small) as the junction passes 0.1 V forward.
xjunction 0 ipd sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=0

.control
set num_threads=1
save v(ipd) v(ibias) v(pulse) v(pd) v(vdd) v(vddsrc)
tran 10p 0.6u 0 10p
let half = v(vdd)[0]/2
let vsup = v(vddsrc)[0]

* A failed meas keeps the value it had, so each one starts from a value that no run gives.
let tpd = -1
let tthird = -1
let tfifth = -1
let ipd_min = 99
let ipd_max = -99
let ipd_run_min = 99
let ibias_min = 99
let ibias_max = -99
let pulse_min = 99
let pulse_max = -99

* power-down, wake-up and five periods of the loop
meas tran tpd when v(pd)=half fall=1
meas tran tthird when v(pulse)=half rise=3 td=50n
meas tran tfifth when v(pulse)=half rise=5 td=50n
meas tran ipd_min min v(ipd)
meas tran ipd_max max v(ipd)
meas tran ibias_min min v(ibias)
meas tran ibias_max max v(ibias)
meas tran pulse_min min v(pulse)
meas tran pulse_max max v(pulse)

* the loop alone, from its third pulse
if tthird gt 0
  meas tran ipd_run_min min v(ipd) from=$&tthird
end

if (tpd gt 0) and (tfifth gt tpd) and (ipd_min lt 99) and (ipd_max gt -99) and (ipd_run_min lt 99)
  let ipd_min_v = ipd_min
  let ipd_max_v = ipd_max
  let ipd_run_min_v = ipd_run_min
  let ipd_low_margin_v = ipd_min + 0.3
  let ipd_high_margin_v = vsup + 0.3 - ipd_max
  echo "ipd_min_v = $&ipd_min_v"
  echo "ipd_max_v = $&ipd_max_v"
  echo "ipd_run_min_v = $&ipd_run_min_v"
  echo "ipd_low_margin_v = $&ipd_low_margin_v"
  echo "ipd_high_margin_v = $&ipd_high_margin_v"
end
if (ibias_min lt 99) and (ibias_max gt -99)
  let ibias_min_v = ibias_min
  let ibias_max_v = ibias_max
  echo "ibias_min_v = $&ibias_min_v"
  echo "ibias_max_v = $&ibias_max_v"
end
if (pulse_min lt 99) and (pulse_max gt -99)
  let pulse_min_v = pulse_min
  let pulse_max_v = pulse_max
  echo "pulse_min_v = $&pulse_min_v"
  echo "pulse_max_v = $&pulse_max_v"
end
.endc
.end
