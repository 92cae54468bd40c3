* cascode_bias
.subckt cascode_bias VDD VSS OUT0 OUT1 OUT2 OUT3
R1 VDD VSS 1k
.ends
