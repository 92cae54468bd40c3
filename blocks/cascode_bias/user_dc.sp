user_dc: leg 0 of cascode_bias swept against its output, for a user's own deck
* ------------------------------------------------------------------------------------------------
* user_dc.sp  a DC sweep of the block that starts from its powered state
* ------------------------------------------------------------------------------------------------
* Copy this deck beside the block's netlist: the extracted one is written by
* `signoff extract signoff/cascode_bias.toml` to build/extracted/cascode_bias.spice, the
* schematic by `make` to build/cascode_bias/cascode_bias.spice.
* An operating point or a DC sweep of the block solved from nothing can land on a state that no
* powered block reaches: the kit's res_xhigh_po turns its resistance negative past about 52 V
* across its body, and the solver may find vr, the top of the reference resistor, at kilovolts
* with the legs under 2 uA.  The nodesets below, the mid-range of the labelled nets over the
* corners (the project's mc bench), start the solve near the powered state but do not reach it
* in every Monte Carlo sample, so the control block checks the state at every point and says
* which point is false.  A transient from a supply ramp with the labelled nets held at 0 V by
* .ic, as the project's other benches run, is the other start.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cascode_bias.spice
.temp 27
.option klu itl2=200
.param supply = 3.3
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {supply}
VSS VSS 0 0
VOUT0 OUT0 0 2.0
VOUT1 OUT1 0 2.0
VOUT2 OUT2 0 2.0
VOUT3 OUT3 0 2.0
.nodeset v(Xdut.vbp)={supply - 1.37} v(Xdut.vbpc)={supply - 1.9} v(Xdut.vbn)=0.9
+ v(Xdut.vcas)=1.23 v(Xdut.vbr)=0.81 v(Xdut.vr)=0.058 v(Xdut.vst)=0.01
.control
set wr_singlescale
set wr_vecnames
dc VOUT0 0 3.3 0.1

* powered state at every point: vr under 1 V, the other legs within 2 to 40 uA
let out0 = v(OUT0)
let vr = v(Xdut.vr)
let leg0 = -i(VOUT0)
let leg1 = -i(VOUT1)
let leg2 = -i(VOUT2)
let leg3 = -i(VOUT3)
let false = (vr gt 1) + (leg1 lt 2e-6) + (leg1 gt 40e-6) + (leg2 lt 2e-6) + (leg2 gt 40e-6)
+ + (leg3 lt 2e-6) + (leg3 gt 40e-6)
let count = 0
let index = 0
while index < length(out0)
  if false[index] > 0
    let at = out0[index]
    let top = vr[index]
    echo "user_dc: not the powered state at OUT0 = $&at V (vr = $&top V)"
    let count = count + 1
  end
  let index = index + 1
end
echo "user_dc: $&count false points of $&index"
wrdata user_dc.dat leg0 leg1 leg2 leg3 vr
.endc
.end
