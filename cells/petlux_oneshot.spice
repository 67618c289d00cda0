* Petlux reset one-shot: set-reset latch timed by a res_high_po and MIM delay

.subckt petlux_oneshot TRIG PD RST RSTB Q VDD VSS

* The logic PMOS here and in the detector are at L 0.25 u or longer. At L 0.15 u each micron
* leaks about 30 nA at ff and 70 C, which alone broke the power-down current.

* latch, reset dominant
* Q = (TRIG or Q) and not DONE. TRIG is a level, so a TRIG still high when DONE clears fires
* the next pulse at once, and no state exists with the node below the trip and no reset.
xsetpa SETP TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsetpb SETB Q SETP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsetna SETB TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetnb SETB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Q = not (SETB or DONE or PD). PD clears the latch, which could otherwise come up set in
* power-down and fire one internal reset. SETB sits next to Q, so the stack above it is
* already charged when the set arrives.
xqpc QPD PD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xqpb QP DONE QPD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqpa Q SETB QP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqna Q SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqnb Q DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqnc Q PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timing ramp
* D is held at VDD between pulses and discharges through the resistor while Q is high.
* The restore PMOS recharges D in well under a nanosecond, so the width does not shrink at
* high rates.
xrestore D Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdischarge RBOT Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RC of about 0.9 ns, which with the gate delays gives 2.2 ns at ss and 1.1 ns at ff
xrtime D RBOT VSS sky130_fd_pr__res_high_po w=0.35 l=17
xctime D VSS sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* end detect, threshold near VDD/2 so the width follows the RC and not the supply
xdonep DONE D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdonen DONE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RST buffer, drives the detector clear, the RSTB gate and the output buffer
xbufap QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufan QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufbp RST QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufbn RST QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSTB = not Q and not PD, drives the 4 u reset switch and its dummy driver (about 20 fF)
* Taken from Q ahead of the RST buffer, which saves 0.3 ns of dead time at ss.
xrstpa RSTBP Q VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58
xrstpb RSTB PD RSTBP VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58
xrstna RSTB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstnb RSTB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends petlux_oneshot
