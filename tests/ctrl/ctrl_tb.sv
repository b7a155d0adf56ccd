// dufband control logic bench
//
// Drives rtl/dufband_ctrl.sv inside the real-number model of the macro
// through every combination of en and range and a set of codes that takes
// every code bit to both states. It checks each decoded output against the
// function in rtl/README.md, that the model's analog part sees those levels,
// and that the model gives an IF output only once en has been high. It ends
// with the line "failures = N".

`timescale 1ns/1ps

module ctrl_tb;
  localparam real OFF_DBM = -150.0;
  localparam real SETTLE_NS = 300.0;
  localparam real OFF_HOLD_NS = 100.0;
  localparam int CODE_COUNT = 10;

  // all-0, all-1, walking ones, walking zeros
  localparam logic [3:0] CODES[CODE_COUNT] = '{
      4'b0000, 4'b1111,
      4'b0001, 4'b0010, 4'b0100, 4'b1000,
      4'b1110, 4'b1101, 4'b1011, 4'b0111
  };

  logic       en = 1'b0;
  logic       range = 1'b0;
  logic [3:0] rf_code = 4'b0000;
  logic [3:0] if_code = 4'b0000;
  real        rf_ghz = 28.0;
  real        rf_dbm = -30.0;
  real        lo_ghz = 20.0;
  real        lo_dbm = 0.0;
  real        if_ghz;
  real        if_dbm;
  real        gain_db;
  real        nf_ssb_db;

  int failures = 0;
  int checks = 0;

  dufband_mixer dut (
      .en(en), .range(range), .rf_code(rf_code), .if_code(if_code),
      .rf_ghz(rf_ghz), .rf_dbm(rf_dbm), .lo_ghz(lo_ghz), .lo_dbm(lo_dbm),
      .if_ghz(if_ghz), .if_dbm(if_dbm), .gain_db(gain_db), .nf_ssb_db(nf_ssb_db)
  );

  // compare one value and count a miss
  task automatic expect_bits(string what, logic [3:0] seen, logic [3:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("ctrl_tb: FAIL at %0.1f ns: %s is %b, expected %b (en %b range %b rf_code %b if_code %b)",
               $realtime, what, seen, wanted, en, range, rf_code, if_code);
    end
  endtask

  // check the decoded outputs and what the analog part sees
  task automatic check_decode();
    logic       band_low_wanted;
    logic [3:0] rf_sw_wanted;
    logic [3:0] if_sw_wanted;
    band_low_wanted = en & ~range;
    rf_sw_wanted = en ? rf_code : 4'b0000;
    if_sw_wanted = en ? if_code : 4'b0000;

    // check the logic's own outputs
    expect_bits("ctrl.band_low", {3'b000, dut.ctrl.band_low}, {3'b000, band_low_wanted});
    expect_bits("ctrl.rf_sw", dut.ctrl.rf_sw, rf_sw_wanted);
    expect_bits("ctrl.if_sw", dut.ctrl.if_sw, if_sw_wanted);
    expect_bits("ctrl.bias_en", {3'b000, dut.ctrl.bias_en}, {3'b000, en});
    expect_bits("ctrl.bias_en_n", {3'b000, dut.ctrl.bias_en_n}, {3'b000, ~en});

    // check the analog part's inputs
    expect_bits("analog.band_low", {3'b000, dut.analog.band_low}, {3'b000, band_low_wanted});
    expect_bits("analog.rf_sw", dut.analog.rf_sw, rf_sw_wanted);
    expect_bits("analog.if_sw", dut.analog.if_sw, if_sw_wanted);
    expect_bits("analog.bias_en", {3'b000, dut.analog.bias_en}, {3'b000, en});
  endtask

  // check whether the model gives an IF output
  task automatic check_if_output(bit wanted);
    bit seen;
    seen = if_dbm > OFF_DBM;
    checks++;
    if (seen != wanted) begin
      failures++;
      $display("ctrl_tb: FAIL at %0.1f ns: if_dbm is %0.1f dBm, expected %s (en %b range %b rf_code %b if_code %b)",
               $realtime, if_dbm, wanted ? "an IF output" : "none", en, range, rf_code, if_code);
    end
  endtask

  initial begin
    $display("ctrl_tb: %0d codes, both ranges, en low then high", CODE_COUNT);
    for (int band = 0; band < 2; band++) begin
      for (int index = 0; index < CODE_COUNT; index++) begin
        // apply the vector with en low
        // The IF code is the complement of the RF code, so that a swapped or
        // shared bus shows.
        en = 1'b0;
        range = band[0];
        rf_code = CODES[index];
        if_code = ~CODES[index];
        rf_ghz = band == 0 ? 28.0 : 41.0;
        lo_ghz = rf_ghz - 8.0;
        #1;
        check_decode();
        #(OFF_HOLD_NS);
        check_decode();
        check_if_output(1'b0);

        // raise en and check at once and after the settling time
        en = 1'b1;
        #1;
        check_decode();
        #(SETTLE_NS - 1.0);
        check_decode();
        check_if_output(1'b1);
      end
      $display("ctrl_tb: range %0d done, %0d checks, %0d failures so far", band, checks, failures);
    end

    // drop en and check that the output stops
    en = 1'b0;
    #(OFF_HOLD_NS);
    check_decode();
    check_if_output(1'b0);

    $display("ctrl_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #1ms;
    $display("ctrl_tb: time-out");
    $fatal(1, "ctrl_tb: time-out");
  end
endmodule
