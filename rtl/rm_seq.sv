// -----------------------------------------------------------------------------
// rm_seq.sv  sample sequencer of the brown-out monitor
// -----------------------------------------------------------------------------
module rm_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic dec,
  output logic en,
  output logic fire,
  output logic hys,
  output logic flag,
  output logic done
);

  localparam logic [1:0] LastStep = 2'd2;

  logic [1:0] step;
  logic [1:0] history;
  logic       fire_armed;
  logic       idle;
  logic       vote;

  assign vote = (history[1] & history[0]) | (history[1] & dec) | (history[0] & dec);

  // rising-edge state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      step    <= 2'd0;
      flag    <= 1'b1;
      history <= 2'b11;
    end else if (!en) begin
      if (start) begin
        en   <= 1'b1;
        step <= 2'd0;
      end
    end else if (step == LastStep) begin
      en      <= 1'b0;
      flag    <= vote;
      history <= {history[0], dec};
    end else begin
      step <= step + 2'd1;
    end
  end

  // falling-edge state
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fire_armed <= 1'b0;
      idle       <= 1'b1;
    end else begin
      fire_armed <= en && step == LastStep;
      idle       <= !en;
    end
  end

  // FIRE and DONE take their second edge from EN, so each is a half cycle wide at the right end. Only one
  // input of each gate moves at any edge, which keeps both outputs free of glitches.
  assign fire = fire_armed & en;
  assign done = idle & ~en;
  assign hys  = flag;

endmodule
