start_full: start-up of cascode_bias from the off state held at full supply
* ------------------------------------------------------------------------------------------------
* start_full.sp  leg currents from the off state at full supply, written for settle.py
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* The supply stands at vdd from t = 0.  At t = 0 .ic holds the off state: the PMOS gates vbp and
* vbpc at the supply, where no PMOS conducts, and vbn, vcas, vbr and vr at 0 V.  A PMOS gate held
* at 0 V with the supply up is itself a kick, and a start from it passed with the start-up device
* removed (design-review R24).  The run lasts 200 us; settle.py reads legs.dat and prints
* settle_us, from t = 0, once guard.py has found every net of the run within its bounds.
* The step is bounded at 5 us, as in ramp_1us; the start itself runs on far shorter steps.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.ic v(Xdut.vbp)={vdd} v(Xdut.vbpc)={vdd} v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u 0 5u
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
  tran 0.1u 200u 0 0.5u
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
