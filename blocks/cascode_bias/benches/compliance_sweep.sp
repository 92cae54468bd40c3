compliance_sweep: compliance of every leg of cascode_bias by DC sweeps from the held state
* ------------------------------------------------------------------------------------------------
* compliance_sweep.sp  study bench of the compliance method, beside the dc bench's ramp
* ------------------------------------------------------------------------------------------------
* No row: run with `signoff sim signoff/cascode_bias.toml compliance_sweep`.  The bench is no
* signed-off block: its sources are ideal.
* The state is the dc bench's: the supply ramps from 0 V in 1 us and the legs stand at 2.0 V until
* 20 us.  That state is then held through a 1 ohm pin on every labelled net but vbn, and each leg
* in turn is swept by DC from 2.0 to 0.8 V in 10 mV steps, the other legs at 2.0 V; compliance is
* its largest |I(V) - I(2.0 V)| in % of I(2.0 V).  A sweep's first point is solved afresh, so a
* sweep whose pins carry over 0.01 uA or whose vbn leaves the run by over 1 mV at any point is run
* again by gmin stepping.  guard.py checks every point's pins and vbn (pin_ua and shift_mv are
* each sweep's largest) and every net of the run.
* On the extracted netlist about 40 % of the sweep's points fall back to gmin stepping (a 121-point
* sweep takes about 15 s at tt, 27 C), against 1 s for the dc bench's whole run.
.param vhold = 2.0
.param vlow = 0.8
.param settle = 20u
.csparam vhold = {vhold}
.csparam supply = {vdd}
.csparam vlow = {vlow}
.csparam settle = {settle}
.csparam finish = {settle + 1u}
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 DC {vdd} PWL(0 0 1u {vdd})
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}

* pins, open until the sweeps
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
.option method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&finish 0 0.1u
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
  tran 0.1u $&finish 0 0.01u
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
echo "supply_v = $&supply" > measured.txt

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

* each leg's sweep from the held state
foreach net vcas vbp vbr vr vst vbpc
  let value = tran1.at2_$net
  alter Vpin_$net dc = $&value
  alter Rpin_$net = 1
end
foreach k 0 1 2 3
  option noopiter=0
  dc VOUT$k $&vhold $&vlow -10m
  let worst = 0
  foreach net vcas vbp vbr vr vst vbpc
    let pin = vecmax(abs(i(Vpin_$net)))
    if pin > worst
      let worst = pin
    end
  end
  let bad = 0
  if worst > 1e-8
    let bad = 1
  end
  if vecmax(abs(v(Xdut.vbn) - tran1.at2_vbn)) > 1e-3
    let bad = 1
  end
  if bad > 0
    echo "compliance_sweep: the sweep of OUT$k left the run's state; it is solved again by gmin stepping"
    option noopiter=1
    dc VOUT$k $&vhold $&vlow -10m
  end
  foreach net vcas vbp vbr vr vst vbpc
    let pin = vecmax(abs(i(Vpin_$net))) * 1e6
    echo "pin_ua = $&pin" >> measured.txt
  end
  let shift = 1000 * vecmax(abs(v(Xdut.vbn) - tran1.at2_vbn))
  echo "shift_mv = $&shift" >> measured.txt
  let current = -i(VOUT$k)
  let ref = current[0]
  let most = vecmax(current)
  let least = vecmin(current)
  let worst = 100 * (most - ref) / ref
  let other = 100 * (ref - least) / ref
  if other > worst
    let worst = other
  end
  echo "compliance_pct = $&worst" >> measured.txt
  let low = least * 1e6
  let high = most * 1e6
  echo "leg_ua = $&low" >> measured.txt
  echo "leg_ua = $&high" >> measured.txt
end
.endc
.end
