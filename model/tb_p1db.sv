// tb_p1db: the model's input 1 dB point. The available input power is stepped from -50 dBm in
// STEP_DB steps (en = 1 from time 0); at each level a constant tone, SETTLE samples dropped, then
// the gain by coherent average of y*conj(x)/|x|^2 over M samples. p1db_dbm is the first level
// where the gain leaves +/-1 dB of the -50 dBm gain, interpolated linearly in dB between the two
// levels around the crossing; p1db_kind is 1 for compression (gain 1 dB down), -1 for expansion
// (1 dB up). The sweep ends 20 dB above the model's last amam row; no crossing by then stops the
// run with $fatal. Prints p1db_dbm and p1db_kind.
`timescale 1ns / 1ps

module tb_p1db;
  `include "tb_util.svh"

  localparam real PIN0_DBM = -50.0;
  localparam real STEP_DB  = 0.25;
  localparam int  SETTLE   = 2;
  localparam int  M        = 1024;   // noise on each level's gain: about 0.005 dB rms at -50 dBm

  real  in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic en = 1'b1;

  lna #(.TS_NS(TS_NS)) dut (.in_i(in_i), .in_q(in_q), .en(en), .out_i(out_i), .out_q(out_q));

  // Gain (dB) at an available input power, the tone applied from the next sample on.
  task automatic gain_at(input real p_dbm, output real g_db);
    real amp, sum_re, sum_im;
    amp    = dbm_to_amp(p_dbm);
    in_i   = amp;
    in_q   = 0.0;
    sum_re = 0.0;
    sum_im = 0.0;
    for (int k = 0; k < SETTLE + M; k++) begin
      #(TS_NS);
      if (k >= SETTLE) begin
        sum_re += out_i / amp;     // y*conj(x)/|x|^2 with x = amp
        sum_im += out_q / amp;
      end
    end
    g_db = gain_db_of(sum_re / M, sum_im / M);
  endtask

  initial begin
    real g0, g, dev, dev_prev, p, p_prev, p_end, thr, p1db;
    int  kind;
    #(TS_NS / 2.0);
    p_end = dut.amam_pin_dbm[dut.n_amam - 1] + 20.0;
    gain_at(PIN0_DBM, g0);
    p_prev   = PIN0_DBM;
    dev_prev = 0.0;
    kind     = 0;
    p1db     = 0.0;
    for (int s = 1; PIN0_DBM + s * STEP_DB <= p_end && kind == 0; s++) begin
      p = PIN0_DBM + s * STEP_DB;
      gain_at(p, g);
      dev = g - g0;
      if (dev <= -1.0 || dev >= 1.0) begin
        kind = (dev <= -1.0) ? 1 : -1;
        thr  = (dev <= -1.0) ? -1.0 : 1.0;
        p1db = p_prev + (thr - dev_prev) / (dev - dev_prev) * (p - p_prev);
      end
      p_prev   = p;
      dev_prev = dev;
    end
    if (kind == 0)
      $fatal(1, "tb_p1db: the gain stays within 1 dB of its -50 dBm value up to %.2f dBm", p_end);
    $display("p1db_dbm = %.9f", p1db);
    $display("p1db_kind = %0d", kind);
    $finish;
  end
endmodule
