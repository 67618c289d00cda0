* Petlux threshold detector: lvt PMOS input against a starved NMOS footer

.subckt petlux_det IN TRIG NB PD RST HOLD VDD VSS

* input stage
* lvt in weak inversion puts the trip one |Vgs| below VDD (about 0.57 V at tt, 15 uA)
* W 10 u L 0.5 u for matching and gain, near moderate inversion at 15 uA
* Drawn as four fingers with X on the two inner drains, so its junction adds half as much to
* X. X sets most of the detector delay, which scales with the charge on X.
xinput X IN HEAD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Power-down header. The lvt input alone leaks about 80 nA at ff and 70 C with its gate at VDD.
* W 4 u keeps its drop to tens of mV at 15 uA, which is part of the measured trip swing.
xheader HEAD PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* footer, three times the bias unit (W 1 u L 1 u) for I_st of about 15 uA
* The current adds about the same few tens of mV to the trip swing at every corner, which is a
* larger share of the small swing at ff, where compression binds, than of the swing at ss.
xfooter X NB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* X is pulled low for the whole reset pulse, so TRIG falls inside the pulse and each packet
* gives exactly one pulse. If the node is still below the trip when RST ends, X rises again
* after t_det and the one-shot fires once more (overload and power-up).
xclear X RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down hold, minimum size
xhold X PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* squaring inverter
* Skewed low (strong NMOS, long PMOS) so X trips it below mid-supply, which shortens t_det. The
* long PMOS also limits the crowbar current while X creeps through at 1 nA.
xsqp XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsqn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIG = not XB and not PD and not HOLD
* HOLD keeps TRIG low in RANGE = 1 until the packet has been shared, and is low in RANGE = 0.
* It sits at the top of the stack, where a static input costs the least delay.
xnorpc TRIGQ HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorpa TRIGP XB TRIGQ VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnorpb TRIG PD TRIGP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnorna TRIG XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnornb TRIG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnornc TRIG HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends petlux_det
