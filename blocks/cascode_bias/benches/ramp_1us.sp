ramp_1us: start-up of cascode_bias after a 1us supply ramp from 0 V
* ------------------------------------------------------------------------------------------------
* ramp_1us.sp  leg currents from a zero-current state, written for settle.py
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* At t = 0 the bias nodes are held at 0 V by .ic (no uic, so the extracted net pieces follow).
* The run lasts 200 us past the ramp's end; settle.py reads legs.dat and prints settle_us once
* guard.py has found every net of the run within its bounds (nets.dat).  A dead reference is a
* real state, so the legs have no lower bound here.
* Gear integration and a bounded step: with trapezoidal steps the kit's res_xhigh_po body, whose
* voltage coefficient turns its resistance negative past about 50 V across it, was driven to a
* false state at 19 kV in one run (ff_rhigh, 27 C, 2.97 V; doc/cascode_bias.md, section 6.1).
* Through the ramp and the start the truncation error keeps the step under 0.1 us, so the bound
* of 5 us acts on the settled tail alone: at tt, 27 C, 3.3 V a bound of 0.1 us gave the same
* settle_us and final currents to six digits at five times the cost, and at ss_rlow, 125 C and
* sf_rhigh and ff_rhigh, -40 C a bound of 1 us gave the same settle_us and peak_ratio.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 0 1u {vdd})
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
tran 0.1u 201u 0 5u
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
  tran 0.1u 201u 0 0.5u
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
