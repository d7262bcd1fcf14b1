// ledcds_seq: wake-up sequencer of the ledcds LNA macro.
//
// OFF     : bias_en 0, clamp 1, ready 0   (bias off, output clamped)
// SETTLE  : bias_en 1, clamp 1, ready 0   (bias on, output still clamped while the bias settles)
// UNCLAMP : bias_en 1, clamp 0, ready 0   (the release: clamp open, output settling to its swing)
// ON      : bias_en 1, clamp 0, ready 1
//
// en (from the duty-cycle controller) and rst_n are both asynchronous. Either one low clears the
// two-flop synchroniser, the state, the counter and the output flops at once (asynchronous
// assertion). A rising en passes through the two synchroniser flops; the state leaves OFF only on
// the second flop's output, so bias_en rises on the third clock edge after en at the latest
// (<= 3 clock periods).
// SETTLE then lasts hold_eff clock periods, hold saturated into [HOLD_MIN, HOLD_MAX]; UNCLAMP
// lasts RELEASE clock periods, so ready never rises with the clamp's release. One counter counts
// the clocks of each phase up from 0 and stops at the phase's end (it never wraps).
// At 50 MHz and the default hold of 8: <= 60 ns to bias_en, then 160 ns to the clamp's release,
// then 40 ns to ready (<= 260 ns; <= 280 ns at HOLD_MAX, inside the 300 ns wake-up).
//
// Release of the clear is safe without a reset synchroniser: the first synchroniser flop has its
// D tied high (the second flop resolves a release near a clock edge), and while sync2 is low every
// other flop's D equals its cleared value.
//
// Outputs come straight from flops: bias_q, unclamp_q and ready_q, cleared with the state and
// loaded on every clock edge with the outputs of the next state, so they change on the same edge
// as the state; clamp = ~unclamp_q is 1 when cleared. A flop's output changes at most once per
// clock edge or clear, so no output glitches, the clear from any state included. Outputs decoded
// from the state could not do the same with these four states: the clear takes every state to
// OFF, so every state would have to be one bit from OFF, and two such states are two bits from
// each other, so the steps of the chain OFF - SETTLE - UNCLAMP - ON cannot each change one bit.
//
// State encoding: OFF = 3'b000 (the cleared value), SETTLE = 3'b001, UNCLAMP = 3'b010,
// ON = 3'b100, one bit a phase. The other four codes are illegal and return to OFF on the next
// clock edge. The output flops are loaded only from the next state, which is always legal, so an
// illegal code does not reach the outputs: they keep the last legal state's values until that
// edge and read OFF from it on (synthesis shares ready's flop with the ON bit, whose D is the
// same). fsm_encoding "none" keeps synthesis from re-encoding the state (and from dropping the
// return from the illegal codes).
`timescale 1ns / 10ps

module ledcds_seq (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       en,       // asynchronous enable, active high
    input  logic [3:0] hold,     // SETTLE length (clock periods), saturated to [HOLD_MIN, HOLD_MAX]
    output logic       bias_en,
    output logic       clamp,
    output logic       ready
);

  localparam logic [2:0] OFF = 3'b000, SETTLE = 3'b001, UNCLAMP = 3'b010, ON = 3'b100;

  // Legal SETTLE lengths (clock periods). The range comes from the slowest corner's settling on
  // the whole circuit: in the wake runs at hold 6 the output was within 1 dB 52 ns after the
  // clamp opened at ss_cold, 172 ns after bias_en, the bias still settling; at HOLD_MIN ready
  // rises 7 + RELEASE periods (180 ns) after bias_en. At HOLD_MAX, <= 3 + 9 + RELEASE clocks
  // (280 ns) stay inside the 300 ns wake-up. Every other piece of logic reads these two.
  localparam logic [3:0] HOLD_MIN = 4'd7;
  localparam logic [3:0] HOLD_MAX = 4'd9;

  // UNCLAMP length (clock periods) from the clamp's release to ready: release <= 40 ns of the
  // plan's timeline (<= 3 clocks to bias_en + hold clocks + 2 release clocks), 2 periods at 50 MHz.
  localparam logic [3:0] RELEASE = 4'd2;

  // A revision of the three lengths out of their sense stops elaboration.
  if (HOLD_MIN < 4'd1 || HOLD_MIN > HOLD_MAX || RELEASE < 4'd1) begin : g_bad_lengths
    $error("ledcds_seq: need 1 <= HOLD_MIN <= HOLD_MAX and RELEASE >= 1");
  end

  // One asynchronous clear for every flop: rst_n low or en low.
  logic clr_n;
  assign clr_n = rst_n & en;

  logic sync1, sync2;
  (* fsm_encoding = "none" *) logic [2:0] st;
  logic [2:0] st_nx;
  logic [3:0] cnt, cnt_nx;
  logic bias_q, unclamp_q, ready_q;

  // Synchroniser for the rising edge of en.
  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // hold saturated into the legal range: below HOLD_MIN acts as HOLD_MIN, above HOLD_MAX as
  // HOLD_MAX.
  logic [3:0] hold_eff;
  always_comb begin
    if (hold < HOLD_MIN) hold_eff = HOLD_MIN;
    else if (hold > HOLD_MAX) hold_eff = HOLD_MAX;
    else hold_eff = hold;
  end

  // A phase ends on the clock edge at which its number of clocks (cnt + 1) reaches its length.
  // Compared in 5 bits, so no sum can wrap.
  logic settle_done, release_done;
  assign settle_done  = ({1'b0, cnt} + 5'd1) >= {1'b0, hold_eff};
  assign release_done = ({1'b0, cnt} + 5'd1) >= {1'b0, RELEASE};

  // Next state and count. The counter restarts from 0 at each phase and counts only while the
  // phase has clocks left (cnt + 1 < length <= 15), so it never wraps; in ON it holds.
  always_comb begin
    st_nx  = st;
    cnt_nx = cnt;
    case (st)
      OFF: begin
        cnt_nx = 4'd0;
        if (sync2) st_nx = SETTLE;
      end
      SETTLE: begin
        if (settle_done) begin
          st_nx  = UNCLAMP;
          cnt_nx = 4'd0;
        end else cnt_nx = cnt + 4'd1;
      end
      UNCLAMP: begin
        if (release_done) st_nx = ON;
        else cnt_nx = cnt + 4'd1;
      end
      ON: begin
        // cnt holds
      end
      default: begin  // the illegal codes
        st_nx  = OFF;
        cnt_nx = 4'd0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge clr_n) begin
    if (!clr_n) begin
      st        <= OFF;
      cnt       <= 4'd0;
      bias_q    <= 1'b0;
      unclamp_q <= 1'b0;
      ready_q   <= 1'b0;
    end else begin
      st        <= st_nx;
      cnt       <= cnt_nx;
      bias_q    <= (st_nx != OFF);
      unclamp_q <= (st_nx == UNCLAMP) || (st_nx == ON);
      ready_q   <= (st_nx == ON);
    end
  end

  assign bias_en = bias_q;
  assign clamp   = ~unclamp_q;
  assign ready   = ready_q;

endmodule
