dc: output resistance, compliance, overhead and current of every leg of cascode_bias
* ------------------------------------------------------------------------------------------------
* dc.sp  R_out at 2.0 and 0.8 V, compliance, overhead, leg currents
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.
* One transient from the unpowered state sets every state that is measured.  The supply ramps from
* 0 V in 1 us and the legs stand at 2.0 V until 20 us (overhead and leg currents).  Then every leg
* falls to 0.8 V, holds for 20 us and ramps back to 2.0 V in 1 ms; compliance is each leg's largest
* |I(V) - I(2.0 V)| over that ramp in % of I(2.0 V).  The legs share no net that moves with their
* outputs: with leg 0 alone at 0.8 V the labelled nets moved under 1 uV (tt, 27 C, 3.3 V), and one
* ramp of all four legs gave each leg's compliance within 0.01 points of a ramp of that leg alone
* (doc/cascode_bias.md, section 3.4).  A 1 pF output draws 1.2 nA on the ramp, 0.01 % of a leg.
* R_out = 1 / Re(Y) at 1 Hz with 1 V of AC on OUTk alone (design-review row R12), with every leg
* at 2.0 V and, for the project's row rout_08, at 0.8 V.  Each operating point holds the run's
* state at 20 us through a 1 ohm pin on every labelled net but vbn: an
* operating point solved afresh from nodesets can land on a state that no powered block reaches.
* With vbp and vcas held, the reference stack's current and so vbn follow, and vbn stays free
* because a pin there grounds a 5 pS path from the outputs and reads R_out 0.8 % high.  Each pin
* is open (1 Tohm) during the transient.  guard.py checks that the pins carry almost nothing,
* that vbn lands where the run left it (shift_mv) and every net of the run, and prints the
* figures from measured.txt.
.param vhold = 2.0
.param vlow = 0.8
.param settle = 20u
.param hold = 20u
.param ramp = 1m
.param start = {settle + 1u + hold}
.csparam vhold = {vhold}
.csparam vlow = {vlow}
.csparam settle = {settle}
.csparam start = {start}
.csparam finish = {start + ramp}
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VSS VSS 0 0
VOUT0 OUT0 0 DC {vhold} AC 0 PWL(0 {vhold} {settle} {vhold} {settle + 1u} {vlow} {start} {vlow} {start + ramp} {vhold})
VOUT1 OUT1 0 DC {vhold} AC 0 PWL(0 {vhold} {settle} {vhold} {settle + 1u} {vlow} {start} {vlow} {start + ramp} {vhold})
VOUT2 OUT2 0 DC {vhold} AC 0 PWL(0 {vhold} {settle} {vhold} {settle + 1u} {vlow} {start} {vlow} {start + ramp} {vhold})
VOUT3 OUT3 0 DC {vhold} AC 0 PWL(0 {vhold} {settle} {vhold} {settle + 1u} {vlow} {start} {vlow} {start + ramp} {vhold})

* pins, open until the AC analyses
Vpin_vcas pin_vcas 0 0
Rpin_vcas Xdut.vcas pin_vcas 1e12
Vpin_vbp pin_vbp 0 0
Rpin_vbp Xdut.vbp pin_vbp 1e12
Vpin_vbr pin_vbr 0 0
Rpin_vbr Xdut.vbr pin_vbr 1e12
Vpin_vr pin_vr 0 0
Rpin_vr Xdut.vr pin_vr 1e12
Vpin_vst pin_vst 0 0
Rpin_vst Xdut.vst pin_vst 1e12
Vpin_vbpc pin_vbpc 0 0
Rpin_vbpc Xdut.vbpc pin_vbpc 1e12

.ic v(Xdut.vbn)=0 v(Xdut.vcas)=0 v(Xdut.vbp)=0 v(Xdut.vbr)=0 v(Xdut.vr)=0 v(Xdut.vst)=0 v(Xdut.vbpc)=0
* Nodesets at the nets' mid-range over the corners (as in mc.sp) start each held solve near the
* run's state, so that it seldom needs gmin stepping; at tt, 27 C and fs_rlow, 125 C, 3.3 V the
* figures came out the same to six digits with and without them.  The transient's start is still
* the .ic state, and each held solve is still checked by its pins.
.nodeset v(Xdut.vbp)={vdd - 1.37} v(Xdut.vbpc)={vdd - 1.9} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.23
+ v(Xdut.vbr)=0.81 v(Xdut.vr)=0.058 v(Xdut.vst)=0.01
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&finish 0 10u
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
  tran 0.1u $&finish 0 1u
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
let supply = -i(VDD)
meas tran overhead_a find supply at=$&settle
let overhead = overhead_a * 1e6
echo "overhead_ua = $&overhead" > measured.txt

