// dufband model bench
//
// Drives the real-number model as the transistor benches drive the macro.
//   +rf_ghz=F +rf_code=R +if_code=I   gain and NF at those codes
//   +rf_ghz=F +trim=1                 the model's own trim first, as
//                                      benches/trim.spice picks codes
//   +sweep=1                          every range, RF code and RF step, each
//                                      with the IF code that its trim picks,
//                                      as CSV lines after 'sweep:'

`timescale 1ns/1ps

module model_tb;
  logic       en = 1'b0;
  logic       range = 1'b0;
  logic [3:0] rf_code = 4'd0;
  logic [3:0] if_code = 4'd0;
  real        rf_ghz = 28.0;
  real        lo_ghz = 20.0;
  real        rf_dbm = -30.0;
  real        lo_dbm = 0.0;
  real        if_ghz;
  real        if_dbm;
  real        gain_db;
  real        nf_ssb_db;

  dufband_mixer dut (
      .en(en), .range(range), .rf_code(rf_code), .if_code(if_code),
      .rf_ghz(rf_ghz), .rf_dbm(rf_dbm), .lo_ghz(lo_ghz), .lo_dbm(lo_dbm),
      .if_ghz(if_ghz), .if_dbm(if_dbm), .gain_db(gain_db), .nf_ssb_db(nf_ssb_db)
  );

  // settle one evaluation
  task automatic settle();
    #1;
  endtask

  // pick the RF code with the most gain at the test frequency
  task automatic trim_rf(output logic [3:0] best);
    real best_gain = -1e9;
    best = 4'd0;
    lo_ghz = rf_ghz - 8.0;
    for (int code = 0; code < 16; code++) begin
      rf_code = 4'(code);
      settle();
      if (gain_db > best_gain) begin
        best_gain = gain_db;
        best = 4'(code);
      end
    end
  endtask

  // pick the IF code whose 1 dB band has its middle nearest 8 GHz
  task automatic trim_if(output logic [3:0] best);
    real best_score = -1e9;
    real response[81];
    best = 4'd0;
    for (int code = 0; code < 16; code++) begin
      real peak;
      real weight;
      real moment;
      real score;
      peak = -1e9;
      weight = 0.0;
      moment = 0.0;
      if_code = 4'(code);
      for (int step = 0; step < 81; step++) begin
        lo_ghz = rf_ghz - (6.0 + 0.05 * step);
        settle();
        response[step] = gain_db;
        if (gain_db > peak) peak = gain_db;
      end
      for (int step = 0; step < 81; step++) begin
        if (response[step] >= peak - 1.0) begin
          weight += 1.0;
          moment += 6.0 + 0.05 * step;
        end
      end
      score = -((moment / weight - 8.0) > 0 ? moment / weight - 8.0 : 8.0 - moment / weight);
      if (score > best_score) begin
        best_score = score;
        best = 4'(code);
      end
    end
    lo_ghz = rf_ghz - 8.0;
  endtask

  initial begin
    int code_value;
    logic [3:0] rf_best;
    logic [3:0] if_best;

    // wake the bias
    en = 1'b1;
    #2000;

    if ($test$plusargs("sweep")) begin
      real steps[2][14] = '{
          '{24.25, 24.5, 25.0, 25.5, 26.0, 26.5, 27.0, 27.5, 28.0, 28.5, 29.0, 29.5, 29.5, 29.5},
          '{37.0, 37.5, 38.0, 38.5, 39.0, 39.5, 40.0, 40.5, 41.0, 41.5, 42.0, 42.5, 43.0, 43.5}};
      int counts[2] = '{12, 14};
      $display("sweep: range,rf_code,if_code,rf_ghz,gain_db,nf_ssb_db,best_rf_code");
      for (int band = 0; band < 2; band++) begin
        string band_name;
        band_name = band != 0 ? "high" : "low";
        range = band[0];
        for (int step = 0; step < counts[band]; step++) begin
          rf_ghz = steps[band][step];
          trim_if(if_best);
          trim_rf(rf_best);
          if_code = if_best;
          for (int code = 0; code < 16; code++) begin
            rf_code = 4'(code);
            settle();
            $display("sweep: %s,%0d,%0d,%.3f,%.4f,%.4f,%0d", band_name, code, if_best, rf_ghz,
                     gain_db, nf_ssb_db, rf_best);
          end
        end
      end
      $finish;
    end

    // set the test point
    if (!$value$plusargs("rf_ghz=%f", rf_ghz)) rf_ghz = 28.0;
    range = rf_ghz > 33.0;
    lo_ghz = rf_ghz - 8.0;
    if ($test$plusargs("trim")) begin
      trim_if(if_best);
      if_code = if_best;
      trim_rf(rf_best);
      rf_code = rf_best;
    end else begin
      if (!$value$plusargs("rf_code=%d", code_value)) $fatal(1, "model_tb: give +rf_code");
      rf_code = 4'(code_value);
      if (!$value$plusargs("if_code=%d", code_value)) $fatal(1, "model_tb: give +if_code");
      if_code = 4'(code_value);
    end
    settle();
    $display("model_rf_code = %0d", rf_code);
    $display("model_if_code = %0d", if_code);
    $display("model_gain_db = %.4f", gain_db);
    $display("nf_ssb_db = %.4f", nf_ssb_db);
    $finish;
  end
endmodule
