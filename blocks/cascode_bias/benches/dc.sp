dc: output resistance, compliance, overhead and current of every leg of cascode_bias
* ------------------------------------------------------------------------------------------------
* dc.sp  R_out at 2.0 and 0.8 V, compliance, overhead, leg currents
* ------------------------------------------------------------------------------------------------
* The bench is no signed-off block: its sources are ideal.
* Each leg k is measured with the other legs held at 2.0 V.  R_out = 1 / Re(Y) at 1 Hz with 1 V
* of AC on OUTk alone (design-review row R12); compliance is the largest |I(V) - I(2.0 V)| as
* OUTk moves from 0.8 to 2.0 V, in % of I(2.0 V).  Every leg sinks from its own source,
* so the supply current is the overhead.
.param vhold = 2.0
.csparam vhold = 2.0
.csparam vlow = 0.8
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 DC {vhold} AC 0
VOUT1 OUT1 0 DC {vhold} AC 0
VOUT2 OUT2 0 DC {vhold} AC 0
VOUT3 OUT3 0 DC {vhold} AC 0
.nodeset v(Xdut.vbp)={vdd - 1.3} v(Xdut.vbn)=0.9 v(Xdut.vcas)=1.2 v(Xdut.vbr)=0.7 v(Xdut.vst)=0 v(Xdut.vr)=0.05
.control
op
let overhead = -i(VDD) * 1e6
echo "overhead_ua = $&overhead"
let ileg = vector(4)
let ileg[0] = -i(VOUT0) * 1e6
let ileg[1] = -i(VOUT1) * 1e6
let ileg[2] = -i(VOUT2) * 1e6
let ileg[3] = -i(VOUT3) * 1e6
foreach k 0 1 2 3
  let value = ileg[$k]
  echo "ileg_ua = $&value"
end
echo "vbn_v = $&v(Xdut.vbn)"
echo "vcas_v = $&v(Xdut.vcas)"
echo "vbp_v = $&v(Xdut.vbp)"
echo "vst_v = $&v(Xdut.vst)"

* R_out of each leg at 2.0 V
foreach k 0 1 2 3
  alter VOUT$k acmag = 1
  ac lin 1 1 1
  let rout = 1 / real(-i(VOUT$k)) / 1e6
  echo "rout_mohm = $&rout"
  alter VOUT$k acmag = 0
end

* R_out of each leg at 0.8 V, the project's row rout_08
foreach k 0 1 2 3
  alter VOUT$k dc = $&vlow
  alter VOUT$k acmag = 1
  op
  ac lin 1 1 1
  let rout = 1 / real(-i(VOUT$k)) / 1e6
  echo "rout08_mohm = $&rout"
  alter VOUT$k acmag = 0
  alter VOUT$k dc = $&vhold
end

* compliance of each leg: OUTk ramps from 0.8 to 2.0 V in 1 ms, so slowly that a 1 pF output
* draws 1.2 nA (0.01 % of a leg); a transient steps from each solution to the next, where a DC
* sweep of the extracted netlist could fall back to stepping from zero and land on a false point
foreach k 0 1 2 3
  alter VOUT$k pwl = [ 0 $&vlow 1m $&vhold ]
  tran 10u 1m 0 10u
  let current = -i(VOUT$k)
  let last = length(current) - 1
  let ref = current[last]
  let worst = 100 * vecmax(abs(current - ref)) / ref
  echo "compliance_pct = $&worst"
  alter VOUT$k pwl = [ 0 $&vhold 1m $&vhold ]
end
.endc
.end
