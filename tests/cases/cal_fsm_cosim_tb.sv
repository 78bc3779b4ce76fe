`timescale 1ns / 1ps

module cal_fsm_cosim_tb;

  // the wrapper keeps the last known level of each input, so every input starts with an edge
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp = 1'b0;
  logic [12:0] out_vec;
  int          failures = 0;

  cal_fsm_cosim dut (
      .in_vec ({cmp, rst_n, clk}),
      .out_vec(out_vec)
  );

  always #25 clk = ~clk;

  // one search whose first decision is first and every later one rest
  task automatic search(input string name, input logic first, input logic rest,
                        input logic [4:0] want_code, input logic want_limit);
    rst_n = 1'b0;
    cmp   = ~first;
    #1 cmp = first;
    #99;
    if (out_vec[12] !== 1'b0 || out_vec[11] !== 1'b0 || out_vec[4:0] !== 5'd16) begin
      failures++;
      $display("FAIL %s: in reset code %0d, done %b, code_at_limit %b", name, out_vec[4:0],
               out_vec[11], out_vec[12]);
    end
    rst_n = 1'b1;
    @(negedge out_vec[9]);
    cmp = rest;
    @(posedge out_vec[11]);
    #1;
    if (out_vec[4:0] !== want_code || out_vec[12] !== want_limit) begin
      failures++;
      $display("FAIL %s: code %0d, code_at_limit %b, expected %0d and %b", name, out_vec[4:0],
               out_vec[12], want_code, want_limit);
    end else begin
      $display("pass %s: code %0d, code_at_limit %b", name, out_vec[4:0], out_vec[12]);
    end
  endtask

  initial begin
    search("every decision high", 1'b1, 1'b1, 5'd0, 1'b1);
    search("every decision low", 1'b0, 1'b0, 5'd31, 1'b1);
    search("high then low", 1'b1, 1'b0, 5'd15, 1'b0);
    search("low then high", 1'b0, 1'b1, 5'd16, 1'b0);
    $display("cal_fsm_cosim_tb: %0d failed", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("cal_fsm_cosim_tb: timed out");
    $finish;
  end

endmodule
