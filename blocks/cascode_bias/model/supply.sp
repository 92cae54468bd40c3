supply: slow supply ramp of cascode_bias for its Verilog-A model
* ------------------------------------------------------------------------------------------------
* supply.sp  legs and supply current against VDD on a 10 ms ramp
* ------------------------------------------------------------------------------------------------
* The supply ramps from 0 V to vdd (run at 3.63 V for the model) in 10 ms with the legs at 2.0 V,
* far slower than the block settles (under 1 us), so each point is the block's state at that VDD.
* The run starts from the unpowered state of the ramp benches: every labelled net at 0 V by .ic
* (no uic), Gear integration.  The step is bounded at 10 us, 3.6 mV of supply.  supply.dat holds
* the legs and the supply current against VDD (the scale set to vdd), and reference.py --supply
* prints their final values and 90 % points once guard.py has passed the run (nets.dat).
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 0 10m {vdd})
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
tran 10u 10m 0 10u
* retry of a run off the rails, as in benches/ramp_1ms.sp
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
  tran 10u 10m 0 1u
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
let leg0 = -i(VOUT0)
let leg1 = -i(VOUT1)
let leg2 = -i(VOUT2)
let leg3 = -i(VOUT3)
let supply = -i(VDD)
setscale vdd
wrdata supply.dat leg0 leg1 leg2 leg3 supply
.endc
.end
