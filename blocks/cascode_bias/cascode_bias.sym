v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------------------------
* cascode_bias.sym  xschem symbol of the cascode bias generator
* ----------------------------------------------------------------------------------------------
* The pins are in the port order of the block's .subckt, which @pinlist follows. spice_primitive
* keeps xschem from writing a .subckt of its own, since the block's netlist is built by design.py.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 74 -30 79 -33 {}
L 4 74 -30 79 -27 {}
L 4 74 -10 79 -13 {}
L 4 74 -10 79 -7 {}
L 4 74 10 79 7 {}
L 4 74 10 79 13 {}
L 4 74 30 79 27 {}
L 4 74 30 79 33 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout supply=power}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout supply=ground}
B 5 87.5 -32.5 92.5 -27.5 {name=OUT0 dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=OUT1 dir=out}
B 5 87.5 7.5 92.5 12.5 {name=OUT2 dir=out}
B 5 87.5 27.5 92.5 32.5 {name=OUT3 dir=out}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {OUT0} 64 -36 0 1 0.2 0.2 {}
T {OUT1} 64 -16 0 1 0.2 0.2 {}
T {OUT2} 64 4 0 1 0.2 0.2 {}
T {OUT3} 64 24 0 1 0.2 0.2 {}
T {@symname} -62 -6 0 0 0.25 0.25 {}
T {@name} -70 -78 0 0 0.2 0.2 {}
