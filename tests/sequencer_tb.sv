`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 10000.0;
  localparam int SYNC_EDGES = 2;
  localparam int SETTLE_PERIODS = 16;
  localparam real READY_LIMIT = 1.0e6;
  localparam int AFTER_READY = 100;
  localparam real OFFSET = 0.02;
  localparam real OUTPUT_TOLERANCE = 5.0e-3;
  localparam real RESIDUAL_TOLERANCE = 1.0e-3;
  localparam int WATCHDOG_PERIODS = 4000;

  // {bias_en, zero, reset, fast, park, ready}
  localparam logic [5:0] OFF = 6'b011010;
  localparam logic [5:0] TRACK = 6'b100010;
  localparam logic [5:0] SETTLE = 6'b100000;
  localparam logic [5:0] READY = 6'b100001;

  logic       refclk = 1'b0;
  logic       running = 1'b1;
  logic       en;
  logic       ref_lost = 1'b0;
  logic [3:0] acq = 4'd0;
  logic       bias_en, zero, reset, fast, park, ready;
  real        dc_ff = 0.0;
  real        offset_v = OFFSET;
  real        out_v, corr_v;

  wire [5:0] outputs = {bias_en, zero, reset, fast, park, ready};

  spanull_sequencer sequencer (
    .refclk (refclk),
    .en     (en),
    .ref_lost(ref_lost),
    .acq    (acq),
    .bias_en(bias_en),
    .zero   (zero),
    .reset  (reset),
    .fast   (fast),
    .park   (park),
    .ready  (ready)
  );

  spanull_channel_model channel (
    .refclk  (refclk),
    .bias_en (bias_en),
    .zero    (zero),
    .reset   (reset),
    .fast    (fast),
    .park    (park),
    .dc_ff   (dc_ff),
    .offset_v(offset_v),
    .out_v   (out_v),
    .corr_v  (corr_v)
  );

  int    failures = 0;
  bit    armed = 1'b0;
  string label = "power-up";

  int      rises = 0;
  int      rises_at_en;
  realtime t_en;
  realtime last_rise = -1.0;
  realtime last_en_fall = -1.0;
  realtime last_lost = -1.0;
  realtime park_fall = -1.0;
  logic    park_fall_refclk;
  realtime ready_time = -1.0;
  realtime edge_time [0:255];
  real     out_at [0:255];
  real     vin_at [0:255];

  // Channel parameters, recorded from a model testbench run and given as plusargs. The model reads
  // its settings 1 ps after time zero.
  function automatic real parameter_value(input string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("FAIL 0.000 us, parameters: plusarg +%s=<number> missing", name);
      $fatal(1);
    end
    if ($sscanf(text, "%g", value) != 1 || $sscanf(text, "%g%s", value, rest) == 2) begin
      $display("FAIL 0.000 us, parameters: plusarg +%s=%s is not a number", name, text);
      $fatal(1);
    end
    return value;
  endfunction

  initial begin
    channel.vdd_now        = parameter_value("vdd");
    channel.fe_gain_now    = parameter_value("fe_gain");
    channel.fe_hp_hz_now   = parameter_value("fe_hp_hz");
    channel.mult_a_now     = parameter_value("mult_a");
    channel.mult_vs_now    = parameter_value("mult_vs");
    channel.mult_chop_now  = parameter_value("mult_chop");
    channel.lp_hz_now      = parameter_value("lp_hz");
    channel.kc_now         = parameter_value("kc");
    channel.comp_fast_now  = parameter_value("comp_fast");
    channel.comp_track_now = parameter_value("comp_track");
    channel.comp_range_now = parameter_value("comp_range");
    channel.comp_null_now  = parameter_value("comp_null");
    channel.corr_limit_now = parameter_value("corr_limit");
    channel.comp_share_now = parameter_value("comp_share");
    channel.corn_tau_now   = parameter_value("corn_tau");
    channel.off_start_now  = parameter_value("off_start");
    channel.off_level_now  = parameter_value("off_level");
    channel.off_tau_now    = parameter_value("off_tau");
    channel.loop_sign_now  = parameter_value("loop_sign");
    channel.buf_gain_now   = parameter_value("buf_gain");
    channel.buf_low_now    = parameter_value("buf_low");
    channel.buf_high_now   = parameter_value("buf_high");
    channel.dt_ns_now      = parameter_value("dt_ns");
  end

  // reference, held at its level while stopped
  always #(PERIOD / 2) if (running) refclk = ~refclk;

  always @(posedge refclk) begin
    rises++;
    last_rise = $realtime;
  end

  always @(negedge en) last_en_fall = $realtime;
  always @(posedge ref_lost) last_lost = $realtime;

  always @(negedge park) begin
    park_fall = $realtime;
    park_fall_refclk = refclk;
  end

  always @(posedge ready) ready_time = $realtime;

  // sensor at 20 fF and 10 Hz, at its peak when en rises, until the carrier returns
  always #(1000.0) dc_ff = park ? 20.0 * $cos(2.0 * 3.14159265358979 * 10.0 * ($realtime - t_en) * 1.0e-9) : 0.0;

  // outputs move only on a rising reference edge or when en falls
  always @(outputs)
    if (armed && $realtime != last_rise && $realtime != last_en_fall && $realtime != last_lost)
      fail($sformatf("outputs changed to %b between reference edges", outputs));

  initial begin
    #(WATCHDOG_PERIODS * PERIOD);
    $display("FAIL %0.3f us, %s: testbench did not finish within %0d reference periods", $realtime / 1000.0, label,
             WATCHDOG_PERIODS);
    $fatal(1);
  end

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f us, %s: %s", $realtime / 1000.0, label, message);
  endtask

  function automatic string output_name(input int index);
    case (index)
      5: return "bias_en";
      4: return "zero";
      3: return "reset";
      2: return "fast";
      1: return "park";
      default: return "ready";
    endcase
  endfunction

  task automatic check_outputs(input logic [5:0] want, input string when);
    string wrong = "";
    for (int index = 5; index >= 0; index--)
      if (outputs[index] !== want[index])
        wrong = {wrong, $sformatf(" %s %b (expected %b)", output_name(index), outputs[index], want[index])};
    if (wrong != "") fail({when, ":", wrong});
  endtask

  // state table, in the period that follows the given rising edge after en rose
  function automatic logic [5:0] expected(input int rise, input int length);
    int period;
    if (rise <= SYNC_EDGES) return OFF;
    period = rise - SYNC_EDGES - 1;
    if (period < length) return {1'b1, period < 2, period < length - 4, 1'b1, 1'b1, 1'b0};
    if (period == length) return TRACK;
    if (period <= length + SETTLE_PERIODS) return SETTLE;
    return READY;
  endfunction

  function automatic int acquisition_length(input logic [3:0] code);
    return 16 + 4 * code;
  endfunction

  function automatic int carrier_rise(input int length);
    return SYNC_EDGES + length + 2;
  endfunction

  function automatic int ready_rise(input int length);
    return carrier_rise(length) + SETTLE_PERIODS;
  endfunction

  task automatic start(input logic [3:0] code);
    @(posedge refclk);
    acq = code;
    #(0.3 * PERIOD);
    en = 1'b1;
    t_en = $realtime;
    rises_at_en = rises;
    park_fall = -1.0;
    ready_time = -1.0;
    #(0.25 * PERIOD);
    check_outputs(OFF, "before the first edge");
  endtask

  // acq is changed to change_to after edge change_at (0: before the first edge), to show that it
  // has no effect
  task automatic follow(input int length, input int last, input int change_at, input logic [3:0] change_to);
    if (change_at == 0) acq = change_to;
    for (int rise = rises - rises_at_en + 1; rise <= last; rise++) begin
      @(posedge refclk);
      edge_time[rise] = $realtime;
      #1;
      out_at[rise] = out_v;
      vin_at[rise] = channel.vin;
      #(0.25 * PERIOD - 1.0);
      check_outputs(expected(rise, length), $sformatf("period %0d after en", rise));
      if (rise == change_at) acq = change_to;
    end
  endtask

  task automatic hold_off(input int periods);
    repeat (periods) begin
      #(PERIOD);
      check_outputs(OFF, "en low");
    end
  endtask

  task automatic drop(input string when);
    int rises_before = rises;
    en = 1'b0;
    #0.001;
    check_outputs(OFF, {"1 ps after en fell ", when});
    if (rises != rises_before) fail("a reference edge came between en falling and the check");
  endtask

  task automatic full_run(input logic [3:0] code, input int change_at, input logic [3:0] change_to, input string name);
    int      length = acquisition_length(code);
    int      carrier = carrier_rise(length);
    int      last = ready_rise(length);
    real     residual;

    label = name;
    start(code);
    follow(length, last + AFTER_READY, change_at, change_to);

    if (park_fall != edge_time[carrier] || park_fall_refclk !== 1'b1)
      fail($sformatf("carrier returned at %0.3f us, expected at the rising edge %0d at %0.3f us", park_fall / 1000.0,
                     carrier, edge_time[carrier] / 1000.0));

    residual = vin_at[last];
    if (ready_time < 0.0) $display("case %s: ready never rose", name);
    else $display("case %s: ready %0.3f us after en, output %0.4f V and %0.4f V %0d periods later, %0.4f mV %s",
                  name, (ready_time - t_en) / 1000.0, out_at[last], out_at[last + AFTER_READY], AFTER_READY,
                  residual * 1000.0, "left at the signal input");
    if (ready_time != edge_time[last])
      fail($sformatf("ready rose at %0.3f us, expected at the rising edge %0d at %0.3f us", ready_time / 1000.0, last,
                     edge_time[last] / 1000.0));
    if (edge_time[last] - t_en > READY_LIMIT)
      fail($sformatf("ready due %0.3f us after en, expected at most %0.1f us", (edge_time[last] - t_en) / 1000.0,
                     READY_LIMIT / 1000.0));

    if ($abs(out_at[last] - out_at[last + AFTER_READY]) > OUTPUT_TOLERANCE)
      fail($sformatf("output %0.4f V at ready, final %0.4f V, expected within %0.1f mV", out_at[last],
                     out_at[last + AFTER_READY], OUTPUT_TOLERANCE * 1000.0));

    if ($abs(residual) > RESIDUAL_TOLERANCE)
      fail($sformatf("offset left at the signal input at ready %0.3f mV, expected within %0.1f mV",
                     residual * 1000.0, RESIDUAL_TOLERANCE * 1000.0));

    en = 1'b0;
    hold_off(2);
  endtask

  task automatic drop_run(input logic [3:0] code, input int rise, input string state);
    int length = acquisition_length(code);

    label = $sformatf("en dropped in %s, acq %0d, period %0d after en", state, code, rise);
    start(code);
    follow(length, rise, -1, 4'd0);
    #(0.25 * PERIOD);
    drop($sformatf("in %s", state));
    hold_off(3);
  endtask

  // en low for a fifth of a period between two edges, in acquisition; the synchronizer must start
  // over, so the new sequence follows the state table from the new rise of en
  task automatic short_drop_run(input logic [3:0] code, input string name);
    int length = acquisition_length(code);

    label = name;
    start(code);
    follow(length, SYNC_EDGES + 10, -1, 4'd0);
    #(0.25 * PERIOD);
    drop("for a fifth of a period");
    #(0.2 * PERIOD);
    en = 1'b1;
    t_en = $realtime;
    rises_at_en = rises;
    park_fall = -1.0;
    ready_time = -1.0;
    follow(length, ready_rise(length) + 2, -1, 4'd0);
    if (ready_time != edge_time[ready_rise(length)])
      fail($sformatf("ready rose at %0.3f us, expected at the rising edge %0d after en rose again",
                     ready_time / 1000.0, ready_rise(length)));
    en = 1'b0;
    hold_off(2);
  endtask

  // a state code that the sequence never uses must lead to off at the next edge
  task automatic unused_state_run(input logic [2:0] code);
    label = $sformatf("state code %0d forced in ready", code);
    start(4'd0);
    follow(acquisition_length(4'd0), ready_rise(acquisition_length(4'd0)) + 2, -1, 4'd0);
    // Icarus's $deposit writes a code that the enumeration has no name for
    $deposit(sequencer.state, code);
    @(posedge refclk);
    #1;
    check_outputs(OFF, "one edge after the unused state");
    en = 1'b0;
    hold_off(2);
  endtask

  // the run up to the given period, then the reference held at the given level for two periods
  task automatic stop_reference(input logic [3:0] code, input int rise, input logic level);
    start(code);
    follow(acquisition_length(code), rise, -1, 4'd0);
    if (level) @(posedge refclk);
    else @(negedge refclk);
    running = 1'b0;
    #(2.0 * PERIOD);
  endtask

  // reference stopped at the given level in the given period, en dropped, then the reference restarted
  task automatic stopped_run(input logic [3:0] code, input int rise, input logic level, input string state);
    int rises_before;

    label = $sformatf("reference stopped %s in %s, acq %0d", level ? "high" : "low", state, code);
    stop_reference(code, rise, level);
    rises_before = rises;
    drop("with the reference stopped");
    hold_off(20);
    if (rises != rises_before) fail("the reference moved while stopped");
    running = 1'b1;
    hold_off(2);
  endtask

  // the reference stops at the given level with en high; the bias block's watchdog asserts ref_lost
  // until bias_en has fallen, and the sequence starts over once the reference returns
  task automatic lost_run(input logic [3:0] code, input int rise, input logic level, input string state);
    int length = acquisition_length(code);
    int rises_before;

    label = $sformatf("reference lost %s in %s, acq %0d", level ? "high" : "low", state, code);
    stop_reference(code, rise, level);
    rises_before = rises;
    ref_lost = 1'b1;
    #0.001;
    check_outputs(OFF, "1 ps after ref_lost rose");
    #20;
    ref_lost = 1'b0;
    repeat (20) begin
      #(PERIOD);
      check_outputs(OFF, "reference stopped after ref_lost, en high");
    end
    if (rises != rises_before) fail("the reference moved while stopped");
    running = 1'b1;
    rises_at_en = rises;
    park_fall = -1.0;
    ready_time = -1.0;
    follow(length, ready_rise(length) + 2, -1, 4'd0);
    if (ready_time != edge_time[ready_rise(length)])
      fail($sformatf("ready rose at %0.3f us, expected at the rising edge %0d after the reference returned",
                     ready_time / 1000.0, ready_rise(length)));
    en = 1'b0;
    hold_off(2);
  endtask

  initial begin
    #1 en = 1'b0;
    hold_off(3);
    armed = 1'b1;

    // acquisition codes, with the model calibrating
    full_run(4'd0, -1, 4'd0, "acq 0");
    full_run(4'd1, -1, 4'd0, "acq 1");
    full_run(4'd9, -1, 4'd0, "acq 9");
    full_run(4'd10, -1, 4'd0, "acq 10");
    full_run(4'd15, -1, 4'd0, "acq 15");

    // acq is held from the start of the run
    full_run(4'd9, SYNC_EDGES + 6, 4'd0, "acq 9, changed to 0 in acquisition");
    full_run(4'd1, SYNC_EDGES + 11, 4'd15, "acq 1, changed to 15 in acquisition");

    // acq is latched when en rises, before the synchronizer releases the count
    full_run(4'd10, 0, 4'd1, "acq 10, changed to 1 before the first edge after en");
    full_run(4'd10, 1, 4'd1, "acq 10, changed to 1 after the first synchronizer edge");

    // en low between two edges, and unused state codes
    short_drop_run(4'd1, "en low for a fifth of a period in acquisition, acq 1");
    unused_state_run(3'd5);
    unused_state_run(3'd6);
    unused_state_run(3'd7);

    // en dropped in each state
    drop_run(4'd0, 1, "off, inside the synchronizer");
    drop_run(4'd0, SYNC_EDGES + 1, "acquire with zero high");
    drop_run(4'd15, SYNC_EDGES + 41, "acquire with reset high");
    drop_run(4'd15, SYNC_EDGES + 75, "acquire after reset");
    drop_run(4'd0, SYNC_EDGES + 17, "track");
    drop_run(4'd0, SYNC_EDGES + 26, "settle");
    drop_run(4'd0, SYNC_EDGES + 40, "ready");

    // en low with the reference stopped, then a normal run once it restarts
    stopped_run(4'd0, SYNC_EDGES + 40, 1'b0, "ready");
    full_run(4'd1, -1, 4'd0, "acq 1 after the reference restarted low");
    stopped_run(4'd10, SYNC_EDGES + 21, 1'b1, "acquire");
    full_run(4'd0, -1, 4'd0, "acq 0 after the reference restarted high");

    // the reference lost with en high, in ready and in acquisition
    lost_run(4'd0, SYNC_EDGES + 40, 1'b0, "ready");
    lost_run(4'd3, SYNC_EDGES + 10, 1'b1, "acquire");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
