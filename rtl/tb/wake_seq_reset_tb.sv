// Sequencer reset from unknown flops

`timescale 1ps / 1ps
`default_nettype none

// Every flop starts unknown, as at power-up; READY must be 0 or 1 from 1 ps after pd rises.
module wake_seq_reset_tb;

  localparam int STEP_PS = 10;
  localparam int HALF_PS = 800;

  logic ck4, pd, det;
  wire ready;

  wake_seq dut (.ck4, .pd, .det, .ready);

  int unknowns = 0;
  bit checking = 1'b0;
  bit ready_seen = 1'b0;

  task automatic check(input string at);
    if (checking && ready !== 1'b0 && ready !== 1'b1) begin
      unknowns++;
      $display("UNKNOWN at %0t ps, %s: ready = %b", $time, at, ready);
    end
  endtask

  // each time step, each ck4 edge, each change
  always #STEP_PS check("step");
  always @(ck4) #1 check("ck4 edge");
  always @(ready) begin
    check("change");
    if (ready === 1'b1) ready_seen = 1'b1;
  end

  // ck4 on the 10 ps grid, pd and DET 5 ps past it
  task automatic clock(input int cycles);
    repeat (cycles) begin
      ck4 = 1'b1;
      #(HALF_PS);
      ck4 = 1'b0;
      #(HALF_PS);
    end
  endtask

  initial begin
    // power-up: all unknown
    ck4 = 1'bx;
    pd = 1'bx;
    det = 1'bx;
    #2_000;
    fork
      clock(100);
      begin
        // pd applied with ck4 and DET unknown
        #5 pd = 1'b1;
        #1 checking = 1'b1;
        #6_000 det = 1'b1;
        #3_200 det = 1'bx;
        #6_400 det = 1'b0;
        // release, DET late
        #4_800 pd = 1'b0;
        #8_000 det = 1'b1;
        // power-down while READY, held, released again
        #60_000 pd = 1'b1;
        #3_200 pd = 1'b0;
      end
    join
    #1_000;
    // a READY stuck at 0 would pass unseen
    if (ready_seen || unknowns) $display("unknowns = %0d", unknowns);
    else $display("READY never rose after release");
    $finish(0);
  end

endmodule

`default_nettype wire
