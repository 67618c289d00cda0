* Petlux hard macro: the analog top and the routed window logic
.subckt petlux IPD IBIAS PD RANGE PULSE CLK WSEL[0] WSEL[1] COUNT[0] COUNT[1] COUNT[2] COUNT[3]
+ COUNT[4] COUNT[5] COUNT[6] COUNT[7] COUNT[8] COUNT[9] COUNT[10] COUNT[11] COUNT[12] COUNT[13]
+ COUNT[14] COUNT[15] OVF READY VDD VSS
xanalog IPD IBIAS PD RANGE PULSE VDD VSS petlux_analog
* ports in the order of the routed netlist's subcircuit
xctrl CLK COUNT[0] COUNT[10] COUNT[11] COUNT[12] COUNT[13] COUNT[14] COUNT[15] COUNT[1] COUNT[2]
+ COUNT[3] COUNT[4] COUNT[5] COUNT[6] COUNT[7] COUNT[8] COUNT[9] OVF PD PULSE RANGE READY WSEL[0] WSEL[1]
+ VDD VSS petlux_ctrl
.ends
