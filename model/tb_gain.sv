// tb_gain: the model's small-signal complex gain. A constant -50 dBm tone (available power), en = 1
// from time 0; the gain is the coherent average of y*conj(x)/|x|^2 over N samples after START.
// Prints gain_db and gain_deg.
`timescale 1ns / 1ps

module tb_gain;
  `include "tb_util.svh"

  localparam real PIN_DBM = -50.0;
  localparam int  START   = 8;
  localparam int  N       = 32768;   // noise on the estimate: about 0.001 dB rms at NF 4 dB

  real  in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic en = 1'b1;

  lna #(.TS_NS(TS_NS)) dut (.in_i(in_i), .in_q(in_q), .en(en), .out_i(out_i), .out_q(out_q));

  initial begin
    real amp, mag2, sum_re, sum_im;
    amp = dbm_to_amp(PIN_DBM);
    sum_re = 0.0;
    sum_im = 0.0;
    #(TS_NS / 2.0);
    in_i = amp;                    // x = amp (phase 0) from the sample at TS on
    in_q = 0.0;
    mag2 = in_i * in_i + in_q * in_q;
    for (int k = 0; k < START + N; k++) begin
      #(TS_NS);                    // out now holds the sample at (k + 1)*TS
      if (k >= START) begin
        sum_re += (out_i * in_i + out_q * in_q) / mag2;   // y*conj(x)/|x|^2
        sum_im += (out_q * in_i - out_i * in_q) / mag2;
      end
    end
    $display("gain_db = %.9f", gain_db_of(sum_re / N, sum_im / N));
    $display("gain_deg = %.9f", gain_deg_of(sum_re / N, sum_im / N));
    $finish;
  end
endmodule
