// ----------------------------------------------------------------------------------------------
// garbled.va  a model that openvaf must refuse
// ----------------------------------------------------------------------------------------------
`include "disciplines.vams"

module cascode_bias(VDD, VSS);
  inout VDD, VSS;
  electrical VDD, VSS
  analog begin
    I(VDD, VSS) <+ 1e-5;
  end
endmodule
