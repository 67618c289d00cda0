* Petlux period jitter estimate at 1 uA from .noise
.include $ROOT/cells/petlux_integ.spice
.include $ROOT/cells/petlux_det.spice
.include $ROOT/cells/petlux_oneshot.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* jitter is estimated from the detector's input-referred noise at the trip and the reset
* noise sqrt(kT/C) of the integration node. Every period has one reset and one trip, which
* are independent, so sigma_T/T = sqrt(vn_det^2 + kT/C_int)/dV. The photocurrent's own shot
* noise, 1/sqrt(N) for the N electrons of a packet, belongs to the input and is printed apart.

* KLU gives wrong .noise results, so the deck keeps the Sparse solver.
.option sparse

vsupply vdd 0 {vdd}

* IN is forced offset volts below VDD, the same source carries the AC and noise input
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

* simulator temperature in degrees C, for kT
btemp celsius 0 v=temper

.control
set num_threads=1
save in vdd trig xdet.x celsius vforce#branch

* trip point and swing
dc vforce 0 1 0.5m
let vsup = v(vdd)[0]
let half = vsup/2
let n = length(v(trig))
let last = n - 1
let trig_up = v(trig) gt half
let trig_edges = trig_up[1,last] ne trig_up[0,last-1]
let trig_count = floor(mean(trig_edges)*length(trig_edges) + 0.5)
if (trig_count = 1) and (trig_up[last] = 1)
  meas dc vtrip find v(in) when v(trig)=$&half
  let dv = vsup - vtrip
  let tripped = 1
else
  let tripped = 0
end

if tripped
  let tkelvin = v(celsius)[0] + 273.15
  let kt = 1.380649e-23*tkelvin
  set offset = "$&dv"
  set kt_joule = "$&kt"

  * Node capacitance at VDD with the switch off, where the reset noise is sampled. The AC
  * current of the forcing source is j*w*C_int.
  alter vforce ac = 1
  ac lin 1 1meg 1meg
  let cint = abs(imag(i(vforce)))/(2*pi*1meg)
  set cint_farad = "$&cint"

  * detector bandwidth at the trip
  * The input-referred density hardly falls above the pole at X, and noise above it never
  * reaches the trip, so the noise is integrated up to the -3 dB frequency of X against IN.
  alter vforce dc = $offset
  ac dec 20 1k 10g
  let gain = abs(v(xdet.x))
  let gain_dc = gain[0]
  let gain_3db = gain_dc/sqrt(2)
  meas ac fdet when vm(xdet.x)=$&gain_3db fall=1
  let fdet_mhz = fdet/1e6
  set band = "$&fdet"
  set band_mhz = "$&fdet_mhz"

  if ($cint_farad gt 0) and (fdet gt 1e3)
    * detector noise at the trip, from X referred to IN
    * The save list is cleared first because .noise refuses to run under one. The plot left
    * current holds the integrated totals (its number depends on the analyses before it).
    delete all
    noise v(xdet.x) vforce dec 20 1k $band
    let vn_det = inoise_total
    let vn_reset = sqrt($kt_joule/$cint_farad)
    let jitter = sqrt(vn_det^2 + vn_reset^2)/$offset
    let period_jitter_pct = 100*jitter
    let vn_det_mv = 1000*vn_det
    let vn_reset_mv = 1000*vn_reset
    let cint_ff = 1e15*$cint_farad
    let electrons = $cint_farad*$offset/1.602177e-19
    let input_shot_pct = 100/sqrt(electrons)
    if (vn_det gt 0) and (vn_reset gt 0)
      echo "period_jitter_pct = $&period_jitter_pct"
      echo "input_shot_pct = $&input_shot_pct"
      echo "det_band_mhz = $band_mhz"
      echo "vn_det_mv = $&vn_det_mv"
      echo "vn_reset_mv = $&vn_reset_mv"
      echo "cint_ff = $&cint_ff"
    end
  end
end
.endc
.end
