// ==============================================================================================
// rbs_seq.sv  request latches and reset synchroniser
// ==============================================================================================
`timescale 1ns/1ps
module rbs_seq (
  input  logic        CLK, RSTB, PRE, CE, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D, BM,
  output logic [3:0]  AR,
  output logic [15:0] DR, BMR,
  output logic        RD, WR, RDY
);
  // --- reset release ------------------------------------------------------------------------
  // One flop on CLK falling. RD and WR are sampled by the launch gates on CLK rising, so a
  // metastable RDY has the low phase to resolve; a second flop would cost a period of wake-up.
  always_ff @(negedge CLK or negedge RSTB)
    if (!RSTB) RDY <= 1'b0;
    else       RDY <= 1'b1;

  // --- request latches ----------------------------------------------------------------------
  // Open while CLK is low, shut while CLK is high. An address or request that moves in the low
  // phase reaches no word line: the launch gates need CLK high, and WLEN is low.
  always_latch
    if (!RSTB) begin
      RD = 1'b0;
      WR = 1'b0;
      AR = '0;
    end else if (!CLK) begin
      RD = RDY & CE & ~WE;
      WR = RDY & CE & WE;
      AR = A;
    end

  // --- write data latches -------------------------------------------------------------------
  // Open only for a write, and only once the last access has closed (PRE high): the write
  // drivers of a closing write must not see the next word. A read moves none of them.
  logic open_data;
  assign open_data = !CLK && PRE && CE && WE;

  always_latch
    if (!RSTB) begin
      DR  = '0;
      BMR = '0;
    end else if (open_data) begin
      DR  = D;
      BMR = BM;
    end
endmodule
