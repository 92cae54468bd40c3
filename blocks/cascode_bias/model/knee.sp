knee: fine DC sweep of leg 0 of cascode_bias for its Verilog-A model
* ------------------------------------------------------------------------------------------------
* knee.sp  leg 0's current against V_OUT, 10 mV steps
* ------------------------------------------------------------------------------------------------
* The state is reached and held as in benches/iv.sp.  The sweep starts at 0.1 V, not 0 V,
* because on the extracted netlist the pins carry more than guard.py allows below about 60 mV
* (17 nA at 0 V, 27 C, against 10 nA), so iv.sp's sweep from 0 V is refused there.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}

* pins, open until the sweep
Vpin_vcas pin_vcas 0 0
Rpin_vcas Xdut.vcas pin_vcas 1e12
Vpin_vbp pin_vbp 0 0
Rpin_vbp Xdut.vbp pin_vbp 1e12
Vpin_vbr pin_vbr 0 0
Rpin_vbr Xdut.vbr pin_vbr 1e12
Vpin_vr pin_vr 0 0
Rpin_vr Xdut.vr pin_vr 1e12
Vpin_vst pin_vst 0 0
Rpin_vst Xdut.vst pin_vst 1e12
Vpin_vbpc pin_vbpc 0 0
Rpin_vbpc Xdut.vbpc pin_vbpc 1e12

.ic v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbp)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0 v(Xdut.vst)=0 v(Xdut.vbpc)=0
* Nodesets at the nets' mid-range (as in the dc and mc benches) start each point of the sweep
* near its solution: at tt, 27 C the sweep took 8.8 s against 51.6 s without them, and every
* current agreed within 4e-11 A.
.nodeset v(Xdut.vbp)={vdd - 1.37} v(Xdut.vbpc)={vdd - 1.9} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.23
+ v(Xdut.vbr)=0.81 v(Xdut.vr)=0.058 v(Xdut.vst)=0.01
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 21u 0 0.1u
let vdd = v(VDD)
let vbn = v(Xdut.vbn)
let vcas = v(Xdut.vcas)
let vbp = v(Xdut.vbp)
let vbr = v(Xdut.vbr)
let vr = v(Xdut.vr)
let vst = v(Xdut.vst)
let vbpc = v(Xdut.vbpc)
wrdata nets.dat vdd vbn vcas vbp vbr vr vst vbpc
let last = length(time) - 1
foreach net vbn vcas vbp vbr vr vst vbpc
  let trace = $net
  let held_$net = trace[last]
end
foreach net vcas vbp vbr vr vst vbpc
  let value = tran1.held_$net
  alter Vpin_$net dc = $&value
  alter Rpin_$net = 1
end

* sweep, timed for the model's speed ratio; the third stamp times a stamp alone
shell 'date +%s.%N > sweep_start.txt'
dc VOUT0 0.1 3.0 0.01
shell 'date +%s.%N > sweep_end.txt'
shell 'date +%s.%N > sweep_after.txt'
let leg0 = -i(VOUT0)
wrdata knee.dat leg0
let shift = 1000 * vecmax(abs(v(Xdut.vbn) - tran1.held_vbn))
echo "shift_mv = $&shift" > measured.txt
foreach net vcas vbp vbr vr vst vbpc
  let pin = vecmax(abs(i(Vpin_$net))) * 1e6
  echo "pin_ua = $&pin" >> measured.txt
end
.endc
.end
