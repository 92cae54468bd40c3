iv: current of leg 0 of cascode_bias against its output voltage
* ------------------------------------------------------------------------------------------------
* iv.sp  DC sweep of OUT0 for the datasheet plot
* ------------------------------------------------------------------------------------------------
* Study bench, no row.  OUT0 is swept from 0 to 3.0 V in 20 mV steps, the other legs held at
* 2.0 V; iv.dat holds V(OUT0) and the leg's current in A.
.param vhold = 2.0
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 {vhold}
VOUT1 OUT1 0 {vhold}
VOUT2 OUT2 0 {vhold}
VOUT3 OUT3 0 {vhold}
.nodeset v(Xdut.vbp)={vdd - 1.3} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.2 v(Xdut.vbr)=0.7 v(Xdut.vst)=0 v(Xdut.vr)=0.05
.control
set wr_singlescale
set wr_vecnames
dc VOUT0 0 3.0 0.02
let leg0 = -i(VOUT0)
wrdata iv.dat leg0
let at2 = leg0[100] * 1e6
echo "i_at_2v_ua = $&at2"
.endc
.end
