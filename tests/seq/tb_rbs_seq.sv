// ==============================================================================================
// tb_rbs_seq.sv  self-checking bench of the sequencer
// ==============================================================================================
`timescale 1ns/1ps
module tb_rbs_seq;
  localparam real T      = 10.0;
  localparam int  CYCLES = 20000;

  logic CLK = 0, RSTB = 1'bx, PRE = 1, CE = 0, WE = 0;
  logic [3:0]  A = 0;
  logic [15:0] D = 0, BM = 0;

  // AR DR BMR RD WR RDY
  wire [38:0] dut, ref_;
  rbs_seq     u_dut (.CLK, .RSTB, .PRE, .CE, .WE, .A, .D, .BM, .AR(dut[38:35]),
                     .DR(dut[34:19]), .BMR(dut[18:3]), .RD(dut[2]), .WR(dut[1]), .RDY(dut[0]));
  rbs_seq_ref u_ref (.CLK, .RSTB, .PRE, .CE, .WE, .A, .D, .BM, .AR(ref_[38:35]),
                     .DR(ref_[34:19]), .BMR(ref_[18:3]), .RD(ref_[2]), .WR(ref_[1]),
                     .RDY(ref_[0]));

  int failures = 0, accesses = 0, reads = 0, resets = 0;
  int seed = 32'h5eed_0001;

  // --- PRE as the timer makes it --------------------------------------------------------------
  // Precharge turns off t_bw after a launched rising edge and back on t_close after the falling
  // edge; the close is drawn at random up to 4 ns, so the latches reopen late in the low phase.
  always @(posedge CLK) if (RSTB === 1'b1 && (dut[2] || dut[1])) begin
    accesses++;
    if (dut[2]) reads++;
    #0.9 PRE = 0;
  end
  always @(negedge CLK) if (!PRE) begin
    #(0.5 + urand(350) / 100.0) PRE = 1;
  end

  // --- changes of the outputs in the high phase -----------------------------------------------
  int changes_high = 0;
  always @(dut) if (CLK === 1'b1 && RSTB === 1'b1) changes_high++;

  function automatic int urand(int n);
    return $unsigned($random(seed)) % n;
  endfunction

  task automatic randomise_inputs();
    CE = urand(10) < 7;
    WE = urand(2);
    A  = $random(seed);
    D  = $random(seed);
    BM = $random(seed);
  endtask

  // DR and BMR are compared only under a write: while the pins turn from a write to another
  // request, the data latch may take the new data in the same instant, which no access reads.
  task automatic check(string at);
    logic [38:0] care = ref_[1] ? '1 : {4'hf, 32'h0, 3'h7};
    if ((dut & care) !== (ref_ & care)) begin
      failures++;
      if (failures <= 10) $display("mismatch %s t=%0t dut=%h ref=%h", at, $time, dut, ref_);
    end
    if (changes_high) begin
      failures++;
      if (failures <= 10) $display("output moved while CLK was high, t=%0t", $time);
    end
    changes_high = 0;
  endtask

  // One half cycle: the inputs move somewhere inside it (at least 0.5 ns after the edge, so
  // within the hold bound in the high phase), maybe a reset pulse in the low phase, then the
  // check 0.5 ns before the next edge, once PRE has come back.
  task automatic half_cycle(logic level);
    real t_in = 0.5 + urand(300) / 100.0;
    #(t_in) randomise_inputs();
    if (!level && urand(400) == 0) begin
      RSTB = 0; resets++;
      #0.3 RSTB = 1;
      #(T/2 - 0.5 - t_in - 0.3);
    end else
      #(T/2 - 0.5 - t_in);
    check(level ? "high" : "low");
    #0.5 CLK = !level;
  endtask

  initial begin
    randomise_inputs();
    #0.5 RSTB = 0;
    #2.5 RSTB = 1;
    #1.5 CLK = 1;
    repeat (CYCLES) begin
      half_cycle(1);
      half_cycle(0);
    end
    $display("accesses = %0d reads = %0d resets = %0d", accesses, reads, resets);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
