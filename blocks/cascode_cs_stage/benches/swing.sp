swing: output range of cascode_cs_stage over which the local gain stays at or above 40 dB
* ------------------------------------------------------------------------------------------------
* swing.sp  DC sweeps of IN about the operating point, gain = -dV(OUT)/dV(IN)
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  IBIAS takes 10 uA, OUT is unloaded.
* The operating point is the ac bench's: bisection on IN until OUT stands within 1 mV of VDD / 2,
* and no figure where it ends more than 10 mV away or a labelled net lies beyond the rails by more
* than 0.3 V.  The sweeps then step Vstep, in series with IN, so that their scale is the offset
* from the operating point, exact at 0 (a value written into a command keeps six digits, up to
* 5 uV of IN).  A coarse sweep of 100 uV steps over 10 mV each side finds where the gain falls
* through 100 V/V; a fine sweep of 2 uV steps runs from 150 uV outside one crossing to 150 uV
* outside the other.  At 90 dB a fine step moves OUT by 63 mV, some 30 points over 1.8 V, and at
* 40 dB by 0.2 mV.  swing_v is the width of OUT between the last crossing before the operating
* point and the first after it.  Where the gain is not under 100 V/V at both ends of a sweep, or
* not over it at the operating point, no figure is printed.
* The deck writes the state to nets.dat and measured.txt; nipstack.bench.guard prints the figures
* only where every labelled net lies within the rails by 0.3 V and the search ended within 10 mV.
* Signoff's ngspice solves every point of a DC sweep afresh (its HSPICE compatibility).  With a
* nodeset on vbp 0.2 V off, every point fell back to gmin stepping, which took ten times as
* long (sf, -40 C, 2.97 V), so the bias nets, which IN does not move, are solved once and the
* nodesets set to them before the search.  With the default tolerances the gain read near 40 dB
* scattered by some 60 V/V from one 1 uV step to the next (tt, 27 C, 3.3 V); with these, by under
* 0.1 V/V.
.csparam supply = {vdd}
.param guess_ibias = 1.25
.param guess_vbp = {vdd - 1.25}
.param guess_vcasn = 1.45
.param guess_vcasp = {vdd - 1.7}
Xdut VDD VSS IN OUT IBIAS cascode_cs_stage
VDD VDD 0 {vdd}
VSS VSS 0 0
Vin base 0 DC 0
Vstep IN base DC 0
Ibias 0 IBIAS 10u
.nodeset v(IBIAS)={guess_ibias} v(Xdut.vbp)={guess_vbp} v(Xdut.vcasn)={guess_vcasn}
+ v(Xdut.vcasp)={guess_vcasp}
.option reltol=1e-6 vntol=1e-9
.control
* results, made before the first solve so that they outlive each analysis's plot
let target = supply / 2
let low = 0
let high = supply
let middle = 0
let error = supply
let steps = 0
let off = 0
let out_error_mv = 0
let in_v = 0
let out_v = 0
let ibias_v = 0
let vbp_v = 0
let vcasn_v = 0
let vcasp_v = 0
let start = 0
let stop = 0
let gain_op = 0
let swing_v = 0

* bias nets and their nodesets
op
let ibias_v = v(IBIAS)
let vbp_v = v(Xdut.vbp)
let vcasn_v = v(Xdut.vcasn)
let vcasp_v = v(Xdut.vcasp)
alterparam guess_ibias = $&ibias_v
alterparam guess_vbp = $&vbp_v
alterparam guess_vcasn = $&vcasn_v
alterparam guess_vcasp = $&vcasp_v
reset

* bisection on IN, OUT falling as IN rises
while steps < 60
  let middle = (low + high) / 2
  alter Vin dc = middle
  op
  let error = v(OUT) - target
  if error > 0
    let low = middle
  else
    let high = middle
  end
  if abs(error) < 1e-3
    break
  end
  let steps = steps + 1
end

* state at the operating point
let out_error_mv = abs(error) * 1000
let in_v = middle
let out_v = v(OUT)
let ibias_v = v(IBIAS)
let vbp_v = v(Xdut.vbp)
let vcasn_v = v(Xdut.vcasn)
let vcasp_v = v(Xdut.vcasp)
echo "out_error_mv = $&out_error_mv" > measured.txt
echo "in_v = $&in_v" >> measured.txt
echo "out_v = $&out_v" >> measured.txt
echo "ibias_v = $&ibias_v" >> measured.txt
echo "vbp_v = $&vbp_v" >> measured.txt
echo "vcasn_v = $&vcasn_v" >> measured.txt
echo "vcasp_v = $&vcasp_v" >> measured.txt
echo "point vdd ibias vbp vcasn vcasp out" > nets.dat
echo "0 $&supply $&ibias_v $&vbp_v $&vcasn_v $&vcasp_v $&out_v" >> nets.dat
if out_error_mv > 10
  let off = 1
  echo "the search ended $&out_error_mv mV from VDD / 2 after $&steps steps: no figure"
end
foreach net ibias_v vbp_v vcasn_v vcasp_v
  if $net > supply + 0.3
    let off = 1
    echo "$net beyond VDD: no figure"
  end
  if $net < -0.3
    let off = 1
    echo "$net beyond VSS: no figure"
  end
end

* coarse sweep: where the gain crosses 100 V/V on each side
if off = 0
  dc Vstep -10m 10m 100u
  let gain = -deriv(v(OUT))
  let last = length(gain) - 1
  let outer = gain[0]
  if gain[last] gt outer
    let outer = gain[last]
  end
  meas dc coarse_op find gain at = 0
  if outer ge 100
    let off = 1
    echo "the gain is not under 100 V/V at both ends of the coarse sweep: no figure"
  end
  if coarse_op lt 100
    let off = 1
    echo "the gain is under 100 V/V at the operating point: no figure"
  end
  if off = 0
    meas dc coarse_left when gain = 100 cross = last to = 0
    meas dc coarse_right when gain = 100 cross = 1 from = 0
    let start = coarse_left - 150u
    let stop = coarse_right + 150u
  end
end

* fine sweep: the crossings and the width of OUT between them
if off = 0
  dc Vstep $&start $&stop 2u
  let gain = -deriv(v(OUT))
  let last = length(gain) - 1
  let outer = gain[0]
  if gain[last] gt outer
    let outer = gain[last]
  end
  meas dc fine_op find gain at = 0
  let gain_op = fine_op
  echo "gain_op = $&gain_op" >> measured.txt
  if outer ge 100
    let off = 1
    echo "the gain is not under 100 V/V at both ends of the fine sweep: no figure"
  end
  if gain_op lt 100
    let off = 1
    echo "the gain is under 100 V/V at the operating point: no figure"
  end
  if off = 0
    meas dc out_left find v(OUT) when gain = 100 cross = last to = 0
    meas dc out_right find v(OUT) when gain = 100 cross = 1 from = 0
    let swing_v = out_left - out_right
    echo "swing_v = $&swing_v" >> measured.txt
  end
end
.endc
.end
