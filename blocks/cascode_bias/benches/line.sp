line: line sensitivity of every leg of cascode_bias
* ------------------------------------------------------------------------------------------------
* line.sp  leg currents at 0.9, 1.0 and 1.1 times the supply
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* line = |I(1.1 vdd) - I(0.9 vdd)| / (I(vdd) 0.2 vdd), in %/V.
.param vhold = 2.0
.csparam supply = {vdd}
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.nodeset v(Xdut.vbp)={vdd - 1.3} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.2 v(Xdut.vbr)=0.7 v(Xdut.vst)=0
.control
let low = 0.9 * supply
let high = 1.1 * supply
let step = 0.1 * supply
dc VDD $&low $&high $&step
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  let line = 100 * abs(current[2] - current[0]) / (current[1] * 0.2 * supply)
  echo "line_pct_per_v = $&line"
end
.endc
.end
