// ----------------------------------------------------------------------------------------------
// cascode_bias.va  behavioural model of the cascode bias generator
// ----------------------------------------------------------------------------------------------
// The model follows the extracted block at the tt corner: each leg's current at 2.0 V and its
// temperature dependence, the legs' output resistance at 2.0 V, the knee where a leg leaves
// saturation, the supply current with its temperature and supply dependence, and the block's
// turn-on against VDD as a slow supply ramp shows it.
//
// The legs and the supply current are each scaled by a logistic of VDD, so both are off below
// the supply at which the block starts and rise as the block does, the legs reaching 90 % near
// 1.5 V and the supply current near 1.7 to 1.8 V. The logistics' midpoints and widths were
// fitted at each temperature to the extracted block's 10 ms ramp of VDD from 0 to 3.63 V. Above
// the turn-on the supply current follows a quadratic about 3.3 V, fitted at 2.97, 3.3 and 3.63 V.
//
// It leaves out:
//   - every corner but tt (process, res_xhigh_po and capacitor skews)
//   - VDD above 3.63 V, and the legs' supply dependence beyond a linear term about 3.3 V
//   - the start-up transient: the model turns on with VDD at once, as the block does on a slow
//     ramp, and never holds the zero-current state that the start-up circuit leaves
//   - mismatch between legs, and leg-to-leg coupling through the shared bias
//   - R_out's fall below 2.0 V (the block's R_out at 0.8 V is about 0.4 times its value at
//     2.0 V), and any rise of a leg's current above 2.0 V beyond the linear term
//   - a leg driven under VSS, where the block's drain junction would conduct
//   - noise, the legs' capacitance, leakage and any dynamic behaviour
//
// Parameters from `build/venv/bin/python blocks/cascode_bias/model/fit.py --write`, which runs
// the extracted netlist's dc and knee benches at tt, 3.3 V (2.97 and 3.63 V for the supply terms)
// and its supply ramp to 3.63 V, at -40, 0, 27, 85 and 125 C, and fits each quantity as a
// quadratic in T - tnom. They were fitted on the layout of commit f68f600. compare.py holds the
// model to the extracted block at -40, 27 and 125 C, which are fit temperatures too, so it shows
// the fit there and not the model's prediction between them.
`include "constants.vams"
`include "disciplines.vams"

