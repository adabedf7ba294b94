`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       txen,
    input  logic       cmp,
    input  logic       trimovr,
    input  logic [5:0] trimin,
    output logic [5:0] trim,
    output logic       half,
    output logic       rst_int,
    output logic       park,
    output logic       strobe,
    output logic       fwd_en,
    output logic       caldone
);

  localparam int SETTLE = 16;
  localparam int SLOT = 32;

  typedef enum logic [1:0] {SETTLING, SEARCH, DONE} state_t;

  state_t     state, state_next;
  logic [4:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] code, code_next;
  logic       reset_slot;
  logic       armed;

  // next state
  always_comb begin
    state_next     = state;
    count_next     = count + 5'd1;
    bit_index_next = bit_index;
    code_next      = code;

    case (state)
      SETTLING:
        if (count == SETTLE - 1) begin
          state_next = SEARCH;
          count_next = '0;
        end

      SEARCH:
        if (count == SLOT - 1) begin
          // keep the trial bit while the offset is still positive
          code_next[bit_index] = cmp;
          if (bit_index == 3'd0) begin
            state_next = DONE;
          end else begin
            code_next[bit_index - 3'd1] = 1'b1;
            bit_index_next = bit_index - 3'd1;
          end
        end

      default:
        count_next = '0;
    endcase
  end

  // registers
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state      <= SETTLING;
      count      <= '0;
      bit_index  <= 3'd5;
      code       <= 6'b100000;
      reset_slot <= 1'b1;
      strobe     <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_index_next;
      code       <= code_next;
      reset_slot <= (state_next != DONE) && (state_next == SETTLING || count_next == '0);
      strobe     <= (state_next == SEARCH) && (count_next == SLOT - 1);
    end
  end

  assign caldone = (state == DONE);
  assign half    = !caldone;
  assign rst_int = !en || reset_slot;

  // burst control runs without the clock once the code is kept
  // The arming latch opens on TXEN low or EN low only. CALDONE stays out of its gate, so that
  // CALDONE rising with TXEN high cannot race the gate closing and arm the burst.
  always_latch
    if (!txen || !en) armed <= caldone;

  assign fwd_en = armed && txen;
  assign park   = caldone && !fwd_en;

  assign trim = trimovr ? trimin : code;

endmodule
