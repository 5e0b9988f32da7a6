// ----------------------------------------------------------------------------
// reset_tb.sv -- unknown outputs of the self-test sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 100.0;    // ns

  logic CLK;
  logic RST_N;
  logic START;
  logic RDY;
  wire  TEN, TSGN, STROBE, BUSY, DONE;

  keiva_selftest dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .START (START),
    .RDY   (RDY),
    .TEN   (TEN),
    .TSGN  (TSGN),
    .STROBE(STROBE),
    .BUSY  (BUSY),
    .DONE  (DONE)
  );

  // ==========================================================================
  // Unknown outputs
  // ==========================================================================

  string      names [5] = '{"TEN", "TSGN", "STROBE", "BUSY", "DONE"};
  logic [4:0] unknown   = '0;

  // Icarus 13 gives $isunknown of a concatenation as 1, so test bit by bit
  task automatic sample(input string phase);
    logic [4:0] outputs;
    outputs = {TEN, TSGN, STROBE, BUSY, DONE};
    for (int index = 0; index < 5; index++)
      if (outputs[4 - index] !== 1'b0 && outputs[4 - index] !== 1'b1) begin
        if (!unknown[4 - index])
          $display("UNKNOWN  %-6s = %b  %s", names[index], outputs[4 - index], phase);
        unknown[4 - index] = 1'b1;
      end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    CLK   = 1'bx;
    RST_N = 1'bx;
    START = 1'bx;
    RDY   = 1'bx;

    // Reset with no clock and every input unknown
    #(PERIOD);
    RST_N = 1'b0;
    #(PERIOD);
    sample("RST_N low, CLK unknown");

    // Clock running in reset, inputs still unknown
    CLK = 1'b0;
    repeat (8) begin
      #(PERIOD / 2) CLK = 1'b1;
      #(PERIOD / 4) sample("RST_N low, clock running");
      #(PERIOD / 4) CLK = 1'b0;
    end

    // Release with START low; RDY comes from the analog core and stays unknown
    START = 1'b0;
    #(PERIOD / 4) RST_N = 1'b1;
    repeat (8) begin
      #(PERIOD / 4) CLK = 1'b1;
      #(PERIOD / 4) sample("after release, RDY unknown");
      #(PERIOD / 2) CLK = 1'b0;
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
