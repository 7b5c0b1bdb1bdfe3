// tb_enable: the model's enable settling. en = 0 from time 0 and rises at T_EDGE_NS (a sample
// instant); a constant -30 dBm tone (available power) from the first half sample. The record runs
// to 4 times the slower stage's t_k after the edge (the model's t1_us and t2_us, read
// hierarchically), where the currents are within 1e-5 of final. From the sample instant of each
// reading:
//   t95_us      time from the edge until both i1_rel and i2_rel are within 5% of their final
//               (last) value and stay there;
//   gain_t95_us the same for the output amplitude |y|/|x| against its final value (mean of the
//               last FINAL samples), |y|/|x| taken as a centred mean over 2*HALF + 1 samples:
//               the model's own noise is about 0.2% of the tone a sample, which would move the
//               last crossing of the band by tens of ns where a(t) rises 1e-4 a ns.
//   off_out_v   the largest |y| (V) at the samples with en = 0: before the edge, and the first
//               sample after en falls again at the record's end (power-down: no signal, no noise);
//   off_i_rel   the largest i1_rel or i2_rel at those samples (the currents drop at once).
// Prints t95_us, gain_t95_us, off_out_v and off_i_rel.
`timescale 1ns / 1ps

module tb_enable;
  `include "tb_util.svh"

  localparam real PIN_DBM   = -30.0;
  localparam real T_EDGE_NS = 1000.0;
  localparam int  FINAL     = 256;
  localparam int  HALF      = 32;

  real  in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic en = 1'b0;

  lna #(.TS_NS(TS_NS)) dut (.in_i(in_i), .in_q(in_q), .en(en), .out_i(out_i), .out_q(out_q));

  initial begin
    #(T_EDGE_NS);
    en = 1'b1;
  end

  real i1 [], i2 [], ga [], ga_sum [];

  initial begin
    real amp, t_k_ns, g_final, g_mean, off_out, off_i;
    int  n, k_edge, last_out, last_gain_out;
    #(TS_NS / 2.0);
    amp  = dbm_to_amp(PIN_DBM);
    in_i = amp;
    in_q = 0.0;
    t_k_ns = ((dut.t1_us > dut.t2_us) ? dut.t1_us : dut.t2_us) * 1.0e3;
    k_edge = $rtoi(T_EDGE_NS / TS_NS);                 // sample index of the edge
    n      = k_edge + $rtoi(4.0 * t_k_ns / TS_NS) + FINAL;
    i1 = new[n];
    i2 = new[n];
    ga = new[n];
    ga_sum = new[n + 1];           // ga_sum[k] = ga[0] + ... + ga[k-1]
    off_out = 0.0;
    off_i   = 0.0;
    for (int k = 0; k < n; k++) begin
      i1[k] = dut.i1_rel;            // the model's values at the sample instant k*TS
      i2[k] = dut.i2_rel;
      ga[k] = $sqrt(out_i * out_i + out_q * out_q) / amp;
      if (k < k_edge) begin
        off_out = (ga[k] * amp > off_out) ? ga[k] * amp : off_out;
        off_i   = (i1[k] > off_i) ? i1[k] : off_i;
        off_i   = (i2[k] > off_i) ? i2[k] : off_i;
      end
      #(TS_NS);
    end
    en = 1'b0;                       // half a sample after the sample n*TS
    #(TS_NS);                        // the values of the sample (n + 1)*TS
    off_out = ($sqrt(out_i * out_i + out_q * out_q) > off_out) ?
              $sqrt(out_i * out_i + out_q * out_q) : off_out;
    off_i   = (dut.i1_rel > off_i) ? dut.i1_rel : off_i;
    off_i   = (dut.i2_rel > off_i) ? dut.i2_rel : off_i;
    g_final = 0.0;
    for (int k = n - FINAL; k < n; k++) g_final += ga[k] / FINAL;
    ga_sum[0] = 0.0;
    for (int k = 0; k < n; k++) ga_sum[k+1] = ga_sum[k] + ga[k];
    // last sample (from the edge on) outside the 5% band; the band is entered at the next one
    last_out      = k_edge - 1;
    last_gain_out = k_edge - 1;
    for (int k = k_edge; k < n; k++) begin
      if (i1[k] < 0.95 * i1[n-1] || i1[k] > 1.05 * i1[n-1] ||
          i2[k] < 0.95 * i2[n-1] || i2[k] > 1.05 * i2[n-1]) last_out = k;
      if (k + HALF < n) begin
        g_mean = (ga_sum[k+HALF+1] - ga_sum[k-HALF]) / (2 * HALF + 1);
        if (g_mean < 0.95 * g_final || g_mean > 1.05 * g_final) last_gain_out = k;
      end
    end
    $display("t95_us = %.9f", ((last_out + 1) * TS_NS - T_EDGE_NS) * 1.0e-3);
    $display("gain_t95_us = %.9f", ((last_gain_out + 1) * TS_NS - T_EDGE_NS) * 1.0e-3);
    $display("off_out_v = %.9g", off_out);
    $display("off_i_rel = %.9g", off_i);
    $finish;
  end
endmodule
