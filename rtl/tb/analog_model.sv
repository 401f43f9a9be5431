// Analog blocks for the sequencer bench

`timescale 1ps / 1ps
`default_nettype none

// ck4 edges fall on the 10 ps grid and DET edges on its half (5 ps past it), so DET never
// changes in the time step of a ck4 edge and the sampled value is never a race.
module analog_model (
    input  logic pd,
    output logic ck4,
    output logic det
);

  localparam int PERIOD_PS = 1600;

  // oscillator start after release
  int start_ps = 20_000;
  int startup_high_ps[$] = '{1200, 1000, 900};
  int startup_low_ps[$] = '{2400, 1300, 900};

  // short power-down: the swing outlasts it, ck4 and DET run on
  bit through_pd = 1'b0;

  // DET after release: low, high, low, ... for these lengths, the last level held
  int det_plan_ps[$] = '{30_000};

  // one DET pulse of the other level, once the plan has ended
  task automatic pulse_det(input int width_ps);
    to_grid(5);
    det = ~det;
    #(width_ps);
    to_grid(5);
    det = ~det;
  endtask

  task automatic to_grid(input int offset_ps);
    #((offset_ps - $time % 10 + 10) % 10);
  endtask

  // oscillator and divider
  always begin : oscillator
    ck4 = 1'b0;
    wait (pd === 1'b0);
    #(start_ps);
    to_grid(0);
    foreach (startup_high_ps[i]) begin
      ck4 = 1'b1;
      #(startup_high_ps[i]);
      ck4 = 1'b0;
      #(startup_low_ps[i]);
    end
    forever begin
      ck4 = 1'b1;
      #(PERIOD_PS / 2);
      ck4 = 1'b0;
      #(PERIOD_PS / 2);
    end
  end

  // amplitude detector
  always begin : detector
    det = 1'b0;
    wait (pd === 1'b0);
    foreach (det_plan_ps[i]) begin
      #(det_plan_ps[i]);
      to_grid(5);
      det = ~det;
    end
    wait (pd === 1'b1 && !through_pd);
  end

  // power-down stops the divider (ck4 low) and the comparator (DET low)
  always @(posedge pd) begin
    if (!through_pd) begin
      disable oscillator;
      disable detector;
    end
  end

endmodule

`default_nettype wire
