`timescale 1ns / 1ps

// d_cosim connects the first node of each list to the most significant bit,
// so a deck lists [cmp rst_n clk] and [code_at_limit done det_en ... code[1] code[0]].
module cal_fsm_cosim (
    input  logic [2:0]  in_vec,
    output logic [12:0] out_vec
);

  logic [2:0] in_known;

  // An adc_bridge reports unknown while its input lies between in_low and
  // in_high, and 0 to x to 1 is two rising edges, so each input keeps its
  // last known level instead.
  for (genvar i = 0; i < 3; i++) begin : filter
    always @(in_vec[i])
      if (!$isunknown(in_vec[i])) in_known[i] = in_vec[i];
  end

  cal_fsm core (
      .clk     (in_known[0]),
      .rst_n   (in_known[1]),
      .cmp     (in_known[2]),
      .code    (out_vec[4:0]),
      .att_in  (out_vec[5]),
      .att_tap (out_vec[6]),
      .sample_a(out_vec[7]),
      .sample_b(out_vec[8]),
      .latch   (out_vec[9]),
      .det_en  (out_vec[10]),
      .done    (out_vec[11]),
      .code_at_limit(out_vec[12])
  );

endmodule
