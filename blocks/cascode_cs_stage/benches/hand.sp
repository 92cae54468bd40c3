hand: device small-signal values of cascode_cs_stage at the ac bench's operating point
* ------------------------------------------------------------------------------------------------
* hand.sp  study bench of the hand values, schematic only
* ------------------------------------------------------------------------------------------------
* No row: run with `signoff sim signoff/cascode_cs_stage.toml hand --schematic`, since it reads the
* devices' operating points by their schematic names.  The search, the state and its checks are
* copied from ac.sp (a deck cannot include control code), so the operating point is the ac
* bench's, and nipstack.bench.guard prints the figures as it does for ac.
* The source reaches IN through 1 kOhm, which carries no DC current and leaves the operating
* point alone.  input_pole_mhz is where |V(IN) / V(base)| falls to 1 / sqrt(2).  cout_ff is
* OUT's own capacitance, Im(Y_out) / 2 pi f at 10 MHz less Cload, with the source at AC ground.
* open_loop.dat holds H = -V(OUT) / V(IN) with Rsource shorted, the ac bench's own circuit.
* BSIM4 reports a capacitance as dQ_g / dV without the overlaps, so C_gs = cgso - cgs and
* C_gd = cgdo - cgd.  The load devices are one unit of the eight in parallel on OUT.  The wire
* study runs a stage without M2 at cascode = 0, which leaves M2's figures out.
.param cascode = 1
.csparam cascode = {cascode}
.csparam supply = {vdd}
.param guess_ibias = 1.25
.param guess_vbp = {vdd - 1.25}
.param guess_vcasn = 1.45
.param guess_vcasp = {vdd - 1.7}
Xdut VDD VSS IN OUT IBIAS cascode_cs_stage
VDD VDD 0 {vdd}
VSS VSS 0 0
Vin base 0 DC 0 AC 1
Rsource base IN 1k
Ibias 0 IBIAS 10u
Cload OUT 0 1p
Iout 0 OUT DC 0 AC 0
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
let value = 0
let input_pole_mhz = 0
let cout_ff = 0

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

* device values: M1, M2, the load's mirror device P1 and cascode P2
if off = 0
  set names = ( m1 m2 p1 p2 )
  set paths = ( xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5 xinput.xm2.msky130_fd_pr__nfet_g5v0d10v5
+ xpmos.xout0_0.xm1.msky130_fd_pr__pfet_g5v0d10v5 xpmos.xout0_0.xm2.msky130_fd_pr__pfet_g5v0d10v5 )
  let index = 1
  while index <= 4
    if cascode = 0 & index = 2
      let index = 3
    end
    set name = $names[$&index]
    set path = m.xdut.$paths[$&index]
    let value = @{$path}[gm] * 1e6
    set label = {$name}_gm_us
    echo "$label = $&value" >> measured.txt
    let value = @{$path}[gmbs] * 1e6
    set label = {$name}_gmb_us
    echo "$label = $&value" >> measured.txt
    let value = @{$path}[gds] * 1e9
    set label = {$name}_gds_ns
    echo "$label = $&value" >> measured.txt
    let value = 0
    let value = (@{$path}[cgso] - @{$path}[cgs]) * 1e15
    set label = {$name}_cgs_ff
    echo "$label = $&value" >> measured.txt
    let value = 0
    let value = (@{$path}[cgdo] - @{$path}[cgd]) * 1e15
    set label = {$name}_cgd_ff
    echo "$label = $&value" >> measured.txt
    let index = index + 1
  end
end

* input pole through the source's 1 kOhm
if off = 0
  ac dec 50 1meg 100g
  let transfer = abs(v(IN) / v(base))
  meas ac pole_hz when transfer = 0.70710678 fall = 1
  let input_pole_mhz = pole_hz / 1e6
  echo "input_pole_mhz = $&input_pole_mhz" >> measured.txt
end

* open loop with Rsource shorted, as the ac bench's, for phase_margin.py
if off = 0
  alter Rsource = 1e-6
  ac dec 200 1 10g
  let h = -v(OUT) / v(IN)
  let magnitude = abs(h)
  let phase = cph(h) * 180 / pi
  set wr_singlescale
  set wr_vecnames
  wrdata open_loop.dat magnitude phase
end

* output node, driven by Iout with the source at AC ground
if off = 0
  alter Vin acmag = 0
  alter Iout acmag = 1
  ac lin 1 10meg 10meg
  let admittance = 1 / v(OUT)
  let cout_ff = imag(admittance) / (2 * pi * 10e6) * 1e15 - 1000
  echo "cout_ff = $&cout_ff" >> measured.txt
end
.endc
.end
