rout_n: output resistance of one n stack (stack_n) at D = 2.0 V and 2.5 uA, by AC
* ----------------------------------------------------------------------------------------------
* rout_n.sp  R_out of stack_n by AC
* ----------------------------------------------------------------------------------------------
* The bench is not a signed-off block: its sources, servo and capacitor are ideal.
* D: held at vd, with 1 V of AC on it; R_out = 1 / Re(Y) at 1 Hz (design-review row R12).
* G1: an integrating servo (a current into CSERVO, open at DC) sets the unit's current to
*     iunit at the operating point; at 1 Hz its loop gain is under 1e-8, so the AC sees a
*     fixed gate.
* G2: the cascode gate, vcas_over above G1.
.param vd = 2.0
.param iunit = 2.5u
.param vcas_over = 0.4
Xdut D G2 G1 VSS stack_n
VSS VSS 0 0
* The n stack has no supply pin; the supply stands beside it so that the corner's vdd is named.
VDD VDD 0 {vdd}
VD D 0 DC {vd} AC 1
BSERVO 0 G1 I = 1e-3 * ({iunit} + i(VD))
CSERVO G1 0 1
BCAS G2 0 V = v(G1) + {vcas_over}
.nodeset v(G1) = 1.0
.control
op
let id_ua = -i(VD) * 1e6
let vg1 = v(G1)
let vmid = v(Xdut.X1.M)
echo "id_ua = $&id_ua"
echo "vg1_v = $&vg1"
echo "vmid_v = $&vmid"
ac lin 1 1 1
let y = -i(VD)
let rout = 1 / real(y)
let rout_mohm = rout / 1e6
echo "rout_mohm = $&rout_mohm"
.endc
.end
