// ledcds_seq_gate_tb: self-checking bench of the routed sequencer (the flow's gate netlist of
// ledcds_seq on the kit's sg13g2_stdcell models) at 50 MHz, through its ports only.
//
// The gate netlist has no state register to look at or force, so a reference of the datasheet's
// timeline, in the bench, gives the outputs each port should show (zero delay):
//   - bias_en rises on the third clock edge at which en (and rst_n) was high;
//   - clamp falls hold_eff clock periods later, hold_eff being hold saturated into
//     [HOLD_MIN, HOLD_MAX]; ready rises RELEASE periods after that; all hold while en stays high;
//   - en or rst_n low: all three outputs OFF (bias_en 0, clamp 1, ready 0) at once, no clock.
// Cell delays come from an SDF file given as +sdf=FILE (annotated into the cells' specify paths;
// compile with -gspecify). Without it the kit's models run with their own specify delays, which
// are all 0.0 in sg13g2_stdcell.v: a zero-delay simulation.
//
// Checks, once reset has been applied:
//   - no unknown output;
//   - an output changes only to the reference's value, or within the allowance after the
//     reference's last change of that output: SETTLE_MAX after a clock edge, CLEAR_MAX after a
//     clear (en or rst_n falling). So no output moves while en stays low, and none glitches
//     between clock edges;
//   - 0.45 and 0.9 periods after every clock edge, each output whose reference has not changed
//     for its allowance equals the reference; and, where all have settled, clamp high whenever
//     ready is low outside the release, bias_en high whenever clamp is low or ready high;
//   - bias_en rises within 3 clock periods (plus SETTLE_MAX) of en, clamp falls hold_eff periods
//     after bias_en and ready RELEASE periods after clamp (each within SETTLE_MAX);
//   - CLEAR_MAX after every clear, the outputs are OFF. The clear's path (en or rst_n, the clear
//     of every flop, clamp) has no clock in it, and the flow's static timing does not time it.
// Cases: for hold = 0, 1, 6, 7, 8, 9 and 15, en drops of 0.3, 1, 2 and 3 clock periods at five
// phases after a clock edge in each phase of the sequence (the synchroniser, SETTLE, each of the
// two periods of the release, ON), and rst_n low for 0.3 periods in ON.
// Figures: wakes, releases, readies, checks; clamp_clears (en clears with the clamp open, or
// opening, when en fell), clear_clamp_ns (the worst delay from en falling to the clamp's last
// rise over those), clear_off_ns (the worst delay from en falling to the last output reaching
// OFF); the last line "failures = N".
`timescale 1ns / 1ps

module ledcds_seq_gate_tb;

  localparam real T = 20.0;  // 50 MHz
  localparam int HOLD_MIN = 7, HOLD_MAX = 9, RELEASE = 2;
  // en falling to clamp high within 5 ns (the datasheet's row seq_pd_clamp_time); bias_en and
  // ready are held to the same bound.
  localparam real CLEAR_MAX = 5.0;
  // Clock edge to a settled output: a quarter period, inside the 15.8 ns that the flow's output
  // constraint allows (4 ns output delay, 0.2 ns uncertainty) and before the checks' samples.
  localparam real SETTLE_MAX = 5.0;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1;
  logic [3:0] hold = 4'd8;
  wire bias_en, clamp, ready;

  ledcds_seq dut (.*);

  always #(T / 2) clk = ~clk;

  // The source of the delays, the log's first line.
  string sdf;
  initial
    if ($value$plusargs("sdf=%s", sdf)) begin
      $display("delays: SDF %s", sdf);
      $sdf_annotate(sdf, dut);
    end else $display("delays: the cell models' own");

  // ---------------------------------------------------------------- reference
  int failures = 0, checks = 0, wakes = 0, releases = 0, readies = 0;
  int clamp_clears = 0;
  real clear_clamp = 0.0, clear_off = 0.0;
  logic armed = 1'b0;  // set once the first reset has been applied
  wire act = en & rst_n;  // the sequencer is enabled only with both high
  int edges_en = 0;  // clock edges seen with act high, since act rose
  realtime t_act_rise = 0, t_act_fall = -1;

  // Reference outputs, index 0 bias_en, 1 clamp, 2 ready. Nonblocking, like the flops they stand
  // for: a process woken by the clock edge reads the values from before the edge.
  logic exp_bias = 1'b0, exp_clamp = 1'b1, exp_ready = 1'b0;
  realtime t_ref[3] = '{-1.0, -1.0, -1.0};  // last change of each reference output
  real w_ref[3] = '{0.0, 0.0, 0.0};  // the allowance that change gives the port

  function automatic int hold_eff(logic [3:0] h);
    if (int'(h) < HOLD_MIN) return HOLD_MIN;
    if (int'(h) > HOLD_MAX) return HOLD_MAX;
    return int'(h);
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %.3f ns (hold %0d): %s", $realtime, hold, what);
  endtask

  function automatic logic ref_of(int i);
    return (i == 0) ? exp_bias : (i == 1) ? exp_clamp : exp_ready;
  endfunction

  task automatic set_ref(logic b, logic c, logic r, real w);
    logic [2:0] v;
    v = {b, c, r};
    for (int i = 0; i < 3; i++)
      if (v[2-i] !== ref_of(i)) begin
        t_ref[i] = $realtime;
        w_ref[i] = w;
      end
    exp_bias  <= b;
    exp_clamp <= c;
    exp_ready <= r;
  endtask

  always @(posedge act) begin
    t_act_rise = $realtime;
    edges_en   = 0;
  end

  always @(posedge clk) begin
    if (act && $realtime > t_act_rise && edges_en < 1000) edges_en++;
    set_ref(act && edges_en >= 3, !(act && edges_en >= 3 + hold_eff(hold)),
            act && edges_en >= 3 + hold_eff(hold) + RELEASE, SETTLE_MAX);
  end

  // ---------------------------------------------------------------- port checks
  realtime t_chg[3] = '{-1.0, -1.0, -1.0};  // last change of each port
  realtime t_bias_rise = -1, t_clamp_fall = -1;

  // A port changed to v at time t; judged 1 ps later, once the reference of the same time step
  // has been updated.
  task automatic judge(int i, logic v, realtime t);
    string name;
    name = (i == 0) ? "bias_en" : (i == 1) ? "clamp" : "ready";
    #0.001;
    if (!armed) return;
    checks++;
    if (v !== 1'b0 && v !== 1'b1) fail($sformatf("%s unknown (%b)", name, v));
    else if (v !== ref_of(i) && t - t_ref[i] > w_ref[i])
      fail($sformatf("%s changed to %b, reference %b (its last change %.3f ns before)", name, v,
                     ref_of(i), t - t_ref[i]));
  endtask

  always @(bias_en) begin
    t_chg[0] = $realtime;
    judge(0, bias_en, $realtime);
  end
  always @(clamp) begin
    t_chg[1] = $realtime;
    judge(1, clamp, $realtime);
  end
  always @(ready) begin
    t_chg[2] = $realtime;
    judge(2, ready, $realtime);
  end

  // Within the release: the clamp fell since act rose, less than RELEASE periods ago (plus the
  // allowance for ready's own delay).
  function automatic bit in_release();
    return t_clamp_fall >= t_act_rise && $realtime - t_clamp_fall < RELEASE * T + SETTLE_MAX;
  endfunction

  task automatic settled(string when);
    int n;
    if (!armed) return;
    checks++;
    n = 0;
    if ((^{bias_en, clamp, ready}) === 1'bx) begin  // any X or Z bit
      fail($sformatf("unknown output %s: bias_en %b clamp %b ready %b", when, bias_en, clamp,
                     ready));
      return;
    end
    if ($realtime - t_ref[0] >= w_ref[0]) begin
      n++;
      if (bias_en !== exp_bias)
        fail($sformatf("bias_en %b, expected %b, %0d edges after en (%s)", bias_en, exp_bias,
                       edges_en, when));
    end
    if ($realtime - t_ref[1] >= w_ref[1]) begin
      n++;
      if (clamp !== exp_clamp)
        fail($sformatf("clamp %b, expected %b, %0d edges after en (%s)", clamp, exp_clamp,
                       edges_en, when));
    end
    if ($realtime - t_ref[2] >= w_ref[2]) begin
      n++;
      if (ready !== exp_ready)
        fail($sformatf("ready %b, expected %b, %0d edges after en (%s)", ready, exp_ready,
                       edges_en, when));
    end
    if (n == 3) begin
      if (ready !== 1'b1 && clamp !== 1'b1 && !in_release())
        fail({"clamp low while ready is low, outside the release (", when, ")"});
      if (ready === 1'b1 && clamp !== 1'b0) fail({"clamp high while ready is high (", when, ")"});
      if ((clamp === 1'b0 || ready === 1'b1) && bias_en !== 1'b1)
        fail({"clamp low or ready high without bias_en (", when, ")"});
    end
  endtask

  // Samples 0.45 and 0.9 periods after each clock edge (no stimulus moves at these phases).
  always @(posedge clk) begin
    #(0.45 * T) settled("0.45 periods after a clock edge");
    #(0.45 * T) settled("0.9 periods after a clock edge");
  end

  // Timing of each output's wake edge in absolute terms.
  always @(posedge bias_en) begin
    t_bias_rise = $realtime;
    if (armed) begin
      checks++;
      if ($realtime - t_act_rise > 3 * T + SETTLE_MAX)
        fail($sformatf("bias_en %.3f ns after en: more than 3 clock periods",
                       $realtime - t_act_rise));
      wakes++;
    end
  end

  always @(negedge clamp) begin
    t_clamp_fall = $realtime;
    if (armed && act) begin
      checks++;
      if (t_bias_rise < t_act_rise)
        fail("clamp fell without bias_en rising since en rose");
      else if ($realtime - t_bias_rise > hold_eff(hold) * T + SETTLE_MAX
               || $realtime - t_bias_rise < hold_eff(hold) * T - SETTLE_MAX)
        fail($sformatf("clamp fell %.3f ns after bias_en, not %0d periods",
                       $realtime - t_bias_rise, hold_eff(hold)));
      releases++;
    end
  end

  always @(posedge ready)
    if (armed && act) begin
      checks++;
      if (t_clamp_fall < t_act_rise)
        fail("ready rose without the clamp's release since en rose");
      else if ($realtime - t_clamp_fall > RELEASE * T + SETTLE_MAX
               || $realtime - t_clamp_fall < RELEASE * T - SETTLE_MAX)
        fail($sformatf("ready rose %.3f ns after the clamp's release, not %0d periods",
                       $realtime - t_clamp_fall, RELEASE));
      readies++;
    end

  // The clear: the reference goes OFF at once; CLEAR_MAX later every port must be OFF. For a
  // clear by en, the delays to the clamp's last rise and to the last output's change are timed
  // over the whole time en stays low (a delay beyond the bound is timed too; one that outlasts en
  // low counts as the time en stayed low). en and rst_n stay low longer than CLEAR_MAX
  // (0.3 periods at least), so clears do not overlap.
  always @(negedge act) begin
    logic by_en;
    string cause;
    realtime tf, te, last;
    tf = $realtime;
    t_act_fall = tf;
    by_en = (rst_n === 1'b1);
    cause = by_en ? "en" : "rst_n";
    edges_en = 0;
    set_ref(1'b0, 1'b1, 1'b0, CLEAR_MAX);
    #(CLEAR_MAX);
    if (armed) begin
      checks++;
      if (!(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0))
        fail($sformatf("not OFF %.1f ns after %s fell: bias_en %b clamp %b ready %b", CLEAR_MAX,
                       cause, bias_en, clamp, ready));
    end
    if (act !== 1'b1) @(posedge act);
    te = $realtime;
    if (armed && by_en) begin
      last = tf;
      for (int i = 0; i < 3; i++) if (t_chg[i] >= tf && t_chg[i] > last) last = t_chg[i];
      if (!(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0)) last = te;
      if (last - tf > clear_off) clear_off = last - tf;
      // the clamp was open, or opening on the edge before, if it moved since en fell
      if (t_chg[1] >= tf || clamp !== 1'b1) begin
        clamp_clears++;
        last = (clamp === 1'b1) ? t_chg[1] : te;
        if (last - tf > clear_clamp) clear_clamp = last - tf;
      end
    end
  end

  // ---------------------------------------------------------------- stimulus
  // The stimulus is the RTL bench's (tb/ledcds_seq_stimulus.svh). It waits on the reference
  // timeline, not on the ports, so that its timing does not depend on the netlist's delays:
  // ready high, the clamp open, bias_en high.
  function automatic bit ready_up();
    return exp_ready === 1'b1;
  endfunction

  function automatic bit clamp_open();
    return exp_clamp === 1'b0;
  endfunction

  function automatic bit bias_up();
    return exp_bias === 1'b1;
  endfunction

  `include "ledcds_seq_stimulus.svh"


  initial begin
    // Clear with an edge (both from high at t = 0), then release rst_n; en stays low.
    #1 rst_n = 1'b0;
    en = 1'b0;
    #(2 * T) rst_n = 1'b1;
    armed = 1'b1;
    repeat (2) @(posedge clk);

    wake_sweep();

    #(T);
    $display("wakes = %0d", wakes);
    $display("releases = %0d", releases);
    $display("readies = %0d", readies);
    $display("checks = %0d", checks);
    $display("clamp_clears = %0d", clamp_clears);
    $display("clear_clamp_ns = %.3f", clear_clamp);
    $display("clear_off_ns = %.3f", clear_off);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bounded run: the stimulus above ends well before this.
  initial begin
    #5ms;
    $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $fatal(1);
  end

endmodule
