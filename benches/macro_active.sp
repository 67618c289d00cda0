* Petlux macro active supply current at 100 nA, logic clocked at 50 MHz
.include $ROOT/benches/macro_frame.inc

vsupply vddsrc 0 {vdd}
iph ipd 0 100n
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* CLK is held low until the loop has fired twice, so the wake-up costs no clocked steps and the
* period before the first edge gives the current without the clock. clk_start is later at a corner
* whose first two pulses take longer.
.param clk_start = 1.5u
.csparam clk_start = {clk_start}
.csparam tstop = {clk_start + 1.32u}
vclk clk 0 pulse(0 {vdd} {clk_start} 0.15n 0.15n 9.85n 20n)

.control
set num_threads=1
save vsupply#branch vibias#branch pulse vdd
tran 1n $&tstop 0 5n
let half = v(vdd)[0]/2

* one whole PULSE period with CLK stopped
meas tran t1 when v(pulse)=half rise=1
meas tran t2 when v(pulse)=half rise=2
meas tran istopped avg i(vsupply) from=t1 to=t2

* One 64-cycle frame, which holds one capture edge and one window edge. The logic leaves reset
* at the second clk edge (20 ns after clk_start), and the frame starts 2 ns before the fourth.
let tframe = clk_start + 38n
let tend = tframe + 64*20n
meas tran isupply avg i(vsupply) from=$&tframe to=$&tend
meas tran ireference avg i(vibias) from=$&tframe to=$&tend

let ivdd_ua = -isupply*1e6
let ivdd_clk_stopped_ua = -istopped*1e6
let ivdd_clk_ua = ivdd_ua - ivdd_clk_stopped_ua
let ibias_ua = ireference*1e6
if t2 < clk_start
  echo "ivdd_ua = $&ivdd_ua"
  echo "ivdd_clk_stopped_ua = $&ivdd_clk_stopped_ua"
  echo "ivdd_clk_ua = $&ivdd_clk_ua"
  echo "ibias_ua = $&ibias_ua"
end
.endc
.end
