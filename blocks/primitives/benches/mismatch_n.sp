mismatch_n: leg-to-leg mismatch of mirror_n, one Monte Carlo sample a run
* ------------------------------------------------------------------------------------------------
* mismatch_n.sp  leg currents of mirror_n against leg 0
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its current source, cascode bias and drain sources are ideal.
* The reference is wired wide-swing, its mirror gate on its cascode's drain, fed 2.5 uA; the
* cascode gates sit vcas_over above the mirror gates.
.param iref = 2.5u
.param vout = 2.0
.param vcas_over = 0.4
Xdut OUT0 OUT1 OUT2 OUT3 G1 G2 G1 VSS mirror_n
VSS VSS 0 0
VDD VDD 0 {vdd}
IREF VDD G1 {iref}
BCAS G2 0 V = v(G1) + {vcas_over}
VOUT0 OUT0 0 {vout}
VOUT1 OUT1 0 {vout}
VOUT2 OUT2 0 {vout}
VOUT3 OUT3 0 {vout}
.nodeset v(G1) = 1.2
.control
op
let i0 = -i(VOUT0)
let i1 = -i(VOUT1)
let i2 = -i(VOUT2)
let i3 = -i(VOUT3)
let i0_ua = i0 * 1e6
let vg1 = v(G1)
let mismatch_01 = 100 * (i1 - i0) / i0
let mismatch_02 = 100 * (i2 - i0) / i0
let mismatch_03 = 100 * (i3 - i0) / i0
echo "i0_ua = $&i0_ua"
echo "vg1_v = $&vg1"
echo "mismatch_01_pct = $&mismatch_01"
echo "mismatch_02_pct = $&mismatch_02"
echo "mismatch_03_pct = $&mismatch_03"
.endc
.end
