mc: leg-to-leg mismatch of cascode_bias, one Monte Carlo sample a run
* ------------------------------------------------------------------------------------------------
* mc.sp  leg currents against leg 0, legs at 2.0 V
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.nodeset v(Xdut.vbp)={vdd - 1.3} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.2 v(Xdut.vbr)=0.7 v(Xdut.vst)=0 v(Xdut.vr)=0.05
.control
op
let i0 = -i(VOUT0)
let i1 = -i(VOUT1)
let i2 = -i(VOUT2)
let i3 = -i(VOUT3)
let i0_ua = i0 * 1e6
let mismatch_01 = 100 * (i1 - i0) / i0
let mismatch_02 = 100 * (i2 - i0) / i0
let mismatch_03 = 100 * (i3 - i0) / i0
echo "i0_ua = $&i0_ua"
echo "mismatch_01_pct = $&mismatch_01"
echo "mismatch_02_pct = $&mismatch_02"
echo "mismatch_03_pct = $&mismatch_03"
.endc
.end
