`timescale 1ns / 1ps

module logic_reset;

  localparam int DONE_EDGE = 20;
  // cycles of a search after release, with the two after done
  localparam int SEARCH_CYCLES = DONE_EDGE + 2;

  // comparator answers
  localparam int ANSWER_SCRAMBLED = 0;
  localparam int ANSWER_CLEAR = 1;
  localparam int ANSWER_KEEP = 2;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  // unknown until the supplies are up
  logic       rst_n;
  logic       cmp = 1'b0;

  calibration_harness #(.MODELLED(1'b0)) loop (.clk, .rst_n, .tone_dbm(0.0), .bench_cmp(cmp));

  always #25 if (clock_running) clk = ~clk;

  int samples = 0;
  int unknown_outputs = 0;
  int failed = 0;
  bit watching = 1'b0;
  int answer = ANSWER_SCRAMBLED;
  logic [7:0] scrambler = 8'hA5;

  // comparator stand-in, deciding 5 ns after latch rises
  always @(posedge loop.latch) begin
    #5;
    scrambler = {scrambler[6:0], scrambler[7] ^ scrambler[5] ^ scrambler[4] ^ scrambler[3]};
    case (answer)
      ANSWER_CLEAR: cmp = 1'b1;
      ANSWER_KEEP:  cmp = 1'b0;
      default:      cmp = scrambler[0];
    endcase
  end

  int stop_cycles[] = '{1, 2, 3, 4, 5, 6, 7, 11, 15, 19, 20, 21};
  real release_phases[] = '{3.0, 12.0, 24.0, 26.0, 38.0, 47.0};

  function automatic logic [12:0] outputs();
    return {loop.code, loop.att_in, loop.att_tap, loop.sample_a, loop.sample_b, loop.latch,
            loop.det_en, loop.done, loop.code_at_limit};
  endfunction

  // unknown outputs, one count for each output that is x or z
  function automatic void sample_outputs();
    logic [12:0] seen;
    seen = outputs();
    samples++;
    if ($isunknown(seen[12:8])) unknown_outputs++;
    for (int flag = 0; flag < 8; flag++)
      if ($isunknown(seen[flag])) unknown_outputs++;
  endfunction

  function automatic void expect_reset_values(string when);
    logic [12:0] seen;
    seen = outputs();
    sample_outputs();
    if (seen !== {5'd16, 8'b0}) begin
      failed++;
      $display("FAIL %s at %0t: code %b, flags %b, expected code 10000 and every flag low",
               when, $realtime, seen[12:8], seen[7:0]);
    end
  endfunction

  // every clock edge from the first assertion on
  always @(clk) if (watching) #1 sample_outputs();

  task automatic hold_reset(string when, int cycles);
    rst_n = 1'b0;
    #1 expect_reset_values({when, ", on assertion"});
    repeat (cycles) begin
      @(posedge clk) #1 expect_reset_values({when, ", held, after a rising edge"});
      @(negedge clk) #1 expect_reset_values({when, ", held, after a falling edge"});
    end
  endtask

  // Releases at a phase after a rising edge and follows the given number of cycles. The two
  // cycles of the synchroniser must keep the reset values.
  task automatic release_reset(string when, real phase, int cycles);
    @(posedge clk) #(phase) rst_n = 1'b1;
    #1 expect_reset_values({when, ", on release"});
    for (int k = 1; k <= cycles; k++) begin
      @(posedge clk) #1;
      if (k <= 2) expect_reset_values($sformatf("%s, cycle %0d after release", when, k));
    end
  endtask

  function automatic void expect_done(string when, logic want_limit);
    sample_outputs();
    if (loop.done !== 1'b1 || loop.code_at_limit !== want_limit) begin
      failed++;
      $display("FAIL %s at %0t: done %b, code %0d, code_at_limit %b, expected done and limit %b",
               when, $realtime, loop.done, loop.code, loop.code_at_limit, want_limit);
    end
  endfunction

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // power-up: reset asserted while the clock is still
    #3 watching = 1'b1;
    rst_n = 1'b0;
    #1 expect_reset_values("power-up, clock still");
    repeat (5) #20 expect_reset_values("power-up, clock still, held");
    clock_running = 1'b1;
    hold_reset("power-up, clock running", 4);

    // first search to its end
    release_reset("power-up", 12.0, SEARCH_CYCLES);
    expect_done("first search", loop.code == 5'd0 || loop.code == 5'd31);
    hold_reset("after the first search", 2);

    // assertion in either half of cycles from the synchroniser to done
    foreach (stop_cycles[point]) begin
      for (int half = 0; half < 2; half++) begin
        string when;
        if (half == 0) when = $sformatf("reset in cycle %0d, first half", stop_cycles[point]);
        else when = $sformatf("reset in cycle %0d, second half", stop_cycles[point]);
        answer = point % 3;
        release_reset(when, release_phases[(2 * point + half) % release_phases.size()],
                      stop_cycles[point]);
        #(9.0 + 25.0 * half);
        hold_reset(when, 1 + point % 3);
      end
    end

    // a short pulse in the middle of a trial
    answer = ANSWER_SCRAMBLED;
    release_reset("short pulse", 30.0, 10);
    #6 rst_n = 1'b0;
    #1 expect_reset_values("short pulse, on assertion");
    #3 rst_n = 1'b1;
    #1 expect_reset_values("short pulse, on release");
    for (int k = 1; k <= SEARCH_CYCLES; k++) begin
      @(posedge clk) #1;
      if (k <= 2) expect_reset_values($sformatf("short pulse, cycle %0d after release", k));
    end
    expect_done("search after the short pulse", loop.code == 5'd0 || loop.code == 5'd31);

    // both ends of the range, each reset while finished
    answer = ANSWER_CLEAR;
    hold_reset("before the search to code 0", 2);
    release_reset("search to code 0", 20.0, SEARCH_CYCLES);
    expect_done("search to code 0", 1'b1);
    hold_reset("finished at code 0", 2);
    answer = ANSWER_KEEP;
    release_reset("search to code 31", 40.0, SEARCH_CYCLES);
    expect_done("search to code 31", 1'b1);
    hold_reset("finished at code 31", 2);

    $display("logic_reset: %0d samples, %0d unknown outputs, %0d failed",
             samples, unknown_outputs, failed);
    $finish;
  end

endmodule
