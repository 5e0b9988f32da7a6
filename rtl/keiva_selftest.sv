// ----------------------------------------------------------------------------
// keiva_selftest.sv -- injector pattern sequencer for production test
// ----------------------------------------------------------------------------

module keiva_selftest #(
  // 50 clocks of 100 ns hold each step 5 us, the wake-up limit, which is longer
  // than the follower's settling after an injector step at every corner
  parameter int DWELL = 50
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic START,
  input  logic RDY,
  output logic TEN,
  output logic TSGN,
  output logic STROBE,
  output logic BUSY,
  output logic DONE
);

  localparam int STEPS      = 7;
  localparam int STEP_BITS  = $clog2(STEPS);
  localparam int COUNT_BITS = $clog2(DWELL);

  typedef enum logic [1:0] {IDLE, WAIT_RDY, RUN, FINISHED} state_t;

  state_t                state;
  logic [STEP_BITS-1:0]  step;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            rdy_sync;
  logic                  start_q;
  logic                  start_rise;
  logic                  dwell_end;

  // Pattern: off, +50, off, -50, +50, -50, off as {enable, sign}
  function automatic logic [1:0] pattern(input logic [STEP_BITS-1:0] index);
    case (index)
      3'd1:    pattern = 2'b11;
      3'd3:    pattern = 2'b10;
      3'd4:    pattern = 2'b11;
      3'd5:    pattern = 2'b10;
      default: pattern = 2'b00;
    endcase
  endfunction

  // RDY comes from the analog core, asynchronous to CLK
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) rdy_sync <= 2'b00;
    else        rdy_sync <= {rdy_sync[0], RDY};

  // Reset to 1, so a START held high across a reset starts no pattern
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) start_q <= 1'b1;
    else        start_q <= START;

  assign start_rise = START & ~start_q;
  assign dwell_end  = (state == RUN) && (count == COUNT_BITS'(DWELL - 1));

  // Sequence
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      state <= IDLE;
      step  <= '0;
      count <= '0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start_rise) begin
            state <= WAIT_RDY;
            step  <= '0;
            count <= '0;
          end
        WAIT_RDY:
          if (rdy_sync[1]) state <= RUN;
        RUN:
          if (!dwell_end) begin
            count <= count + 1'b1;
          end else begin
            count <= '0;
            if (step == STEP_BITS'(STEPS - 1)) state <= FINISHED;
            else                                step  <= step + 1'b1;
          end
        default:
          state <= IDLE;
      endcase
    end

  // Registered outputs, so no decode glitch reaches the injector
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      TEN    <= 1'b0;
      TSGN   <= 1'b0;
      STROBE <= 1'b0;
      BUSY   <= 1'b0;
      DONE   <= 1'b0;
    end else begin
      {TEN, TSGN} <= (state == RUN) ? pattern(step) : 2'b00;
      STROBE      <= dwell_end;
      BUSY        <= (state == WAIT_RDY) || (state == RUN);
      DONE        <= (state == FINISHED) && !start_rise;
    end

endmodule
