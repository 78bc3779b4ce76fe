`timescale 1ns / 1ps

module cal_fsm_tb;

  // expected flag levels {att_in, att_tap, sample_a, sample_b, latch, det_en, done}
  localparam logic [6:0] RESET_LEVELS  = 7'b0000000;
  localparam logic [6:0] SETTLE_LEVELS = 7'b1000010;
  localparam logic [6:0] A_LEVELS      = 7'b1010010;
  localparam logic [6:0] B_LEVELS      = 7'b0101010;
  localparam logic [6:0] C_LEVELS      = 7'b1000110;
  localparam logic [6:0] DONE_LEVELS   = 7'b0000001;

  localparam int DONE_EDGE = 20;
  localparam int LAST_CYCLE = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  int target = 0;
  logic [4:0] decided_code;
  int edges_since_release = 0;
  int done_edge = -1;
  realtime release_time = 0;
  realtime done_time = 0;

  calibration_harness #(.MODELLED(1'b0)) loop (.clk, .rst_n, .tone_dbm(0.0), .bench_cmp(cmp));

  always #25 clk = ~clk;

  // comparator model
  // cmp is left unknown outside each decision, so sampling it at any other
  // time corrupts the code and is caught.
  always @(posedge loop.latch) begin
    decided_code = loop.code;
    #5 cmp = (decided_code > target);
  end

  always @(negedge loop.latch) #2 cmp = 1'bx;

  always @(posedge clk) edges_since_release++;

  always @(posedge loop.done) begin
    done_edge = edges_since_release;
    done_time = $realtime;
  end

  function automatic void record(string what, bit ok, string detail);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: %s", what, $realtime, detail);
    end
  endfunction

  // code_at_limit is expected with done at code 0 or 31 and low everywhere else
  task automatic check(string what, logic [4:0] want_code, logic [6:0] want_levels);
    logic [12:0] got;
    logic [12:0] want;
    logic        want_limit;
    want_limit = want_levels[0] && (want_code == 5'd0 || want_code == 5'd31);
    got  = {loop.code, loop.att_in, loop.att_tap, loop.sample_a, loop.sample_b, loop.latch,
            loop.det_en, loop.done, loop.code_at_limit};
    want = {want_code, want_levels, want_limit};
    if ($isunknown(got)) unknown_outputs++;
    record(what, got === want,
           $sformatf("code %b levels %b limit %b, expected code %b levels %b limit %b",
                     got[12:8], got[7:1], got[0], want[12:8], want[7:1], want[0]));
  endtask

  // reset assertion away from any clock edge, held for three cycles
  task automatic assert_reset(string what);
    rst_n = 1'b0;
    #1 check({what, ": asynchronous reset"}, 5'd16, RESET_LEVELS);
    repeat (3) begin
      @(posedge clk) #1 check({what, ": in reset after rising edge"}, 5'd16, RESET_LEVELS);
      @(negedge clk) #1 check({what, ": in reset after falling edge"}, 5'd16, RESET_LEVELS);
    end
  endtask

  task automatic release_reset(realtime offset);
    @(posedge clk) #(offset);
    rst_n = 1'b1;
    release_time = $realtime;
    edges_since_release = 0;
    done_edge = -1;
  endtask

  function automatic logic [6:0] levels_in_cycle(int k);
    if (k <= 2) return RESET_LEVELS;
    if (k <= 4) return SETTLE_LEVELS;
    if (k >= DONE_EDGE) return DONE_LEVELS;
    case ((k - 5) % 3)
      0:       return A_LEVELS;
      1:       return B_LEVELS;
      default: return C_LEVELS;
    endcase
  endfunction

  // Follows the sequence from release, checking every output after each
  // edge of cycles 1 to stop_cycle. With stop_cycle below DONE_EDGE the
  // calibration is left running.
  task automatic follow(string what, int stop_cycle);
    logic [4:0] expected_code;
    logic [4:0] trial;
    logic [6:0] levels;
    expected_code = 5'd16;
    trial = 5'd16;
    for (int k = 1; k <= stop_cycle; k++) begin
      levels = levels_in_cycle(k);
      @(posedge clk) #1 check($sformatf("%s: cycle %0d first half", what, k), expected_code, levels);
      if (levels == C_LEVELS && k < DONE_EDGE) begin
        if (expected_code > target) expected_code &= ~trial;
        trial >>= 1;
        expected_code |= trial;
      end
      @(negedge clk) #1 check($sformatf("%s: cycle %0d second half", what, k), expected_code, levels);
    end
  endtask

  task automatic calibrate(int new_target, realtime offset);
    string what;
    target = new_target;
    what = $sformatf("target %0d", target);
    release_reset(offset);
    follow(what, LAST_CYCLE);
    record({what, ": final code"}, loop.code === target[4:0],
           $sformatf("final code %0d", loop.code));
    record({what, ": done edge"}, done_edge == DONE_EDGE,
           $sformatf("done rose on rising edge %0d after release", done_edge));
    record({what, ": time to done"}, done_time - release_time <= 1000.0,
           $sformatf("done %0t after release", done_time - release_time));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // power-up reset
    #5 assert_reset("power-up");

    // every target code, released at four phases of the clock
    for (int t = 0; t < 32; t++) begin
      calibrate(t, 1.0 + 12.0 * (t % 4));
      #7 assert_reset($sformatf("target %0d after done", t));
    end

    // reset in the middle of the search, in each half of several cycles
    for (int k = 3; k <= 19; k += 4) begin
      for (int half = 0; half < 2; half++) begin
        target = 31 - k;
        release_reset(3.0);
        follow($sformatf("reset in cycle %0d", k), k - 1);
        @(posedge clk) #(10.0 + 25.0 * half);
        assert_reset($sformatf("reset in cycle %0d half %0d", k, half));
        calibrate(k + half, 20.0);
        #7 assert_reset("after restart");
      end
    end

    $display("cal_fsm_tb: %0d passed, %0d failed", passed, failed);
    $display("cal_fsm_tb: unknown_outputs = %0d", unknown_outputs);
    if (failed != 0) $fatal(1, "cal_fsm_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
