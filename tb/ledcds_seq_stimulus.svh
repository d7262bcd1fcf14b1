// ledcds_seq_stimulus.svh: the wake-up sequencer's stimulus, shared by the RTL bench
// (tb/ledcds_seq_tb.sv) and the routed netlist's bench (tb/ledcds_seq_gate_tb.sv), included
// inside each bench's module. The including bench provides clk, en, rst_n, hold, T, hold_eff(),
// and ready_up(), clamp_open() and bias_up(): the outputs themselves in the RTL bench, the bench's
// own timeline in the gate-level one (whose outputs may still be settling after an edge).

  task automatic wait_ready(int max_clocks);
    for (int i = 0; i < max_clocks && !ready_up(); i++) @(posedge clk);
  endtask

  // Wait for the clock edge at which the clamp opens; returns 0.1 ns after it.
  task automatic wait_open(int max_clocks);
    for (int i = 0; i < max_clocks; i++) begin
      @(posedge clk);
      #0.1;
      if (clamp_open()) break;
    end
  endtask

  // en low for width periods, starting phase periods after a clock edge.
  task automatic en_low(real phase, real width);
    @(posedge clk);
    #(phase * T) en = 1'b0;
    #(width * T) en = 1'b1;
  endtask

  // en low for width periods, starting phase periods from now.
  task automatic en_low_now(real phase, real width);
    #(phase * T) en = 1'b0;
    #(width * T) en = 1'b1;
  endtask

  task automatic rst_low(real phase, real width);
    @(posedge clk);
    #(phase * T) rst_n = 1'b0;
    #(width * T) rst_n = 1'b1;
  endtask

  localparam int NH = 7, NW = 4, NP = 5;
  logic [3:0] holds[NH] = '{4'd0, 4'd1, 4'd6, 4'd7, 4'd8, 4'd9, 4'd15};
  real widths[NW] = '{0.3, 1.0, 2.0, 3.0};
  real phases[NP] = '{0.05, 0.3, 0.5, 0.75, 0.95};

  // For each hold: a wake, then en dropped for each width at each phase in each part of the
  // sequence (ON, the synchroniser, SETTLE, both periods of the release), then rst_n in ON.
  task automatic wake_sweep();
    foreach (holds[h]) begin
      // hold changes only while en is low
      @(posedge clk);
      #(0.4 * T) en = 1'b0;
      hold = holds[h];
      repeat (3) @(posedge clk);
      // wake, and stay in ON for 40 periods (a wrap of the counter would show here)
      #(0.2 * T) en = 1'b1;
      wait_ready(30);
      repeat (40) @(posedge clk);

      foreach (widths[w])
        foreach (phases[p]) begin
          // in ON
          en_low(phases[p], widths[w]);
          wait_ready(30);
          repeat (2) @(posedge clk);
          // during the synchroniser: en rises, and falls again after the first edge
          en_low(phases[p], widths[w]);
          en_low(phases[p], widths[w]);
          wait_ready(30);
          // in SETTLE: in its fourth period, or its last one for short holds
          en_low(phases[p], widths[w]);
          for (int i = 0; i < 10 && !bias_up(); i++) @(posedge clk);
          repeat ((hold_eff(hold) > 3) ? 3 : hold_eff(hold) - 1) @(posedge clk);
          en_low_now(phases[p], widths[w]);
          wait_ready(30);
          repeat (2) @(posedge clk);
          // in the release, its first period
          en_low(phases[p], widths[w]);
          wait_open(30);
          en_low_now(phases[p], widths[w]);
          wait_ready(30);
          // in the release, its second period
          en_low(phases[p], widths[w]);
          wait_open(30);
          @(posedge clk);
          en_low_now(phases[p], widths[w]);
          wait_ready(30);
          repeat (2) @(posedge clk);
        end

      // rst_n low for 0.3 periods in ON: OFF at once, then a new wake
      rst_low(0.5, 0.3);
      wait_ready(30);
      repeat (2) @(posedge clk);
    end
  endtask
