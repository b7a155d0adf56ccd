// dufband control logic
//
// Decodes the enable, band and switch codes of the mixer into the levels
// that drive its band switch, switch banks and bias. Every output sits at
// its off level while en is low.

module dufband_ctrl (
    input  logic       en,
    input  logic       range,
    input  logic [3:0] rf_code,
    input  logic [3:0] if_code,
    output logic       band_low,
    output logic [3:0] rf_sw,
    output logic [3:0] if_sw,
    output logic       bias_en,
    output logic       bias_en_n
);

  // select low band when range is 0
  assign band_low  = en & ~range;

  // gate switch codes with enable
  assign rf_sw     = en ? rf_code : 4'b0000;
  assign if_sw     = en ? if_code : 4'b0000;

  // drive bias enable pair
  assign bias_en   = en;
  assign bias_en_n = ~en;

endmodule
