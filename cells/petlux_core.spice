* Petlux converter core: integration node, detector and one-shot

.subckt petlux_core IPD NB PD RST VDD VSS
xinteg IPD RSTB VDD VSS petlux_integ
xdet IPD TRIG NB PD RST VDD VSS petlux_det
* Q comes up to this level so that benches probe it by one name in the schematic and in the
* extracted core
xoneshot TRIG PD RST RSTB Q VDD VSS petlux_oneshot
.ends petlux_core
