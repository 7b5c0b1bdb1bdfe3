// tb_nf: the model's noise figure from a simulated record. The input is a constant -60 dBm tone
// (available power) plus the source's own noise, the testbench's seeded Gaussian samples of
// variance R0*k*T0/TS in each of I and Q (available power k*T0 in the sample bandwidth 1/TS);
// en = 1 from time 0. Over N samples after START:
//   SNR_in  = P_tone / P_source_noise, both measured on the record the model received;
//   SNR_out = |c*A|^2 / mean|y - c*A|^2, c = mean(y)/A the coherent estimate of the gain
//             (A the tone's envelope), the residual's power corrected for the one fitted value;
//   nf_db   = 10*log10(SNR_in/SNR_out).
// Prints nf_db.
`timescale 1ns / 1ps

module tb_nf;
  `include "tb_util.svh"

  localparam real    PIN_DBM = -60.0;
  localparam int     START   = 8;
  localparam int     N       = 65536;
  localparam longint TB_SEED = 64'd20240601;   // the source noise's seed (the model keeps SEED 1)

  real  in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic en = 1'b1;

  lna #(.TS_NS(TS_NS)) dut (.in_i(in_i), .in_q(in_q), .en(en), .out_i(out_i), .out_q(out_q));

  initial begin
    real amp, sigma_s, z_i, z_q, ns_i, ns_q;
    real sum_ns2, sum_yi, sum_yq, sum_y2, c_i, c_q, p_res, snr_in, snr_out;
    tb_rng_state = TB_SEED;
    amp     = dbm_to_amp(PIN_DBM);
    sigma_s = $sqrt(R0 * K_B * T0 / (TS_NS * 1.0e-9));
    sum_ns2 = 0.0;
    sum_yi  = 0.0;
    sum_yq  = 0.0;
    sum_y2  = 0.0;
    #(TS_NS / 2.0);
    tb_gauss_pair(z_i, z_q);
    ns_i = sigma_s * z_i;
    ns_q = sigma_s * z_q;
    in_i = amp + ns_i;               // for the sample at TS
    in_q = ns_q;
    for (int k = 0; k < START + N; k++) begin
      #(TS_NS);                      // out holds the model's answer to (in_i, in_q)
      if (k >= START) begin
        sum_ns2 += ns_i * ns_i + ns_q * ns_q;
        sum_yi  += out_i;
        sum_yq  += out_q;
        sum_y2  += out_i * out_i + out_q * out_q;
      end
      tb_gauss_pair(z_i, z_q);
      ns_i = sigma_s * z_i;
      ns_q = sigma_s * z_q;
      in_i = amp + ns_i;
      in_q = ns_q;
    end
    c_i     = sum_yi / N;            // c*A
    c_q     = sum_yq / N;
    p_res   = (sum_y2 / N - (c_i * c_i + c_q * c_q)) * N / (N - 1);
    snr_in  = (amp * amp) / (sum_ns2 / N);
    snr_out = (c_i * c_i + c_q * c_q) / p_res;
    $display("nf_db = %.9f", 10.0 * $log10(snr_in / snr_out));
    $finish;
  end
endmodule
