line: line sensitivity of every leg of cascode_bias
* ------------------------------------------------------------------------------------------------
* line.sp  leg currents at 0.9, 1.0 and 1.1 times the supply
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  Legs at 2.0 V.
* line = |I(1.1 vdd) - I(0.9 vdd)| / (I(vdd) 0.2 vdd), in %/V, from currents at a held supply.
* The supply ramps from 0 V to 0.9 vdd in 1 us and holds for 20 us, then steps to vdd and to
* 1.1 vdd, each in 10 us and held for 100 us, and each leg is read at the end of each hold.  A
* transient from the unpowered state reaches the state of a powered block, where separate
* operating points of the extracted netlist once landed on a false state (ff_rhigh, -40 C).
* The legs are read at a held supply because the bias nodes lag a moving one, and a reading on
* a slow supply ramp overstates the static figure (doc/cascode_bias.md, section 3.9).
* guard.py checks the legs and every net of the run, and prints the figures from measured.txt.
.param vhold = 2.0
.param step = 10u
.param hold = 100u
.csparam supply = {vdd}
.csparam low_at = 21u
.csparam middle_at = {21u + step + hold}
.csparam stop = {21u + 2 * (step + hold)}
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 0 1u {0.9 * vdd} 21u {0.9 * vdd} {21u + step} {vdd} {21u + step + hold} {vdd}
+ {21u + 2 * step + hold} {1.1 * vdd} {21u + 2 * (step + hold)} {1.1 * vdd})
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
tran 0.1u $&stop 0 20u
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
  tran 0.1u $&stop 0 2u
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
echo "supply_v = $&supply" > measured.txt
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  meas tran low find current at=$&low_at
  meas tran middle find current at=$&middle_at
  let high = current[last]
  let line = 100 * abs(high - low) / (middle * 0.2 * supply)
  echo "line_pct_per_v = $&line" >> measured.txt
  let low_ua = low * 1e6
  let middle_ua = middle * 1e6
  let high_ua = high * 1e6
  echo "leg_ua = $&low_ua" >> measured.txt
  echo "leg_ua = $&middle_ua" >> measured.txt
  echo "leg_ua = $&high_ua" >> measured.txt
end
.endc
.end
