* Petlux converter core: integration node, detector and one-shot

.subckt petlux_core IPD NB PD RANGE RST VDD VSS
xinteg IPD M NB RSTB PKB PCB VDD VSS petlux_integ
xdet IPD TRIG NB PD RST HOLD VDD VSS petlux_det
* Q comes up to this level so that benches probe it by one name in the schematic and in the
* extracted core
xoneshot TRIG PD RANGE RST RSTB PKB PCB HOLD Q VDD VSS petlux_oneshot
.ends petlux_core
