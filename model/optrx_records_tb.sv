// laith-optrx model records testbench
`timescale 1ps/1fs

module optrx_records_tb;
  import optrx_params::*;

  parameter bit RANGE_S = 1'b0;
  localparam real CPD = RANGE_S ? 3e-12 : 10e-12;
  localparam longint STEP_PS = 2;

  real  ipd = 0.0;
  real  vout;
  logic range_s = RANGE_S;

  optrx_model #(.CPD(CPD), .STEP_PS(int'(STEP_PS))) dut (.ipd(ipd), .range_s(range_s), .vout(vout));

  // Hold the settings from plusargs
  // Rows start 1 ns in by default, because vout reads 0 V until the model's first step at 2 ps.
  string  mode, samples_path, pattern_path;
  longint origin_ps = 1000, sample_ps, count;
  real    amplitude, level;
  longint period_ps, periods, ui_ps, edge_ps;
  bit     pattern[$];
  int     samples_fd;

  // Return the photocurrent t ps after the origin
  function automatic real stimulus(input longint t);
    longint b, into;
    real old_level, new_level;
    if (mode == "sine") begin
      if (t < 0) return 0.5 * amplitude;
      return 0.5 * amplitude * (1.0 + $sin(2.0 * PI * real'(t % period_ps) / real'(period_ps)));
    end
    if (t < 0) return level * pattern[0];
    b = t / ui_ps;
    if (b >= longint'(pattern.size())) return level * pattern[pattern.size() - 1];
    into = t - b * ui_ps;
    new_level = level * pattern[b];
    old_level = (b == 0) ? new_level : level * pattern[b - 1];
    if (into >= edge_ps) return new_level;
    return old_level + (new_level - old_level) * real'(into) / real'(edge_ps);
  endfunction

  // Wait for a delay
  // A zero delay is skipped, because the testbench is built with --no-sched-zero-delay.
  task automatic pause(input longint delay_ps);
    if (delay_ps > 0) #(delay_ps);
  endtask

  // Read one positive setting
  function automatic longint required(input string name);
    longint value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "records: +%s is missing", name);
    if (value <= 0) $fatal(1, "records: +%s must be positive", name);
    return value;
  endfunction

  // Read one positive real setting
  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%e"}, value)) $fatal(1, "records: +%s is missing", name);
    if (!(value > 0.0)) $fatal(1, "records: +%s must be positive", name);
    return value;
  endfunction

  // Read the bit pattern, one bit a line
  task automatic read_pattern();
    int fd;
    string line;
    if (!$value$plusargs("pattern=%s", pattern_path)) $fatal(1, "records: +pattern is missing");
    fd = $fopen(pattern_path, "r");
    if (fd == 0) $fatal(1, "records: cannot open %s", pattern_path);
    while ($fgets(line, fd) != 0) begin
      if (line == "0\n") pattern.push_back(1'b0);
      else if (line == "1\n") pattern.push_back(1'b1);
      else $fatal(1, "records: line %0d of %s is not a bit", pattern.size() + 1, pattern_path);
    end
    $fclose(fd);
    if (pattern.size() < 2) $fatal(1, "records: %s holds fewer than two bits", pattern_path);
  endtask

  // Drive a sine from 0 to the amplitude, held at its middle before the origin
  // Each value is set on an odd picosecond, 1 ps ahead of the model step that takes it.
  task automatic drive_sine();
    longint last_ps = (count - 1) * sample_ps;
    #1;
    ipd = stimulus(-origin_ps);
    pause(origin_ps - 2);
    for (longint t = 0; t <= last_ps; t += STEP_PS) begin
      ipd = stimulus(t);
      #(STEP_PS);
    end
  endtask

  // Drive on-off keying with linear edges, edge by edge
  task automatic drive_pattern();
    longint start;
    #1;
    ipd = stimulus(-origin_ps);
    for (int b = 1; b < pattern.size(); b++) begin
      if (pattern[b] == pattern[b - 1]) continue;
      start = b * ui_ps;
      for (longint t = start + STEP_PS; t <= start + edge_ps; t += STEP_PS) begin
        pause(origin_ps + t - 1 - $time);
        ipd = stimulus(t);
      end
    end
  endtask

  // Write one row a sample
  // Rows are taken 1 ps after a model step and the current is recomputed, so no row races the
  // model step or the drive.
  task automatic record();
    pause(origin_ps + 1 - $time);
    for (longint m = 0; m < count; m++) begin
      $fwrite(samples_fd, "%0d %.9e %.6e\n", m * sample_ps, vout, stimulus(m * sample_ps));
      if (m < count - 1) #(sample_ps);
    end
  endtask

  initial begin
    // Read the settings
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "records: +mode is missing");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "records: +samples is missing");
    void'($value$plusargs("origin_ps=%d", origin_ps));
    sample_ps = required("sample_ps");
    if (mode == "sine") begin
      amplitude = required_real("amplitude");
      period_ps = required("period_ps");
      periods = required("periods");
      if (period_ps % sample_ps != 0) $fatal(1, "records: the period is not a whole number of samples");
      count = periods * period_ps / sample_ps + 1;
    end else if (mode == "pattern") begin
      level = required_real("level");
      ui_ps = required("ui_ps");
      edge_ps = required("edge_ps");
      read_pattern();
      if (ui_ps % sample_ps != 0) $fatal(1, "records: a bit is not a whole number of samples");
      if (edge_ps % STEP_PS != 0 || edge_ps >= ui_ps) $fatal(1, "records: bad edge of %0d ps", edge_ps);
      count = pattern.size() * ui_ps / sample_ps + 1;
    end else begin
      $fatal(1, "records: unknown mode %s", mode);
    end
    if (sample_ps % STEP_PS != 0 || origin_ps % STEP_PS != 0 || origin_ps < 2 * STEP_PS)
      $fatal(1, "records: sample and origin times must be whole model steps");

    // Run the drive and the writer side by side
    samples_fd = $fopen(samples_path, "w");
    if (samples_fd == 0) $fatal(1, "records: cannot write %s", samples_path);
    $fwrite(samples_fd, "time_ps v(out) i(ipd)\n");
    fork
      if (mode == "sine") drive_sine();
      else drive_pattern();
      record();
    join
    $fclose(samples_fd);

    $display("range_s = %0d", RANGE_S);
    $display("samples = %0d", count);
    if (mode == "pattern") $display("bits = %0d", pattern.size());
    $finish;
  end

endmodule
