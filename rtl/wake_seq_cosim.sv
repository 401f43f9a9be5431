// Sequencer shell for d_cosim

`timescale 1ps / 1ps
`default_nettype none

// d_cosim maps one input vector and one output vector, bit 0 first.
module wake_seq_cosim (
    input  logic [2:0] in_bits,
    output logic [0:0] out_bits
);

  wake_seq #(.COUNT(16)) seq (
      .ck4  (in_bits[0]),
      .pd   (in_bits[1]),
      .det  (in_bits[2]),
      .ready(out_bits[0])
  );

endmodule

`default_nettype wire
