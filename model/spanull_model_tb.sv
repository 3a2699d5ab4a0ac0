`timescale 1ns / 1ps

module spanull_model_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real ENABLE_NS = 5000.0;
  localparam int  READY_LIMIT_PERIODS = 200;
  localparam real WINDOW_MIN_S = 2.0e-3;
  localparam real SETTLE_TAUS = 15.0;

  logic       refclk = 1'b1;
  logic       en = 1'b0;
  logic [3:0] acq = 4'd0;
  logic       bias_en, zero, reset, fast, park, ready;
  real        dc_ff = 0.0;
  real        offset_v = 0.0;
  real        out_v, corr_v;

  spanull_sequencer sequencer (
    .refclk, .en, .ref_lost(1'b0), .acq, .bias_en, .zero, .reset, .fast, .park, .ready
  );

  spanull_channel_model channel (
    .refclk, .bias_en, .zero, .reset, .fast, .park, .dc_ff, .offset_v, .out_v, .corr_v
  );

  // the reference rises on whole multiples of 10 us, so en at 5 us never meets an edge
  always #5000 refclk = ~refclk;

  function automatic real required(input string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model error: plusarg +%s=<number> missing", name);
    // a second field means text after the number; Icarus returns 1 there at the end, Verilator -1
    if ($sscanf(text, "%g", value) != 1 || $sscanf(text, "%g%s", value, rest) == 2)
      $fatal(1, "model error: plusarg +%s=%s is not a number", name, text);
    return value;
  endfunction

  real freq_hz, amp_ff, dt_ns, vdd, acq_code, peak_ns;
  real enable_time, ready_time, t_start, t_window, window_s;
  real bias_on_time = -1.0;
  real carrier_time = -1.0;
  int  periods, steps;
  int  trace = 0;
  bit  allow_clip;
  bit  configured = 1'b0;
  string trace_path;

  // least-squares sums for sine, cosine and a constant
  real s_ss, s_cc, s_sc, s_s, s_c, s_n, s_ys, s_yc, s_y, s_vin, s_corr;
  real out_min, out_max;

  // settings and stimulus
  initial begin
    channel.vdd_now        = required("vdd");
    channel.fe_gain_now    = required("fe_gain");
    channel.fe_hp_hz_now   = required("fe_hp_hz");
    channel.mult_a_now     = required("mult_a");
    channel.mult_vs_now    = required("mult_vs");
    channel.mult_chop_now  = required("mult_chop");
    channel.lp_hz_now      = required("lp_hz");
    channel.kc_now         = required("kc");
    channel.comp_fast_now  = required("comp_fast");
    channel.comp_track_now = required("comp_track");
    channel.comp_range_now = required("comp_range");
    channel.comp_null_now  = required("comp_null");
    channel.corr_limit_now = required("corr_limit");
    channel.comp_share_now = required("comp_share");
    channel.corn_tau_now   = required("corn_tau");
    channel.off_start_now  = required("off_start");
    channel.off_level_now  = required("off_level");
    channel.off_tau_now    = required("off_tau");
    channel.loop_sign_now  = required("loop_sign");
    channel.buf_gain_now   = required("buf_gain");
    channel.buf_low_now    = required("buf_low");
    channel.buf_high_now   = required("buf_high");
    channel.dt_ns_now      = required("dt_ns");
    freq_hz    = required("freq_hz");
    amp_ff     = required("amp_ff");
    offset_v   = required("offset_v");
    acq_code   = required("acq");
    peak_ns    = required("peak_us") * 1.0e3;
    allow_clip = $test$plusargs("allow_clip");
    vdd        = channel.vdd_now;
    dt_ns      = channel.dt_ns_now;

    if (freq_hz <= 0.0 || dt_ns <= 0.0 || channel.lp_hz_now <= 0.0 || channel.mult_vs_now <= 0.0)
      $fatal(1, "model error: freq_hz, dt_ns, lp_hz and mult_vs must be positive");
    if (channel.corn_tau_now <= 0.0 || channel.off_tau_now <= 0.0 || channel.mult_chop_now <= 0.0
        || channel.mult_chop_now > 1.0 || channel.comp_share_now <= 0.0 || channel.comp_share_now > 1.0)
      $fatal(1, "model error: corn_tau and off_tau must be positive, mult_chop and comp_share within 0 to 1");
    if (5000.0 / dt_ns != $floor(5000.0 / dt_ns + 0.5))
      $fatal(1, "model error: dt_ns = %g does not divide the reference half-period", dt_ns);
    if (acq_code < 0.0 || acq_code > 15.0 || acq_code != $floor(acq_code))
      $fatal(1, "model error: acq = %g is not a code from 0 to 15", acq_code);
    if (channel.loop_sign_now != 1.0 && channel.loop_sign_now != -1.0)
      $fatal(1, "model error: loop_sign = %g is neither 1 nor -1", channel.loop_sign_now);
    if (peak_ns < 0.0)
      $fatal(1, "model error: peak_us = %g is negative", peak_ns / 1.0e3);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "model error: cannot write the trace %s", trace_path);
    end
    acq = 4'($rtoi(acq_code));
    configured = 1'b1;
  end

  // A pulse on en sets the sequencer's registers through its asynchronous reset. Icarus starts
  // them unknown and Verilator at zero, which would release zero, reset and park before enable.
  initial begin
    #0.5 en = 1'b1;
    #0.5 en = 1'b0;
  end

  // enable and ready
  // The stimulus starts at the ready edge. The window opens 15 low-pass time constants later,
  // when e^-15 of the start transient is left, and spans a whole number of signal periods and at
  // least 2 ms, over which the carrier ripple averages out. Nothing slower has to settle: the
  // track loop acts on the imbalance at the signal input, which the reference moves to the
  // carrier, and any constant at the output goes into the fit's constant term.
  initial begin
    wait (configured);
    #(ENABLE_NS);
    en = 1'b1;
    enable_time = $realtime;
    fork
      @(posedge ready);
      begin
        repeat (READY_LIMIT_PERIODS) @(posedge refclk);
        $fatal(1, "model error: ready not raised within %0d reference periods of enable", READY_LIMIT_PERIODS);
      end
    join_any
    disable fork;
    ready_time = $realtime;
    t_start    = ready_time;
    periods    = $rtoi($ceil(WINDOW_MIN_S * freq_hz));
    if (periods < 1) periods = 1;
    window_s   = periods / freq_hz;
    t_window   = ready_time + SETTLE_TAUS / (2.0 * PI * channel.lp_hz_now) * 1.0e9;
    steps      = $rtoi(window_s * 1.0e9 / dt_ns + 0.5);
  end

  // first rise of bias_en and first fall of park after enable, for the traced measures
  always @(posedge bias_en) if (bias_on_time < 0.0) bias_on_time = $realtime;
  always @(negedge park) if (en === 1'b1 && carrier_time < 0.0) carrier_time = $realtime;

  // sampling on the step boundaries
  // Each sample is the model's output for the step that just ended, taken at that step's
  // centre. dc_ff is set for the coming step from the sine at its centre. With peak_us set, the
  // stimulus is instead a cosine from time zero with its peak at peak_us, as in the transistor
  // channel's comparison deck. A trace holds every step from time zero: time in s, out_v, vin.
  initial begin
    real t, phase, sine, cosine, y;
    int  taken;
    s_ss = 0.0; s_cc = 0.0; s_sc = 0.0; s_s = 0.0; s_c = 0.0; s_n = 0.0;
    s_ys = 0.0; s_yc = 0.0; s_y = 0.0; s_vin = 0.0; s_corr = 0.0;
    out_min = 1.0e9; out_max = -1.0e9;
    taken = 0;
    wait (configured);
    #(dt_ns);

    forever begin
      if (trace != 0)
        $fdisplay(trace, "%.9e %.9e %.9e", ($realtime - dt_ns / 2.0) * 1.0e-9, out_v, channel.vin);
      if (ready_time > 0.0 && $realtime - dt_ns / 2.0 >= t_window) begin
        phase  = 2.0 * PI * freq_hz * ($realtime - dt_ns / 2.0 - t_start) * 1.0e-9;
        sine   = $sin(phase);
        cosine = $cos(phase);
        y      = out_v - vdd / 2.0;
        s_ss  += sine * sine;
        s_cc  += cosine * cosine;
        s_sc  += sine * cosine;
        s_s   += sine;
        s_c   += cosine;
        s_ys  += y * sine;
        s_yc  += y * cosine;
        s_y   += y;
        s_vin += channel.vin;
        s_corr += corr_v;
        if (out_v < out_min) out_min = out_v;
        if (out_v > out_max) out_max = out_v;
        taken++;
        if (taken == steps) begin
          s_n = taken;
          report();
        end
      end

      if (peak_ns > 0.0)
        dc_ff = amp_ff * $cos(2.0 * PI * freq_hz * ($realtime + dt_ns / 2.0 - peak_ns) * 1.0e-9);
      else if (ready_time > 0.0)
        dc_ff = amp_ff * $sin(2.0 * PI * freq_hz * ($realtime + dt_ns / 2.0 - t_start) * 1.0e-9);
      #(dt_ns);
    end
  end

  // fit and figures
  task automatic report();
    real det, a_sin, a_cos, a_dc, amplitude, phase_deg, clip_margin;
    // normal equations of y = a_sin sin + a_cos cos + a_dc, by Cramer's rule
    det = s_ss * (s_cc * s_n - s_c * s_c) - s_sc * (s_sc * s_n - s_c * s_s) + s_s * (s_sc * s_c - s_cc * s_s);
    if (det == 0.0)
      $fatal(1, "model error: singular fit over %0d samples", steps);
    a_sin = (s_ys * (s_cc * s_n - s_c * s_c) - s_sc * (s_yc * s_n - s_c * s_y) + s_s * (s_yc * s_c - s_cc * s_y)) / det;
    a_cos = (s_ss * (s_yc * s_n - s_c * s_y) - s_ys * (s_sc * s_n - s_c * s_s) + s_s * (s_sc * s_y - s_yc * s_s)) / det;
    a_dc  = (s_ss * (s_cc * s_y - s_c * s_yc) - s_sc * (s_sc * s_y - s_c * s_ys) + s_ys * (s_sc * s_c - s_cc * s_s)) / det;
    amplitude = $sqrt(a_sin ** 2 + a_cos ** 2);
    phase_deg = $atan2(a_cos, a_sin) * 180.0 / PI;

    clip_margin = 1.0e-6;
    if (!allow_clip && (out_max >= channel.buf_high_now - clip_margin || out_min <= channel.buf_low_now + clip_margin))
      $fatal(1, "model error: output clipped between %.4f and %.4f V in the window (add +allow_clip for a large-signal record)",
             out_min, out_max);

    $display("freq_hz = %.6g", freq_hz);
    $display("amp_ff = %.6g", amp_ff);
    $display("ready_us = %.3f", (ready_time - enable_time) * 1.0e-3);
    $display("window_start_us = %.3f", (t_window - enable_time) * 1.0e-3);
    $display("window_periods = %0d", periods);
    $display("window_samples = %0d", steps);
    $display("amplitude_v = %.9g", amplitude);
    $display("signed_v = %.9g", a_sin < 0.0 ? -amplitude : amplitude);
    $display("phase_deg = %.6f", phase_deg);
    $display("offset_mv = %.6f", a_dc * 1.0e3);
    $display("residual_mv = %.6f", s_vin / s_n * 1.0e3);
    $display("corr_v = %.9g", s_corr / s_n);
    $display("out_min_v = %.6f", out_min);
    $display("out_max_v = %.6f", out_max);
    $display("bias_on_at_us = %.3f", bias_on_time * 1.0e-3);
    $display("carrier_at_us = %.3f", carrier_time * 1.0e-3);
    if (trace != 0) $fclose(trace);
    $finish(0);
  endtask

endmodule
