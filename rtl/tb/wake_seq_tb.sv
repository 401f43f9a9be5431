// Sequencer bench against a reference of READY

`timescale 1ps / 1ps
`default_nettype none

module wake_seq_tb;

  // READY rises on the 17th ck4 edge after the first edge that samples DET high, when the 16
  // edges from that one on all sample it high: 16 samples, then 2 synchroniser edges.
  localparam int NEED = 16;
  localparam int SYNC = 2;
  localparam int LATENCY = NEED - 1 + SYNC;
  localparam int PERIOD_PS = 1600;
  localparam int STEADY_DELAY_PS = LATENCY * PERIOD_PS;
  localparam int SEED = 20_251_107;
  localparam int RANDOM_RUNS = 40;

  logic pd, ck4, det, ready;

  analog_model model (.pd, .ck4, .det);
  wake_seq dut (.ck4, .pd, .det, .ready);

  int failures = 0;
  string scenario = "power-up";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0t ps: %s", scenario, $time, what);
  endtask

  // ---- reference ----

  bit samples[$];       // DET at each ck4 edge since release, first edge first
  time edge_times[$];
  bit expect_ready;
  int ready_edge;       // edge since release where READY rose, 0 before
  int ready_latency;
  time ready_delay_ps;
  longint ck4_rises;
  time last_ck4, last_pd, last_pd_change, last_det;

  // first edge of the run of DET-high samples that holds edge n
  function automatic int run_start(input int n);
    int first = n;
    while (first > 1 && samples[first - 2]) first--;
    return first;
  endfunction

  // the NEED samples that end SYNC edges before edge n are all high
  function automatic bit window_high(input int n);
    if (n - SYNC < NEED) return 1'b0;
    for (int k = n - SYNC - NEED + 1; k <= n - SYNC; k++) if (!samples[k-1]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int first_high_edge();
    foreach (samples[i]) if (samples[i]) return i + 1;
    return 0;
  endfunction

  // each ck4 edge
  always @(posedge ck4) begin
    ck4_rises++;
    last_ck4 = $time;
    if (pd === 1'b0) begin
      samples.push_back(det === 1'b1);
      edge_times.push_back($time);
      if (window_high(samples.size())) expect_ready = 1'b1;
    end
    #1;
    if (ready !== expect_ready)
      fail($sformatf("READY %b at edge %0d, expected %b", ready, samples.size(), expect_ready));
  end

  // power-down clears all
  always @(posedge pd) begin
    longint rises;
    last_pd = $time;
    samples.delete();
    edge_times.delete();
    expect_ready = 1'b0;
    ready_edge = 0;
    rises = ck4_rises;
    #1;
    if (ready !== 1'b0) fail($sformatf("READY %b 1 ps after pd rose", ready));
    if (ck4_rises != rises) fail("a ck4 edge came within 1 ps of pd");
  end

  // READY moves up on a ck4 edge, down on power-down only
  always @(ready) begin
    if (ready === 1'b1) begin
      if ($time != last_ck4) fail("READY rose without a ck4 edge");
      if (pd !== 1'b0) fail("READY rose while pd");
      ready_edge = samples.size();
      ready_latency = ready_edge - run_start(ready_edge - SYNC);
      ready_delay_ps = $time - edge_times[run_start(ready_edge - SYNC) - 1];
      if (ready_latency != LATENCY)
        fail($sformatf("READY %0d edges after the first DET-high sample, %0d expected",
                       ready_latency, LATENCY));
    end else if (ready === 1'b0) begin
      if ($time != last_pd) fail("READY fell without power-down");
    end else if (pd === 1'b0 || $time != last_pd) begin
      fail($sformatf("READY %b", ready));
    end
  end

  // DET and pd never change in the time step of a ck4 edge
  always @(det) begin
    last_det = $time;
    if ($time == last_ck4 && $time > 0) fail("DET changed in the time step of a ck4 edge");
  end
  always @(pd) begin
    last_pd_change = $time;
    if ($time == last_ck4 && $time > 0) fail("pd changed in the time step of a ck4 edge");
  end
  always @(posedge ck4) begin
    if ($time == last_det && $time > 0) fail("ck4 rose in the time step of a DET change");
    if ($time == last_pd_change && $time > 0) fail("ck4 rose in the time step of a pd change");
  end

  // ---- stimulus ----

  task automatic begin_scenario(input string name);
    scenario = name;
    model.through_pd = 1'b0;
    model.start_ps = 5_000;
    model.startup_high_ps = '{1200, 1000, 900};
    model.startup_low_ps = '{2400, 1300, 900};
  endtask

  task automatic power_down();
    model.to_grid(5);
    pd = 1'b1;
  endtask

  task automatic release_pd();
    model.to_grid(5);
    pd = 1'b0;
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge ck4);
    #2;
  endtask

  // n edges after the first DET-high sample
  task automatic edges_after_det(input int n);
    while (first_high_edge() == 0 || samples.size() < first_high_edge() + n - 1) edges(1);
  endtask

  // DET lengths after release: low, high, low, ...
  int plan[$];

  // power-down, the plan, release, run n edges
  task automatic wake(input int n);
    power_down();
    #10_000;
    model.det_plan_ps = plan;
    release_pd();
    edges(n);
  endtask

  task automatic summary();
    if (ready_edge)
      $display("scenario %s: READY at edge %0d, %0d edges and %0d ps after the first DET-high sample",
               scenario, ready_edge, ready_latency, ready_delay_ps);
    else $display("scenario %s: no READY over %0d edges", scenario, samples.size());
  endtask

  task automatic expect_ready_edge(input int n);
    if (ready_edge != n) fail($sformatf("READY at edge %0d, expected at edge %0d", ready_edge, n));
  endtask

  task automatic expect_steady_delay();
    if (ready_edge == 0) fail("no READY");
    else if (ready_delay_ps != STEADY_DELAY_PS)
      fail($sformatf("READY %0d ps after the first DET-high sample, %0d expected", ready_delay_ps,
                     STEADY_DELAY_PS));
  endtask

  task automatic expect_no_ready();
    if (ready_edge != 0 || ready !== 1'b0) fail("READY rose");
  endtask

  // one random release: DET lengths near the count, now and then a short power-down
  int seed = SEED;

  function automatic int pick(input int low, input int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  task automatic random_run();
    begin_scenario("random");
    model.start_ps = 10 * pick(0, 5000);
    plan = '{10 * pick(0, 5000)};
    repeat (pick(1, 6)) begin
      if (pick(0, 2) == 0) plan.push_back(pick(100, 1600));
      else plan.push_back(PERIOD_PS * pick(0, 23) + pick(0, 1599));
    end
    power_down();
    #(pick(300, 20_000));
    model.det_plan_ps = plan;
    release_pd();
    edges(pick(10, 120));
    if (pick(0, 1)) begin
      model.through_pd = pick(0, 1);
      power_down();
      #(pick(200, 3000));
      release_pd();
    end
    edges(pick(40, 140));
  endtask

  initial begin
    int readies;
    int n;
    readies = 0;
    pd = 1'b1;
    #10_000;

    begin_scenario("late_start_det_first");
    model.start_ps = 40_000;
    model.startup_high_ps = '{2500, 300, 1800, 900};
    model.startup_low_ps = '{4100, 3300, 1200, 850};
    plan = '{12_000};
    wake(40);
    expect_ready_edge(1 + LATENCY);
    summary();

    begin_scenario("det_late");
    plan = '{60_000};
    wake(60);
    expect_steady_delay();
    summary();

    begin_scenario("det_drop_restarts");
    plan = '{30_000, 10 * PERIOD_PS, 2 * PERIOD_PS};
    wake(60);
    expect_ready_edge(first_high_edge() + 12 + LATENCY);
    expect_steady_delay();
    summary();

    begin_scenario("det_drop_one_edge");
    plan = '{30_000};
    wake(20);
    edges(1);
    n = samples.size();
    #1403 model.pulse_det(400);
    edges(40);
    expect_ready_edge(n + 2 + LATENCY);
    summary();

    begin_scenario("det_dip_between_edges");
    plan = '{30_000};
    wake(20);
    edges(1);
    #198 model.pulse_det(300);
    edges(40);
    expect_ready_edge(first_high_edge() + LATENCY);
    summary();

    begin_scenario("det_runt");
    plan = '{30_000, 4_800};
    wake(200);
    expect_no_ready();
    summary();

    begin_scenario("det_runts_repeat");
    plan = '{30_000, 10 * PERIOD_PS, 3 * PERIOD_PS, 10 * PERIOD_PS};
    wake(100);
    expect_no_ready();
    summary();

    begin_scenario("det_15_edges");
    plan = '{30_000, 15 * PERIOD_PS};
    wake(100);
    expect_no_ready();
    summary();

    begin_scenario("det_16_edges");
    plan = '{30_000, 16 * PERIOD_PS};
    wake(100);
    expect_steady_delay();
    if (ready !== 1'b1) fail("READY did not hold after DET fell");
    summary();

    begin_scenario("pd_during_count");
    plan = '{30_000};
    wake(0);
    edges_after_det(8);
    power_down();
    #5_000 release_pd();
    edges(60);
    expect_steady_delay();
    summary();

    begin_scenario("pd_after_ready_ck4_high");
    plan = '{30_000};
    wake(60);
    @(posedge ck4);
    #400 power_down();
    #5_000 release_pd();
    edges(60);
    expect_steady_delay();
    summary();

    begin_scenario("pd_after_ready_ck4_low");
    plan = '{30_000};
    wake(60);
    @(negedge ck4);
    #400 power_down();
    #5_000 release_pd();
    edges(60);
    expect_steady_delay();
    summary();

    begin_scenario("pd_glitch_after_ready_clock_runs");
    plan = '{12_000};
    wake(60);
    model.through_pd = 1'b1;
    @(posedge ck4);
    #400 power_down();
    #300 release_pd();
    edges(30);
    expect_ready_edge(1 + LATENCY);
    summary();

    begin_scenario("pd_glitch_during_count_clock_runs");
    plan = '{30_000};
    wake(0);
    edges_after_det(8);
    model.through_pd = 1'b1;
    @(negedge ck4);
    #400 power_down();
    #500 release_pd();
    edges(30);
    expect_ready_edge(1 + LATENCY);
    summary();

    begin_scenario("pd_glitch_clock_stops");
    plan = '{12_000};
    wake(60);
    @(posedge ck4);
    #400 power_down();
    #500 release_pd();
    edges(60);
    expect_steady_delay();
    summary();

    begin_scenario("pd_held_clock_runs");
    plan = '{12_000};
    wake(60);
    model.through_pd = 1'b1;
    power_down();
    repeat (100) @(posedge ck4);
    #400 release_pd();
    edges(30);
    expect_ready_edge(1 + LATENCY);
    summary();

    repeat (RANDOM_RUNS) begin
      random_run();
      if (ready_edge) readies++;
    end
    $display("scenario random: %0d runs from seed %0d, %0d with READY", RANDOM_RUNS, SEED, readies);

    power_down();
    #10_000;
    $display("failures = %0d", failures);
    $finish(0);
  end

  // limit by simulated time
  initial begin
    #200_000_000;
    $display("bench stopped at its time limit");
    $finish(0);
  end

endmodule

`default_nettype wire
