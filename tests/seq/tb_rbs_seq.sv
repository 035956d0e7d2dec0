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
  int edge_releases = 0, closing_moves = 0;
  int seed = 32'h5eed_0001, reset_seed = 32'h5eed_0003;

  function automatic int urand(int n);
    return $unsigned($random(seed)) % n;
  endfunction

  function automatic int reset_urand(int n);
    return $unsigned($random(reset_seed)) % n;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 10) $display("failure: %s, t=%0t", what, $time);
  endtask

  // --- PRE as the timer makes it --------------------------------------------------------------
  // Precharge turns off t_bw after a launched rising edge and back on t_close after the falling
  // edge; the close is drawn at random up to 4 ns, so the latches reopen late in the low phase.
  // The pins move on a 10 ps grid (D and BM 2 ps later), PRE 5 ps off it and RSTB 1, 3 or 9 ps
  // off it, so no two of them move in the same instant.
  always @(posedge CLK) if (RSTB === 1'b1 && (dut[2] || dut[1])) begin
    accesses++;
    if (dut[2]) reads++;
    #0.9 PRE = 0;
  end
  always @(negedge CLK) if (!PRE) begin
    #(0.505 + urand(350) / 100.0) PRE = 1;
  end

  // --- outputs that must hold -----------------------------------------------------------------
  // Nothing moves while CLK is high. DR and BMR also hold while PRE is low, because the write
  // drivers of the closing access still use them.
  int changes_high = 0, changes_closing = 0;
  always @(dut) if (CLK === 1'b1 && RSTB === 1'b1) changes_high++;
  always @(dut[34:3]) if (PRE === 1'b0 && RSTB === 1'b1) changes_closing++;

  // pins of a write moving to another write while the access closes
  always @(D or BM) if (PRE === 1'b0 && RSTB === 1'b1 && CE && WE) closing_moves++;

  // D and BM move 2 ps after CE and WE, so that a write turning into a read in the low phase
  // shuts the data latches before its data moves. Moved together, the enable would race the data.
  task automatic randomise_inputs();
    CE = urand(10) < 7;
    WE = urand(2);
    A  = $random(seed);
    #0.002;
    D  = $random(seed);
    BM = $random(seed);
  endtask

  task automatic check(string at);
    if (dut !== ref_)
      fail($sformatf("mismatch %s dut=%h ref=%h", at, dut, ref_));
    if (changes_high) fail("output moved while CLK was high");
    if (changes_closing) fail("DR or BMR moved while PRE was low");
    changes_high = 0;
    changes_closing = 0;
  endtask

  // One half cycle: the inputs move somewhere inside it (at least 0.5 ns after the edge, so
  // within the hold bound in the high phase), then the check 0.5 ns before the next edge, once
  // PRE has come back.
  task automatic half_cycle(logic level);
    real t_in = 0.5 + urand(300) / 100.0;
    #(t_in) randomise_inputs();
    #(T/2 - 0.5 - t_in - 0.002);
    check(level ? "high" : "low");
    #0.5 CLK = !level;
  endtask

  // --- resets ---------------------------------------------------------------------------------
  // Every few dozen cycles RSTB falls in either phase, inside an access or not, and is released
  // 1 ps before or after a rising or falling edge, or inside a phase. The reference samples the
  // release exactly as the design does; a release on the edge itself is in the reset bench,
  // where either outcome is right.
  realtime t_last_edge = 0;
  always @(CLK) t_last_edge = $realtime;

  initial begin
    int kind;
    real t_release, t_assert;
    #(3 * T);
    forever begin
      kind = reset_urand(3);
      t_release = t_last_edge + (5 + reset_urand(80)) * T/2
                  + (kind == 0 ? -0.001 : kind == 1 ? 0.001 : -(0.103 + reset_urand(400) / 100.0));
      t_assert = t_release - (0.2 + reset_urand(800) / 100.0);
      #(t_assert - $realtime) RSTB = 0;
      resets++;
      #(t_release - t_assert) RSTB = 1;
      if (kind < 2) edge_releases++;
    end
  end

  initial begin
    randomise_inputs();
    #0.5 RSTB = 0;
    #2.5 RSTB = 1;
    #1.5 CLK = 1;
    repeat (CYCLES) begin
      half_cycle(1);
      half_cycle(0);
    end

    // a bench that never reached its cases has not checked them
    if (resets < 100) fail($sformatf("only %0d resets", resets));
    if (edge_releases < 50) fail($sformatf("only %0d releases next to an edge", edge_releases));
    if (closing_moves < 100) fail($sformatf("only %0d write data moves while PRE was low",
                                            closing_moves));

    $display("accesses = %0d reads = %0d resets = %0d edge_releases = %0d closing_moves = %0d",
             accesses, reads, resets, edge_releases, closing_moves);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
