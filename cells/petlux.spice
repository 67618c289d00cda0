* Petlux analog top: converter core, bias and output buffer

.subckt petlux IPD IBIAS PD PULSE VDD VSS
xcore IPD NB PD RST VDD VSS petlux_core
xbias IBIAS PD NB VDD VSS petlux_bias
xobuf RST PD PULSE VDD VSS petlux_obuf

* estimated wire loads between the blocks
cwnb NB VSS 5f
cwrst RST VSS 3f
cwpulse PULSE VSS 5f
.ends petlux
