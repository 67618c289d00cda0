* petlux_ctrl as an Icarus co-simulation behind XSPICE bridges

.subckt petlux_ctrl_cosim CLK PD PULSE WSEL1 WSEL0 RANGE
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7
+ COUNT8 COUNT9 COUNT10 COUNT11 COUNT12 COUNT13 COUNT14 COUNT15
+ OVF READY VDD VSS

* VDD only completes the port list, since the levels follow {vdd}. PD must rise after time 0:
* Icarus misses a PD that is already high at the operating point, and the pulse counter then
* stays unknown.

* Inputs
* One threshold at half the supply with no band between, so an edge never passes through an
* unknown state that Icarus would take as an extra posedge.
ain [%vd(CLK VSS) %vd(PD VSS) %vd(PULSE VSS) %vd(WSEL1 VSS) %vd(WSEL0 VSS) %vd(RANGE VSS)]
+ [clk_d pd_d pulse_d wsel1_d wsel0_d range_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* Logic
* ivlng maps the vectors onto the ports in declaration order, most significant bit first.
alogic [clk_d pd_d pulse_d wsel1_d wsel0_d range_d]
+ [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d ovf_d ready_d] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/petlux_ctrl.vvp"] delay=2p

* Outputs
aout [count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d
+ count8_d count9_d count10_d count11_d count12_d count13_d count14_d count15_d ovf_d ready_d]
+ [%vd(COUNT0 VSS) %vd(COUNT1 VSS) %vd(COUNT2 VSS) %vd(COUNT3 VSS) %vd(COUNT4 VSS) %vd(COUNT5 VSS)
+ %vd(COUNT6 VSS) %vd(COUNT7 VSS) %vd(COUNT8 VSS) %vd(COUNT9 VSS) %vd(COUNT10 VSS) %vd(COUNT11 VSS)
+ %vd(COUNT12 VSS) %vd(COUNT13 VSS) %vd(COUNT14 VSS) %vd(COUNT15 VSS) %vd(OVF VSS) %vd(READY VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends petlux_ctrl_cosim
