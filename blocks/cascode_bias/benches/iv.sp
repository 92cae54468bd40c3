iv: current of leg 0 of cascode_bias against its output voltage
* ------------------------------------------------------------------------------------------------
* iv.sp  DC sweep of OUT0 for the datasheet plot
* ------------------------------------------------------------------------------------------------
* Study bench, no row.  OUT0 is swept from 0 to 3.0 V in 20 mV steps, the other legs held at
* 2.0 V; iv.dat holds V(OUT0) and the leg's current in A.
* The supply first ramps from 0 V with every leg at 2.0 V, and the sweep holds that run's state
* through 1 ohm pins on every labelled net but vbn, as in the dc bench.  guard.py checks the run's
* nets, the pins' largest current and vbn's largest shift over the sweep.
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
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 21u 0 0.1u
* A run that leaves the rails, a numerical jump onto the resistor's false branch (seen once
* in a 1 ms ramp at tt, 27 C, 2.97 V under CI on two cores), is run again with a step ten
* times shorter; guard.py then judges the run that stands.
let off = 0
foreach net vbn vcas vbp vbr vr vst vbpc
  if vecmax(v(Xdut.$net) - v(VDD)) > 0.3
    let off = 1
  end
  if vecmin(v(Xdut.$net)) < -0.3
    let off = 1
  end
end
if vecmax(v(Xdut.vr)) > 1
  let off = 1
end
if off > 0
  destroy tran1
  tran 0.1u 21u 0 0.01u
end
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

dc VOUT0 0 3.0 0.02
let leg0 = -i(VOUT0)
wrdata iv.dat leg0
let at2 = leg0[100] * 1e6
echo "i_at_2v_ua = $&at2" > measured.txt
foreach net vcas vbp vbr vr vst vbpc
  let pin = vecmax(abs(i(Vpin_$net))) * 1e6
  echo "pin_ua = $&pin" >> measured.txt
end
let shift = 1000 * vecmax(abs(v(Xdut.vbn) - tran1.held_vbn))
echo "shift_mv = $&shift" >> measured.txt
.endc
.end
