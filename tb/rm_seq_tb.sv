// -----------------------------------------------------------------------------
// rm_seq_tb.sv  self-checking testbench of the sample sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rm_seq_tb;

  localparam time Half       = 500ns;
  localparam time CheckDelay = 200ns;
  localparam time DriveDelay = 250ns;
  localparam int  Seed       = 20250;
  localparam int  RandomRuns = 400;
  localparam int  MaxReports = 25;

  logic clk;
  logic rst_n;
  logic start;
  logic dec;
  wire  en;
  wire  fire;
  wire  hys;
  wire  flag;
  wire  done;

  int failures  = 0;
  int unknowns  = 0;
  int checks    = 0;
  int en_rises  = 0;
  int requested = 0;

  rm_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .dec   (dec),
    .en    (en),
    .fire  (fire),
    .hys   (hys),
    .flag  (flag),
    .done  (done)
  );

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // The sample is counted in half cycles from the rise that accepts START: EN covers 0 to 5, FIRE is 5,
  // the decision is taken on 6 and the sequencer is idle again on 7.
  int model_phase;
  bit model_flag;
  bit decisions[$];

  function automatic void model_reset();
    model_phase = -1;
    model_flag  = 1'b1;
    decisions   = '{1'b1, 1'b1};
  endfunction

  function automatic void model_decide(bit decision);
    int lows = 0;
    decisions.push_back(decision);
    while (decisions.size() > 3) void'(decisions.pop_front());
    foreach (decisions[i]) lows += decisions[i];
    model_flag = lows >= 2;
    void'(decisions.pop_front());
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) model_reset();
    else if (model_phase < 0) begin
      if (start) model_phase = 0;
    end else begin
      model_phase++;
      if (model_phase == 6) model_decide(dec);
    end
  end

  always @(negedge clk) begin
    if (rst_n && model_phase >= 0) begin
      model_phase++;
      if (model_phase == 7) model_phase = -1;
    end
  end

  always @(posedge en) en_rises++;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  function automatic void report(string text);
    failures++;
    if (failures <= MaxReports) $display("FAIL %0t: %s", $realtime, text);
  endfunction

  task automatic compare(string name, logic got, logic want);
    checks++;
    if ($isunknown(got)) begin
      unknowns++;
      if (unknowns <= MaxReports) $display("UNKNOWN %0t: %s = %b", $realtime, name, got);
    end
    if (got !== want) report($sformatf("%s = %b, expected %b (phase %0d)", name, got, want, model_phase));
  endtask

  task automatic check();
    compare("en",   en,   model_phase >= 0 && model_phase <= 5);
    compare("fire", fire, model_phase == 5);
    compare("done", done, model_phase < 0);
    compare("flag", flag, model_flag);
    compare("hys",  hys,  model_flag);
  endtask

  task automatic expect_flag(bit want, string what);
    if (flag !== want) report($sformatf("%s: flag = %b, expected %b", what, flag, want));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int seed = Seed;

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic idle(int halves);
    repeat (halves) begin
      #(CheckDelay) check();
      #(Half - CheckDelay);
    end
  endtask

  // One sample with a gated clock of the given number of cycles. DEC shows the opposite value until FIRE,
  // so that a decision taken on the wrong edge is seen. busy_rise raises START around that rise of an
  // accepted sample (1 to 3), and reset_after pulls RST_N low after that edge (0 to 7).
  task automatic sample(bit decision, int cycles = 5, int busy_rise = 0, int reset_after = -1);
    dec = ~decision;
    idle(1);
    start = 1'b1;
    requested++;
    #(Half);

    for (int edge_index = 0; edge_index < 2 * cycles; edge_index++) begin
      clk = (edge_index % 2 == 0);
      #(CheckDelay) check();
      #(DriveDelay - CheckDelay);

      if (edge_index == 1) start = 1'b0;
      if (edge_index == 5) dec = decision;
      if (busy_rise > 0 && edge_index == 2 * busy_rise - 1) start = 1'b1;
      if (busy_rise > 0 && edge_index == 2 * busy_rise + 1) start = 1'b0;
      if (edge_index == reset_after) begin
        rst_n = 1'b0;
        #10ns check();
        #(Half - DriveDelay - 20ns);
        rst_n = 1'b1;
        #10ns;
      end else begin
        #(Half - DriveDelay);
      end
    end

    idle(3);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin : cases
    int decision;
    int cycles;
    int busy_rise;

    $timeformat(-9, 0, " ns", 0);

    // reset with unknown inputs and a running clock
    clk   = 1'b0;
    rst_n = 1'b0;
    start = 1'bx;
    dec   = 1'bx;
    #10ns check();
    repeat (3) begin
      #(Half) clk = 1'b1;
      #(CheckDelay) check();
      #(Half - CheckDelay) clk = 1'b0;
      #(CheckDelay) check();
    end
    start = 1'b0;
    dec   = 1'b0;
    #(Half) rst_n = 1'b1;
    idle(2);

    // release after two good samples
    sample(0);  expect_flag(1, "release, first good sample");
    sample(0);  expect_flag(0, "release, second good sample");

    // perfect threshold trips on the second sample below it
    sample(1);  expect_flag(0, "threshold, first sample below");
    sample(1);  expect_flag(1, "threshold, second sample below");
    sample(1);  expect_flag(1, "threshold, third sample below");

    // release after two good samples
    sample(0);  expect_flag(1, "release, first good sample");
    sample(0);  expect_flag(0, "release, second good sample");

    // a single stray good decision holds the flag
    sample(1);  expect_flag(0, "threshold, first sample below");
    sample(1);  expect_flag(1, "threshold, second sample below");
    sample(0);  expect_flag(1, "stray good decision");
    sample(1);  expect_flag(1, "low after stray");
    sample(1);  expect_flag(1, "low after stray");
    sample(0);  expect_flag(1, "release, first good sample");
    sample(0);  expect_flag(0, "release, second good sample");

    // a single stray low decision does not trip
    sample(1);  expect_flag(0, "stray low decision");
    sample(0);  expect_flag(0, "good after stray");
    sample(0);  expect_flag(0, "good after stray");

    // START while busy is ignored
    sample(1, 5, 1);  expect_flag(0, "start at rise 1");
    sample(1, 5, 2);  expect_flag(1, "start at rise 2");
    sample(0, 5, 3);  expect_flag(1, "start at rise 3");
    sample(0, 6, 3);  expect_flag(0, "start at rise 3, long clock");
    if (en_rises != requested)
      report($sformatf("%0d samples started, %0d requested", en_rises, requested));

    // clock stopped as soon as DONE rises
    sample(1, 4);  expect_flag(0, "short clock");
    sample(1, 4);  expect_flag(1, "short clock");

    // reset in the middle of a sample, then reset before FIRE
    sample(0, 5, 0, 5);  expect_flag(1, "reset after FIRE");
    sample(0, 5, 0, 2);  expect_flag(1, "reset before FIRE");
    sample(0);           expect_flag(1, "first good after reset");
    sample(0);           expect_flag(0, "second good after reset");

    // random decisions, clock lengths and busy requests
    decision = 0;
    for (int run = 0; run < RandomRuns; run++) begin
      if (draw(100) < 30) decision = !decision;
      cycles    = 4 + draw(3);
      busy_rise = draw(100) < 20 ? 1 + draw(3) : 0;
      sample(decision[0], cycles, busy_rise);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
