// ==============================================================================================
// rbs_seq_ref.sv  behavioural reference of the sequencer
// ==============================================================================================
`timescale 1ns/1ps
// Written from the behaviour, not the structure. The bench samples it at the end of each phase,
// where the inputs have settled: in the low phase the request follows the pins, and the write
// data too once PRE is high; in the high phase everything holds what it had at the rising edge.
module rbs_seq_ref (
  input  logic        CLK, RSTB, PRE, CE, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D, BM,
  output logic [3:0]  AR,
  output logic [15:0] DR, BMR,
  output logic        RD, WR, RDY
);
  always @(negedge RSTB) {AR, DR, BMR, RD, WR, RDY} = '0;

  always @(negedge CLK) if (RSTB) RDY = 1;

  always @* if (RSTB && !CLK) begin
    AR = A;
    RD = RDY && CE && !WE;
    WR = RDY && CE && WE;
    if (PRE && CE && WE) begin
      DR  = D;
      BMR = BM;
    end
  end
endmodule
