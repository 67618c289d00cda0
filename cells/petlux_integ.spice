* Petlux integration node: reset switch, charge-cancelling dummy and integration capacitor

.subckt petlux_integ IPD RSTB VDD VSS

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

.ends petlux_integ
