// dufband mixer real-number model
//
// A small-signal model of the macro for chip simulation in Verilator. Each
// block is the formula it stands for, with the numbers that the block runs
// of benches/model/model_bench.py print at a corner, which a generated file
// of parameters holds (model/dufband_parameters_tt.svh by default; define
// DUFBAND_PARAMETERS as another file's quoted name for another corner).
//
// All voltages and currents are differential peak phasors per volt of the
// source's open-circuit voltage. The gain is the available power gain from
// the 100 ohm RF source to the 50 ohm IF load, G = 8 (Vout / Vs)^2. The model
// has no compression: the IF level is the RF level plus the gain.

`timescale 1ns/1ps

`ifndef DUFBAND_PARAMETERS
`define DUFBAND_PARAMETERS "dufband_parameters_tt.svh"
`endif

// complex arithmetic for phasors
package dufband_complex;
  typedef struct {
    real re;
    real im;
  } complex_t;

  function automatic complex_t cx(real re, real im);
    complex_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic complex_t add(complex_t a, complex_t b);
    return cx(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t sub(complex_t a, complex_t b);
    return cx(a.re - b.re, a.im - b.im);
  endfunction

  function automatic complex_t mul(complex_t a, complex_t b);
    return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_t div(complex_t a, complex_t b);
    real d = b.re * b.re + b.im * b.im;
    return cx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
  endfunction

  function automatic real magnitude(complex_t a);
    return $sqrt(a.re * a.re + a.im * a.im);
  endfunction
endpackage

// analog part, driven by the decoded controls
module dufband_mixer_analog (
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
  import dufband_complex::*;

  `include `DUFBAND_PARAMETERS

  localparam real pi = 3.141592653589793;
  localparam real boltzmann = 1.380649e-23;
  localparam real electron_charge = 1.602176634e-19;
  localparam real noise_temperature_k = 290.0;
  localparam real source_ohm = 100.0;
  localparam real load_ohm = 50.0;
  localparam real off_dbm = -200.0;
  localparam int lo_steps = 32;

  // interpolate between the two measured points of a band
  function automatic real between(real f, real f_a, real f_b, real y_a, real y_b);
    return y_a + (y_b - y_a) * (f - f_a) / (f_b - f_a);
  endfunction

  // add the steps of the bits that a code sets
  function automatic real with_bits(real base, real bit0, real bit1, real bit2, real bit3,
                                    logic [3:0] code);
    return base + (code[0] ? bit0 : 0.0) + (code[1] ? bit1 : 0.0) + (code[2] ? bit2 : 0.0)
        + (code[3] ? bit3 : 0.0);
  endfunction

  // admittance G + j w C of a coil port, in siemens
  function automatic complex_t port(real g_ms, real c_ff, real f_ghz);
    return cx(g_ms * 1e-3, 2.0 * pi * f_ghz * 1e9 * c_ff * 1e-15);
  endfunction

  // secondary voltage of two coupled windings fed by a current at the primary
  // Nodal form: the windings' admittance matrix, the winding capacitance that
  // joins opposite-dotted ends, and each port's own admittance.
  function automatic complex_t coupled(real l1_h, real l2_h, real k, real r1_ohm, real r2_ohm,
                                       real cross_f, complex_t y1, complex_t y2,
                                       complex_t drive, real f_ghz);
    real w = 2.0 * pi * f_ghz * 1e9;
    complex_t z11 = cx(r1_ohm, w * l1_h);
    complex_t z22 = cx(r2_ohm, w * l2_h);
    complex_t z12 = cx(0.0, w * k * $sqrt(l1_h * l2_h));
    complex_t det = sub(mul(z11, z22), mul(z12, z12));
    complex_t yc = cx(0.0, w * cross_f / 2.0);
    complex_t a11 = add(add(div(z22, det), y1), yc);
    complex_t a22 = add(add(div(z11, det), y2), yc);
    complex_t a12 = add(sub(cx(0.0, 0.0), div(z12, det)), yc);
    complex_t den = sub(mul(a11, a22), mul(a12, a12));
    return div(mul(sub(cx(0.0, 0.0), a12), drive), den);
  endfunction

  // coil series resistance from its Q at its centre frequency
  function automatic real coil_ohm(real l_h, real q, real f_q_ghz);
    return 2.0 * pi * f_q_ghz * 1e9 * l_h / q;
  endfunction

  // Gm stage: short-circuit output current per volt of source
  function automatic real gm_transfer(int hi, real f);
    return between(f, rf_point_ghz[hi][0], rf_point_ghz[hi][1], gm_y_ms[hi][0], gm_y_ms[hi][1])
        * 1e-3;
  endfunction

  // add the steps of a code's bits at each measured point of a port
  function automatic real bits_at(real steps[2][5], int point, logic [3:0] code);
    return with_bits(steps[point][0], steps[point][1], steps[point][2], steps[point][3],
                     steps[point][4], code);
  endfunction

  // RF resonator: primary and secondary port admittances for a code
  function automatic complex_t rf_port(int hi, int secondary, logic [3:0] code, real f);
    real g[2];
    real c[2];
    for (int p = 0; p < 2; p++) begin
      if (secondary != 0) begin
        g[p] = bits_at(rf_sec_g_ms[hi], p, code) + quad_lo_g_ms[hi][p];
        c[p] = bits_at(rf_sec_c_ff[hi], p, code) + quad_lo_c_ff[hi][p];
      end else begin
        g[p] = bits_at(rf_pri_g_ms[hi], p, code);
        c[p] = bits_at(rf_pri_c_ff[hi], p, code);
      end
    end
    return port(between(f, rf_point_ghz[hi][0], rf_point_ghz[hi][1], g[0], g[1]),
                between(f, rf_point_ghz[hi][0], rf_point_ghz[hi][1], c[0], c[1]), f);
  endfunction

  // RF resonator: voltage across the quad's emitters per volt of source
  function automatic complex_t rf_secondary(int hi, logic [3:0] code, real f);
    real l1 = 2.0 * rf_lpri_nh * 1e-9;
    real l2 = l1 / rf_ratio;
    return coupled(l1, l2, rf_k, coil_ohm(l1, rf_q, rf_fq_ghz), coil_ohm(l2, rf_q, rf_fq_ghz),
                   0.0, rf_port(hi, 0, code, f), rf_port(hi, 1, code, f),
                   cx(gm_transfer(hi, f), 0.0), f);
  endfunction

  // quad: conversion scaled from the bench's LO to this one
  // The switching function of a pair is tanh(v cos(phase) / 2 Vt), whose
  // fundamental sets the conversion; the block runs give it at 0 dBm.
  function automatic real switching(real base_v);
    real vt = boltzmann * (corner_temp_c + 273.15) / electron_charge;
    real sum = 0.0;
    for (int step = 0; step < lo_steps; step++) begin
      real phase = 2.0 * pi * step / lo_steps;
      sum += $tanh(base_v * $cos(phase) / (2.0 * vt)) * $cos(phase);
    end
    return sum / lo_steps;
  endfunction

  function automatic real quad_conversion(int hi, real f, real lo_level_dbm);
    real bench = between(f, rf_point_ghz[hi][0], rf_point_ghz[hi][1], quad_gconv_ms[hi][0],
                         quad_gconv_ms[hi][1]) * 1e-3;
    real base_v = quad_base_v[hi] * $pow(10.0, lo_level_dbm / 20.0);
    return bench * switching(base_v) / switching(quad_base_v[hi]);
  endfunction

  // IF resonator: port admittances for a code
  function automatic complex_t if_port(int secondary, logic [3:0] code, real f);
    real g[2];
    real c[2];
    for (int p = 0; p < 2; p++) begin
      g[p] = secondary != 0 ? bits_at(if_sec_g_ms, p, code) : bits_at(if_pri_g_ms, p, code);
      c[p] = secondary != 0 ? bits_at(if_sec_c_ff, p, code) : bits_at(if_pri_c_ff, p, code);
    end
    return port(between(f, if_point_ghz[0], if_point_ghz[1], g[0], g[1]),
                between(f, if_point_ghz[0], if_point_ghz[1], c[0], c[1]), f);
  endfunction

  // IF resonator and buffer: output voltage per ampere of quad current
  function automatic real if_transimpedance(logic [3:0] code, real f);
    real l = 2.0 * if_l_nh * 1e-9;
    complex_t gate = coupled(l, l, if_k, coil_ohm(l, if_q, if_fq_ghz),
                             coil_ohm(l, if_q, if_fq_ghz), if_cwind_ff * 1e-15,
                             if_port(0, code, f), if_port(1, code, f), cx(1.0, 0.0), f);
    return magnitude(gate)
        * between(f, if_point_ghz[0], if_point_ghz[1], buffer_gain[0], buffer_gain[1]);
  endfunction

  // whole chain: IF current and output voltage per volt of source
  function automatic real if_current(int hi, logic [3:0] rf_code, real f, real lo_level_dbm);
    return quad_conversion(hi, f, lo_level_dbm) * magnitude(rf_secondary(hi, rf_code, f));
  endfunction

  function automatic real chain_gain_db(int hi, logic [3:0] rf_code, logic [3:0] if_code,
                                       real f_rf, real f_if, real lo_level_dbm);
    real vout = if_current(hi, rf_code, f_rf, lo_level_dbm) * if_transimpedance(if_code, f_if);
    return 10.0 * $log10(4.0 * source_ohm / load_ohm) + 20.0 * $log10(vout);
  endfunction

  // noise: four contributions referred to the RF input, SSB
  // The Gm stage's factor was taken with its source at the corner's
  // temperature; its added noise is rescaled to the standard 290 K. The
  // quad's, IF resonator's and buffer's noise are equivalent currents into
  // the IF coil's primary, averaged over frozen LO phases.
  function automatic real noise_figure_db(int hi, logic [3:0] rf_code, real f_rf,
                                          real lo_level_dbm);
    real corner_k = corner_temp_c + 273.15;
    real gm_added = (gm_noise_factor[hi] - 1.0) * corner_k / noise_temperature_k;
    real gain = if_current(hi, rf_code, f_rf, lo_level_dbm);
    real source = 4.0 * boltzmann * noise_temperature_k * source_ohm;
    real back = (quad_noise_a2hz + ifres_noise_a2hz + buffer_noise_a2hz) / (gain * gain);
    return 10.0 * $log10(1.0 + gm_added + back / source);
  endfunction

  // follow the bias after enable
  // The slowest bias current settles as one exponential that reaches 2 %
  // of its final value at the bias block's wake time.
  real bias_level = 0.0;
  real enable_time = 0.0;
  localparam real wake_tau_ns = wake_ns / 3.912;

  always @(posedge bias_en) enable_time = $realtime;
  always begin
    #0.5;
    bias_level = bias_en ? 1.0 - $exp(-($realtime - enable_time) / wake_tau_ns) : 0.0;
  end

  // convert
  always_comb begin
    int hi;
    hi = band_low ? 0 : 1;
    if_ghz = rf_ghz > lo_ghz ? rf_ghz - lo_ghz : lo_ghz - rf_ghz;
    if (bias_level > 1e-6) begin
      gain_db = chain_gain_db(hi, rf_sw, if_sw, rf_ghz, if_ghz, lo_dbm)
          + 20.0 * $log10(bias_level);
      if_dbm = rf_dbm + gain_db;
      nf_ssb_db = noise_figure_db(hi, rf_sw, rf_ghz, lo_dbm);
    end else begin
      gain_db = off_dbm;
      if_dbm = off_dbm;
      nf_ssb_db = -off_dbm;
    end
  end
endmodule

// macro: control logic and analog part
module dufband_mixer (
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
  dufband_mixer_analog analog (
      .bias_en(bias_en), .band_low(band_low), .rf_sw(rf_sw), .if_sw(if_sw),
      .rf_ghz(rf_ghz), .rf_dbm(rf_dbm), .lo_ghz(lo_ghz), .lo_dbm(lo_dbm),
      .if_ghz(if_ghz), .if_dbm(if_dbm), .gain_db(gain_db), .nf_ssb_db(nf_ssb_db)
  );
endmodule