module cascode_bias(VDD, VSS, OUT0, OUT1, OUT2, OUT3);
  inout VDD, VSS, OUT0, OUT1, OUT2, OUT3;
  electrical VDD, VSS, OUT0, OUT1, OUT2, OUT3;

  // ---- fitted ------------------------------------------------------------------------------
  parameter real ileg               = 9.28188e-06   from (0:inf);    // A, a leg at 2.0 V
  parameter real ileg_tc1           = 0.00358438    from (-inf:inf); // 1/K
  parameter real ileg_tc2           = 7.99357e-07   from (-inf:inf); // 1/K^2
  parameter real ileg_line          = 0.000182107   from (-inf:inf); // 1/V of VDD
  parameter real ileg_von           = 1.31695       from (0:inf);    // V of VDD, legs at half
  parameter real ileg_von_tc1       = -0.000474371  from (-inf:inf); // 1/K
  parameter real ileg_von_tc2       = 3.674e-07     from (-inf:inf); // 1/K^2
  parameter real ileg_width         = 0.0776328     from (0:inf);    // V, logistic scale
  parameter real ileg_width_tc1     = 0.00304934    from (-inf:inf); // 1/K
  parameter real ileg_width_tc2     = 1.68578e-07   from (-inf:inf); // 1/K^2
  parameter real rout               = 4.09471e+08   from (0:inf);    // ohm, a leg at 2.0 V
  parameter real rout_tc1           = 0.00281435    from (-inf:inf); // 1/K
  parameter real rout_tc2           = -2.38882e-06  from (-inf:inf); // 1/K^2
  parameter real knee               = 0.101194      from (0:inf);    // V, tanh scale of the knee
  parameter real knee_tc1           = 0.00300562    from (-inf:inf); // 1/K
  parameter real knee_tc2           = 3.91123e-07   from (-inf:inf); // 1/K^2
  parameter real overhead           = 1.19137e-05   from (0:inf);    // A, VDD to VSS at 3.3 V
  parameter real overhead_tc1       = 0.00345891    from (-inf:inf); // 1/K
  parameter real overhead_tc2       = 9.07081e-07   from (-inf:inf); // 1/K^2
  parameter real overhead_line      = 0.0366198     from (-inf:inf); // 1/V of VDD
  parameter real overhead_line_tc1  = -0.00651495   from (-inf:inf); // 1/K
  parameter real overhead_line_tc2  = 2.82785e-05   from (-inf:inf); // 1/K^2
  parameter real overhead_curve     = 0.00928131    from (-inf:inf); // 1/V^2 of VDD
  parameter real overhead_curve_tc1 = -0.00958403   from (-inf:inf); // 1/K
  parameter real overhead_curve_tc2 = 4.54001e-05   from (-inf:inf); // 1/K^2
  parameter real overhead_von       = 1.35925       from (0:inf);    // V of VDD, supply at half
  parameter real overhead_von_tc1   = -0.000280108  from (-inf:inf); // 1/K
  parameter real overhead_von_tc2   = 7.32076e-07   from (-inf:inf); // 1/K^2
  parameter real overhead_width     = 0.124082      from (0:inf);    // V, logistic scale
  parameter real overhead_width_tc1 = 0.00428514    from (-inf:inf); // 1/K
  parameter real overhead_width_tc2 = 1.35027e-06   from (-inf:inf); // 1/K^2

  // ---- conditions of the fit ---------------------------------------------------------------
  parameter real tnom               = 27            from (-273.15:inf); // C
  parameter real vnom               = 3.3           from (0:inf);       // V, VDD
  parameter real vhold              = 2.0           from (0:inf);       // V, legs' operating point

  real delta, square, volts, supply, current, conductance, scale;
  real legs_von, legs_width, legs_on, supply_von, supply_width, supply_on, line, curve;

  analog begin
    delta  = $temperature - `P_CELSIUS0 - tnom;
    square = delta * delta;
    volts  = V(VDD, VSS);
    supply = volts - vnom;

    // turn-on, the logistic 1 / (1 + exp(-x)) written with tanh, which cannot overflow
    legs_von     = ileg_von * (1 + ileg_von_tc1 * delta + ileg_von_tc2 * square);
    legs_width   = ileg_width * (1 + ileg_width_tc1 * delta + ileg_width_tc2 * square);
    legs_on      = 0.5 * (1 + tanh((volts - legs_von) / (2 * legs_width)));
    supply_von   = overhead_von * (1 + overhead_von_tc1 * delta + overhead_von_tc2 * square);
    supply_width = overhead_width * (1 + overhead_width_tc1 * delta + overhead_width_tc2 * square);
    supply_on    = 0.5 * (1 + tanh((volts - supply_von) / (2 * supply_width)));

    current     = ileg * (1 + ileg_tc1 * delta + ileg_tc2 * square) * (1 + ileg_line * supply)
                       * legs_on;
    conductance = legs_on / (rout * (1 + rout_tc1 * delta + rout_tc2 * square));
    scale       = knee * (1 + knee_tc1 * delta + knee_tc2 * square);

    // legs
    I(OUT0, VSS) <+ (current + conductance * (V(OUT0, VSS) - vhold)) * tanh(V(OUT0, VSS) / scale);
    I(OUT1, VSS) <+ (current + conductance * (V(OUT1, VSS) - vhold)) * tanh(V(OUT1, VSS) / scale);
    I(OUT2, VSS) <+ (current + conductance * (V(OUT2, VSS) - vhold)) * tanh(V(OUT2, VSS) / scale);
    I(OUT3, VSS) <+ (current + conductance * (V(OUT3, VSS) - vhold)) * tanh(V(OUT3, VSS) / scale);

    // supply
    line  = overhead_line * (1 + overhead_line_tc1 * delta + overhead_line_tc2 * square);
    curve = overhead_curve * (1 + overhead_curve_tc1 * delta + overhead_curve_tc2 * square);
    I(VDD, VSS) <+ overhead * (1 + overhead_tc1 * delta + overhead_tc2 * square)
                            * (1 + line * supply + curve * supply * supply) * supply_on;
  end
endmodule
