v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------------------------
* tb_symbol.sch  cascode_bias symbol placed once, with ideal sources
* ----------------------------------------------------------------------------------------------
* Models, options and analyses come from tests/test_symbol.py, which netlists this schematic.
}
G {}
K {}
V {}
S {}
E {}
C {cascode_bias.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 90 -30 0 1 {name=l3 lab=OUT0}
C {lab_pin.sym} 90 -10 0 1 {name=l4 lab=OUT1}
C {lab_pin.sym} 90 10 0 1 {name=l5 lab=OUT2}
C {lab_pin.sym} 90 30 0 1 {name=l6 lab=OUT3}
C {vsource.sym} -340 0 0 0 {name=VDD value="PWL(0 0 1u 3.3)" savecurrent=false}
C {lab_pin.sym} -340 -30 0 0 {name=l7 lab=VDD}
C {gnd.sym} -340 30 0 0 {name=l8 lab=0}
C {vsource.sym} -220 0 0 0 {name=VSS value=0 savecurrent=false}
C {lab_pin.sym} -220 -30 0 0 {name=l9 lab=VSS}
C {gnd.sym} -220 30 0 0 {name=l10 lab=0}
C {vsource.sym} 240 0 0 0 {name=VOUT0 value=2.0 savecurrent=false}
C {lab_pin.sym} 240 -30 0 0 {name=l11 lab=OUT0}
C {gnd.sym} 240 30 0 0 {name=l12 lab=0}
C {vsource.sym} 320 0 0 0 {name=VOUT1 value=2.0 savecurrent=false}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=OUT1}
C {gnd.sym} 320 30 0 0 {name=l14 lab=0}
C {vsource.sym} 400 0 0 0 {name=VOUT2 value=2.0 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=OUT2}
C {gnd.sym} 400 30 0 0 {name=l16 lab=0}
C {vsource.sym} 480 0 0 0 {name=VOUT3 value=2.0 savecurrent=false}
C {lab_pin.sym} 480 -30 0 0 {name=l17 lab=OUT3}
C {gnd.sym} 480 30 0 0 {name=l18 lab=0}
