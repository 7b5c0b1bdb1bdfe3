// Helpers shared by the model's testbenches, included inside each testbench module.
// Units as in lna.sv: envelopes in V peak at R0 = 50 ohm, available power |v|^2/(2*R0).
// The testbench's own noise source is a splitmix64 stream of its own seed (never $random), so
// Icarus and Verilator draw the same numbers. The testbench drives the model's inputs half a
// sample after the model's sample instants and reads its outputs there (no race).

localparam real TS_NS = 1.0;                       // sample period, ns (the model's TS_NS)
localparam real R0    = 50.0;                      // ohm
localparam real K_B   = 1.380649e-23;              // J/K
localparam real T0    = 290.0;                     // K
localparam real PI    = 3.14159265358979323846;

logic [63:0] tb_rng_state;

function automatic logic [63:0] tb_next_u64();
  logic [63:0] z;
  tb_rng_state = tb_rng_state + 64'h9E3779B97F4A7C15;
  z = tb_rng_state;
  z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
  z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
  return z ^ (z >> 31);
endfunction

// Two independent unit Gaussian samples (Box-Muller).
task automatic tb_gauss_pair(output real z_i, output real z_q);
  real u1, u2, r;
  u1 = (real'(tb_next_u64() >> 11) + 1.0) / 9007199254740992.0;
  u2 = real'(tb_next_u64() >> 11) / 9007199254740992.0;
  r  = $sqrt(-2.0 * $ln(u1));
  z_i = r * $cos(2.0 * PI * u2);
  z_q = r * $sin(2.0 * PI * u2);
endtask

// Envelope amplitude (V peak) of an available power in dBm.
function automatic real dbm_to_amp(real p_dbm);
  return $sqrt(2.0 * R0 * 1.0e-3 * $pow(10.0, p_dbm / 10.0));
endfunction

// Complex gain y/x in dB and degrees, from the coherent sums of y*conj(x)/|x|^2.
function automatic real gain_db_of(real re, real im);
  return 10.0 * $log10(re * re + im * im);
endfunction

function automatic real gain_deg_of(real re, real im);
  return $atan2(im, re) * 180.0 / PI;
endfunction
