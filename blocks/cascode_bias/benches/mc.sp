mc: leg-to-leg mismatch of cascode_bias, one Monte Carlo sample a run
* ------------------------------------------------------------------------------------------------
* mc.sp  leg currents against leg 0, legs at 2.0 V
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.
* The sample's state is the end of a supply ramp from 0 V: the supply rises in 1 us and the legs
* are read at the end of the run, 20 us later.  An operating point solved afresh from nodesets landed on states that no
* powered block reaches (3 of 810 samples).  drift_pct is each leg's change over the last 5 us;
* guard.py checks it, the legs and every net of the run, and prints the figures from measured.txt.
.param vhold = 2.0
.csparam before = 16u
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
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  let leg$k = current[last]
  meas tran early$k find current at=$&before
end
let i0_ua = leg0 * 1e6
let mismatch_01 = 100 * (leg1 - leg0) / leg0
let mismatch_02 = 100 * (leg2 - leg0) / leg0
let mismatch_03 = 100 * (leg3 - leg0) / leg0
echo "i0_ua = $&i0_ua" > measured.txt
echo "mismatch_01_pct = $&mismatch_01" >> measured.txt
echo "mismatch_02_pct = $&mismatch_02" >> measured.txt
echo "mismatch_03_pct = $&mismatch_03" >> measured.txt
foreach k 0 1 2 3
  let leg = leg$k * 1e6
  let drift = 100 * (leg$k - early$k) / leg$k
  echo "leg_ua = $&leg" >> measured.txt
  echo "drift_pct = $&drift" >> measured.txt
end
.endc
.end
