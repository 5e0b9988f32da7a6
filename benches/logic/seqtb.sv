// ----------------------------------------------------------------------------
// seqtb.sv -- self-checking bench of the self-test sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module seqtb;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int  DWELL       = 50;
  localparam int  STEPS       = 7;
  localparam real PERIOD      = 100.0;    // ns
  localparam real MODEL_STEP  = 10.0;     // ns
  localparam real TAU         = 500.0;    // ns, follower settling
  localparam real FULL_SCALE  = 50.0;     // uA
  localparam real GAIN        = 0.996;
  localparam real OFFSET      = 0.08;     // uA
  localparam real WAKE_LEVEL  = 20.0;     // uA, I(OUT) before RDY
  localparam real LIMIT       = 1.0;      // uA, 2 % of 50 uA
  localparam int  MAX_CYCLES  = 20000;
  localparam int  MAX_REPORTS = 40;

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic CLK   = 1'b0;
  logic RST_N;
  logic START = 1'b0;
  logic RDY   = 1'b0;
  logic EN    = 1'b0;
  wire  TEN, TSGN, STROBE, BUSY, DONE;

  keiva_selftest #(.DWELL(DWELL)) dut (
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

  always #(PERIOD / 2) CLK = ~CLK;

  // ==========================================================================
  // Pattern
  // ==========================================================================

  function automatic logic [1:0] step_code(input int index);
    case (index)
      1, 4:    step_code = 2'b11;
      3, 5:    step_code = 2'b10;
      default: step_code = 2'b00;
    endcase
  endfunction

  // A code that is neither off nor a sign maps far outside every limit
  function automatic real injected(input logic [1:0] code);
    if (code === 2'b11)          injected = FULL_SCALE;
    else if (code === 2'b10)     injected = -FULL_SCALE;
    else if (code[1] === 1'b0)   injected = 0.0;
    else                         injected = 1.0e3;
  endfunction

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // ==========================================================================
  // Follower and injector
  // ==========================================================================

  real wake_ns = 1000.0;
  real iout    = 0.0;

  always @(posedge EN) begin
    #(wake_ns);
    if (EN === 1'b1) RDY = 1'b1;
  end

  always @(negedge EN) RDY = 1'b0;

  // Update off the clock edges, so no sample races the model
  initial begin : follower
    real alpha;
    real target;
    alpha = 1.0 - $exp(-MODEL_STEP / TAU);
    #(MODEL_STEP / 2);
    forever begin
      target = (RDY === 1'b1) ? GAIN * injected({TEN, TSGN}) + OFFSET : WAKE_LEVEL;
      iout   = iout + (target - iout) * alpha;
      #(MODEL_STEP);
    end
  end

  // ==========================================================================
  // Checks
  // ==========================================================================

  string      scenario      = "power-up";
  int         cycle         = 0;
  int         checks        = 0;
  int         failures      = 0;
  int         strobes       = 0;
  int         since_strobe  = 0;
  int         held          = 0;
  int         start_cycle   = 0;
  int         start_edges   = 0;
  int         rdy_edges     = 0;
  bit         rdy_on_edge   = 1'b0;
  logic [1:0] last_code     = 2'b00;
  bit         last_strobe   = 1'b0;
  bit         running       = 1'b0;
  bit         done_expected = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL  %-30s cycle %5d  %s", scenario, cycle, what);
    end
  endtask

  task automatic finish_bench();
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // Cycle budget: a hang ends the bench as a failure
  always @(posedge CLK)
    if (cycle > MAX_CYCLES) begin
      check(1'b0, $sformatf("bench exceeded %0d clocks", MAX_CYCLES));
      finish_bench();
    end

  // Rising edges since START and since RDY, counted up to the edge that raised STROBE
  always @(posedge CLK) begin
    start_edges = start_edges + 1;
    rdy_edges   = (RDY === 1'b1) ? rdy_edges + 1 : 0;
  end

  // The first STROBE rises at edge DWELL + 2 from START, or DWELL + 3 from RDY through its
  // synchroniser, whichever is later. RDY on a clock edge races the bench's own count.
  function automatic bit first_strobe_on_time();
    if (rdy_on_edge)
      return rdy_edges >= DWELL + 2 && rdy_edges <= DWELL + 4;
    return (start_edges == DWELL + 2 && rdy_edges >= DWELL + 3)
        || (rdy_edges == DWELL + 3 && start_edges >= DWELL + 2);
  endfunction

  task automatic sample_step(input logic [1:0] code);
    int index;
    index = strobes;
    strobes++;
    check(index < STEPS, "more than seven STROBEs");
    if (index < STEPS) begin
      check(code === step_code(index),
            $sformatf("step %0d: TEN,TSGN = %b, pattern %b", index, code, step_code(index)));
      check(magnitude(iout - injected(step_code(index))) <= LIMIT,
            $sformatf("step %0d: I(OUT) %.3f uA at STROBE, pattern %.0f uA",
                      index, iout, injected(step_code(index))));
      if (index == 0) begin
        check(held >= DWELL, $sformatf("step 0 held %0d clocks before its STROBE", held));
        check(first_strobe_on_time(),
              $sformatf("first STROBE at edge %0d after START, %0d after RDY", start_edges, rdy_edges));
      end else begin
        check(held == DWELL, $sformatf("step %0d held %0d clocks", index, held));
        check(since_strobe == DWELL, $sformatf("STROBE %0d clocks after the previous one", since_strobe));
      end
      check(BUSY === 1'b1, $sformatf("BUSY low at STROBE %0d", index));
      check(DONE === 1'b0, $sformatf("DONE high at STROBE %0d", index));
    end
    since_strobe = 0;
  endtask

  // One tester clock, sampled at the falling edge
  task automatic tick();
    logic [1:0] code;
    logic [4:0] outputs;
    @(negedge CLK);
    cycle++;
    since_strobe++;
    code = {TEN, TSGN};
    held = (code === last_code) ? held + 1 : 1;

    // Icarus 13 gives $isunknown of a concatenation as 1, so test a variable
    outputs = {TEN, TSGN, STROBE, BUSY, DONE};
    check(!$isunknown(outputs), $sformatf("outputs TEN,TSGN,STROBE,BUSY,DONE = %b", outputs));
    if (RDY !== 1'b1)
      check(TEN === 1'b0 && STROBE === 1'b0, "TEN or STROBE before RDY");

    // The model must lag a step, or the STROBE timing is not tested
    if (running && held == 1 && RDY === 1'b1)
      check(magnitude(iout - injected(code)) > LIMIT, "follower model settled within one clock");

    if (STROBE === 1'b1) begin
      check(!last_strobe, "STROBE wider than one clock");
      sample_step(code);
    end

    if (running && strobes == STEPS && STROBE !== 1'b1) begin
      running       = 1'b0;
      done_expected = 1'b1;
      check(BUSY === 1'b0, "BUSY high after the last step");
      check(DONE === 1'b1, "DONE low after the last step");
      check(TEN === 1'b0, "TEN high after the last step");
    end else if (running) begin
      if (STROBE !== 1'b1 && cycle >= start_cycle + 2)
        check(BUSY === 1'b1, "BUSY low during the pattern");
      if (STROBE !== 1'b1 && cycle >= start_cycle + 1)
        check(DONE === 1'b0, "DONE high during the pattern");
    end else begin
      check(BUSY === 1'b0, "BUSY high while idle");
      check(TEN === 1'b0, "TEN high while idle");
      check(STROBE === 1'b0, "STROBE while idle");
      check(DONE === done_expected, $sformatf("DONE %b while idle, %b expected", DONE, done_expected));
    end

    last_code   = code;
    last_strobe = (STROBE === 1'b1);
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic power_up(input real wake);
    wake_ns = wake;
    EN      = 1'b1;
  endtask

  task automatic power_down();
    EN = 1'b0;
    repeat (10) tick();
  endtask

  task automatic begin_pattern();
    strobes      = 0;
    since_strobe = 0;
    START        = 1'b1;
    running      = 1'b1;
    start_cycle  = cycle;
    start_edges  = 0;
    repeat (2) tick();
  endtask

  task automatic finish_pattern(input int rdy_cycles);
    int budget;
    budget = rdy_cycles + STEPS * DWELL + 20;
    for (int count = 0; running && count < budget; count++) tick();
    check(!running, $sformatf("pattern not finished within %0d clocks", budget));
    check(strobes == STEPS, $sformatf("%0d STROBEs in the pattern", strobes));
    running = 1'b0;

    repeat (2 * DWELL) tick();
    check(strobes == STEPS, "STROBE after DONE");
  endtask

  task automatic run_pattern(input int rdy_cycles);
    begin_pattern();
    START = 1'b0;
    finish_pattern(rdy_cycles);
  endtask

  // Reset at a quarter clock past a falling edge, inside the given step
  task automatic reset_in_step(input int step, input bit hold_start);
    logic [1:0] code;
    code = step_code(step);
    begin_pattern();
    START = hold_start;
    while (running && strobes < step) tick();
    repeat (DWELL / 2) tick();
    check({TEN, TSGN} === code, $sformatf("step %0d not reached", step));

    #(PERIOD / 4);
    RST_N         = 1'b0;
    running       = 1'b0;
    done_expected = 1'b0;
    #1;
    check({TEN, TSGN, STROBE, BUSY, DONE} === 5'b00000,
          $sformatf("TEN,TSGN,STROBE,BUSY,DONE = %b in reset", {TEN, TSGN, STROBE, BUSY, DONE}));
    repeat (3) tick();

    #(PERIOD / 4);
    RST_N = 1'b1;
    repeat (2 * DWELL) tick();
    START = 1'b0;
    repeat (2) tick();
  endtask

  // ==========================================================================
  // Scenarios
  // ==========================================================================

  // RST_N starts unknown, so its fall is an edge that the flops see
  initial begin
    #(PERIOD / 4);
    RST_N = 1'b0;
    repeat (3) tick();
    #(PERIOD / 4);
    RST_N = 1'b1;
    repeat (3) tick();

    scenario = "RDY before START";
    power_up(1200.0);
    repeat (30) tick();
    run_pattern(4);

    scenario = "second START after DONE";
    run_pattern(4);
    power_down();

    scenario = "RDY 2.3 us after START";
    power_up(2347.0);
    run_pattern(30);
    power_down();

    scenario = "RDY on a rising clock edge";
    rdy_on_edge = 1'b1;
    power_up(4950.0);
    run_pattern(55);
    power_down();
    rdy_on_edge = 1'b0;

    scenario = "RDY late";
    power_up(41730.0);
    run_pattern(425);
    power_down();

    scenario = "reset in step 1";
    power_up(800.0);
    repeat (20) tick();
    reset_in_step(1, 1'b0);
    scenario = "pattern after reset";
    run_pattern(4);

    scenario = "reset in step 4, START high";
    reset_in_step(4, 1'b1);
    scenario = "pattern after reset, START";
    run_pattern(4);
    power_down();

    finish_bench();
  end

endmodule
