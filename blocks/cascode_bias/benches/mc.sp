mc: leg-to-leg mismatch of cascode_bias, one Monte Carlo sample a run
* ------------------------------------------------------------------------------------------------
* mc.sp  leg currents against leg 0, legs at 2.0 V
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.
* The sample is read at an operating point solved from nodesets, and only where that point passes
* the guard's bounds (every labelled net within -0.3 V and vdd + 0.3 V, vr under 1 V, each leg
* within 2 to 40 uA).  Nodesets alone landed on states that no powered block reaches in 3 of 810
* samples at a2c66b3, so a refused point is not used: the deck says so in its log and reads the
* sample at the end of a supply ramp from 0 V instead (1 us rise, legs read 20 us later, drift_pct
* each leg's change over the last 5 us).  guard.py judges the state that stands, from nets.dat
* (scale point or time) and measured.txt, and prints the figures.
.param vhold = 2.0
.csparam supply = {vdd}
.csparam before = 16u
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
* mid-range of the nets over the dc bench's 81 points (extracted, circuit of a3d8bc0): vbp 1.22 to
* 1.51 V under the supply, vbpc 1.58 to 2.23 V under it, vbn 0.78 to 1.02 V, vcas 1.09 to 1.37 V
.nodeset v(Xdut.vbp)={vdd - 1.37} v(Xdut.vbpc)={vdd - 1.9} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.23
+ v(Xdut.vbr)=0.81 v(Xdut.vr)=0.058 v(Xdut.vst)=0.01
.ic v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbp)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0 v(Xdut.vst)=0 v(Xdut.vbpc)=0
.option method=gear
.control
set wr_singlescale
set wr_vecnames

* operating point, checked by the guard's bounds
op
let off = 0
foreach net vbn vcas vbp vbr vr vst vbpc
  if v(Xdut.$net) > supply + 0.3
    let off = 1
  end
  if v(Xdut.$net) < -0.3
    let off = 1
  end
end
if v(Xdut.vr) > 1
  let off = 1
end
foreach k 0 1 2 3
  if -i(VOUT$k) < 2e-6
    let off = 1
  end
  if -i(VOUT$k) > 40e-6
    let off = 1
  end
end

if off = 0
  let vdd = v(VDD)
  let vbn = v(Xdut.vbn)
  let vcas = v(Xdut.vcas)
  let vbp = v(Xdut.vbp)
  let vbr = v(Xdut.vbr)
  let vr = v(Xdut.vr)
  let vst = v(Xdut.vst)
  let vbpc = v(Xdut.vbpc)
  echo "point vdd vbn vcas vbp vbr vr vst vbpc" > nets.dat
  echo "0 $&vdd $&vbn $&vcas $&vbp $&vbr $&vr $&vst $&vbpc" >> nets.dat
  foreach k 0 1 2 3
    let leg$k = -i(VOUT$k)
  end
  echo "ramp_fallback = 0" > measured.txt
else
  echo "mc: the operating point from the nodesets is outside the guard's bounds; the sample is read at the end of a supply ramp"
  destroy op1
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
  echo "ramp_fallback = 1" > measured.txt
  foreach k 0 1 2 3
    let current = -i(VOUT$k)
    let leg$k = current[last]
    meas tran early$k find current at=$&before
    let drift = 100 * (leg$k - early$k) / leg$k
    echo "drift_pct = $&drift" >> measured.txt
  end
end

let i0_ua = leg0 * 1e6
let mismatch_01 = 100 * (leg1 - leg0) / leg0
let mismatch_02 = 100 * (leg2 - leg0) / leg0
let mismatch_03 = 100 * (leg3 - leg0) / leg0
echo "i0_ua = $&i0_ua" >> measured.txt
echo "mismatch_01_pct = $&mismatch_01" >> measured.txt
echo "mismatch_02_pct = $&mismatch_02" >> measured.txt
echo "mismatch_03_pct = $&mismatch_03" >> measured.txt
foreach k 0 1 2 3
  let leg = leg$k * 1e6
  echo "leg_ua = $&leg" >> measured.txt
end
.endc
.end
