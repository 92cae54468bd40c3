* cascode_bias: the case's stand-in netlist
.subckt cascode_bias VDD VSS OUT0 OUT1 OUT2 OUT3
R1 VDD VSS 1k
.ends
