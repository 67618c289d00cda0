* Petlux detector input: |Vgs| against temperature over its current density

vsupply vdd 0 {vdd}

* input device as drawn (xinput in petlux_det), source and body at VDD
xinput drain gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* The drain is held at 0.68 V, where X trips the squaring inverter at 1.8 V (0.66 to 0.70 V
* from ff to ss), so the device sees the drain-source voltage it has at the trip.
vdrain drain 0 0.68

* The gate is swept and |Vgs| is read at each current. Forcing the current through a gate loop
* instead found a false solution with the gate at -130 V at 70 C.
vgate vdd gate dc 0

.control
set num_threads=1
save vdd gate vdrain#branch

* sweeps at the corner's own temperature, then at 0, 27 and 70 C
dc vgate 0.1 1.3 1m
set here_plot = $curplot
option temp=0
dc vgate 0.1 1.3 1m
set cold_plot = $curplot
option temp=27
dc vgate 0.1 1.3 1m
set room_plot = $curplot
option temp=70
dc vgate 0.1 1.3 1m
set hot_plot = $curplot

* each sweep must span 0.1 to 10 times the footer current
foreach plot $here_plot $cold_plot $room_plot $hot_plot
  setplot $plot
  let vsg = v(vdd) - v(gate)
  let id = i(vdrain)
  let n = length(id)
  let spans = (id[0] lt 1.5u) and (id[n-1] gt 150u)
end
let spans = {$here_plot}.spans and {$cold_plot}.spans and {$room_plot}.spans and {$hot_plot}.spans

* figures at 0.1, 0.3, 1, 3 and 10 times the 15 uA footer current
if spans
  * The same figure at the corner's own temperature must match the sweep at that temperature.
  setplot $here_plot
  meas dc vgs_here_v find vsg when id=15u

  setplot $room_plot
  compose factors values 0.1 0.3 1 3 10
  set suffixes = ( _0p1x _0p3x "" _3x _10x )
  let j = 0
  foreach suffix $suffixes
    setplot $room_plot
    let current = 15u*factors[j]
    set target = "$&current"
    let j = j + 1
    setplot $cold_plot
    meas dc vgs_0c_v$suffix find vsg when id=$target
    setplot $room_plot
    meas dc vgs_27c_v$suffix find vsg when id=$target
    setplot $hot_plot
    meas dc vgs_70c_v$suffix find vsg when id=$target

    let cold = {$cold_plot}.vgs_0c_v$suffix
    let room = {$room_plot}.vgs_27c_v$suffix
    let hot = {$hot_plot}.vgs_70c_v$suffix
    let tc = (hot - cold)/70*1e3
    let tc_rel = (hot - cold)/70/room*100
    echo "tc_mv_per_k$suffix = $&tc"
    echo "tc_rel_pct_per_k$suffix = $&tc_rel"
  end
end
.endc
.end
