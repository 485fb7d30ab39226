// Testbench that drives the SAIDA model from plusargs and writes its samples.
module saida_tb;
  timeunit 1s;
  timeprecision 1fs;

  parameter real STEP = 1e-12;
  parameter real CENTRE = 6e9;
  localparam real TWO_PI = 2 * 3.141592653589793;

  logic clk, low_gain;
  real  in_p, in_n, vdd, out_p, out_n;

  saida #(.STEP(STEP), .CENTRE(CENTRE)) dut (
    .clk(clk), .in_p(in_p), .in_n(in_n), .vdd(vdd), .low_gain(low_gain), .out_p(out_p), .out_n(out_n)
  );

  // PLUSARGS
  // Every number goes through $sscanf, because %f in $value$plusargs takes garbage as zero
  function automatic real number_plusarg(string name, real fallback, bit required = 0);
    string text, extra;
    real number;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required)
        $fatal(1, "saida_tb: +%s is required", name);
      return fallback;
    end
    if ($sscanf(text, "%f%s", number, extra) != 1 || number != number)
      $fatal(1, "saida_tb: +%s=%s is not a number", name, text);
    return number;
  endfunction

  function automatic string file_plusarg(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text) || text.len() == 0)
      $fatal(1, "saida_tb: +%s=FILE is required", name);
    return text;
  endfunction

  string  params_path, out_path;
  real    level, count;
  real    stop, start, tone1_hz, tone1_v, tone2_hz, tone2_v, mode_period, vdd_dc, vdd_tone_v, vdd_tone_hz;
  real    vin;
  longint steps, first, decimate, mode_steps, rows;
  logic   start_level;
  int     out_file;

  initial begin
    params_path = file_plusarg("params");
    out_path    = file_plusarg("out");
    stop        = number_plusarg("stop", 0, 1);
    start       = number_plusarg("start", 0);
    tone1_hz    = number_plusarg("tone1_hz", 0);
    tone1_v     = number_plusarg("tone1_v", 0);
    tone2_hz    = number_plusarg("tone2_hz", 0);
    tone2_v     = number_plusarg("tone2_v", 0);
    level       = number_plusarg("low_gain", 0);
    mode_period = number_plusarg("mode_period", 0);
    vdd_dc      = number_plusarg("vdd", 1.2);
    vdd_tone_v  = number_plusarg("vdd_tone_v", 0);
    vdd_tone_hz = number_plusarg("vdd_tone_hz", 0);
    count       = number_plusarg("decimate", 1);

    if (!(stop >= STEP))
      $fatal(1, "saida_tb: +stop=%g s is shorter than one step of %g s", stop, STEP);
    if (!(start >= 0 && start <= stop))
      $fatal(1, "saida_tb: +start=%g s lies outside 0 to +stop", start);
    if (!(count >= 1 && count == $floor(count)))
      $fatal(1, "saida_tb: +decimate=%g must be a whole number, 1 or more", count);
    if (level != 0 && level != 1)
      $fatal(1, "saida_tb: +low_gain=%g must be 0 or 1", level);
    decimate = longint'(count);
    start_level = level == 1;
    if (mode_period < 0)
      $fatal(1, "saida_tb: +mode_period=%g s is negative", mode_period);

    // Step counts
    steps = longint'(stop / STEP);
    first = longint'(start / STEP);
    if (first < 1)
      first = 1;
    mode_steps = longint'(mode_period / STEP);
    if (mode_period > 0 && mode_steps < 1)
      $fatal(1, "saida_tb: +mode_period=%g s is shorter than one step", mode_period);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "saida_tb: %s: cannot write the output file", out_path);
    $fdisplay(out_file, "time vin vout vcm low_gain");
  end

  // STIMULUS
  // Inputs for clock k are set half a step ahead of its rising edge at k STEP
  task automatic drive(longint k);
    real time_now;
    time_now = k * STEP;
    vin = 0;
    if (tone1_v != 0)
      vin += tone1_v * $sin(TWO_PI * tone1_hz * time_now);
    if (tone2_v != 0)
      vin += tone2_v * $sin(TWO_PI * tone2_hz * time_now);
    in_p = vin / 2;
    in_n = -vin / 2;
    vdd = vdd_dc;
    if (vdd_tone_v != 0)
      vdd += vdd_tone_v * $sin(TWO_PI * vdd_tone_hz * time_now);
    low_gain = mode_steps > 0 ? start_level ^ ((k / mode_steps) % 2 == 1) : start_level;
  endtask

  initial begin
    clk = 0;
    rows = 0;
    #(STEP / 2);
    drive(1);
    for (longint k = 1; k <= steps; k++) begin
      #(STEP / 2) clk = 1;
      #(STEP / 2) clk = 0;
      if (k >= first && (k - first) % decimate == 0) begin
        $fdisplay(out_file, "%.12e %.9e %.9e %.9e %0d", k * STEP, vin, out_p - out_n, (out_p + out_n) / 2,
                  low_gain);
        rows++;
      end
      drive(k + 1);
    end
    $fclose(out_file);
    $display("saida_tb: %0d rows written to %s", rows, out_path);
    $finish;
  end

endmodule
