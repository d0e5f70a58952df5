// laith-optrx model measurements
// Included in a testbench module, which must give STEP_PS, drive() and output_of().

  // Sine sweep around a small bias, so the figures are small-signal ones as in the AC bench
  localparam real I_BIAS = 1e-6;
  localparam real I_SINE = 0.5e-6;
  localparam real I_STEP = 10e-6;

  // Wait a number of nanoseconds
  task automatic wait_ns(input real ns);
    repeat (int'(ns * 1000.0 / STEP_PS)) #(STEP_PS);
  endtask

  // Average the output over a window
  task automatic average(input logic s, input real window_ns, output real mean);
    int n = 0;
    real sum = 0.0;
    repeat (int'(window_ns * 1000.0 / STEP_PS)) begin
      #(STEP_PS);
      sum += output_of(s);
      n++;
    end
    mean = sum / n;
  endtask

  // Transimpedance from two settled levels
  task automatic transimpedance(input logic s, output real zt);
    real v_dark, v_lit;
    drive(s, 0.0);
    wait_ns(50.0);
    average(s, 10.0, v_dark);
    drive(s, I_BIAS);
    wait_ns(50.0);
    average(s, 10.0, v_lit);
    zt = (v_dark - v_lit) / I_BIAS;
  endtask

  // Gain at frequency f, by correlating the output with the drive over whole periods
  // The output at the bias current is taken off first, because a window that misses a whole
  // number of periods by one step would otherwise leak the output level (1.3 V single-ended)
  // into the result.
  task automatic gain_at(input logic s, input real f, input real v_bias, output real gain);
    real t_ps, phase, in_phase, quadrature, settle_s;
    int settle, periods, samples;
    settle_s = 3.0 / f;
    if (settle_s < 30e-9) settle_s = 30e-9;
    settle = $rtoi(settle_s * 1e12 / STEP_PS);
    periods = $rtoi(f * 40e-9) + 2;
    samples = $rtoi(periods / f * 1e12 / STEP_PS + 0.5);
    t_ps = 0.0;
    repeat (settle) begin
      drive(s, I_BIAS + I_SINE * $sin(2.0 * PI * f * t_ps * 1e-12));
      #(STEP_PS);
      t_ps += STEP_PS;
    end
    in_phase = 0.0;
    quadrature = 0.0;
    repeat (samples) begin
      phase = 2.0 * PI * f * t_ps * 1e-12;
      drive(s, I_BIAS + I_SINE * $sin(phase));
      #(STEP_PS);
      in_phase += (output_of(s) - v_bias) * $sin(phase);
      quadrature += (output_of(s) - v_bias) * $cos(phase);
      t_ps += STEP_PS;
    end
    gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples / I_SINE;
  endtask

  // First frequency above 10 MHz where the gain falls 3 dB below zt
  task automatic bandwidth(input logic s, input real zt, output real f3db);
    real low, high, mid, gain, target, v_bias;
    target = zt / $sqrt(2.0);
    drive(s, I_BIAS);
    wait_ns(50.0);
    average(s, 10.0, v_bias);
    high = 10e6;
    gain = zt;
    while (gain > target && high < 2e9) begin
      low = high;
      high = high * 1.5;
      gain_at(s, high, v_bias, gain);
    end
    repeat (9) begin
      mid = $sqrt(low * high);
      gain_at(s, mid, v_bias, gain);
      if (gain > target) low = mid;
      else high = mid;
    end
    f3db = $sqrt(low * high);
  endtask

  // Overshoot of a 10 uA pulse with 0.5 ns edges, the worse edge
  task automatic overshoot(input logic s, output real pct);
    real v_dark, v_lit, v_end, v_low, v_high, v, on_pct, off_pct;
    int ramp;
    ramp = 500 / STEP_PS;
    drive(s, 0.0);
    wait_ns(50.0);
    average(s, 10.0, v_dark);
    for (int k = 1; k <= ramp; k++) begin
      drive(s, I_STEP * k / ramp);
      #(STEP_PS);
    end
    v_low = output_of(s);
    repeat (100000 / STEP_PS) begin
      #(STEP_PS);
      v = output_of(s);
      if (v < v_low) v_low = v;
    end
    average(s, 10.0, v_lit);
    for (int k = ramp - 1; k >= 0; k--) begin
      drive(s, I_STEP * k / ramp);
      #(STEP_PS);
    end
    v_high = output_of(s);
    repeat (100000 / STEP_PS) begin
      #(STEP_PS);
      v = output_of(s);
      if (v > v_high) v_high = v;
    end
    average(s, 10.0, v_end);
    on_pct = 100.0 * (v_lit - v_low) / (v_dark - v_lit);
    off_pct = 100.0 * (v_high - v_end) / (v_end - v_lit);
    pct = (off_pct > on_pct) ? off_pct : on_pct;
  endtask

  // Measure one range
  task automatic characterise(input logic s);
    real zt, f3db, pct;
    string tag;
    tag = s ? "s" : "l";
    transimpedance(s, zt);
    bandwidth(s, zt, f3db);
    overshoot(s, pct);
    $display("zt_%s_db = %.4f", tag, 20.0 * $log10(zt));
    $display("bw_%s_mhz = %.4f", tag, f3db / 1e6);
    $display("overshoot_%s_pct = %.4f", tag, pct);
  endtask

  // Run both ranges side by side
  initial begin
    fork
      characterise(1'b0);
      characterise(1'b1);
    join
    $finish;
  end
