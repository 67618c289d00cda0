* Petlux converter core: integration node, detector and one-shot

.subckt petlux_core IPD NB PD RST VDD VSS
xinteg IPD RSTB VDD VSS petlux_integ
xdet IPD TRIG NB PD RST VDD VSS petlux_det
xoneshot TRIG PD RST RSTB VDD VSS petlux_oneshot

* estimated wire loads until the core is drawn
cwipd IPD VSS 2f
cwtrig TRIG VSS 1f
cwrst RST VSS 2f
cwrstb RSTB VSS 2f
.ends petlux_core
