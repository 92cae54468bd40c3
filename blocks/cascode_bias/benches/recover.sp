recover: recovery of cascode_bias from a brown-out and from a power cut
* ------------------------------------------------------------------------------------------------
* recover.sp  leg currents through a supply dip and a supply cut, written for recover.py
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* The block powers up on a 1 us ramp from the off state and runs until 20 us.  The supply then dips
* to 1.0 V for 20 us and returns at 42 us; at 242 us it is cut to 0 V for 5 us and returns at
* 249 us; every edge takes 1 us.  Each return is followed by 200 us at full supply, at whose end
* the legs' final currents are read.  recover.py prints recover_us, the longest time from a
* return to every leg's last rise through 90 % of its final current, once guard.py has found every
* net of the run within its bounds (nets.dat).  A gate net keeps its charge above a cut supply, so
* the upper bound is the highest supply so far, which here is the 1 us ramp and then vdd.
* As in ramp_1us, the step is bounded at 5 us, and the truncation error holds it far shorter
* through each edge and recovery (recover_us within 0.5 % of a 1 us bound at three points).
.param vhold = 2.0
.csparam supply = {vdd}
VDD VDD 0 PWL(0 0 1u {vdd} 20u {vdd} 21u 1.0 41u 1.0 42u {vdd} 242u {vdd} 243u 0 248u 0 249u {vdd})
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.ic v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbp)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0 v(Xdut.vst)=0 v(Xdut.vbpc)=0
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 449u 0 5u
* A run that leaves the rails, a numerical jump onto the resistor's false branch (seen once
* in a 1 ms ramp at tt, 27 C, 2.97 V under CI on two cores), is run again with a step ten
* times shorter; guard.py then judges the run that stands.
let ramp = time / 1u
let peak = supply * (ramp - (ramp - 1) * (ramp gt 1))
let off = 0
foreach net vbn vcas vbp vbr vr vst vbpc
  if vecmax(v(Xdut.$net) - peak) > 0.3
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
  tran 0.1u 449u 0 0.5u
end
let leg0 = -i(VOUT0)
let leg1 = -i(VOUT1)
let leg2 = -i(VOUT2)
let leg3 = -i(VOUT3)
wrdata legs.dat leg0 leg1 leg2 leg3
let vdd = v(VDD)
let vbn = v(Xdut.vbn)
let vcas = v(Xdut.vcas)
let vbp = v(Xdut.vbp)
let vbr = v(Xdut.vbr)
let vr = v(Xdut.vr)
let vst = v(Xdut.vst)
let vbpc = v(Xdut.vbpc)
wrdata nets.dat vdd vbn vcas vbp vbr vr vst vbpc
.endc
.end
