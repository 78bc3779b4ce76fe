`timescale 1ns / 1ps

// cal_fsm joined pin for pin to the real-number model, which decides cmp. A bench with a
// comparator of its own sets MODELLED to 0 and drives bench_cmp, and the model is left out.
module calibration_harness #(
    parameter bit  MODELLED = 1'b1,
    parameter real STEP_NS = 0.25
) (
    input logic clk,
    input logic rst_n,
    input real  tone_dbm,
    input logic bench_cmp
);

  logic [4:0] code;
  logic       att_in;
  logic       att_tap;
  logic       sample_a;
  logic       sample_b;
  logic       latch;
  logic       det_en;
  logic       done;
  logic       code_at_limit;
  logic       cmp;
  real        pout_dbm;
  real        phase_deg;
  real        supply_mw;

  cal_fsm logic_core (.*);

  if (MODELLED) begin : modelled
    erdrive_model #(.STEP_NS(STEP_NS)) model (.*);
  end else begin : unmodelled
    assign cmp = bench_cmp;
  end

endmodule
