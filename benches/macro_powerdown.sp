* Petlux macro power-down supply current, dark, with CLK stopped and then at 50 MHz
.include $ROOT/benches/macro_frame.inc

vsupply vddsrc 0 {vdd}
vpd pdsrc 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1u 0.15n 0.15n 9.85n 20n)

.control
set num_threads=1
save vsupply#branch vdd
tran 1n 1.2u 0 10n

* CLK low, taken from the transient and not from the operating point
meas tran istopped avg i(vsupply) from=0.5u to=1u

* eight whole clk cycles, from 2 ns before a rising edge
meas tran iclocked avg i(vsupply) from=1.038u to=1.198u

let ivdd_stopped_ua = -istopped*1e6
let ivdd_clocked_ua = -iclocked*1e6
echo "ivdd_stopped_ua = $&ivdd_stopped_ua"
echo "ivdd_clocked_ua = $&ivdd_clocked_ua"
.endc
.end
