// dufband mixer real-number model
//
// Interface skeleton: ports are final, the block equations are placeholders
// until the block runs feed them.

`timescale 1ns/1ps

// analog part, driven by the decoded controls
module dufband_mixer_analog #(
    parameter real gain_placeholder_db = 0.0,
    parameter real wake_tau_ns = 5.0
) (
    input  logic       bias_en,
    input  logic       band_low,
    input  logic [3:0] rf_sw,
    input  logic [3:0] if_sw,
    input  real        rf_ghz,
    input  real        rf_dbm,
    input  real        lo_ghz,
    input  real        lo_dbm,
    output real        if_ghz,
    output real        if_dbm,
    output real        gain_db,
    output real        nf_ssb_db
);
  real bias_level = 0.0;
  real enable_time = 0.0;

  // follow the bias after enable
  always @(posedge bias_en) enable_time = $realtime;
  always begin
    #0.1;
    bias_level = bias_en ? 1.0 - $exp(-($realtime - enable_time) / wake_tau_ns) : 0.0;
  end

  always_comb begin
    if_ghz = rf_ghz - lo_ghz;
    gain_db = gain_placeholder_db + 20.0 * $log10(bias_level > 1e-9 ? bias_level : 1e-9);
    if_dbm = bias_level > 1e-6 ? rf_dbm + gain_db : -200.0;
    nf_ssb_db = 10.0;
  end
endmodule

// macro: control logic and analog part
module dufband_mixer #(
    parameter real gain_placeholder_db = 0.0,
    parameter real wake_tau_ns = 5.0
) (
    input  logic       en,
    input  logic       range,
    input  logic [3:0] rf_code,
    input  logic [3:0] if_code,
    input  real        rf_ghz,
    input  real        rf_dbm,
    input  real        lo_ghz,
    input  real        lo_dbm,
    output real        if_ghz,
    output real        if_dbm,
    output real        gain_db,
    output real        nf_ssb_db
);
  logic       band_low;
  logic [3:0] rf_sw;
  logic [3:0] if_sw;
  logic       bias_en;
  logic       bias_en_n;

  // decode the pins
  dufband_ctrl ctrl (
      .en(en), .range(range), .rf_code(rf_code), .if_code(if_code),
      .band_low(band_low), .rf_sw(rf_sw), .if_sw(if_sw),
      .bias_en(bias_en), .bias_en_n(bias_en_n)
  );

  // convert with the decoded controls
  dufband_mixer_analog #(
      .gain_placeholder_db(gain_placeholder_db), .wake_tau_ns(wake_tau_ns)
  ) analog (
      .bias_en(bias_en), .band_low(band_low), .rf_sw(rf_sw), .if_sw(if_sw),
      .rf_ghz(rf_ghz), .rf_dbm(rf_dbm), .lo_ghz(lo_ghz), .lo_dbm(lo_dbm),
      .if_ghz(if_ghz), .if_dbm(if_dbm), .gain_db(gain_db), .nf_ssb_db(nf_ssb_db)
  );
endmodule
