`timescale 1ns / 1ps

module lna #(parameter string PARAMS = "lna.params",  // parameter set (file)
             parameter real   TS_NS  = 1.0,           // envelope sample period, ns
             parameter int    SEED   = 1)             // noise generator seed
            (input  real  in_i, in_q,   // complex envelope of the incident wave at rfin, V peak
             input  logic en,           // enable (1: on)
             output real  out_i, out_q); // complex envelope of the voltage on the 50 ohm load

  localparam real R0       = 50.0;            // reference impedance, ohm
  localparam real K_B      = 1.380649e-23;    // Boltzmann constant, J/K
  localparam real T0       = 290.0;           // noise reference temperature, K
  localparam real PI       = 3.14159265358979323846;
  localparam real LN20     = 2.99573227355399099344;  // ln(20): 1 - exp(-t/tau) = 0.95 at t = tau*ln(20)
  localparam int  AMAM_MAX = 64;               // most amam rows a file may give
  localparam int  MAX_FIELDS = 8;             // most fields a line may have

  // parameters from PARAMS
  string corner;
  real   s21_db, s21_deg, nf_db, t1_us, t2_us, td1_us, td2_us;
  real   amam_pin_dbm [0:AMAM_MAX-1];
  real   amam_gain_db [0:AMAM_MAX-1];
  int    n_amam;

  // derived at time 0
  real   gain_ss;         // 10^(s21_db/20)
  real   cos_phi, sin_phi;
  real   sigma_n;         // sqrt(R0*(F - 1)*k*T0/TS), V, each of I and Q
  real   tau1_ns, tau2_ns;
  real   x_last;          // |x| at the last amam row, V
  real   y_sat;           // |y| held above the last amam row, V

  // state
  real   i1_rel, i2_rel;  // stage currents relative to final: n1(t), n2(t)
  real   t_rise;          // time of en's latest rising edge, ns (-1: none yet)
  real   t_low;           // time of the latest sample that saw en = 0, ns (-1: none yet)
  real   t_on;            // start of the current settling, ns
  bit    powered;         // en seen 1 at the latest sample
  bit    settled;         // started settled (en 1 from the start)
  logic [63:0] rng_state;

  // en's rising edge, timed exactly. An edge at a sample instant is seen by that sample either
  // way: the sampler takes t_on = t_rise when t_rise is not older than its last low sample, else
  // its own time, which is then the edge's. (An edge at time 0 may be lost to t_rise's reset
  // below; the start-up rule does not need it.)
  always @(posedge en) t_rise <= $realtime;
  // noise generator: splitmix64, box-muller pairs
  function automatic logic [63:0] next_u64();
    logic [63:0] z;
    rng_state = rng_state + 64'h9E3779B97F4A7C15;
    z = rng_state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  task automatic gauss_pair(output real z_i, output real z_q);
    real u1, u2, r;
    u1 = (real'(next_u64() >> 11) + 1.0) / 9007199254740992.0;  // (0, 1]
    u2 = real'(next_u64() >> 11) / 9007199254740992.0;          // [0, 1)
    r  = $sqrt(-2.0 * $ln(u1));
    z_i = r * $cos(2.0 * PI * u2);
    z_q = r * $sin(2.0 * PI * u2);
  endtask

  // stage current rise after its dead time
  function automatic real rise(real dt, real tau);
    return (dt <= 0.0) ? 0.0 : 1.0 - $exp(-dt / tau);
  endfunction
  // am-am gain |y|/|x|
  function automatic real amplitude_gain(real mag2);
    real pin_dbm, d, w;
    if (mag2 <= 0.0) return gain_ss;
    pin_dbm = 10.0 * $log10(mag2 / (2.0 * R0) / 1.0e-3);
    if (pin_dbm > amam_pin_dbm[n_amam-1]) return y_sat / $sqrt(mag2);  // saturation (assumed)
    d = 0.0;
    for (int k = 1; k < n_amam; k++) begin
      if (pin_dbm > amam_pin_dbm[k-1] && pin_dbm <= amam_pin_dbm[k]) begin
        w = (pin_dbm - amam_pin_dbm[k-1]) / (amam_pin_dbm[k] - amam_pin_dbm[k-1]);
        d = amam_gain_db[k-1] + w * (amam_gain_db[k] - amam_gain_db[k-1]) - amam_gain_db[0];
      end
    end
    return $pow(10.0, (s21_db + d) / 20.0);
  endfunction
  // parameter file
  string field [0:MAX_FIELDS-1];
  int    n_field;

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13 || c == 8'd11 || c == 8'd12;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= 8'd48 && c <= 8'd57;
  endfunction

  // Splits s (comment removed) into field[]; returns 0 when it has more than MAX_FIELDS fields.
  function automatic bit split_fields(string s);
    int n, i, start;
    n = s.len();
    n_field = 0;
    i = 0;
    while (i < n && s[i] != "#") begin
      if (is_space(s[i])) i++;
      else begin
        start = i;
        while (i < n && !is_space(s[i]) && s[i] != "#") i++;
        if (n_field == MAX_FIELDS) return 1'b0;
        field[n_field] = s.substr(start, i - 1);
        n_field++;
      end
    end
    return 1'b1;
  endfunction

  // A number in plain decimal or exponent form: [+-] digits [. digits] [(e|E) [+-] digits].
  function automatic bit is_number(string s);
    int n, i, mant, expo;
    n = s.len();
    i = 0;
    mant = 0;
    expo = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && is_digit(s[i])) begin i++; mant++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && is_digit(s[i])) begin i++; mant++; end
    end
    if (mant == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && is_digit(s[i])) begin i++; expo++; end
      if (expo == 0) return 1'b0;
    end
    return i == n;
  endfunction

  task automatic read_params();
    int    fd, line_no, n_num, k;
    string line, key, tok;
    real   v [0:MAX_FIELDS-1];
    bit    seen_s21_db, seen_s21_deg, seen_nf_db, seen_t1_us, seen_t2_us, seen_corner;
    bit    seen_td1_us, seen_td2_us;
    seen_s21_db = 0; seen_s21_deg = 0; seen_nf_db = 0; seen_t1_us = 0; seen_t2_us = 0;
    seen_td1_us = 0; seen_td2_us = 0;
    seen_corner = 0;
    corner = "";
    n_amam = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lna: cannot open the parameter file %s", PARAMS);
    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      if (!split_fields(line))
        $fatal(1, "lna: %s line %0d: more than %0d fields", PARAMS, line_no, MAX_FIELDS);
      if (n_field == 0) continue;
      key = field[0];
      // numbers after the key (every key but corner)
      n_num = n_field - 1;
      if (key != "corner") begin
        for (k = 1; k < n_field; k++) begin
          tok = field[k];
          if (!is_number(tok))
            $fatal(1, "lna: %s line %0d: '%s' after key %s is not a number", PARAMS, line_no,
                   tok, key);
          v[k-1] = tok.atoreal();
        end
      end
      if (key == "corner") begin
        if (n_num != 1) $fatal(1, "lna: %s line %0d: corner takes one word", PARAMS, line_no);
        if (seen_corner) $fatal(1, "lna: %s line %0d: key corner repeated", PARAMS, line_no);
        corner = field[1];
        seen_corner = 1;
      end else if (key == "amam") begin
        if (n_num != 2)
          $fatal(1, "lna: %s line %0d: amam takes two numbers (pin_dbm gain_db)", PARAMS, line_no);
        if (n_amam == AMAM_MAX)
          $fatal(1, "lna: %s line %0d: more than %0d amam rows", PARAMS, line_no, AMAM_MAX);
        if (n_amam > 0 && v[0] <= amam_pin_dbm[n_amam-1])
          $fatal(1, "lna: %s line %0d: amam rows not in rising pin_dbm", PARAMS, line_no);
        amam_pin_dbm[n_amam] = v[0];
        amam_gain_db[n_amam] = v[1];
        n_amam++;
      end else if (has_ref_prefix(key)) begin
        if (n_num < 1) $fatal(1, "lna: %s line %0d: key %s has no number", PARAMS, line_no, key);
      end else begin
        if (key != "s21_db" && key != "s21_deg" && key != "nf_db" && key != "t1_us" &&
            key != "t2_us" && key != "td1_us" && key != "td2_us")
          $fatal(1, "lna: %s line %0d: unknown key %s", PARAMS, line_no, key);
        if (n_num != 1)
          $fatal(1, "lna: %s line %0d: key %s takes one number", PARAMS, line_no, key);
        if ((key == "s21_db" && seen_s21_db) || (key == "s21_deg" && seen_s21_deg) ||
            (key == "nf_db" && seen_nf_db) || (key == "t1_us" && seen_t1_us) ||
            (key == "t2_us" && seen_t2_us) || (key == "td1_us" && seen_td1_us) ||
            (key == "td2_us" && seen_td2_us))
          $fatal(1, "lna: %s line %0d: key %s repeated", PARAMS, line_no, key);
        if (key == "s21_db")  begin s21_db  = v[0]; seen_s21_db  = 1; end
        if (key == "s21_deg") begin s21_deg = v[0]; seen_s21_deg = 1; end
        if (key == "nf_db")   begin nf_db   = v[0]; seen_nf_db   = 1; end
        if (key == "t1_us")   begin t1_us   = v[0]; seen_t1_us   = 1; end
        if (key == "t2_us")   begin t2_us   = v[0]; seen_t2_us   = 1; end
        if (key == "td1_us")  begin td1_us  = v[0]; seen_td1_us  = 1; end
        if (key == "td2_us")  begin td2_us  = v[0]; seen_td2_us  = 1; end
      end
    end
    $fclose(fd);
    if (!seen_s21_db)  $fatal(1, "lna: %s: required key s21_db missing", PARAMS);
    if (!seen_s21_deg) $fatal(1, "lna: %s: required key s21_deg missing", PARAMS);
    if (!seen_nf_db)   $fatal(1, "lna: %s: required key nf_db missing", PARAMS);
    if (!seen_t1_us)   $fatal(1, "lna: %s: required key t1_us missing", PARAMS);
    if (!seen_t2_us)   $fatal(1, "lna: %s: required key t2_us missing", PARAMS);
    if (!seen_td1_us)  $fatal(1, "lna: %s: required key td1_us missing", PARAMS);
    if (!seen_td2_us)  $fatal(1, "lna: %s: required key td2_us missing", PARAMS);
    if (n_amam < 2)    $fatal(1, "lna: %s: key amam needs at least 2 rows, has %0d", PARAMS, n_amam);
    if (t1_us <= 0.0)  $fatal(1, "lna: %s: key t1_us must be positive", PARAMS);
    if (t2_us <= 0.0)  $fatal(1, "lna: %s: key t2_us must be positive", PARAMS);
    if (td1_us < 0.0 || td1_us >= t1_us)
      $fatal(1, "lna: %s: key td1_us must be at least 0 and below t1_us", PARAMS);
    if (td2_us < 0.0 || td2_us >= t2_us)
      $fatal(1, "lna: %s: key td2_us must be at least 0 and below t2_us", PARAMS);
    if (nf_db < 0.0)   $fatal(1, "lna: %s: key nf_db must not be negative", PARAMS);
  endtask

  function automatic bit has_ref_prefix(string s);
    string p;
    if (s.len() <= 4) return 1'b0;
    p = s.substr(0, 3);
    return p == "ref_";
  endfunction
  // sampler, every TS from time 0
  initial begin : sampler
    real n_i, n_q, x_i, x_q, g, t, a;
    out_i   = 0.0;
    out_q   = 0.0;
    i1_rel  = 0.0;
    i2_rel  = 0.0;
    t_rise  = -1.0;
    t_low   = -1.0;
    t_on    = 0.0;
    powered = 1'b0;
    settled = 1'b0;
    read_params();
    gain_ss = $pow(10.0, s21_db / 20.0);
    cos_phi = $cos(s21_deg * PI / 180.0);
    sin_phi = $sin(s21_deg * PI / 180.0);
    sigma_n = $sqrt(R0 * ($pow(10.0, nf_db / 10.0) - 1.0) * K_B * T0 / (TS_NS * 1.0e-9));
    tau1_ns = (t1_us - td1_us) * 1.0e3 / LN20;
    tau2_ns = (t2_us - td2_us) * 1.0e3 / LN20;
    x_last  = $sqrt(2.0 * R0 * 1.0e-3 * $pow(10.0, amam_pin_dbm[n_amam-1] / 10.0));
    y_sat   = $pow(10.0, (s21_db + amam_gain_db[n_amam-1] - amam_gain_db[0]) / 20.0) * x_last;
    rng_state = 64'(SEED);
    forever begin
      t = $realtime;
      // 1. added noise (drawn at every sample)
      gauss_pair(n_i, n_q);
      x_i = in_i + sigma_n * n_i;
      x_q = in_q + sigma_n * n_q;
      // 4. enable settling, 5. power-down
      if (en === 1'b1) begin
        if (!powered) begin
          powered = 1'b1;
          settled = (t_low < 0.0);
          t_on    = (t_rise >= t_low) ? t_rise : t;
        end
        if (settled) begin
          i1_rel = 1.0;
          i2_rel = 1.0;
        end else begin
          i1_rel = rise(t - t_on - td1_us * 1.0e3, tau1_ns);
          i2_rel = rise(t - t_on - td2_us * 1.0e3, tau2_ns);
        end
      end else begin
        if (en === 1'b0) t_low = t;
        powered = 1'b0;
        i1_rel  = 0.0;
        i2_rel  = 0.0;
      end
      // 2. AM-AM, 3. gain
      if (powered) begin
        a = i1_rel * i2_rel;
        g = a * amplitude_gain(x_i * x_i + x_q * x_q);
        out_i = g * (cos_phi * x_i - sin_phi * x_q);
        out_q = g * (sin_phi * x_i + cos_phi * x_q);
      end else begin
        out_i = 0.0;
        out_q = 0.0;
      end
      #(TS_NS);
    end
  end

endmodule
