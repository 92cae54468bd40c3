common_source small-signal stage of Cascode circuits, section 2.3
* ----------------------------------------------------------------------------------------------
* common_source.sp  small-signal common-source stage, worked example
* ----------------------------------------------------------------------------------------------

* worked example
.param gm  = 1.5m
.param ro  = 40k
.param rs  = 1k
.param rl  = 40k
.param cgs = 50f
.param cgd = 2f

* The Miller gain is the hand formula's own, g_m (r_o || R_L), held constant at every frequency.
.param miller = {gm * ro * rl / (ro + rl)}

* transistor: g_m v_gs, r_o, C_gs, C_gd
.subckt fet d g s gm=1.5m ro=40k cgs=50f cgd=2f
gd  d s g s {gm}
rds d s {ro}
cgs g s {cgs}
cgd g d {cgd}
.ends

vin in 0 dc 0 ac 1

* stage for the gain
* C_L is left out, so the output node adds no pole to input_pole_stage.
rs  in g {rs}
x1  d g 0 fet gm={gm} ro={ro} cgs={cgs} cgd={cgd}
rl  d 0 {rl}

* stage for R_out
* Input shorted through R_s and R_L removed, so R_out is the transistor's own. The 1 uA test
* current comes from a VCCS on vin to keep to one source.
rsr    gr 0 {rs}
x1r    dr gr 0 fet gm={gm} ro={ro} cgs={cgs} cgd={cgd}
gtest  0 dr in 0 1u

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
let rout = real(v(dr)[0] / v(in)[0]) / 1u
let gain = real(v(d)[0] / v(in)[0])

* -3 dB of the input node
let miller_node = vm(gmiller) / vm(gmiller)[0]
meas ac pole_miller when miller_node = 0.7071067811865476
let stage_node = vm(g) / vm(g)[0]
meas ac pole_stage when stage_node = 0.7071067811865476

echo "rout = $&rout"
echo "gain = $&gain"
echo "input_pole = $&pole_miller"
echo "input_pole_stage = $&pole_stage"
.endc
.end
