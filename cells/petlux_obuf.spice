* Petlux output buffer: PULSE = RST and not PD

.subckt petlux_obuf IN PD OUT VDD VSS

* PD inverter
* minimum width, L 0.3 u because it only switches at power-down and its leakage counts
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NAND of IN and PDB
* IN sits on top of the stack: PDB is static, so the middle node is already low when IN rises.
* W 1 u on IN keeps the load on RST near 3 fF
xnandpa OUTB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandpb OUTB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandna OUTB IN MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandnb MID PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
* sized for 10-90 % edges under 0.5 ns into 100 fF at ss 1.62 V
* The PMOS is off through power-down: L 0.25 u cuts its leakage at ff 70 C from about 25 nA
* to under 1 pA per um, and W 12 u wins back the drive.
xoutp OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoutn OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends petlux_obuf
