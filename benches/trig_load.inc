* TRIG load of the detector benches

* The one-shot itself loads TRIG, held cleared by its own PD so that the latch has one DC
* solution with TRIG high. Its set gate is then the load, whatever its size.
.subckt trig_load TRIG VDD VSS
xoneshot TRIG VDD VSS RST RSTB PKB PCB HOLD Q VDD VSS petlux_oneshot
cwtrig TRIG VSS 1f
.ends trig_load
