* Petlux low-light range with its window logic: the first published window at iph
.include $ROOT/build/layout/petlux_analog_wiring.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/ctrl_cosim.inc
.param range = 1
.param iph = 100n

vsupply vddsrc 0 {vdd}
iph ipd 0 {iph}

* PD dips low for 0.6 ns right after time 0 and rises again, because the logic only resets
* on a PD edge that Icarus sees. The operating point stays in power-down.
vpd pdsrc 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0 1n 0 1.2n {vdd} 100n {vdd} 100.2n 0)

* clock and window select through 1 kOhm, WSEL = 0 for 64 cycles of 50 MHz
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rclk clksrc clk 1k
vwsel wselsrc 0 0
rwsel1 wselsrc wsel1 1k
rwsel0 wselsrc wsel0 1k

* The logic takes RANGE from the same pin as the analog part.
xctrl clk pd pulse wsel1 wsel0 range
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ ovf ready vdd 0 petlux_ctrl_cosim

.option num_threads=1

.control
save v(vdd) v(pd) v(pulse) v(ready) v(ovf)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
* Steps of at most 1 ns. Against 100 ps at tt and 20 nA the count error was the same to
* 0.0004 LSB, in a run by hand without the kit's ngspice compatibility mode (hsa) that signoff
* sets, so that comparison is indicative only; the row itself runs with it.
tran 1n 7u
let vsup = v(vdd)[0]
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

* A failed meas keeps the old value, so every event starts at -1.
let tpd = -1
let tready = -1
let tfirst = -1
let tlast = -1
meas tran tpd when v(pd)=half fall=1 td=10n
if tpd > 0
  meas tran tready when v(ready)=half rise=1 td=$&tpd
  meas tran tfirst when v(pulse)=half rise=2 td=$&tpd
end

* The steady rate, from the second PULSE to the last one of the run. The first period is the
* discharge from VDD, about ten packets long, which the first window must leave out.
let pulses = 0
if tfirst > 0
  let n = length(time)
  let up = v(pulse) gt half
  let rises = not(up[0,n-2]) and up[1,n-1] and (time[1,n-1] ge tfirst)
  let pulses = floor(mean(rises)*length(rises) + 0.5)
  if pulses ge 4
    let kl = pulses - 1
    meas tran tlast when v(pulse)=half rise=$&kl td=$&tfirst
  end
end

* COUNT 1 ns after READY rises, against the steady rate times the 64 CLK cycles of the window
let iread = -1
if tready > 0
  let ready_ns = tready*1e9
  echo "ready_ns = $&ready_ns"
  let later = time gt (tready + 1n)
  if later[length(later)-1]
    let iread = nint(length(later) - mean(later)*length(later))
  end
end

if (iread > 0) and (tlast > tfirst)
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
  let rate = (pulses - 1)/(tlast - tfirst)
  let expected = rate*64*20n
  if between = 0
    echo "count = $&count"
    echo "expected = $&expected"
  end
  if (between = 0) and (ovf_level lt low)
    let count_err_lsb = abs(count - expected)
    echo "count_err_lsb = $&count_err_lsb"
  end
end
.endc
.end
