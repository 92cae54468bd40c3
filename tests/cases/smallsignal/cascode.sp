cascode small-signal stage of Cascode circuits, section 2.3
* ----------------------------------------------------------------------------------------------
* cascode.sp  small-signal cascode stage, worked example
* ----------------------------------------------------------------------------------------------

* worked example, M1 and M2 alike
.param gm1 = 1.5m
.param gm2 = 1.5m
.param ro1 = 40k
.param ro2 = 40k
.param rs  = 1k
.param rl  = 40k
.param cgs = 50f
.param cgd = 2f

* The Miller gain is the hand formula's own, g_m1 / g_m2, held constant at every frequency. The
* stage's own gain from the gate to M1's drain is higher at low frequency, because R_L and r_o2
* raise the impedance at M2's source above 1 / g_m2 (miller_gain_stage).
.param miller = {gm1 / gm2}

* transistor: g_m v_gs, r_o, C_gs, C_gd
.subckt fet d g s gm=1.5m ro=40k cgs=50f cgd=2f
gd  d s g s {gm}
rds d s {ro}
cgs g s {cgs}
cgd g d {cgd}
.ends

vin in 0 dc 0 ac 1

* stage for the gain
* M2's gate is at AC ground, so v_gs2 = -v(x). C_L is left out, so the output node adds no pole
* to input_pole_stage.
rs  in g {rs}
x1  x g 0 fet gm={gm1} ro={ro1} cgs={cgs} cgd={cgd}
x2  out 0 x fet gm={gm2} ro={ro2} cgs={cgs} cgd={cgd}
rl  out 0 {rl}

* stage for R_out
* Input shorted through R_s and R_L removed, so R_out is the stack's own. The 1 uA test current
* comes from a VCCS on vin to keep to one source.
rsr    gr 0 {rs}
x1r    xr gr 0 fet gm={gm1} ro={ro1} cgs={cgs} cgd={cgd}
x2r    outr 0 xr fet gm={gm2} ro={ro2} cgs={cgs} cgd={cgd}
gtest  0 outr in 0 1u

* input network for the pole
* The far end of C_gd is held at -A v(gmiller) through 1 ohm, which is the Miller assumption of
* the hand pole. C_gd's own current moves that node by under 1e-3 of its swing below 10 GHz.
rsm    in gmiller {rs}
cgsm   gmiller 0 {cgs}
cgdm   gmiller far {cgd}
gfar   far 0 gmiller 0 {miller}
rfar   far 0 1

.control
set num_threads=1
ac dec 200 1 1e12

* low-frequency figures
let rout = real(v(outr)[0] / v(in)[0]) / 1u
let gain = real(v(out)[0] / v(in)[0])
let miller_gain_stage = -real(v(x)[0] / v(g)[0])

* -3 dB of the input node
let miller_node = vm(gmiller) / vm(gmiller)[0]
meas ac pole_miller when miller_node = 0.7071067811865476
let stage_node = vm(g) / vm(g)[0]
meas ac pole_stage when stage_node = 0.7071067811865476

echo "rout = $&rout"
echo "gain = $&gain"
echo "input_pole = $&pole_miller"
echo "input_pole_stage = $&pole_stage"
echo "miller_gain_stage = $&miller_gain_stage"
.endc
.end
