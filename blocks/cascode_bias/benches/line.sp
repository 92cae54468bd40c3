line: line sensitivity of every leg of cascode_bias
* ------------------------------------------------------------------------------------------------
* line.sp  leg currents at 0.9, 1.0 and 1.1 times the supply
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* line = |I(1.1 vdd) - I(0.9 vdd)| / (I(vdd) 0.2 vdd), in %/V.
* The supply ramps from 0.9 to 1.1 vdd in 2 ms from the operating point at 0.9 vdd, and the legs
* are read at 0, 1 and 2 ms; a transient steps from each solution to the next, where separate
* operating points of the extracted netlist once landed on a false state (ff_rhigh, -40 C).
* The bias nodes' few pF draw about 1 nA at 0.33 V/ms, under 0.05 % of a leg.
.param vhold = 2.0
.csparam supply = {vdd}
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 {0.9 * vdd} 2m {1.1 * vdd})
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.nodeset v(Xdut.vbp)={0.9 * vdd - 1.3} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.2 v(Xdut.vbr)=0.7 v(Xdut.vst)=0 v(Xdut.vr)=0.05
.control
tran 20u 2m 0 20u
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  meas tran low find current at=0
  meas tran middle find current at=1m
  meas tran high find current at=2m
  let line = 100 * abs(high - low) / (middle * 0.2 * supply)
  echo "line_pct_per_v = $&line"
end
.endc
.end
