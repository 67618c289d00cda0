* Petlux low-light range: packet size and the packet switches' non-overlap at 100 nA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.param range = 1

* The nominal packet is the drawn packet capacitance times the swing from VDD to the node where
* the packet switch opens. The MIM follows the kit's formula at the corner's cap model, and M's
* other capacitance (switches, dummies, well and wiring) is taken from the extracted core at tt.
* The sources only carry the two values, in fF, into the control section.
vcmim cmim 0 {sw_cap_mim_ca*(1.3 + sw_cap_mim_dw*1e6)*(1.3 + sw_cap_mim_dw*1e6)*1e15}
vcother cother 0 4.4

vsupply vddsrc 0 {vdd}
iph ipd 0 100n
vpd pdsrc 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
.include $ROOT/benches/range_start.inc

.control
set num_threads=1
save ipd vdd pulse xdut.xcore.pkb xdut.xcore.pcb cmim cother
tran 20p 0.9u
let vsup = v(vdd)[0]
let half = vsup/2
* a switch counts as on while its gate is more than 0.3 V below VDD
let level = vsup - 0.3
let cp = (v(cmim)[0] + v(cother)[0])*1e-15

* pulses 3 to 6, after the node has settled
let k = 3
let gap_min = 1
let packet_max = 0
let packet_min = 1e9
let counted = 0
while k le 6
  let ta = -1
  let tb = -1
  meas tran ta when v(pulse)=half rise=$&k
  let kn = k + 1
  meas tran tb when v(pulse)=half rise=$&kn
  if (ta gt 0) and (tb gt ta)
    * packet opens, then precharge closes; precharge opens, then packet closes
    let tstart = ta - 2n
    * The closing edges are both taken after the precharge came on, so that a packet switch
    * closing before the precharge opens reads as a negative gap.
    meas tran tpk_off when v(xdut.xcore.pkb)=$&level rise=1 from=$&tstart
    meas tran tpc_on when v(xdut.xcore.pcb)=$&level fall=1 from=$&tstart
    meas tran tpc_off when v(xdut.xcore.pcb)=$&level rise=1 from=$&tpc_on
    meas tran tpk_on when v(xdut.xcore.pkb)=$&level fall=1 from=$&tpc_on
    meas tran vdisc find v(ipd) at=$&tpk_off
    let gap_open = tpc_on - tpk_off
    let gap_close = tpk_on - tpc_off
    if gap_open lt gap_min
      let gap_min = gap_open
    end
    if gap_close lt gap_min
      let gap_min = gap_close
    end
    * the photocurrent's charge over the period is the packet in the steady state
    let packet = 100n*(tb - ta)/(cp*(vsup - vdisc))
    if packet gt packet_max
      let packet_max = packet
    end
    if packet lt packet_min
      let packet_min = packet
    end
    let counted = counted + 1
  end
  let k = k + 1
end

if counted = 4
  let nonoverlap_ps = gap_min*1e12
  let packet_ratio = packet_max
  let packet_ratio_min = packet_min
  let packet_fc = 100n*(tb - ta)*1e15
  echo "nonoverlap_ps = $&nonoverlap_ps"
  echo "packet_ratio = $&packet_ratio"
  echo "packet_ratio_min = $&packet_ratio_min"
  echo "packet_fc = $&packet_fc"
end
.endc
.end
