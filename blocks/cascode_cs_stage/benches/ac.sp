ac: open-loop gain, bandwidth, input capacitance, noise and supply of cascode_cs_stage
* ------------------------------------------------------------------------------------------------
* ac.sp  small signal at the operating point OUT = VDD / 2
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.  IBIAS takes 10 uA from a source of its
* own, so VDD's current is the block's alone.  The operating point is found by bisection on the
* DC level of IN, at most 60 solves, until OUT stands within 1 mV of VDD / 2; AC and noise then
* run at that point with 1 pF on OUT and nothing else in the signal path.  A search that ends
* more than 10 mV from VDD / 2, or a labelled net beyond the rails by more than 0.3 V, prints the
* state alone and no figure.
* The deck writes the state to nets.dat and measured.txt; nipstack.bench.guard prints the figures
* only where every labelled net lies within the rails by 0.3 V and the search ended within 10 mV.
* The inversion is taken out as H = -V(OUT) / V(IN), so that the phase margin is 180 degrees
* plus the phase of H at its unity-gain frequency.  C_in = Im(I_in) / (2 pi f V_in) at 1 MHz.
* The bias nets, which IN does not move, are solved once and the nodesets set to them before the
* search, as in swing.sp, where every point of a sweep hangs on them; here they cut the 81 runs
* from 41 to 33 core-seconds.
.csparam supply = {vdd}
.param guess_ibias = 1.25
.param guess_vbp = {vdd - 1.25}
.param guess_vcasn = 1.45
.param guess_vcasp = {vdd - 1.7}
Xdut VDD VSS IN OUT IBIAS cascode_cs_stage
VDD VDD 0 {vdd}
VSS VSS 0 0
Vin IN 0 DC 0 AC 1
Ibias 0 IBIAS 10u
Cload OUT 0 1p
.nodeset v(IBIAS)={guess_ibias} v(Xdut.vbp)={guess_vbp} v(Xdut.vcasn)={guess_vcasn}
+ v(Xdut.vcasp)={guess_vcasp}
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
let supply_ua = 0
let gain_db = 0
let gbw_mhz = 0
let phase_margin_deg = 0
let cin_ff = 0
let noise_nv_rthz = 0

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
let supply_ua = -i(VDD) * 1e6
echo "out_error_mv = $&out_error_mv" > measured.txt
echo "in_v = $&in_v" >> measured.txt
echo "out_v = $&out_v" >> measured.txt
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

* open loop and noise
if off = 0
  ac dec 50 1 10g
  let h = -v(OUT) / v(IN)
  let magnitude = abs(h)
  let phase = cph(h) * 180 / pi
  let input_im = imag(-i(Vin))
  meas ac gbw_hz when magnitude = 1 fall = 1
  meas ac phase_deg find phase at = gbw_hz
  meas ac input_at_1meg find input_im at = 1e6
  let gain_db = db(magnitude[0])
  let gbw_mhz = gbw_hz / 1e6
  let phase_margin_deg = 180 + phase_deg
  let cin_ff = input_at_1meg / (2 * pi * 1e6) * 1e15

  noise v(OUT) Vin lin 1 1e6 1e6
  let noise_nv_rthz = inoise_spectrum * 1e9

  echo "gain_db = $&gain_db" >> measured.txt
  echo "gbw_mhz = $&gbw_mhz" >> measured.txt
  echo "phase_margin_deg = $&phase_margin_deg" >> measured.txt
  echo "cin_ff = $&cin_ff" >> measured.txt
  echo "noise_nv_rthz = $&noise_nv_rthz" >> measured.txt
  echo "supply_ua = $&supply_ua" >> measured.txt
  echo "ibias_v = $&ibias_v" >> measured.txt
end
.endc
.end
