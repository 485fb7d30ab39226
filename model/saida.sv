// Real-number model of the SAIDA LNA, one sample a clock.
module saida #(
  parameter real STEP = 1e-12,   // clock period, s
  parameter real CENTRE = 6e9    // bilinear transform exact here, Hz
) (
  input  logic clk,
  input  real  in_p,
  input  real  in_n,
  input  real  vdd,
  input  logic low_gain,
  input  logic enable,
  output real  out_p,
  output real  out_n
);

  // PARAMETER FILE
  localparam int COUNT = 33;
  localparam int VDD_V = 0, GM_N0 = 1, GM_N1 = 2, GM_D1 = 3, GM_D2 = 4;
  localparam int ZOUT_HG_N0 = 5, ZOUT_HG_N1 = 6, ZOUT_HG_D1 = 7, ZOUT_HG_D2 = 8;
  localparam int ZOUT_LG_N0 = 9, ZOUT_LG_N1 = 10, ZOUT_LG_D1 = 11, ZOUT_LG_D2 = 12;
  localparam int LOAD_G_S = 13, LOAD_C_F = 14, COMP_I1DB_A = 15, NOISE_V2_HZ = 16;
  localparam int MODE_DELAY_S = 17, MODE_TAU_S = 18, OUT_DC_V = 19, SUPPLY_CM = 20;
  localparam int SUPPLY_DM_N0 = 21, SUPPLY_DM_N1 = 22, SUPPLY_DM_N2 = 23, SUPPLY_DM_D1 = 24, SUPPLY_DM_D2 = 25;
  localparam int OFF_GAIN_RE = 26, OFF_GAIN_IM = 27, OFF_GAIN_HZ = 28;
  localparam int WAKE_DELAY_S = 29, WAKE_TAU_S = 30, SLEEP_DELAY_S = 31, SLEEP_TAU_S = 32;
  localparam real LARGEST = 1.7976931348623157e308;

  function automatic string parameter_name(int index);
    case (index)
      VDD_V:        return "vdd_v";
      GM_N0:        return "gm_n0";
      GM_N1:        return "gm_n1";
      GM_D1:        return "gm_d1";
      GM_D2:        return "gm_d2";
      ZOUT_HG_N0:   return "zout_hg_n0";
      ZOUT_HG_N1:   return "zout_hg_n1";
      ZOUT_HG_D1:   return "zout_hg_d1";
      ZOUT_HG_D2:   return "zout_hg_d2";
      ZOUT_LG_N0:   return "zout_lg_n0";
      ZOUT_LG_N1:   return "zout_lg_n1";
      ZOUT_LG_D1:   return "zout_lg_d1";
      ZOUT_LG_D2:   return "zout_lg_d2";
      LOAD_G_S:     return "load_g_s";
      LOAD_C_F:     return "load_c_f";
      COMP_I1DB_A:  return "comp_i1db_a";
      NOISE_V2_HZ:  return "noise_v2_hz";
      MODE_DELAY_S: return "mode_delay_s";
      MODE_TAU_S:   return "mode_tau_s";
      OUT_DC_V:     return "out_dc_v";
      SUPPLY_CM:    return "supply_cm";
      SUPPLY_DM_N0: return "supply_dm_n0";
      SUPPLY_DM_N1: return "supply_dm_n1";
      SUPPLY_DM_N2: return "supply_dm_n2";
      SUPPLY_DM_D1: return "supply_dm_d1";
      SUPPLY_DM_D2: return "supply_dm_d2";
      OFF_GAIN_RE:  return "off_gain_re";
      OFF_GAIN_IM:  return "off_gain_im";
      OFF_GAIN_HZ:  return "off_gain_hz";
      WAKE_DELAY_S: return "wake_delay_s";
      WAKE_TAU_S:   return "wake_tau_s";
      SLEEP_DELAY_S: return "sleep_delay_s";
      SLEEP_TAU_S:  return "sleep_tau_s";
      default:      return "";
    endcase
  endfunction

  real value [COUNT];
  bit  seen [COUNT];
  string path;

  // Cut the line at a comment or a carriage return, which %s would otherwise read as a field.
  // Icarus reads "\r" as a plain r, so the carriage return is written in octal.
  function automatic string strip(string line);
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#" || line[position] == "\015" || line[position] == "\n")
        return line.substr(0, position - 1);
    return line;
  endfunction

  task automatic read_parameters();
    int file, fields, number, index;
    string line, text, name, extra;
    real number_value;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "saida: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "saida: %s: cannot open the parameter file", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      text = strip(line);
      fields = $sscanf(text, "%s %f %s", name, number_value, extra);
      if (fields > 0) begin
        if (fields != 2)
          $fatal(1, "saida: %s:%0d: '%s' is not a name and one number", path, number, text);
        if (number_value != number_value || number_value > LARGEST || number_value < -LARGEST)
          $fatal(1, "saida: %s:%0d: %s is not finite", path, number, name);

        index = -1;
        for (int candidate = 0; candidate < COUNT; candidate++)
          if (parameter_name(candidate) == name)
            index = candidate;
        if (index < 0)
          $fatal(1, "saida: %s:%0d: unknown name %s", path, number, name);
        if (seen[index])
          $fatal(1, "saida: %s:%0d: %s is given twice", path, number, name);
        seen[index] = 1;
        value[index] = number_value;
      end
    end
    $fclose(file);

    for (int index = 0; index < COUNT; index++)
      if (!seen[index])
        $fatal(1, "saida: %s: %s is missing", path, parameter_name(index));
  endtask

  task automatic require(int index, bit positive);
    if (positive && !(value[index] > 0))
      $fatal(1, "saida: %s: %s = %g must be positive", path, parameter_name(index), value[index]);
    if (!positive && !(value[index] >= 0))
      $fatal(1, "saida: %s: %s = %g must be zero or positive", path, parameter_name(index), value[index]);
  endtask

  // A denominator coefficient at or below zero puts a pole on or right of the axis
  task automatic check_parameters();
    foreach (value[index])
      case (index)
        VDD_V, COMP_I1DB_A, MODE_TAU_S, GM_D1, GM_D2, ZOUT_HG_D1, ZOUT_HG_D2, ZOUT_LG_D1, ZOUT_LG_D2,
        SUPPLY_DM_D1, SUPPLY_DM_D2, OFF_GAIN_HZ, WAKE_TAU_S, SLEEP_TAU_S:
          require(index, 1);
        NOISE_V2_HZ, MODE_DELAY_S, LOAD_G_S, LOAD_C_F, WAKE_DELAY_S, SLEEP_DELAY_S:
          require(index, 0);
        default: ;
      endcase
  endtask

  // BILINEAR TRANSFORM
  // H(s) = (n0 + n1 s + n2 s^2) / (m0 + m1 s + m2 s^2) with s = k (1 - 1/z) / (1 + 1/z)
  task automatic discrete(input real n0, n1, n2, m0, m1, m2, k, output real b0, b1, b2, a1, a2);
    real norm;
    norm = m0 + m1 * k + m2 * k * k;
    b0 = (n0 + n1 * k + n2 * k * k) / norm;
    b1 = (2 * n0 - 2 * n2 * k * k) / norm;
    b2 = (n0 - n1 * k + n2 * k * k) / norm;
    a1 = (2 * m0 - 2 * m2 * k * k) / norm;
    a2 = (m0 - m1 * k + m2 * k * k) / norm;
  endtask

  // Z / (1 + Z Y) with Z = (n0 + n1 s) / (1 + d1 s + d2 s^2) and Y = g + c s
  task automatic loaded_tank(input string mode, input real n0, n1, d1, d2, g, c, k,
                             output real b0, b1, b2, a1, a2);
    real m0, m1, m2;
    m0 = 1 + n0 * g;
    m1 = d1 + n0 * c + n1 * g;
    m2 = d2 + n1 * c;
    if (!(m0 > 0 && m1 > 0 && m2 > 0))
      $fatal(1, "saida: %s: the %s tank with the load is unstable (denominator %g, %g s, %g s^2)",
             path, mode, m0, m1, m2);
    discrete(n0, n1, 0, m0, m1, m2, k, b0, b1, b2, a1, a2);
  endtask

  // OFF-STATE SCALE
  // (n0 + n1 s + n2 s^2) / (m0 + m1 s + m2 s^2) at s = j omega, as real and imaginary parts
  task automatic at_frequency(input real n0, n1, n2, m0, m1, m2, omega, output real re, im);
    real top_re, top_im, bottom_re, bottom_im, size;
    top_re = n0 - n2 * omega * omega;
    top_im = n1 * omega;
    bottom_re = m0 - m2 * omega * omega;
    bottom_im = m1 * omega;
    size = bottom_re * bottom_re + bottom_im * bottom_im;
    re = (top_re * bottom_re + top_im * bottom_im) / size;
    im = (top_im * bottom_re - top_re * bottom_im) / size;
  endtask

  // The off gain over the model's own high-gain gain at off_gain_hz, so that enable low gives
  // exactly the off gain there whatever the Norton fit's error
  task automatic off_scale(output real re, im);
    real omega, gm_re, gm_im, tank_re, tank_im, on_re, on_im, size;
    omega = 2 * 3.141592653589793 * value[OFF_GAIN_HZ];
    at_frequency(value[GM_N0], value[GM_N1], 0, 1, value[GM_D1], value[GM_D2], omega, gm_re, gm_im);
    at_frequency(value[ZOUT_HG_N0], value[ZOUT_HG_N1], 0,
                 1 + value[ZOUT_HG_N0] * value[LOAD_G_S],
                 value[ZOUT_HG_D1] + value[ZOUT_HG_N0] * value[LOAD_C_F] + value[ZOUT_HG_N1] * value[LOAD_G_S],
                 value[ZOUT_HG_D2] + value[ZOUT_HG_N1] * value[LOAD_C_F], omega, tank_re, tank_im);
    on_re = gm_re * tank_re - gm_im * tank_im;
    on_im = gm_re * tank_im + gm_im * tank_re;
    size = on_re * on_re + on_im * on_im;
    if (!(size > 0))
      $fatal(1, "saida: %s: the high-gain gain is zero at off_gain_hz, so the off gain has no scale", path);
    re = (value[OFF_GAIN_RE] * on_re + value[OFF_GAIN_IM] * on_im) / size;
    im = (value[OFF_GAIN_IM] * on_re - value[OFF_GAIN_RE] * on_im) / size;
  endtask

  real     gm_b0, gm_b1, gm_b2, gm_a1, gm_a2;
  real     quad_b0, quad_b1, quad_b2, quad_a1, quad_a2;
  real     off_re, off_im;        // off gain over on gain at off_gain_hz
  real     hg_b0, hg_b1, hg_b2, hg_a1, hg_a2;
  real     lg_b0, lg_b1, lg_b2, lg_a1, lg_a2;
  real     dm_b0, dm_b1, dm_b2, dm_a1, dm_a2;
  real     cubic;                 // a in i - a i^3, 1/A^2
  real     limit_current;         // |i| past the cubic's peak, A
  real     limit_output;          // held output beyond it, A
  real     noise_sigma;           // V rms a sample
  real     mode_alpha;            // w step fraction a clock
  longint  mode_delay_steps;
  real     wake_alpha, sleep_alpha;
  longint  wake_delay_steps, sleep_delay_steps;
  bit      noise_on;
  bit [63:0] noise_state;

  // Splitmix64 spreads a small seed over the state, which xorshift needs to be nonzero
  function automatic bit [63:0] spread_seed(bit [63:0] seed);
    bit [63:0] mixed;
    mixed = seed + 64'h9e3779b97f4a7c15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return mixed == 0 ? 64'h1 : mixed;
  endfunction

  initial begin
    real k, omega_off;
    longint seed;

    read_parameters();
    check_parameters();

    k = 2 * 3.141592653589793 * CENTRE / $tan(3.141592653589793 * CENTRE * STEP);
    discrete(value[GM_N0], value[GM_N1], 0, 1, value[GM_D1], value[GM_D2], k,
             gm_b0, gm_b1, gm_b2, gm_a1, gm_a2);

    // gm s / omega_off is j gm at off_gain_hz, the quadrature part of the off-state current
    omega_off = 2 * 3.141592653589793 * value[OFF_GAIN_HZ];
    discrete(0, value[GM_N0] / omega_off, value[GM_N1] / omega_off, 1, value[GM_D1], value[GM_D2], k,
             quad_b0, quad_b1, quad_b2, quad_a1, quad_a2);
    off_scale(off_re, off_im);
    loaded_tank("high-gain", value[ZOUT_HG_N0], value[ZOUT_HG_N1], value[ZOUT_HG_D1], value[ZOUT_HG_D2],
                value[LOAD_G_S], value[LOAD_C_F], k, hg_b0, hg_b1, hg_b2, hg_a1, hg_a2);
    loaded_tank("low-gain", value[ZOUT_LG_N0], value[ZOUT_LG_N1], value[ZOUT_LG_D1], value[ZOUT_LG_D2],
                value[LOAD_G_S], value[LOAD_C_F], k, lg_b0, lg_b1, lg_b2, lg_a1, lg_a2);
    discrete(value[SUPPLY_DM_N0], value[SUPPLY_DM_N1], value[SUPPLY_DM_N2], 1, value[SUPPLY_DM_D1],
             value[SUPPLY_DM_D2], k, dm_b0, dm_b1, dm_b2, dm_a1, dm_a2);

    // (3/4) a X^2 = 1 - 10^(-1/20) at X = comp_i1db_a
    cubic = 4.0 / 3.0 * (1 - 10.0 ** (-1.0 / 20)) / (value[COMP_I1DB_A] ** 2);
    limit_current = 1 / $sqrt(3 * cubic);
    limit_output  = 2.0 / 3.0 * limit_current;

    mode_alpha = 1 - $exp(-STEP / value[MODE_TAU_S]);
    mode_delay_steps = longint'(value[MODE_DELAY_S] / STEP);
    wake_alpha = 1 - $exp(-STEP / value[WAKE_TAU_S]);
    sleep_alpha = 1 - $exp(-STEP / value[SLEEP_TAU_S]);
    wake_delay_steps = longint'(value[WAKE_DELAY_S] / STEP);
    sleep_delay_steps = longint'(value[SLEEP_DELAY_S] / STEP);

    noise_on = $test$plusargs("noise");
    noise_sigma = $sqrt(value[NOISE_V2_HZ] / (2 * STEP));
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    noise_state = spread_seed(seed);
  end

  // NOISE SOURCE
  function automatic bit [63:0] xorshift(bit [63:0] state);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    return state ^ (state << 17);
  endfunction

  function automatic real uniform(bit [63:0] state);
    return (real'(state >> 11) + 1) / 9007199254740992.0;
  endfunction

  // SIGNAL PATH
  real gm_state1, gm_state2, quad_state1, quad_state2;
  real hg_state1, hg_state2, lg_state1, lg_state2, dm_state1, dm_state2;
  real weight, awake, spare;
  bit  spare_ready;

  // One clocked block computes the whole sample, because Icarus would rerun a combinational
  // block for every state that changes at the edge.
  always @(posedge clk) begin : sample
    bit [63:0] draw_first, draw_second;
    real radius, angle;
    real vin, current, quadrature, driven, compressed, vd_hg, vd_lg, vd, supply_delta, supply_diff, out_cm, out_diff;

    vin = in_p - in_n;

    // Box-Muller gives two samples a pair of draws, the second is kept for the next clock
    if (noise_on && spare_ready) begin
      vin += spare;
      spare_ready <= 0;
    end else if (noise_on) begin
      draw_first  = xorshift(noise_state);
      draw_second = xorshift(draw_first);
      noise_state <= draw_second;
      radius = noise_sigma * $sqrt(-2 * $ln(uniform(draw_first)));
      angle  = 2 * 3.141592653589793 * uniform(draw_second);
      vin += radius * $cos(angle);
      spare <= radius * $sin(angle);
      spare_ready <= 1;
    end

    // Transconductor, blended from its off-state scale by the wake state, and compression
    current = gm_b0 * vin + gm_state1;
    quadrature = quad_b0 * vin + quad_state1;
    driven = (off_re + (1 - off_re) * awake) * current + off_im * (1 - awake) * quadrature;
    if (driven > limit_current)
      compressed = limit_output;
    else if (driven < -limit_current)
      compressed = -limit_output;
    else
      compressed = driven - cubic * driven ** 3;

    // Loaded tanks and mode blend
    vd_hg = hg_b0 * compressed + hg_state1;
    vd_lg = lg_b0 * compressed + lg_state1;
    vd = (1 - weight) * vd_hg + weight * vd_lg;

    // Transposed direct form II
    gm_state1 <= gm_b1 * vin - gm_a1 * current + gm_state2;
    gm_state2 <= gm_b2 * vin - gm_a2 * current;
    quad_state1 <= quad_b1 * vin - quad_a1 * quadrature + quad_state2;
    quad_state2 <= quad_b2 * vin - quad_a2 * quadrature;
    hg_state1 <= hg_b1 * compressed - hg_a1 * vd_hg + hg_state2;
    hg_state2 <= hg_b2 * compressed - hg_a2 * vd_hg;
    lg_state1 <= lg_b1 * compressed - lg_a1 * vd_lg + lg_state2;
    lg_state2 <= lg_b2 * compressed - lg_a2 * vd_lg;

    // Supply path, the differential part through its own biquad
    supply_delta = vdd - value[VDD_V];
    supply_diff = dm_b0 * supply_delta + dm_state1;
    dm_state1 <= dm_b1 * supply_delta - dm_a1 * supply_diff + dm_state2;
    dm_state2 <= dm_b2 * supply_delta - dm_a2 * supply_diff;
    out_cm = value[OUT_DC_V] + value[SUPPLY_CM] * supply_delta;
    out_diff = vd + supply_diff;
    out_p <= out_cm + out_diff / 2;
    out_n <= out_cm - out_diff / 2;
  end

  // MODE PIN
  // w holds for mode_delay_s (rounded to whole clocks) after every change of low_gain, then
  // moves toward the new level with time constant mode_tau_s.
  bit     started;
  logic   target, settling;
  longint hold;

  always_ff @(posedge clk) begin
    if (!started) begin
      started <= 1;
      target  <= low_gain;
      hold    <= 0;
    end else if (low_gain != target) begin
      target <= low_gain;
      hold   <= mode_delay_steps;
    end else if (hold != 0)
      hold <= hold - 1;
  end

  assign settling = started && low_gain == target && hold == 0;

  always @(posedge clk)
    if (!started)
      weight <= low_gain ? 1.0 : 0.0;
    else if (settling)
      weight <= weight + mode_alpha * ((target ? 1.0 : 0.0) - weight);

  // ENABLE PIN
  // The wake state holds for wake_delay_s after enable rises, then moves to 1 with time constant
  // wake_tau_s; after enable falls it holds for sleep_delay_s and moves to 0 with sleep_tau_s.
  // A change during either span restarts the hold from where the state stands.
  bit     enable_started;
  logic   enable_target, waking;
  longint enable_hold;

  always_ff @(posedge clk) begin
    if (!enable_started) begin
      enable_started <= 1;
      enable_target  <= enable;
      enable_hold    <= 0;
    end else if (enable != enable_target) begin
      enable_target <= enable;
      enable_hold   <= enable ? wake_delay_steps : sleep_delay_steps;
    end else if (enable_hold != 0)
      enable_hold <= enable_hold - 1;
  end

  assign waking = enable_started && enable == enable_target && enable_hold == 0;

  always @(posedge clk)
    if (!enable_started)
      awake <= enable ? 1.0 : 0.0;
    else if (waking && enable_target)
      awake <= awake + wake_alpha * (1.0 - awake);
    else if (waking)
      awake <= awake - sleep_alpha * awake;

  initial begin
    weight = 0;
    awake = 1;
    spare_ready = 0;
    gm_state1 = 0;
    gm_state2 = 0;
    quad_state1 = 0;
    quad_state2 = 0;
    hg_state1 = 0;
    hg_state2 = 0;
    lg_state1 = 0;
    lg_state2 = 0;
    dm_state1 = 0;
    dm_state2 = 0;
  end

endmodule
