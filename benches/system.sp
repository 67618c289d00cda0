* Petlux whole circuit with its window logic at 1 uA
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/ctrl_cosim.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 1u

* PD dips low for 0.6 ns right after time 0 and rises again, because the logic only resets
* on a PD edge that Icarus sees. The operating point stays in power-down.
vpd pdsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0 1n 0 1.2n {vdd} 100n {vdd} 100.2n 0)

* clock and window select through 1 kOhm, WSEL = 0 for 64 cycles
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clksrc clk 1k
vwsel wselsrc 0 0
rwsel1 wselsrc wsel1 1k
rwsel0 wselsrc wsel0 1k

xctrl clk pd pulse wsel1 wsel0 0
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ ovf ready vdd 0 petlux_ctrl_cosim

.option num_threads=1

.control
save v(vdd) v(pd) v(clk) v(pulse) v(ready) v(ovf)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
* Steps of at most 250 ps: 50 ps gave the same count and READY's time to 0.01 ns at tt
* (1730.18 against 1730.19 ns).
tran 250p 1.75u
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

* A failed meas keeps the old value, so every event starts at -1.
let tpd = -1
let tready = -1
let tstart = -1
let tend = -1
meas tran tpd when v(pd)=half fall=1 td=10n

* Sample instants
* The clk domain leaves reset on the 2nd CLK edge after PD falls, opens the window 16 edges
* later and closes it 64 edges after that (edges 18 and 82, where READY rises). Both ends take
* the pulse count through two flops, so the window holds the PULSE falling edges between CLK
* edges 16 and 80 (the logic counts a pulse as it ends). We count those edges exactly from the
* PULSE and CLK crossings at half supply, rather than from the average rate.
if tpd > 0
  meas tran tstart when v(clk)=half rise=16 td=$&tpd
  meas tran tend when v(clk)=half rise=80 td=$&tpd
  meas tran tready when v(ready)=half rise=1 td=$&tpd
end

* PULSE falling edges in the window
if tend > 0
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let v0 = v(pulse)[0,n-2]
  let v1 = v(pulse)[1,n-1]
  let falling = (v0 ge half) and (v1 lt half)
  let slope = (v1 - v0) + not(falling)
  let tcross = t0 + (half - v0)*(t1 - t0)/slope
  let inside = falling and (tcross gt tstart) and (tcross le tend)
  let expected = nint(mean(inside)*length(inside))
end

* COUNT readout, 1 ns after READY so the bridges have settled
let iread = -1
if tready > 0
  let ready_ns = tready*1e9
  echo "ready_ns = $&ready_ns"
  let later = time gt (tready + 1n)
  if later[length(later)-1]
    let iread = nint(length(later) - mean(later)*length(later))
  end
end

if iread > 0
  let count = 0
  let weight = 1
  let between = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = v(count$bit)[iread]
    let count = count + weight*(level gt half)
    let between = between + ((level gt low) and (level lt high))
    let weight = 2*weight
  end
  let ovf_level = v(ovf)[iread]
  if between = 0
    echo "count = $&count"
  end
  if (between = 0) and (ovf_level lt low) and (tend > 0)
    let count_err_lsb = abs(count - expected)
    echo "count_err_lsb = $&count_err_lsb"
  end
end
.endc
.end
