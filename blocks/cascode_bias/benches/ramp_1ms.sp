ramp_1ms: start-up of cascode_bias after a 1ms supply ramp from 0 V
* ------------------------------------------------------------------------------------------------
* ramp_1ms.sp  leg currents from a zero-current state, written for settle.py
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* At t = 0 the bias nodes are held at 0 V by .ic (no uic, so the extracted net pieces follow).
* The run lasts 200 us past the ramp's end; settle.py reads legs.dat and prints settle_us once
* guard.py has found every net of the run within its bounds (nets.dat).  A dead reference is a
* real state, so the legs have no lower bound here.
* Gear integration and a bounded step: with trapezoidal steps the kit's res_xhigh_po body, whose
* voltage coefficient turns its resistance negative past about 50 V across it, was driven to a
* false state at 19 kV in one run (ff_rhigh, 27 C, 2.97 V; doc/cascode_bias.md, section 6.1).
* The bound is 5 us: the supply moves at most 17 mV a step, and the truncation error holds the
* step far shorter through the block's start.  At the 81 points a bound of 1 us gave the same
* settle_us (0) and final currents at twice the cost.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 0 1m {vdd})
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
tran 1u 1.2m 0 5u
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
  tran 1u 1.2m 0 0.5u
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
