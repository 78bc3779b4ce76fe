`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       att_in,
    output logic       att_tap,
    output logic       sample_a,
    output logic       sample_b,
    output logic       latch,
    output logic       det_en,
    output logic       done,
    output logic       code_at_limit
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_FIRST,
    SETTLE_SECOND,
    TRIAL_A,
    TRIAL_B,
    TRIAL_C,
    FINISHED
  } state_t;

  logic [1:0] reset_sync;
  logic       reset_released;
  state_t     state;
  state_t     state_next;
  logic [4:0] trial_bit;
  logic       last_trial;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_released = reset_sync[1];

  assign last_trial = trial_bit[0];

  // sequence
  always_comb
    case (state)
      IDLE:          state_next = SETTLE_FIRST;
      SETTLE_FIRST:  state_next = SETTLE_SECOND;
      SETTLE_SECOND: state_next = TRIAL_A;
      TRIAL_A:       state_next = TRIAL_B;
      TRIAL_B:       state_next = TRIAL_C;
      TRIAL_C:
        if (last_trial) state_next = FINISHED;
        else            state_next = TRIAL_A;
      default:       state_next = FINISHED;
    endcase

  // latch is registered on the rising edge and stays high for all of cycle C.
  // A pulse that ends at the middle falling edge would need a gated clock, and
  // the comparator's output latch keeps cmp valid after latch falls.
  always_ff @(posedge clk or negedge reset_released)
    if (!reset_released) begin
      state     <= IDLE;
      trial_bit <= 5'b10000;
      att_in    <= 1'b0;
      att_tap   <= 1'b0;
      sample_a  <= 1'b0;
      sample_b  <= 1'b0;
      latch     <= 1'b0;
      det_en    <= 1'b0;
      done      <= 1'b0;
      code_at_limit <= 1'b0;
    end else begin
      state     <= state_next;
      if (state == TRIAL_C) trial_bit <= trial_bit >> 1;
      // The settle cycles already drive at cycle A's attenuated level. After a full-drive
      // cycle the output network and detector take longer than a cycle to recover, which
      // misread the first trial by 0.15 dB at ss_hot in the 433 MHz band.
      att_in    <= (state_next == SETTLE_FIRST) || (state_next == SETTLE_SECOND)
                   || (state_next == TRIAL_A) || (state_next == TRIAL_C);
      att_tap   <= (state_next == TRIAL_B);
      sample_a  <= (state_next == TRIAL_A);
      sample_b  <= (state_next == TRIAL_B);
      latch     <= (state_next == TRIAL_C);
      det_en    <= (state_next != IDLE) && (state_next != FINISHED);
      done      <= (state_next == FINISHED);
      // The search ends at code 0 or 31 only when all five decisions went the
      // same way, which a usable tone never gives.
      code_at_limit <= (state_next == FINISHED) && ((code == 5'd0) || (code == 5'd31));
    end

  // The code is updated at the falling edge in the middle of cycle C, so
  // cmp has had 25 ns to resolve and vb1 gets 75 ns before the next reading.
  always_ff @(negedge clk or negedge reset_released)
    if (!reset_released)
      code <= 5'd16;
    else if (state == TRIAL_C)
      code <= (cmp ? code & ~trial_bit : code) | (trial_bit >> 1);

endmodule
