* Petlux integration node: reset switch, packet switches, charge-cancelling dummies and capacitors

.subckt petlux_integ IPD M NB RSTB PKB PCB VDD VSS

* reset switch
* W 4 u L 0.25 u settles the node to 0.5 mV inside the 1.4 ns pulse of ss with low res and
* cap at 1.62 V, the shortest pulse against the weakest switch. At L 0.35 u it was 4 mV there.
* The node still leaks under 1 pA at ff and 70 C.
xswitch IPD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummy with source and drain on the node, turned on one gate delay after the switch turns
* off. It takes back the channel charge and gate feedthrough that the switch dumps on the
* node, which would otherwise start each ramp about 56 mV above VDD. W is 1.7 u rather than
* half of 4 u because the switch sends a little more than half of its charge into VDD. This
* holds the pedestal within 0.5 mV at all three corners.
xdummy IPD RSTD IPD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.25 ad=0.49 as=0.49 pd=3.98 ps=3.98

* dummy driver, small so the dummy lags the switch
xdrvp RSTD RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdrvn RSTD RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integration capacitor
* 3.75 x 3.75 um brings the node to 81 fF at tt with the 30 fF photodiode, the detector gate,
* the switch and the dummy, before the wiring of the drawn core. That balances the rate at ss with high cap against the compression
* at ff with low cap.
xcint IPD VSS sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75

* packet capacitor of the low-light range
* In RANGE = 1 the packet switch joins M to the node between pulses. Each pulse opens it,
* precharges M to VDD and closes it again, so every packet returns C_p times the swing from the
* node's level to VDD, and the share settles over the whole period and not inside the pulse.
* The gain is then about C_node / C_p times that of RANGE = 0. 1.3 x 1.3 um is 4.2 fF at tt and
* 8.6 fF on M with the switches and the drawn core's wiring. The small MIM moves more with the
* cap corner than C_int and the fixed photodiode, so the ratio is least with cap high (9.4 at ss
* on the drawn core). 1.5 um left 7.8 there once the wiring was drawn.
xcpacket M VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* packet switch, gate PKB
* At ss, 1.62 V and 0 C the node sits near 0.9 V, so a PMOS with its gate at VSS is barely on
* there. Its body sits on M, in a well of its own, so that no body effect lifts its threshold
* further. Minimum W keeps its channel charge small, because half of it is lost to M at each
* opening. L 0.35 u and not 0.25 u, because the narrow device at L 0.25 u leaked 8.8 pA from M
* into the node at ff and 70 C in RANGE = 0.
xpacket IPD PKB M M sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dummy on M in the same well, turned on as the packet switch opens. The half of the channel
* charge that goes to M is then taken by the dummy before M is precharged, and handed back to
* the node when the switch closes.
xkdummy M PK M M sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkp PK PKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpkn PK PKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge switch, M to VDD, gate PCB
* W 0.84 u brings M to VDD inside the ss precharge window of about 1.4 ns. L 0.35 u for the
* same narrow-device leakage, which reaches the node through the closed packet switch.
xprecharge M PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Dummy on M, turned on as the precharge switch opens, so that M starts each packet at VDD.
* Under half the switch's area, because the switch sends more than half of its charge into VDD.
* It stays on between packets, so its channel is part of C_p.
xcdummy M PC M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpcp PC PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcn PC PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* overload clamp
* Past the packets' reach the photocurrent would pull the node below VSS. This NMOS, biased
* like the detector footer, starts to feed the node near VSS and is deep off at the trip. W 4 u
* L 0.5 u holds the node above -0.26 V at 30 uA, and its source junction adds about 1.5 fF.
xclamp VDD NB IPD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends petlux_integ
