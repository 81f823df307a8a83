// -----------------------------------------------------------------------------
// rousemon_model_tb.sv  self-checking testbench of the monitor model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module rousemon_model_tb;

  // bench timing
  localparam realtime Half        = 500ns;
  localparam realtime Period      = 100us;
  localparam realtime First       = 10us;
  localparam realtime ShortPeriod = 10us;
  localparam realtime IdleStep    = 5us;
  localparam realtime RailStep    = 10ns;
  localparam realtime RippleCycle = 1us;
  localparam realtime Margin      = 2ns;

  // analog figures the model must reproduce
  localparam real     FallUntrimmed = 2.8935;
  localparam real     TrimStep      = 17.18e-3;
  localparam real     Hysteresis    = 99.7e-3;
  localparam real     Reference     = 0.7;
  localparam realtime DecisionDelay = 21.95ns;
  localparam realtime SettleTime    = 1133ns;
  localparam real     AnalogMinimum = 1.0;
  localparam real     Supply        = 1.2;

  // limits of the whole-monitor benches
  localparam real     Falling       = 2.90;
  localparam real     Rising        = 3.00;
  localparam real     Band          = 0.030;
  localparam int      Latency       = 3;
  localparam real     ReleaseLow    = 2.97;
  localparam real     ReleaseHigh   = 3.03;

  // searches and random runs
  localparam int      SearchSteps   = 20;
  localparam real     SearchLow     = 2.5;
  localparam real     SearchHigh    = 3.4;
  localparam real     LawTolerance  = 20e-6;
  localparam real     Guard         = 1e-6;
  localparam int      Seed          = 20251;
  localparam int      RandomRuns    = 300;
  localparam int      MaxReports    = 25;
  localparam int      MaxSamples    = 64;

  real        rail   = 0.0;
  real        vdda   = Supply;
  real        vddd   = Supply;
  real        vss    = 0.0;
  real        vref   = Reference;
  logic [3:0] trim   = 4'd8;
  logic       clk;
  logic       start;
  logic       rst_n;
  wire        flag;
  wire        done;

  int failures = 0;
  int unknowns = 0;
  int checks   = 0;

  rousemon dut (
    .VRAIL (rail),
    .VDDA  (vdda),
    .VDDD  (vddd),
    .VSS   (vss),
    .VREF  (vref),
    .TRIM0 (trim[0]),
    .TRIM1 (trim[1]),
    .TRIM2 (trim[2]),
    .TRIM3 (trim[3]),
    .CLK   (clk),
    .START (start),
    .RST_N (rst_n),
    .FLAG  (flag),
    .DONE  (done)
  );

  // ---------------------------------------------------------------------------
  // Rail
  // ---------------------------------------------------------------------------
  // The rail moves on a 10 ns grid offset by 5 ns, so that it never changes in the time step of a clock
  // edge and the model and the bench read the same value at FIRE.
  real pwl_times[$];
  real pwl_values[$];
  int  segment           = 0;
  real ripple_amplitude  = 0.0;
  real ripple_from       = 0.0;

  function automatic real not_number();
    return 0.0 / 0.0;
  endfunction

  function automatic void set_rail(real value);
    pwl_times        = '{0.0};
    pwl_values       = '{value};
    segment          = 0;
    ripple_amplitude = 0.0;
  endfunction

  function automatic void set_ripple(real amplitude, real from);
    ripple_amplitude = amplitude;
    ripple_from      = from;
  endfunction

  function automatic real rail_at(real now);
    real value;
    while (segment + 1 < pwl_times.size() && now >= pwl_times[segment + 1]) segment++;
    if (segment + 1 >= pwl_times.size() || now < pwl_times[segment]) value = pwl_values[segment];
    else value = pwl_values[segment] + (pwl_values[segment + 1] - pwl_values[segment])
                 * (now - pwl_times[segment]) / (pwl_times[segment + 1] - pwl_times[segment]);
    if (ripple_amplitude != 0.0 && now >= ripple_from)
      value += ripple_amplitude * $sin(2.0 * 3.14159265358979 * (now - ripple_from) / RippleCycle);
    return value;
  endfunction

  initial begin : rail_source
    set_rail(0.0);
    #(RailStep / 2);
    forever begin
      rail = rail_at($realtime);
      #(RailStep);
    end
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Half cycles are counted from the rise that accepts START, as in the sequencer's own bench: EN covers
  // 0 to 5, FIRE is 5, the decision is taken on 6 and the sequencer is idle again on 7. DEC is not reset
  // by RST_N, because the analog latch keeps it.
  int         model_phase;
  logic       model_flag;
  logic [1:0] model_history;
  logic       model_dec   = 1'bx;
  logic       shown_dec   = 1'bx;
  logic       dec_before;
  realtime    enabled_at;
  real        fire_rail;
  bit         digital_off = 1'b0;
  event       fired;

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real expected_threshold(int code, bit raised, real reference);
    return reference / Reference * (FallUntrimmed + (code - 8) * TrimStep + (raised ? Hysteresis : 0.0));
  endfunction

  function automatic void model_reset();
    model_phase   = -1;
    model_flag    = 1'b1;
    model_history = 2'b11;
  endfunction

  function automatic void model_decide(logic decision);
    int lows;
    if ($isunknown(decision)) begin
      if (model_history == 2'b11) model_flag = 1'b1;
      else if (model_history == 2'b00) model_flag = 1'b0;
      else model_flag = 1'bx;
    end else begin
      lows = model_history[1] + model_history[0] + decision;
      model_flag = lows >= 2;
    end
    model_history = {model_history[0], decision};
  endfunction

  // A rail within Guard of the threshold may go either way, which the decision check settles.
  function automatic void model_fire();
    real level;
    dec_before = model_dec;
    fire_rail  = rail;
    if (vdda - vss < AnalogMinimum) return;
    if ($realtime - enabled_at < SettleTime || $isunknown(trim) || $isunknown(model_flag)
        || fire_rail != fire_rail || vref != vref) begin
      model_dec = 1'bx;
      return;
    end
    level = expected_threshold(trim, model_flag, vref - vss);
    if (fire_rail - vss > level - Guard && fire_rail - vss < level + Guard) model_dec = 1'bz;
    else model_dec = fire_rail - vss < level;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) model_reset();
    else if (model_phase < 0) begin
      if (start) begin
        model_phase = 0;
        enabled_at  = $realtime;
      end
    end else begin
      model_phase++;
      if (model_phase == 6) model_decide(model_dec);
    end
  end

  always @(negedge clk) begin
    if (rst_n && model_phase >= 0) begin
      model_phase++;
      if (model_phase == 5) begin
        model_fire();
        -> fired;
      end
      if (model_phase == 7) model_phase = -1;
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  // unknowns counts values that are unknown where the bench expects a level. The expected unknowns (DEC
  // of a FIRE before the tap settles, outputs with VDDD off) are checked as values of their own.
  function automatic void report(string text);
    failures++;
    if (failures <= MaxReports) $display("FAIL %0t: %s", $realtime, text);
  endfunction

  function automatic void compare(string name, logic got, logic want);
    checks++;
    if ($isunknown(got) && !$isunknown(want)) begin
      unknowns++;
      if (unknowns <= MaxReports) $display("UNKNOWN %0t: %s = %b", $realtime, name, got);
    end
    if (got !== want) report($sformatf("%s = %b, expected %b (phase %0d)", name, got, want, model_phase));
  endfunction

  function automatic void expect_true(bit condition, string text);
    checks++;
    if (!condition) report(text);
  endfunction

  function automatic void check();
    compare("FLAG", flag, digital_off ? 1'bx : model_flag);
    compare("DONE", done, digital_off ? 1'bx : model_phase < 0);
    compare("en",   dut.en,   model_phase >= 0 && model_phase <= 5);
    compare("fire", dut.fire, model_phase == 5);
    compare("hys",  dut.hys,  model_flag);
    compare("dec",  dut.dec,  shown_dec);
  endfunction

  // decision delay
  always @(fired) begin
    #(DecisionDelay - Margin);
    compare("dec before its delay", dut.dec, dec_before);
    #(2 * Margin);
    if (model_dec === 1'bz) begin
      expect_true(dut.dec === 1'b0 || dut.dec === 1'b1, "dec unknown for a rail on the threshold");
      model_dec = dut.dec;
    end else begin
      compare("dec", dut.dec, model_dec);
    end
    shown_dec = model_dec;
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int      seed = Seed;
  realtime origin;
  real     sample_rails[$];
  bit      sample_flags[$];

  function automatic int draw(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic wait_until(realtime when);
    if ($realtime > when) report($sformatf("bench: %0t already passed", when));
    while ($realtime + IdleStep < when) begin
      #(IdleStep);
      check();
    end
    #(when - $realtime);
  endtask

  // A new origin on a 10 us grid, with the first sample's rise 0 at First after it.
  task automatic new_scenario();
    origin = 10us * ($floor($realtime / 10us) + 2.0);
    sample_rails.delete();
    sample_flags.delete();
    wait_until(origin);
  endtask

  task automatic reset_pulse();
    #(1us) rst_n = 1'b0;
    #(1us) check();
    #(1us) rst_n = 1'b1;
    #(1us) check();
  endtask

  // One sample whose rise 0 falls at rise. START is high for one CLK period around it, and CLK runs for
  // the given number of cycles with the given half period.
  task automatic sample(realtime rise, int cycles = 5, realtime half = Half);
    wait_until(rise - half);
    start = 1'b1;
    #(half);
    for (int edge_index = 0; edge_index < 2 * cycles; edge_index++) begin
      clk = edge_index % 2 == 0;
      #(0.4 * half) check();
      #(0.1 * half);
      if (edge_index == 1) start = 1'b0;
      #(0.5 * half);
    end
    sample_rails.push_back(fire_rail);
    sample_flags.push_back(flag);
  endtask

  task automatic samples(int count, realtime period = Period);
    for (int index = 0; index < count; index++) sample(origin + First + index * period);
  endtask

  function automatic void expect_flag(bit want, string text);
    checks++;
    if (flag !== want) report($sformatf("%s: FLAG = %b, expected %b", text, flag, want));
  endfunction

  // ---------------------------------------------------------------------------
  // Figures
  // ---------------------------------------------------------------------------
  // Samples from the first one below Falling, which counts as 1, to the flag.
  function automatic int samples_to_trip(int first);
    for (int index = first; index < sample_flags.size(); index++)
      if (sample_flags[index]) return index - first + 1;
    return sample_flags.size() - first + 1;
  endfunction

  function automatic int flag_assertions(int from);
    int count = 0;
    for (int index = from; index < sample_flags.size(); index++)
      if (sample_flags[index] && !(index > from && sample_flags[index - 1])) count++;
    return count;
  endfunction

  // Samples where FLAG differs from every ideal monitor within Band of both thresholds, each allowed to
  // show its state of up to Latency - 1 samples before.
  function automatic int monitor_errors();
    bit states[3][0:MaxSamples];
    bit flagged;
    bit allowed;
    int errors = 0;
    for (int shift = 0; shift < 3; shift++) begin
      flagged = 1'b1;
      states[shift][0] = flagged;
      foreach (sample_rails[index]) begin
        if (sample_rails[index] < Falling + (shift - 1) * Band) flagged = 1'b1;
        else if (sample_rails[index] > Rising + (shift - 1) * Band) flagged = 1'b0;
        states[shift][index + 1] = flagged;
      end
    end
    foreach (sample_flags[index]) begin
      allowed = 1'b0;
      for (int shift = 0; shift < 3; shift++)
        for (int past = index + 2 - Latency; past < index + 2; past++)
          if (past >= 0 && states[shift][past] == sample_flags[index]) allowed = 1'b1;
      if (!allowed) errors++;
    end
    return errors;
  endfunction

  // Bisection of the rail at which DEC changes, one reset and one decision a step. A falling threshold is
  // searched with the flag released by two samples at SearchHigh first.
  task automatic find_threshold(int code, bit raised, real reference, output real found);
    real low;
    real high;
    real middle;
    low  = SearchLow;
    high = SearchHigh;
    trim = code;
    vref = reference;
    repeat (SearchSteps) begin
      middle = (low + high) / 2.0;
      reset_pulse();
      new_scenario();
      set_rail(SearchHigh);
      if (!raised) samples(2, ShortPeriod);
      set_rail(middle);
      expect_true(dut.hys === raised, $sformatf("search at code %0d: HYS = %b", code, dut.hys));
      sample(origin + First + (raised ? 0 : 2) * ShortPeriod);
      if (dut.dec === 1'b1) low = middle;
      else if (dut.dec === 1'b0) high = middle;
      else begin
        report($sformatf("search at code %0d: DEC = %b at %.6f V", code, dut.dec, middle));
        break;
      end
    end
    found = (low + high) / 2.0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin : cases
    int  first;
    int  count;
    int  code;
    int  trimmed;
    real thresholds[16];
    real found;
    real release_level;
    real step;
    real level;
    real reference;
    int  law_codes[6];

    $timeformat(-9, 0, " ns", 0);

    // reset with unknown inputs and a running clock
    // RST_N and CLK start unknown and are driven here, so that the reset is an edge.
    clk   = 1'b0;
    set_rail(not_number());
    vref  = not_number();
    trim  = 4'bx;
    start = 1'bx;
    rst_n = 1'b0;
    #(20ns) check();
    repeat (3) begin
      #(Half) clk = 1'b1;
      #(0.4 * Half) check();
      #(0.6 * Half) clk = 1'b0;
      #(0.4 * Half) check();
    end
    start = 1'b0;
    trim  = 4'd8;
    vref  = Reference;
    set_rail(3.3);
    #(Half) rst_n = 1'b1;
    #(Half) check();

    // release after two good samples
    new_scenario();
    sample(origin + First);               expect_flag(1, "release, first good sample");
    sample(origin + First + Period);      expect_flag(0, "release, second good sample");

    // rail falling through 2.90 V over 12 samples
    // Sample 9, the first below 2.90 V, reads 2.8997 V at FIRE and sample 8 reads 2.9164 V.
    reset_pulse();
    new_scenario();
    trim       = 4'd8;
    pwl_times  = '{origin, origin + 250us, origin + 310.7us, origin + 1510.7us};
    pwl_values = '{3.3, 3.3, 3.0, 2.8};
    segment    = 0;
    samples(14);
    first = -1;
    foreach (sample_rails[index]) if (first < 0 && sample_rails[index] < Falling) first = index;
    expect_true(first == 9, $sformatf("trip: first sample below 2.90 V is %0d", first));
    if (first > 0) begin
      expect_true(sample_rails[first] > 2.8995 && sample_rails[first] < 2.8999,
                  $sformatf("trip: first sample below 2.90 V reads %.5f V", sample_rails[first]));
      expect_true(!sample_flags[first - 1], "trip: flag set before the rail fell");
      count = samples_to_trip(first);
      $display("trip: %0d samples to trip", count);
      expect_true(count <= 3, $sformatf("trip: %0d samples to trip", count));
    end

    // 12 samples at 3.05 V with 30 mV of ripple at 1 MHz
    // The ripple starts 0.75 us after the origin, which puts its trough on every FIRE.
    reset_pulse();
    new_scenario();
    pwl_times  = '{origin, origin + 250us, origin + 300us};
    pwl_values = '{3.3, 3.3, 3.05};
    segment    = 0;
    set_ripple(0.030, origin + 0.75us);
    samples(15);
    for (int index = 3; index < 15; index++)
      expect_true(sample_rails[index] > 3.0195 && sample_rails[index] < 3.0205,
                  $sformatf("ripple: sample %0d reads %.5f V at FIRE", index, sample_rails[index]));
    count = flag_assertions(3);
    $display("ripple: %0d false trips", count);
    expect_true(count == 0, $sformatf("ripple: %0d false trips", count));

    // fall to 2.75 V and recovery to 3.15 V
    reset_pulse();
    new_scenario();
    pwl_times  = '{origin};
    pwl_values = '{3.3};
    level      = 3.3;
    for (int index = 0; index < 29; index++) begin
      if (index >= 3 && index < 13) level -= 0.055;
      if (index >= 16 && index < 26) level += 0.04;
      pwl_times.push_back(origin + First + index * Period - 50us);
      pwl_values.push_back(pwl_values[$]);
      pwl_times.push_back(origin + First + index * Period - 49us);
      pwl_values.push_back(level);
    end
    segment = 0;
    samples(29);
    count = monitor_errors();
    $display("monitor: %0d samples in error", count);
    expect_true(count == 0, $sformatf("monitor: %0d samples in error", count));

    // trim law
    foreach (thresholds[index]) thresholds[index] = 0.0;
    law_codes = '{0, 4, 8, 9, 12, 15};
    foreach (law_codes[index]) begin
      code = law_codes[index];
      find_threshold(code, 1'b0, Reference, thresholds[code]);
      $display("trim: code %0d falls at %.5f V", code, thresholds[code]);
      expect_true(magnitude(thresholds[code] - expected_threshold(code, 1'b0, Reference)) < LawTolerance,
                  $sformatf("trim: code %0d falls at %.5f V", code, thresholds[code]));
    end
    step    = (thresholds[15] - thresholds[0]) / 15.0;
    trimmed = 8 + int'((Falling - thresholds[8]) / step);
    $display("trim: step %.2f mV, trimmed code %0d", step * 1e3, trimmed);
    expect_true(trimmed == 8 + int'((Falling - FallUntrimmed) / TrimStep), $sformatf("trim: trimmed code %0d", trimmed));

    // release at the trimmed code
    find_threshold(trimmed, 1'b1, Reference, release_level);
    $display("release: %.5f V, hysteresis %.2f mV", release_level, (release_level - thresholds[trimmed]) * 1e3);
    expect_true(release_level > ReleaseLow && release_level < ReleaseHigh,
                $sformatf("release: %.5f V", release_level));
    expect_true(magnitude(release_level - expected_threshold(trimmed, 1'b1, Reference)) < LawTolerance,
                $sformatf("release: %.5f V", release_level));

    // threshold follows VREF
    find_threshold(8, 1'b0, 0.69, found);
    $display("reference: code 8 falls at %.5f V with VREF at 0.69 V", found);
    expect_true(magnitude(found - expected_threshold(8, 1'b0, 0.69)) < LawTolerance,
                $sformatf("reference: code 8 falls at %.5f V with VREF at 0.69 V", found));
    vref = Reference;

    // FIRE before and after the tap settles
    // A half period of 220 ns puts FIRE 1100 ns after EN, and one of 230 ns puts it 1150 ns after.
    trim = 4'd8;
    reset_pulse();
    new_scenario();
    set_rail(3.3);
    sample(origin + First, 5, 220ns);
    expect_true(dut.dec === 1'bx, $sformatf("early FIRE: DEC = %b", dut.dec));
    reset_pulse();
    new_scenario();
    sample(origin + First, 5, 230ns);
    expect_true(dut.dec === 1'b0, $sformatf("FIRE after settling: DEC = %b", dut.dec));

    // VDDA lost, DEC holds
    reset_pulse();
    new_scenario();
    set_rail(3.3);
    samples(2);
    expect_flag(0, "VDDA lost: released before");
    vdda = 0.9;
    set_rail(2.7);
    for (int index = 2; index < 5; index++) sample(origin + First + index * Period);
    expect_flag(0, "VDDA lost: flag after three low rails");
    vdda = Supply;
    sample(origin + First + 5 * Period);  expect_flag(0, "VDDA back: first low sample");
    sample(origin + First + 6 * Period);  expect_flag(1, "VDDA back: second low sample");

    // VDDD lost, outputs unknown
    #(10us) vddd = 0.9;
    digital_off = 1'b1;
    #(1us) check();
    expect_true(flag === 1'bx && done === 1'bx, "VDDD lost: outputs known");
    #(1us) vddd = Supply;
    digital_off = 1'b0;
    #(1us) check();

    // random rails, codes, references and clock lengths
    reset_pulse();
    new_scenario();
    level     = 3.0;
    code      = 8;
    reference = Reference;
    for (int run = 0; run < RandomRuns; run++) begin
      if (draw(100) < 5) code = draw(16);
      if (draw(100) < 5) reference = 0.69 + draw(21) * 1e-3;
      if (draw(100) < 10) level = 2.70 + draw(551) * 1e-3;
      else level += (draw(81) - 40) * 1e-3;
      if (level < 2.70) level = 2.70;
      if (level > 3.25) level = 3.25;
      trim = code;
      vref = reference;
      set_rail(level + draw(1000) * 1e-6);
      if (draw(100) < 20) set_ripple(0.030, origin + draw(1000) * 1ns);
      sample(origin + First + run * ShortPeriod, 4 + draw(3));
    end

    wait_until($realtime + 2 * IdleStep);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
