// ledcds_seq_tb: self-checking bench of the wake-up sequencer at 50 MHz.
//
// For hold = 0, 1, 6, 7, 8, 9 and 15 (below, at both ends of and above the legal range) it wakes
// the sequencer, then drops en (and once rst_n) for 0.3, 1, 2 and 3 clock periods at five phases
// after a clock edge, each in five places of the sequence: during the synchroniser, in SETTLE,
// in each of the two periods of the release (clamp open, ready low) and in ON.
// A checker independent of the stimulus judges:
//   - bias_en rises on the third clock edge after en rises, within 3 clock periods of the en edge;
//   - clamp falls exactly hold_eff clock periods after bias_en, hold_eff being hold saturated into
//     [HOLD_MIN, HOLD_MAX]; ready rises exactly RELEASE clock periods after clamp falls; both stay
//     while en stays high (no wrap of the counter: ON holds 40 periods after each first wake);
//   - clamp high whenever ready is low, except during the release; bias_en high whenever clamp is
//     low or ready high;
//   - no output change while en stays low; OFF at once (same time step) when en falls;
//   - no unknown output once reset.
// Then each illegal state code, put into the state register in SETTLE, in the release and in ON,
// must return to OFF on the next clock edge, the outputs reading OFF from that edge on and showing
// no other combination before it.
// HOLD_MIN, HOLD_MAX and RELEASE are the bench's own (the datasheet's timeline); a sequencer whose
// localparams differ fails. The last figure line is "failures = N".
`timescale 1ns / 1ps

module ledcds_seq_tb;

  localparam real T = 20.0;  // 50 MHz
  localparam int HOLD_MIN = 7, HOLD_MAX = 9, RELEASE = 2;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1;
  logic [3:0] hold = 4'd8;
  logic bias_en, clamp, ready;

  ledcds_seq dut (.*);

  always #(T / 2) clk = ~clk;

  // ---------------------------------------------------------------- checker
  int failures = 0, checks = 0, wakes = 0, releases = 0, readies = 0;
  logic armed = 1'b0;  // set once the first reset has been applied
  wire act = en & rst_n;  // the sequencer is enabled only with both high
  int edges_en = 0;  // clock edges seen with act high, since act rose
  realtime t_act_rise = 0, t_act_fall = -1, t_bias_rise = -1, t_clamp_fall = -1;

  function automatic int hold_eff(logic [3:0] h);
    if (int'(h) < HOLD_MIN) return HOLD_MIN;
    if (int'(h) > HOLD_MAX) return HOLD_MAX;
    return int'(h);
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %.3f ns (hold %0d): %s", $realtime, hold, what);
  endtask

  // Within the release: clamp fell since act rose, less than RELEASE periods ago.
  function automatic bit in_release();
    return t_clamp_fall >= t_act_rise && $realtime - t_clamp_fall < RELEASE * T - 0.001;
  endfunction

  // Output relations, judged on every output change and after every clock edge.
  task automatic check_relations(string when);
    checks++;
    if (ready !== 1'b1 && clamp !== 1'b1 && !in_release())
      fail({"clamp low while ready is low, outside the release (", when, ")"});
    if (ready === 1'b1 && clamp !== 1'b0) fail({"clamp high while ready is high (", when, ")"});
    if ((clamp === 1'b0 || ready === 1'b1) && bias_en !== 1'b1)
      fail({"clamp low or ready high without bias_en (", when, ")"});
  endtask

  always @(posedge act) begin
    t_act_rise = $realtime;
    edges_en   = 0;
  end

  always @(negedge act) begin
    t_act_fall = $realtime;
    edges_en   = 0;
    #0.001;
    if (armed) begin
      checks++;
      if (!(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0))
        fail($sformatf("not OFF at once after en fell: bias_en %b clamp %b ready %b", bias_en,
                       clamp, ready));
    end
  end

  // Count the edges at which act was already high, then check the outputs just after the edge.
  logic exp_bias, exp_open, exp_ready;
  always @(posedge clk) begin
    if (act && $realtime > t_act_rise && edges_en < 1000) edges_en++;
    #0.1;
    if (armed) begin
      exp_bias  = act && edges_en >= 3;
      exp_open  = act && edges_en >= 3 + hold_eff(hold);
      exp_ready = act && edges_en >= 3 + hold_eff(hold) + RELEASE;
      checks++;
      if ((^{bias_en, clamp, ready}) === 1'bx)  // any X or Z bit
        fail($sformatf("unknown output: bias_en %b clamp %b ready %b", bias_en, clamp, ready));
      else begin
        if (bias_en !== exp_bias)
          fail($sformatf("bias_en %b, expected %b, %0d edges after en", bias_en, exp_bias,
                         edges_en));
        if (clamp !== !exp_open)
          fail($sformatf("clamp %b, expected %b, %0d edges after en", clamp, !exp_open,
                         edges_en));
        if (ready !== exp_ready)
          fail($sformatf("ready %b, expected %b, %0d edges after en", ready, exp_ready,
                         edges_en));
        check_relations("after a clock edge");
      end
    end
  end

  // Timing of each output's wake edge in absolute terms: bias_en within 3 periods of en, the
  // clamp's release hold_eff periods after bias_en, ready RELEASE periods after the release.
  always @(posedge bias_en) begin
    t_bias_rise = $realtime;
    if (armed) begin
      checks++;
      if ($realtime - t_act_rise > 3 * T + 0.001)
        fail($sformatf("bias_en %.3f ns after en: more than 3 clock periods",
                       $realtime - t_act_rise));
      wakes++;
    end
  end

  always @(negedge clamp) begin
    t_clamp_fall = $realtime;
    if (armed) begin
      checks++;
      if (t_bias_rise < t_act_rise)
        fail("clamp fell without bias_en rising since en rose");
      else if ($realtime - t_bias_rise > hold_eff(hold) * T + 0.001
               || $realtime - t_bias_rise < hold_eff(hold) * T - 0.001)
        fail($sformatf("clamp fell %.3f ns after bias_en, not %0d periods",
                       $realtime - t_bias_rise, hold_eff(hold)));
      releases++;
    end
  end

  always @(posedge ready)
    if (armed) begin
      checks++;
      if (t_clamp_fall < t_act_rise)
        fail("ready rose without the clamp's release since en rose");
      else if ($realtime - t_clamp_fall > RELEASE * T + 0.001
               || $realtime - t_clamp_fall < RELEASE * T - 0.001)
        fail($sformatf("ready rose %.3f ns after the clamp's release, not %0d periods",
                       $realtime - t_clamp_fall, RELEASE));
      readies++;
    end

  // No change while en is low; the relations 1 ps after each change, once the time step has
  // settled.
  always @(bias_en, clamp, ready)
    if (armed) begin
      checks++;
      if (!act && $realtime != t_act_fall) fail("output changed while en stayed low");
      #0.001;
      check_relations("on an output change");
    end

  // ---------------------------------------------------------------- stimulus
  // what the shared stimulus waits for: ready high, the clamp open, bias_en high
  function automatic bit ready_up();
    return ready === 1'b1;
  endfunction

  function automatic bit clamp_open();
    return clamp === 1'b0;
  endfunction

  function automatic bit bias_up();
    return bias_en === 1'b1;
  endfunction

  `include "ledcds_seq_stimulus.svh"

  // An illegal code put into the state register between clock edges, with the checker held: the
  // outputs must not move before the next edge, and at that edge the state must be OFF and the
  // outputs must read OFF.
  logic [2:0] inject;  // a force takes a static variable only
  task automatic illegal_code(logic [2:0] code, string where);
    logic [2:0] prior;
    @(negedge clk);
    armed  = 1'b0;
    prior = {bias_en, clamp, ready};
    inject = code;
    force dut.st = inject;
    #0.001 release dut.st;
    #0.001 checks++;
    if ({bias_en, clamp, ready} !== prior)
      fail($sformatf("illegal code %b in %s changed the outputs before a clock edge", code,
                     where));
    @(posedge clk) #0.1 checks++;
    if (dut.st !== 3'b000)
      fail($sformatf("illegal code %b in %s went to %b, not OFF", code, where, dut.st));
    if (!(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0))
      fail($sformatf("illegal code %b in %s: outputs %b %b %b, not OFF", code, where, bias_en,
                     clamp, ready));
    // a clean wake before the next case
    en = 1'b0;
    #(T) armed = 1'b1;
    #(0.3 * T) en = 1'b1;
    wait_ready(30);
  endtask

  logic [2:0] illegal[4] = '{3'b011, 3'b101, 3'b110, 3'b111};

  initial begin
    // The bench's timeline against the sequencer's localparams.
    if (dut.HOLD_MIN != HOLD_MIN || dut.HOLD_MAX != HOLD_MAX || dut.RELEASE != RELEASE)
      fail($sformatf("sequencer's HOLD_MIN %0d, HOLD_MAX %0d, RELEASE %0d; bench's %0d, %0d, %0d",
                     dut.HOLD_MIN, dut.HOLD_MAX, dut.RELEASE, HOLD_MIN, HOLD_MAX, RELEASE));

    // Clear with an edge (both from high at t = 0), then release rst_n; en stays low.
    #1 rst_n = 1'b0;
    en = 1'b0;
    #(2 * T) rst_n = 1'b1;
    armed = 1'b1;
    repeat (2) @(posedge clk);

    wake_sweep();

    // Each illegal code in SETTLE (its third period), in the release and in ON.
    // en is low for one period between cases, its edges 0.3 periods after a clock edge.
    foreach (illegal[c]) begin
      en_low(0.3, 1.0);
      for (int i = 0; i < 10 && bias_en !== 1'b1; i++) @(posedge clk);
      repeat (2) @(posedge clk);
      illegal_code(illegal[c], "SETTLE");
      en_low(0.3, 1.0);
      wait_open(30);
      illegal_code(illegal[c], "the release");
      illegal_code(illegal[c], "ON");
    end

    #(T);
    $display("wakes = %0d", wakes);
    $display("releases = %0d", releases);
    $display("readies = %0d", readies);
    $display("checks = %0d", checks);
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
