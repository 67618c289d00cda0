petlux_ctrl co-simulation smoke test

.param vdd=1.8
.option num_threads=1
.include $ROOT/benches/ctrl_cosim.inc

* Supply and inputs
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclk clk_src 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
rclk clk_src clk 1k
* pd rises after the start, because Icarus does not see a level that is high from time 0 as
* a posedge and the pulse counter would stay unknown.
vpd pd_src 0 pulse(0 {vdd} 20n 200p 200p 80n 20u)
rpd pd_src pd 1k
vws1 wsel1_src 0 0
rws1 wsel1_src wsel1 1k
vws0 wsel0_src 0 0
rws0 wsel0_src wsel0 1k

* Pulse train at 20 MHz from 153 ns, kept 3 ns or more away from every rising clk edge
vpulse pulse_src 0 pulse(0 {vdd} 153n 200p 200p 2n 50n)
rpulse pulse_src pulse 1k
cpulse pulse 0 100f

xctrl clk pd pulse wsel1 wsel0 0
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ ovf ready vdd 0 petlux_ctrl_cosim

.control
save vdd pulse ready c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
tran 50p 2u 0 200p
let half = v(vdd)[0] / 2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready gt 0
  * Count read 1 ns after ready rises
  let t_read = t_ready + 1n
  let word = 0 * time
  let bit = 0
  let weight = 1
  while bit lt 16
    let word = word + (v(c$&bit) gt half) * weight
    let weight = 2 * weight
    let bit = bit + 1
  end
  meas tran count find word at=$&t_read

  * Pulses between the two samples: each lags its clk edge by two cycles of the Gray synchroniser
  let t_high = t_ready - 2 * 20n
  let t_low = t_high - 64 * 20n
  let above = v(pulse) gt half
  let last = length(above) - 1
  let rising = above[1,last] * (1 - above[0,last - 1])
  let later = time[1,last]
  let inside = (later gt t_low) * (later le t_high)
  let expected = floor(mean(rising * inside) * last + 0.5)
  echo "expected = $&expected"
  let error = abs(count - expected)
  echo "error_lsb = $&error"
end
.endc

.end
