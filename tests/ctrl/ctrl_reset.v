// dufband control logic reset test
//
// Starts with every input of dufband_ctrl unknown, then holds en low with the
// other inputs still unknown, and counts the output bits that are x or z. The
// runner tests/ctrl/ctrl_reset.sh compiles it once on the RTL and once on
// the gate netlist (define GATE), and sums the two counts.

`timescale 1ns/1ps

module ctrl_reset;
`ifdef GATE
  localparam string VIEW = "gate";
`else
  localparam string VIEW = "rtl";
`endif

  reg        en;
  reg        range;
  reg  [3:0] rf_code;
  reg  [3:0] if_code;
  wire       band_low;
  wire [3:0] rf_sw;
  wire [3:0] if_sw;
  wire       bias_en;
  wire       bias_en_n;

  dufband_ctrl dut (
      .en(en), .range(range), .rf_code(rf_code), .if_code(if_code),
      .band_low(band_low), .rf_sw(rf_sw), .if_sw(if_sw),
      .bias_en(bias_en), .bias_en_n(bias_en_n)
  );

  wire [10:0] outputs = {band_low, rf_sw, if_sw, bias_en, bias_en_n};

  // count the output bits that are x or z
  function automatic integer unknown_bits(input [10:0] value);
    integer bit_index;
    begin
      unknown_bits = 0;
      for (bit_index = 0; bit_index < 11; bit_index = bit_index + 1)
        if (value[bit_index] === 1'bx || value[bit_index] === 1'bz)
          unknown_bits = unknown_bits + 1;
    end
  endfunction

  integer unknown;

  initial begin
    // start with every input unknown
    en = 1'bx;
    range = 1'bx;
    rf_code = 4'bxxxx;
    if_code = 4'bxxxx;
    #10;
    $display("ctrl_reset: %s, every input x: outputs %b, %0d bits unknown", VIEW, outputs,
             unknown_bits(outputs));

    // hold en low with the other inputs unknown
    en = 1'b0;
    #10;
    unknown = unknown_bits(outputs);
    $display("ctrl_reset: %s, en low, other inputs x: outputs %b", VIEW, outputs);
    $display("ctrl_reset: %s unknown_outputs = %0d", VIEW, unknown);
    $finish;
  end
endmodule
