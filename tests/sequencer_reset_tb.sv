`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam int HOLD_PERIODS = 20;
  localparam int RUN_PERIODS = 45;
  localparam int WATCHDOG_PERIODS = 400;

  // {bias_en, zero, reset, fast, park, ready}
  localparam logic [5:0] OFF = 6'b011010;

  logic       refclk = 1'b0;
  logic       running = 1'b1;
  logic       held = 1'b1;
  logic       en = 1'bz;
  logic [3:0] acq = 4'd0;

  // the second copy sees no reference edge until it is released
  wire held_refclk = held ? 1'b0 : refclk;

  logic [5:0] outputs [2];

  spanull_sequencer free_sequencer (
    .refclk (refclk),
    .en     (en),
    .ref_lost(1'b0),
    .acq    (acq),
    .bias_en(outputs[0][5]),
    .zero   (outputs[0][4]),
    .reset  (outputs[0][3]),
    .fast   (outputs[0][2]),
    .park   (outputs[0][1]),
    .ready  (outputs[0][0])
  );

  spanull_sequencer held_sequencer (
    .refclk (held_refclk),
    .en     (en),
    .ref_lost(1'b0),
    .acq    (acq),
    .bias_en(outputs[1][5]),
    .zero   (outputs[1][4]),
    .reset  (outputs[1][3]),
    .fast   (outputs[1][2]),
    .park   (outputs[1][1]),
    .ready  (outputs[1][0])
  );

  int         failures = 0;
  logic [5:0] unknown = 6'b0;
  logic [5:0] wrong [2];
  bit         watching = 1'b0;
  string      phase = "power-up";

  always #(PERIOD / 2) if (running) refclk = ~refclk;

  initial begin
    #(WATCHDOG_PERIODS * PERIOD);
    $display("FAIL %0.3f us, %s: testbench did not finish within %0d reference periods", $realtime / 1000.0, phase,
             WATCHDOG_PERIODS);
    $fatal(1);
  end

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

  function automatic string copy_name(input int copy);
    return copy == 0 ? "free-running reference" : "reference held until the first run";
  endfunction

  // Each output counts once as unknown, and once per phase and copy when off its off value. The bit
  // is copied out first because Icarus 13 reports every bit-select of an unpacked array element as
  // unknown to $isunknown.
  task automatic sample(input string when);
    logic value;
    for (int copy = 0; copy < 2; copy++)
      for (int index = 5; index >= 0; index--) begin
        value = outputs[copy][index];
        if ($isunknown(value)) begin
          if (!unknown[index])
            $display("UNKNOWN %0.3f us, %s, %s, %s: %s is %b", $realtime / 1000.0, phase, copy_name(copy), when,
                     output_name(index), value);
          unknown[index] = 1'b1;
        end else if (value !== OFF[index] && !wrong[copy][index]) begin
          $display("FAIL %0.3f us, %s, %s, %s: %s is %b, expected %b", $realtime / 1000.0, phase, copy_name(copy), when,
                   output_name(index), value, OFF[index]);
          wrong[copy][index] = 1'b1;
          failures++;
        end
      end
  endtask

  // Sampling starts 1 ps after en falls, once the clear's nonblocking updates have landed.
  task automatic hold_low(input string name, input bit at_edge);
    phase = name;
    wrong[0] = 6'b0;
    wrong[1] = 6'b0;
    if (at_edge) @(posedge refclk);
    en = 1'b0;
    #0.001;
    watching = 1'b1;
    sample("1 ps after en fell");
    for (int step = 1; step <= 4 * HOLD_PERIODS; step++) begin
      #(PERIOD / 4);
      sample($sformatf("%0.2f periods after en fell", step / 4.0));
    end
    watching = 1'b0;
  endtask

  task automatic run_to_ready;
    @(posedge refclk);
    #(0.3 * PERIOD);
    en = 1'b1;
    repeat (RUN_PERIODS) @(posedge refclk);
    #(0.3 * PERIOD);
    for (int copy = 0; copy < 2; copy++)
      if (outputs[copy] !== 6'b100001) begin
        $display("FAIL %0.3f us, %s, %s: outputs %b after %0d periods with en high, expected ready", $realtime / 1000.0,
                 phase, copy_name(copy), outputs[copy], RUN_PERIODS);
        failures++;
      end
  endtask

  always @(posedge refclk or negedge refclk)
    if (watching) begin
      #0.001;
      sample("1 ps after a reference edge");
    end

  // changes between samples
  always @(outputs[0] or outputs[1]) if (watching) sample("on an output change");

  initial begin
    #1;
    hold_low("power-up with en low", 1'b0);

    held = 1'b0;
    run_to_ready;
    hold_low("en dropped from ready between edges", 1'b0);

    run_to_ready;
    hold_low("en dropped from ready on a rising edge", 1'b1);

    run_to_ready;
    @(negedge refclk);
    running = 1'b0;
    #(2.0 * PERIOD);
    hold_low("en dropped from ready with the reference stopped", 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
