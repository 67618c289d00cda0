* Petlux analog top: converter core, bias and output buffer

.subckt petlux_analog IPD IBIAS PD RANGE PULSE VDD VSS
xcore IPD NB PD RANGE RST VDD VSS petlux_core
xbias IBIAS PD NB VDD VSS petlux_bias
xobuf RST PD PULSE VDD VSS petlux_obuf
.ends petlux_analog