* leg currents and the nets with every leg at 2.0 V
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  meas tran ileg_a find current at=$&settle
  let ileg = ileg_a * 1e6
  echo "ileg_ua = $&ileg" >> measured.txt
  echo "leg_ua = $&ileg" >> measured.txt
end
foreach net vbn vcas vbp vbr vr vst vbpc
  meas tran at2_$net find $net at=$&settle
end

* each leg's compliance over the ramp
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  meas tran ref find current at=$&finish
  meas tran most max current from=$&start to=$&finish
  meas tran least min current from=$&start to=$&finish
  let worst = 100 * (most - ref) / ref
  let other = 100 * (ref - least) / ref
  if other > worst
    let worst = other
  end
  echo "compliance_pct = $&worst" >> measured.txt
  meas tran low_a find current at=$&start
  let low = low_a * 1e6
  echo "leg_ua = $&low" >> measured.txt
end

* Each held solve that leaves the run's state is solved again by gmin stepping from the start.
* Either way alone once left it, with pins carrying up to 74 mA: the default pass at sf_rhigh,
* 125 C, 3.63 V (fault short_cascode; the resistor's body stood at 53 V, on its false branch)
* and gmin stepping at sf_rlow, 27 C, 3.3 V (the clean block). The ac that follows solves the
* same circuit under the same options, so it starts from the same state.
* R_out at 2.0 V from the held state
foreach net vcas vbp vbr vr vst vbpc
  let value = tran1.at2_$net
  alter Vpin_$net dc = $&value
  alter Rpin_$net = 1
end
option noopiter=0
op
let worst = 0
foreach net vcas vbp vbr vr vst vbpc
  let pin = abs(i(Vpin_$net))
  if pin > worst
    let worst = pin
  end
end
let bad = 0
if worst > 1e-8
  let bad = 1
end
if abs(v(Xdut.vbn) - tran1.at2_vbn) > 1e-3
  let bad = 1
end
if bad > 0
  option noopiter=1
  op
end
foreach net vcas vbp vbr vr vst vbpc
  let pin = i(Vpin_$net) * 1e6
  echo "pin_ua = $&pin" >> measured.txt
end
let shift = 1000 * (v(Xdut.vbn) - tran1.at2_vbn)
echo "shift_mv = $&shift" >> measured.txt
foreach k 0 1 2 3
  alter VOUT$k acmag = 1
  ac lin 1 1 1
  let rout = 1 / real(-i(VOUT$k)) / 1e6
  echo "rout_mohm = $&rout" >> measured.txt
  alter VOUT$k acmag = 0
end

* R_out at 0.8 V, the project's row rout_08, every leg at 0.8 V in the same held state
foreach k 0 1 2 3
  alter VOUT$k dc = $&vlow
end
option noopiter=0
op
let worst = 0
foreach net vcas vbp vbr vr vst vbpc
  let pin = abs(i(Vpin_$net))
  if pin > worst
    let worst = pin
  end
end
let bad = 0
if worst > 1e-8
  let bad = 1
end
if abs(v(Xdut.vbn) - tran1.at2_vbn) > 1e-3
  let bad = 1
end
if bad > 0
  option noopiter=1
  op
end
foreach net vcas vbp vbr vr vst vbpc
  let pin = i(Vpin_$net) * 1e6
  echo "pin_ua = $&pin" >> measured.txt
end
let shift = 1000 * (v(Xdut.vbn) - tran1.at2_vbn)
echo "shift_mv = $&shift" >> measured.txt
foreach k 0 1 2 3
  alter VOUT$k acmag = 1
  ac lin 1 1 1
  let rout = 1 / real(-i(VOUT$k)) / 1e6
  echo "rout08_mohm = $&rout" >> measured.txt
  alter VOUT$k acmag = 0
end
.endc
.end
