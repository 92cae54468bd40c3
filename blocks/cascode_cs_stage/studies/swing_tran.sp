swing_tran: gain of cascode_cs_stage by a small sine with OUT at a set level
* ------------------------------------------------------------------------------------------------
* swing_tran.sp  study deck of the swing by transient, schematic or layout
* ------------------------------------------------------------------------------------------------
* No row: run with `signoff sim signoff/cascode_cs_stage.toml swing_tran --at target_out=VOLTS`.
* The search and the state are copied from swing.sp (a deck cannot include control code), with
* the target at target_out in place of VDD / 2 and a bisection down to 0.1 mV.  A 20 uV sine of
* 1 kHz then rides on IN, OUT unloaded, and gain_tran is OUT's peak-to-peak over the last two
* periods of five against the sine's own.
.param target_out = {vdd / 2}
.csparam supply = {vdd}
.csparam target_out = {target_out}
.param guess_ibias = 1.25
.param guess_vbp = {vdd - 1.25}
.param guess_vcasn = 1.45
.param guess_vcasp = {vdd - 1.7}
Xdut VDD VSS IN OUT IBIAS cascode_cs_stage
VDD VDD 0 {vdd}
VSS VSS 0 0
Vin base 0 DC 0
Vstep IN base DC 0 SIN(0 20u 1k)
Ibias 0 IBIAS 10u
.nodeset v(IBIAS)={guess_ibias} v(Xdut.vbp)={guess_vbp} v(Xdut.vcasn)={guess_vcasn}
+ v(Xdut.vcasp)={guess_vcasp}
.option reltol=1e-6 vntol=1e-9
.control
* results, made before the first solve so that they outlive each analysis's plot
let target = target_out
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
let gain_tran = 0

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

* bisection on IN to the target, OUT falling as IN rises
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
  if abs(error) < 1e-4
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
  echo "the search ended $&out_error_mv mV from the target after $&steps steps: no figure"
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

* small sine
if off = 0
  tran 2u 5m 0 2u
  meas tran out_high max v(OUT) from = 3m to = 5m
  meas tran out_low min v(OUT) from = 3m to = 5m
  let gain_tran = (out_high - out_low) / 40u
  echo "gain_tran = $&gain_tran" >> measured.txt
end
.endc
.end
