* Petlux bias: power-gated reference diode for the detector footer

.subckt petlux_bias IBIAS PD NB VDD VSS

* reference diode
* W 1 u L 1 u is the mirror unit, so the W 3 u footer runs at three times IBIAS
xdiode NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-gate input and power switch
* The pin feeds the diode through a PMOS whose gate is PD, so IBIAS settles through
* 1/(gm+gmb) of this device and not through the diode alone. We tie its body to VDD: the
* raised |Vt| keeps it saturated with NB near 0.7 V and parks the pin near 1.1 V, about
* 0.7 V below the compliance it reaches during power-down.
* W 20 u keeps it in weak inversion at 5 uA for the most gm per uA, L 0.5 u for output resistance
xinput NB PD IBIAS VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down hold
* minimum width, L 0.5 u to keep its off-state leakage out of the reference current
xhold NB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends petlux_bias
