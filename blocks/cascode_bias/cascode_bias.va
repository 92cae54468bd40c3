// ----------------------------------------------------------------------------------------------
// cascode_bias.va  behavioural model of the cascode bias generator
// ----------------------------------------------------------------------------------------------
// The model follows the extracted block at the tt corner: each leg's current at 2.0 V and its
// temperature dependence, the legs' output resistance at 2.0 V, the knee where a leg leaves
// saturation, and the supply current with its temperature and supply dependence.
//
// It leaves out:
//   - every corner but tt (process, res_xhigh_po and capacitor skews)
//   - supply dependence beyond a linear term about 3.3 V, fitted from 2.97 to 3.63 V; the legs
//     run at any VDD, also at 0 V
//   - the start-up transient and the zero-current state that the start-up circuit leaves
//   - mismatch between legs, and leg-to-leg coupling through the shared bias
//   - R_out's fall below 2.0 V (the block's R_out at 0.8 V is about 0.4 times its value at
//     2.0 V), and any rise of a leg's current above 2.0 V beyond the linear term
//   - a leg driven under VSS, where the block's drain junction would conduct
//   - noise, the legs' capacitance, leakage and any dynamic behaviour
//
// Parameters from `build/venv/bin/python blocks/cascode_bias/model/fit.py --write`, which runs
// the extracted netlist's dc and knee benches at tt, 3.3 V (2.97 and 3.63 V for the supply terms)
// and -40, 0, 27, 85 and 125 C, and fits each quantity as a quadratic in T - tnom. They were
// fitted on the layout of commit abd2824.
`include "constants.vams"
`include "disciplines.vams"

module cascode_bias(VDD, VSS, OUT0, OUT1, OUT2, OUT3);
  inout VDD, VSS, OUT0, OUT1, OUT2, OUT3;
  electrical VDD, VSS, OUT0, OUT1, OUT2, OUT3;

  // ---- fitted ------------------------------------------------------------------------------
  parameter real ileg          = 9.28188e-06   from (0:inf);    // A, a leg at 2.0 V
  parameter real ileg_tc1      = 0.00358438    from (-inf:inf); // 1/K
  parameter real ileg_tc2      = 7.99357e-07   from (-inf:inf); // 1/K^2
  parameter real ileg_line     = 0.000182107   from (-inf:inf); // 1/V of VDD
  parameter real rout          = 4.09467e+08   from (0:inf);    // ohm, a leg at 2.0 V
  parameter real rout_tc1      = 0.00281454    from (-inf:inf); // 1/K
  parameter real rout_tc2      = -2.38294e-06  from (-inf:inf); // 1/K^2
  parameter real knee          = 0.101194      from (0:inf);    // V, tanh scale of the knee
  parameter real knee_tc1      = 0.00300562    from (-inf:inf); // 1/K
  parameter real knee_tc2      = 3.91141e-07   from (-inf:inf); // 1/K^2
  parameter real overhead      = 1.19137e-05   from (0:inf);    // A, VDD to VSS at 3.3 V
  parameter real overhead_tc1  = 0.00345891    from (-inf:inf); // 1/K
  parameter real overhead_tc2  = 9.07081e-07   from (-inf:inf); // 1/K^2
  parameter real overhead_line = 0.037428      from (-inf:inf); // 1/V of VDD

  // ---- conditions of the fit ---------------------------------------------------------------
  parameter real tnom          = 27            from (-273.15:inf); // C
  parameter real vnom          = 3.3           from (0:inf);       // V, VDD
  parameter real vhold         = 2.0           from (0:inf);       // V, a leg's operating point

  real delta, supply, current, conductance, scale;

  analog begin
    delta  = $temperature - `P_CELSIUS0 - tnom;
    supply = V(VDD, VSS) - vnom;

    current     = ileg * (1 + ileg_tc1 * delta + ileg_tc2 * delta * delta)
                       * (1 + ileg_line * supply);
    conductance = 1 / (rout * (1 + rout_tc1 * delta + rout_tc2 * delta * delta));
    scale       = knee * (1 + knee_tc1 * delta + knee_tc2 * delta * delta);

    // legs
    I(OUT0, VSS) <+ (current + conductance * (V(OUT0, VSS) - vhold)) * tanh(V(OUT0, VSS) / scale);
    I(OUT1, VSS) <+ (current + conductance * (V(OUT1, VSS) - vhold)) * tanh(V(OUT1, VSS) / scale);
    I(OUT2, VSS) <+ (current + conductance * (V(OUT2, VSS) - vhold)) * tanh(V(OUT2, VSS) / scale);
    I(OUT3, VSS) <+ (current + conductance * (V(OUT3, VSS) - vhold)) * tanh(V(OUT3, VSS) / scale);

    // supply
    I(VDD, VSS) <+ overhead * (1 + overhead_tc1 * delta + overhead_tc2 * delta * delta)
                            * (1 + overhead_line * supply);
  end
endmodule
