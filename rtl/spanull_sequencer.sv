// The logic has no delays. A 1 ns precision is the tick of the analog testbenches' co-simulation:
// when ngspice retries a time step across a reference edge, the retried edge may land a few tens
// of ps earlier than the first try, which the co-simulation reports as an error at a 1 ps tick
`timescale 1ns / 1ns

module spanull_sequencer (
  input  logic       refclk,
  input  logic       en,
  input  logic       ref_lost,
  input  logic [3:0] acq,
  output logic       bias_en,
  output logic       zero,
  output logic       reset,
  output logic       fast,
  output logic       park,
  output logic       ready
);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    ACQUIRE = 3'd1,
    TRACK   = 3'd2,
    SETTLE  = 3'd3,
    READY   = 3'd4
  } state_t;

  localparam int unsigned SETTLE_PERIODS = 16;

  state_t     state, state_next;
  logic [6:0] count, count_next;
  logic [6:0] periods, periods_next;
  logic [1:0] en_sync;
  logic       run;
  logic       clear_n;

  // en low, or the bias block's watchdog finding the reference stopped, clears every flop at
  // once, because the reference is the clock that would otherwise do it; only the release is
  // synchronized to refclk. The watchdog holds its output until bias_en has fallen.
  assign clear_n = en && !ref_lost;

  always_ff @(posedge refclk or negedge clear_n) begin
    if (!clear_n) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  assign run = en_sync[1];

  // acq is captured on en's own rising edge, so the host may change it once en is high; the count
  // reads it two reference edges later, after the synchronizer, when it has long settled
  logic [3:0] acq_at_enable;

  always_ff @(posedge en)
    acq_at_enable <= acq;

  // state and count
  always_comb begin
    state_next   = state;
    count_next   = count + 7'd1;
    periods_next = periods;
    case (state)
      OFF: begin
        count_next = 7'd0;
        if (run) begin
          state_next   = ACQUIRE;
          periods_next = 7'd16 + {1'b0, acq_at_enable, 2'b00};
        end
      end
      ACQUIRE:
        if (count == periods - 7'd1) begin
          state_next = TRACK;
          count_next = 7'd0;
        end
      TRACK: begin
        state_next = SETTLE;
        count_next = 7'd0;
      end
      SETTLE:
        if (count == 7'(SETTLE_PERIODS - 1)) begin
          state_next = READY;
          count_next = 7'd0;
        end
      READY:
        count_next = 7'd0;
      default: begin
        state_next = OFF;
        count_next = 7'd0;
      end
    endcase
  end

  always_ff @(posedge refclk or negedge clear_n) begin
    if (!clear_n) begin
      state   <= OFF;
      count   <= 7'd0;
      periods <= 7'd16;
    end else begin
      state   <= state_next;
      count   <= count_next;
      periods <= periods_next;
    end
  end

  // registered outputs, decoded from the next state so they change on the edge itself
  always_ff @(posedge refclk or negedge clear_n) begin
    if (!clear_n) begin
      bias_en <= 1'b0;
      zero    <= 1'b1;
      reset   <= 1'b1;
      fast    <= 1'b0;
      park    <= 1'b1;
      ready   <= 1'b0;
    end else begin
      bias_en <= state_next != OFF;
      zero    <= state_next == OFF || (state_next == ACQUIRE && count_next < 7'd2);
      reset   <= state_next == OFF || (state_next == ACQUIRE && count_next < periods_next - 7'd4);
      fast    <= state_next == ACQUIRE;
      park    <= state_next == OFF || state_next == ACQUIRE || state_next == TRACK;
      ready   <= state_next == READY;
    end
  end

endmodule
