* Petlux reset one-shot: set-reset latch timed by a res_high_po and MIM delay

.subckt petlux_oneshot TRIG PD RANGE RST RSTB PKB PCB HOLD Q VDD VSS

* The logic PMOS here and in the detector are at L 0.25 u or longer. At L 0.15 u each micron
* leaks about 30 nA at ff and 70 C, which alone broke the power-down current.

* latch, reset dominant
* Q = (TRIG or Q) and not DONE. TRIG is a level, so a TRIG still high when DONE clears fires
* the next pulse at once, and no state exists with the node below the trip and no reset.
xsetpa SETP TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsetpb SETB Q SETP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Once SETB starts to fall, xsetsnap pulls SETP down and SETB snaps through its threshold, which
* stays where it was. At 10 pA in RANGE = 1 TRIG rises over microseconds, and without the snap
* the latch followed it through mid-supply. It is weak, so TRIG low still lifts SETP on release.
xsetsnap VSS SETB SETP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* In RANGE = 1 the ramp starts only when PKBD rises, which is when the precharge comes on, so the
* precharge always has the RC time. Timed from Q alone, the chains to PCB took the whole pulse
* at 1.62 V with res and cap low or nominal, and M was left short of VDD. PKBD stays high in
* RANGE = 0 and in power-down, where this device is just on. It sits above the Q device, whose
* source stays on VSS: below it, it took the Q device's drive while Q rose slowly at 10 pA, and
* Q, D and DONE settled at mid-supply with no pulse.
xdisgate RBOT PKBD RBOTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdischarge RBOTN Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RC of about 0.9 ns, which with the gate delays gives 2.2 ns at ss and 1.1 ns at ff
xrtime D RBOT VSS sky130_fd_pr__res_high_po w=0.35 l=17
xctime D VSS sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* end detect, threshold near VDD/2 so the width follows the RC and not the supply
* The split pull-down with its feedback device gives DONE hysteresis above that threshold. Without
* it, a TRIG that rises over milliseconds (10 pA in RANGE = 1) let Q, D and DONE settle together
* at mid-supply, with no pulse, because the RC loop alone has a stable midpoint.
xdonep DONE D VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdonena DONE D DONEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdonenb DONEN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdonef VDD DONE DONEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RST buffer, drives the detector clear, the RSTB gate and the output buffer
xbufap QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbufan QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufbp RST QB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufbn RST QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RSTB = not (PD or (Q and not RANGE)), drives the 4 u reset switch and its dummy driver (about
* 20 fF). Taken from Q ahead of the RST buffer, which saves 0.3 ns of dead time at ss. In
* RANGE = 1 the switch holds the node only in power-down.
xrstpa RSTBP Q VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58
xrstpr RSTBP RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstpb RSTB PD RSTBP VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.305 as=1.305 pd=9.58 ps=9.58
* RANGEB is static, so the middle node already sits at VSS when Q rises. W 2 u on RANGEB keeps
* the switch's turn-on within 20 ps of the single device it replaced.
xrstna RSTB Q RSTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstnr RSTN RANGEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnb RSTB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range inverter
xrngp RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrngn RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* packet switch drive, RANGE = 1 and awake
* R1 = RANGE and not PD. Between pulses the packet switch is on and the precharge off. Q
* opens the packet switch and then closes the precharge, and its fall opens the precharge and
* then closes the packet switch again. The break-before-make comes from PKB and PCB looped back
* through six inverters each, 110 ps at ff on the schematic and 380 ps on the drawn core, and
* 1.2 ns at ss on the drawn core.
xpdip PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdin PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1pa R1B RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1pb R1B PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1na R1B RANGE R1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1nb R1N PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1ip R1 R1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1in R1 R1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqip QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqin QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqjp QP2 QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqjn QP2 QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PKB = not (R1 and QN and PCB and PCBD)
* The interlock takes the other gate's output both as it is and after the loop-back delay. With
* the delayed copy alone, a precharge that started late in a pulse was not yet seen when Q fell,
* and the packet switch closed onto it.
xpkbpa PKB R1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkbpb PKB QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkbpc PKB PCBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkbpd PKB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpkbna PKB PCBD PKBN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkbnd PKBN1 PCB PKBN3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkbnb PKBN3 QN PKBN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkbnc PKBN2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PCB = not (R1B or (Q and PKB and PKBD)), with Q through two small inverters to keep its load
* low
xpcbpa PCBP R1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpcbpb PCB QP2 PCBP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpcbpc PCB PKBD PCBP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpcbpd PCB PKB PCBP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpcbna PCB R1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcbnb PCB QP2 PCBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcbnc PCBN PKBD PCBM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcbnd PCBM PKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop-back delays
* Minimum inverters, because long-channel stages slow far more at ss than at ff. Each chain's
* stages sit side by side with the other chain's, so that only the two ends run far.
xdla1p PCBI1 PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla1n PCBI1 PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla2p PCBI2 PCBI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla2n PCBI2 PCBI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla3p PCBI3 PCBI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla3n PCBI3 PCBI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla4p PCBI4 PCBI3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla4n PCBI4 PCBI3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla5p PCBI5 PCBI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla5n PCBI5 PCBI4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla6p PCBD PCBI5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdla6n PCBD PCBI5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb1p PKBI1 PKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb1n PKBI1 PKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb2p PKBI2 PKBI1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb2n PKBI2 PKBI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb3p PKBI3 PKBI2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb3n PKBI3 PKBI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb4p PKBI4 PKBI3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb4n PKBI4 PKBI3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb5p PKBI5 PKBI4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb5n PKBI5 PKBI4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb6p PKBD PKBI5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlb6n PKBD PKBI5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* detector hold, HOLD = PKBD and R1 after one more long inverter
* In RANGE = 1 TRIG is held low until the packet switch has been closed for a while, so the
* share lifts the node above the trip before the detector can fire again. Under heavy light,
* where the node stays below the trip, this sets PULSE's least low time for the window counter.
xdlcp PKBE PKBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlcn PKBE PKBD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdpa HOLDP PKBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xholdpb HOLD R1B HOLDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xholdna HOLD PKBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xholdnb HOLD R1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends petlux_oneshot
