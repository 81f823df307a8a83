// -----------------------------------------------------------------------------
// rousemon_model.sv  behavioural model of the brown-out monitor
// -----------------------------------------------------------------------------
// Times are plain reals in ns, because Icarus 13 reads a time literal in a parameter port list as zero.
module rousemon #(
  parameter real FallUntrimmed    = 2.8935,   // V, trim bench, code 8, typical, extracted, CI of 66816f4
  parameter real TrimStep         = 17.18e-3, // V a code, model, typical, CI of 66816f4
  parameter real Hysteresis       = 99.7e-3,  // V, hyst bench, typical, extracted, CI of ea591d4
  parameter real ReferenceNominal = 0.7,      // V, VREF of every transistor bench
  parameter real DecisionDelayNs  = 21.95,    // FIRE to DEC, decide bench, 1 mV, slow corner, transistors
  parameter real SettleTimeNs     = 1133.0,   // earliest correct FIRE after EN, wake bench, typical corner
  parameter real AnalogMinimum    = 1.0,      // V, VDDA below which the analog core makes no decision
  parameter real DigitalMinimum   = 1.08      // V, low end of the specified VDDD range
) (
  input  real  VRAIL,
  input  real  VDDA,
  input  real  VDDD,
  input  real  VSS,
  input  real  VREF,
  input  logic TRIM0,
  input  logic TRIM1,
  input  logic TRIM2,
  input  logic TRIM3,
  input  logic CLK,
  input  logic START,
  input  logic RST_N,
  output logic FLAG,
  output logic DONE
);

  timeunit 1ns;
  timeprecision 1ps;

  wire  en;
  wire  fire;
  wire  hys;
  wire  flag;
  wire  done;
  logic dec = 1'bx;

  realtime enabled_at = 0.0;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  rm_seq seq (
    .clk   (CLK),
    .rst_n (RST_N),
    .start (START),
    .dec   (dec),
    .en    (en),
    .fire  (fire),
    .hys   (hys),
    .flag  (flag),
    .done  (done)
  );

  // ---------------------------------------------------------------------------
  // Analog core
  // ---------------------------------------------------------------------------
  function automatic bit not_number(real value);
    return value != value;
  endfunction

  // The whole threshold is scaled by VREF, its offset of about 7 mV at the rail included, although the
  // offset need not scale. For a VREF 1% off that part is 0.1 mV.
  function automatic real threshold(logic [3:0] code, logic raised);
    real rail_at_code;
    rail_at_code = FallUntrimmed + (real'(code) - 8.0) * TrimStep + (raised ? Hysteresis : 0.0);
    return (VREF - VSS) / ReferenceNominal * rail_at_code;
  endfunction

  function automatic logic decide(realtime settled);
    logic [3:0] code;
    real        rail;
    real        level;
    code = {TRIM3, TRIM2, TRIM1, TRIM0};
    rail = VRAIL - VSS;
    if ($isunknown(code) || $isunknown(hys) || not_number(rail) || not_number(VREF - VSS)) return 1'bx;
    if (settled < SettleTimeNs * 1ns) return 1'bx;
    level = threshold(code, hys);
    return rail < level;
  endfunction

  always @(posedge en) enabled_at = $realtime;

  // Below AnalogMinimum the comparator is unpowered and the SR latch keeps DEC, so nothing is scheduled.
  always @(posedge fire) begin
    if (not_number(VDDA - VSS)) dec <= #(DecisionDelayNs * 1ns) 1'bx;
    else if (VDDA - VSS >= AnalogMinimum) dec <= #(DecisionDelayNs * 1ns) decide($realtime - enabled_at);
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // The sequencer keeps its state while VDDD is low, which real flops would not, so the outputs go
  // unknown instead and a reset must follow the supply's return.
  logic digital_on;
  always_comb digital_on = !not_number(VDDD - VSS) && VDDD - VSS >= DigitalMinimum;

  assign FLAG = digital_on ? flag : 1'bx;
  assign DONE = digital_on ? done : 1'bx;

endmodule
