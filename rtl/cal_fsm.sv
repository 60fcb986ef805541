// Start-up trim search for the tail of the main OTA's second input pair.
`timescale 1ns / 1ps

module cal_fsm #(
  parameter int WAIT_CYCLES = 80,
  parameter logic [4:0] HOLD_CODE = 5'd16
) (
  input  logic       clk,       // start of phi1 (CLK inverted)
  input  logic       rst_n,     // asynchronous, released through a synchroniser
  input  logic       cal_en,
  input  logic       trim_ovr,
  input  logic [4:0] trim_in,
  input  logic       clr,       // receiver's clear, ignored until cal_done
  input  logic       decision,  // 1: virtual ground higher at the strobe than at auto-zero
  output logic [4:0] dac_code,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       clr_en,
  output logic       az_en,
  output logic       stb_en,
  output logic       cal_sel,
  output logic       cal_pol
);

  // STATES
  typedef enum logic [1:0] {
    SETTLE,
    SEARCH,
    FINISH,
    RUN
  } state_t;

  // One decision: CLR and two positive steps, auto-zero, CLR and two negative steps, strobe.
  localparam logic [2:0] CLEAR_POSITIVE = 3'd0;
  localparam logic [2:0] AUTO_ZERO      = 3'd2;
  localparam logic [2:0] CLEAR_NEGATIVE = 3'd3;
  localparam logic [2:0] STROBE         = 3'd5;

  state_t     state, state_next;
  logic [1:0] reset_sync;
  logic [6:0] settle_count, settle_next;
  logic [2:0] step, step_next;
  logic [1:0] vote, vote_next;
  logic [1:0] high, high_next;
  logic [2:0] bit_index, bit_next;
  logic [4:0] result, result_next;
  logic [4:0] code_next;
  logic       clr_next, az_next, stb_next, sel_next, pol_next;

  // RESET RELEASE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // NEXT STATE
  always_comb begin
    state_next  = state;
    settle_next = settle_count;
    step_next   = step;
    vote_next   = vote;
    high_next   = high;
    bit_next    = bit_index;
    result_next = result;

    case (state)
      SETTLE: begin
        settle_next = settle_count + 7'd1;
        if (settle_count == 7'(WAIT_CYCLES - 1)) begin
          if (cal_en) begin
            state_next = SEARCH;
          end else begin
            state_next  = FINISH;
            result_next = HOLD_CODE;
          end
        end
      end

      SEARCH: begin
        step_next = step + 3'd1;
        if (step == STROBE) begin
          // The latch decided at the end of this cycle's phi1 and holds until its next strobe.
          step_next = CLEAR_POSITIVE;
          vote_next = vote + 2'd1;
          high_next = high + {1'b0, decision};
          if (vote == 2'd2) begin
            vote_next = '0;
            high_next = '0;
            result_next[bit_index] = (high + {1'b0, decision}) >= 2'd2;
            bit_next = bit_index - 3'd1;
            if (bit_index == 3'd0) state_next = FINISH;
          end
        end
      end

      FINISH: state_next = RUN;

      default: state_next = RUN;
    endcase
  end

  // REGISTERED CONTROLS
  // Decoded from the next state so that every analog control leaves a flip-flop, free of decode glitches.
  always_comb begin
    clr_next = 1'b0;
    az_next  = 1'b0;
    stb_next = 1'b0;
    sel_next = 1'b0;
    pol_next = 1'b0;
    case (state_next)
      SETTLE: clr_next = 1'b1;
      SEARCH: begin
        sel_next = 1'b1;
        pol_next = step_next >= CLEAR_NEGATIVE;
        clr_next = step_next == CLEAR_POSITIVE || step_next == CLEAR_NEGATIVE;
        az_next  = step_next == AUTO_ZERO;
        stb_next = step_next == STROBE;
      end
      FINISH: clr_next = 1'b1;
      default: clr_next = clr;
    endcase

    if (trim_ovr)                  code_next = trim_in;
    else if (state_next == SEARCH) code_next = result_next | (5'd1 << bit_next);
    else if (state_next == SETTLE) code_next = HOLD_CODE;
    else                           code_next = result_next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      step         <= CLEAR_POSITIVE;
      vote         <= '0;
      high         <= '0;
      bit_index    <= 3'd4;
      result       <= '0;
      dac_code     <= HOLD_CODE;
      clr_en       <= 1'b1;
      az_en        <= 1'b0;
      stb_en       <= 1'b0;
      cal_sel      <= 1'b0;
      cal_pol      <= 1'b0;
    end else begin
      // The controls follow trim_ovr and clr even before the synchroniser lets the search start.
      dac_code <= code_next;
      clr_en   <= clr_next;
      az_en    <= az_next;
      stb_en   <= stb_next;
      cal_sel  <= sel_next;
      cal_pol  <= pol_next;
      if (reset_sync[1]) begin
        state        <= state_next;
        settle_count <= settle_next;
        step         <= step_next;
        vote         <= vote_next;
        high         <= high_next;
        bit_index    <= bit_next;
        result       <= result_next;
      end
    end
  end

  // STATUS
  assign trim     = result;
  assign cal_done = state == RUN;
  assign cal_fail = cal_done && (result == 5'd0 || result == 5'd31);

endmodule
