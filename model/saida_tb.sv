// Testbench that drives the SAIDA model from plusargs and writes its samples.
module saida_tb;
  timeunit 1s;
  timeprecision 1fs;

  parameter real STEP = 1e-12;
  parameter real CENTRE = 6e9;
  localparam real TWO_PI = 2 * 3.141592653589793;

  logic clk, low_gain, enable;
  real  in_p, in_n, vdd, out_p, out_n;

  saida #(.STEP(STEP), .CENTRE(CENTRE)) dut (
    .clk(clk), .in_p(in_p), .in_n(in_n), .vdd(vdd), .low_gain(low_gain), .enable(enable),
    .out_p(out_p), .out_n(out_n)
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

  string  params_path, out_path, events_path;
  real    level, enable_level, count;
  real    stop, start, tone1_hz, tone1_v, tone2_hz, tone2_v, mode_period, vdd_dc, vdd_tone_v, vdd_tone_hz;
  real    vin;
  longint steps, first, decimate, mode_steps, rows;
  logic   start_level, start_enable;
  int     out_file;

  // Pin events from +events=FILE, one "TIME PIN LEVEL" a line in time order
  real    event_time [$];
  bit     event_enable [$];
  logic   event_level [$];
  int     next_event;
  logic   mode_now, enable_now;

  task automatic read_events(string path);
    int file, number, fields;
    string line, text, pin, extra;
    real when, state, last;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "saida_tb: %s: cannot open the events file", path);
    number = 0;
    last = 0;
    while ($fgets(line, file)) begin
      number++;
      text = line;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#" || line[position] == "\015" || line[position] == "\n") begin
          text = line.substr(0, position - 1);
          break;
        end
      if ($sscanf(text, "%s", pin) <= 0)
        continue;
      fields = $sscanf(text, "%f %s %f %s", when, pin, state, extra);
      if (fields != 3 || when != when)
        $fatal(1, "saida_tb: %s:%0d: '%s' is not a time, a pin and a level", path, number, text);
      if (pin != "enable" && pin != "low_gain")
        $fatal(1, "saida_tb: %s:%0d: pin %s is neither enable nor low_gain", path, number, pin);
      if (state != 0 && state != 1)
        $fatal(1, "saida_tb: %s:%0d: level %g must be 0 or 1", path, number, state);
      if (when < last)
        $fatal(1, "saida_tb: %s:%0d: %g s comes before the event above it", path, number, when);
      if (pin == "low_gain" && mode_period > 0)
        $fatal(1, "saida_tb: %s:%0d: low_gain events and +mode_period both drive the mode pin", path, number);
      last = when;
      event_time.push_back(when);
      event_enable.push_back(pin == "enable");
      event_level.push_back(state == 1);
    end
    $fclose(file);
  endtask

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
    enable_level = number_plusarg("enable", 1);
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
    if (enable_level != 0 && enable_level != 1)
      $fatal(1, "saida_tb: +enable=%g must be 0 or 1", enable_level);
    decimate = longint'(count);
    start_level = level == 1;
    start_enable = enable_level == 1;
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
    if ($value$plusargs("events=%s", events_path))
      read_events(events_path);
    next_event = 0;
    mode_now = start_level;
    enable_now = start_enable;

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "saida_tb: %s: cannot write the output file", out_path);
    $fdisplay(out_file, "time vin vout vcm low_gain enable");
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
    // An event takes effect from the clock nearest its time
    while (next_event < event_time.size() && event_time[next_event] <= time_now + STEP / 2) begin
      if (event_enable[next_event])
        enable_now = event_level[next_event];
      else
        mode_now = event_level[next_event];
      next_event++;
    end
    low_gain = mode_steps > 0 ? start_level ^ ((k / mode_steps) % 2 == 1) : mode_now;
    enable = enable_now;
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
        $fdisplay(out_file, "%.12e %.9e %.9e %.9e %0d %0d", k * STEP, vin, out_p - out_n, (out_p + out_n) / 2,
                  low_gain, enable);
        rows++;
      end
      drive(k + 1);
    end
    $fclose(out_file);
    $display("saida_tb: %0d rows written to %s", rows, out_path);
    $finish;
  end

endmodule
