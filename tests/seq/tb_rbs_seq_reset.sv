// ==============================================================================================
// tb_rbs_seq_reset.sv  reset bench of the sequencer
// ==============================================================================================
`timescale 1ns/1ps
module tb_rbs_seq_reset;
  localparam real T = 10.0;

  logic CLK, RSTB, PRE, CE, WE;
  logic [3:0]  A;
  logic [15:0] D, BM;
  wire  [38:0] outs;   // AR DR BMR RD WR RDY
  rbs_seq u_dut (.CLK, .RSTB, .PRE, .CE, .WE, .A, .D, .BM, .AR(outs[38:35]), .DR(outs[34:19]),
                 .BMR(outs[18:3]), .RD(outs[2]), .WR(outs[1]), .RDY(outs[0]));

  // the launch gates of the timer: the access opens on CLK high with RD or WR
  wire launch_enable = outs[2] | outs[1];

  int reset_unknowns = 0, reset_failures = 0;
  int seed = 32'h5eed_0002;

  task automatic count_unknowns(string at);
    int n = 0;
    foreach (outs[i]) if (outs[i] === 1'bx || outs[i] === 1'bz) n++;
    if (n) $display("%0d unknown output bits %s, t=%0t", n, at, $time);
    reset_unknowns += n;
  endtask

  task automatic fail(string what);
    reset_failures++;
    $display("failure: %s, t=%0t", what, $time);
  endtask

  task automatic random_inputs();
    {CE, WE, A, D, BM} = {$random(seed), $random(seed)};
  endtask

  // Every launch enable must be 0, not unknown, as long as RSTB is low
  always @(launch_enable or RSTB)
    if (RSTB === 1'b0) #0.01 if (launch_enable !== 1'b0 && RSTB === 1'b0)
      fail("launch enable not 0 in reset");

  // no output bit unknown at any instant once reset has first been asserted
  bit armed = 0;
  always @(outs) if (armed) count_unknowns("on an output change");

  // Once RDY is up at a rising edge, that edge takes the request on the pins: the launch gates
  // see RD or WR, the decoder AR, and a write its data (PRE is high throughout).
  task automatic check_taken();
    logic [38:0] want = {A, CE && WE ? {D, BM} : outs[34:3], CE && !WE, CE && WE, 1'b1};
    if (outs !== want)
      fail($sformatf("request not taken at the rising edge: %h, pins give %h", outs, want));
  endtask

  // --- power-up reset -------------------------------------------------------------------------
  // clk_in_reset: CLK while RSTB is asserted (0, 1 or x); rel_ns: release time after the last
  // CLK rising edge (0 on the rising edge, 5 on the falling edge). A release on a falling edge
  // may be taken by that edge or the next one; one next to an edge has a single right answer.
  task automatic run_case(logic clk_in_reset, real rel_ns);
    realtime t_rel;
    int falls = 0, taken = 0;
    bit on_edge = 0, rdy_seen = 0;
    {CE, WE, A, D, BM} = 'x;
    CLK = 'x; RSTB = 'x; PRE = 'x;
    #5 CLK = clk_in_reset;
    #5 RSTB = 0;
    #1 count_unknowns("in reset");
    armed = 1;
    PRE = 1;
    CLK = 0;
    repeat (3) begin
      #4 CLK = 1; #1 count_unknowns("in reset, CLK high");
      #4 CLK = 0; #1 count_unknowns("in reset, CLK low");
    end
    random_inputs();
    #4 CLK = 1;
    t_rel = $realtime + rel_ns;
    fork
      #(rel_ns) RSTB = 1;
      repeat (12) begin
        #(T/2) CLK = 0;
        if ($realtime > t_rel + 0.0005) falls++;
        else if ($realtime > t_rel - 0.0005) on_edge = 1;
        #(T/2) CLK = 1;
      end
      repeat (12) begin
        @(posedge CLK) #0.1;
        if (outs[0] === 1'b1) begin
          check_taken();
          taken++;
        end
      end
      begin
        #(T/2 - 1);
        repeat (24) begin
          count_unknowns("after release");
          if (launch_enable && !outs[0]) fail("access requested without RDY");
          if (!rdy_seen && outs[0]) begin
            rdy_seen = 1;
            if (!(falls == 1 || (on_edge && falls == 0)))
              fail($sformatf("RDY after %0d falling edges", falls));
          end
          #2 random_inputs();
          #(T/2 - 2);
        end
      end
    join
    if (!rdy_seen) fail("RDY never rose");
    if (taken < 8) fail($sformatf("only %0d requests taken after the release", taken));
    armed = 0;
  endtask

  // --- reset during an access -----------------------------------------------------------------
  // An access is launched (CLK high, PRE low); RSTB falls at_ns into the high phase. The launch
  // enable must drop with it, and the request stays cleared through the following cycles.
  task automatic access_case(logic write, real at_ns);
    RSTB = 1; PRE = 1; CLK = 0;
    {CE, WE, A, D, BM} = {1'b1, write, 4'h9, 16'h1234, 16'hffff};
    #5 CLK = 1;
    #5 CLK = 0;              // RDY up
    #5 CLK = 1;              // the access launches
    if (launch_enable !== 1'b1) fail("the access did not launch");
    #0.9 PRE = 0;
    #(at_ns) RSTB = 0;
    #0.1 if (launch_enable !== 1'b0) fail("launch enable held through reset");
    count_unknowns("reset in an access");
    #(T/2 - 1 - at_ns) CLK = 0;
    #2 PRE = 1;
    repeat (2) begin
      #3 CLK = 1; #1 if (launch_enable !== 1'b0) fail("launch in reset");
      #4 CLK = 0; #1 count_unknowns("reset after an access");
    end
  endtask

  // releases after a rising edge: on either edge, 1 ps beside each, and inside each phase
  real release_ns[8] = '{0.0, 0.001, 2.5, 4.999, 5.0, 5.001, 7.5, 9.999};

  initial begin
    foreach (release_ns[j])
      for (int i = 0; i < 3; i++)
        run_case(i == 0 ? 1'b0 : i == 1 ? 1'b1 : 1'bx, release_ns[j]);
    armed = 1;
    for (int w = 0; w < 2; w++)
      for (int k = 0; k < 3; k++)
        access_case(w, 0.2 + k * 1.5);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end
endmodule
