// Wake-up sequencer

`timescale 1ps / 1ps
`default_nettype none

module wake_seq #(
    parameter int COUNT = 16
) (
    input  logic ck4,
    input  logic pd,
    input  logic det,
    output logic ready
);

  localparam int WIDTH = $clog2(COUNT);

  logic [1:0] reset_sync;
  logic       run;
  logic [1:0] det_sync;
  logic [WIDTH-1:0] count;

  // release the power-down reset on ck4
  always_ff @(posedge ck4 or posedge pd) begin
    if (pd) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // synchronise DET
  always_ff @(posedge ck4 or posedge pd) begin
    if (pd) det_sync <= 2'b00;
    else det_sync <= {det_sync[0], det};
  end

  // count consecutive cycles of DET high
  // A cycle with DET low restarts the count, so a runt decision cannot set READY.
  always_ff @(posedge ck4 or posedge pd) begin
    if (pd) begin
      count <= '0;
      ready <= 1'b0;
    end else if (run && !ready) begin
      if (!det_sync[1]) count <= '0;
      else if (count == WIDTH'(COUNT - 1)) ready <= 1'b1;
      else count <= count + 1'b1;
    end
  end

endmodule

`default_nettype wire
