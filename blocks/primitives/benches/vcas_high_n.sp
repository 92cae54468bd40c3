vcas_high_n: a cascode gate set too high (second review, case 1): compliance and R_out at 0.8 V
* ----------------------------------------------------------------------------------------------
* vcas_high_n.sp  one n unit with V_CAS set high
* ----------------------------------------------------------------------------------------------
* Study bench, no row: it shows what a raised V_CAS does to one n unit (stack_n).
* Xref sets the mirror gate G1: its servo holds iunit at D = 2.0 V with the cascode gate
* vcas_over above G1, as a leg's reference stack would.  Xdut shares G1; its cascode gate is
* raised by dvcas more; its drain is swept from 0.8 V to 2.0 V.
* compliance_pct = 100 max |I(V) - I(2.0 V)| / I(2.0 V) over V in 0.8 .. 2.0 V (the locked
* row's definition); rout08_mohm = 1 / Re(Y) at 1 Hz with D at 0.8 V.
.param iunit = 2.5u
.param vcas_over = 0.4
VSS VSS 0 0
* The unit has no supply pin; the supply stands here so that the corner's vdd is named.
VDD VDD 0 {vdd}
Xref DR G2R G1 VSS stack_n
VDR DR 0 DC 2.0
BSERVO 0 G1 I = 1e-3 * ({iunit} + i(VDR))
CSERVO G1 0 1
BCASR G2R 0 V = v(G1) + {vcas_over}
.nodeset v(G1) = 1.0
Xdut D G2 G1 VSS stack_n
VD D 0 DC 2.0 AC 1
VDV DV 0 DC 0
BCAS G2 0 V = v(G1) + {vcas_over} + v(DV)
.control
foreach dv 0 0.2 0.4 0.6 0.8 1.0
  alter VDV dc = $dv
  alter VD dc = 2.0
  op
  let i20 = -i(VD)
  let vmid20 = v(Xdut.X1.M)
  set i20s = $&i20
  set vmid20s = $&vmid20
  dc VD 0.8 2.0 0.01
  let ii = -i(VD)
  let dev = abs(ii - $i20s) / $i20s
  let comp = 100 * vecmax(dev)
  set comps = $&comp
  alter VD dc = 0.8
  op
  let vmid08 = v(Xdut.X1.M)
  set vmid08s = $&vmid08
  ac lin 1 1 1
  let r08 = 1 / real(-i(VD)) / 1e6
  let i20ua = $i20s * 1e6
  echo "dvcas_v = $dv"
  echo "i20_ua = $&i20ua"
  echo "vmid20_v = $vmid20s"
  echo "vmid08_v = $vmid08s"
  echo "compliance_pct = $comps"
  echo "rout08_mohm = $&r08"
end
.endc
.end
