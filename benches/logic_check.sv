`timescale 1ns / 1ps

module logic_check #(
    parameter real STEP_NS = 0.5
);

  // expected levels {att_in, att_tap, sample_a, sample_b, latch, det_en, done}
  localparam logic [6:0] RESET_LEVELS  = 7'b0000000;
  localparam logic [6:0] SETTLE_LEVELS = 7'b1000010;
  localparam logic [6:0] A_LEVELS      = 7'b1010010;
  localparam logic [6:0] B_LEVELS      = 7'b0101010;
  localparam logic [6:0] C_LEVELS      = 7'b1000110;
  localparam logic [6:0] DONE_LEVELS   = 7'b0000001;

  localparam int DONE_EDGE = 20;
  localparam int LAST_CYCLE = 21;
  localparam real DONE_WITHIN_NS = 1200.0;

  // tone level, as a system sets it
  localparam real TONE_OUTPUT_DBM = 6.0;
  localparam real TONE_TOLERANCE_DB = 0.2;
  localparam int  LEVEL_CALIBRATIONS = 8;
  localparam real NO_TONE_DBM = -200.0;

  // checks beyond the settled search, as the runner numbers them
  localparam int EXPECT_FLATTEST = 1;
  localparam int EXPECT_LIMIT = 2;

  real        tone_dbm = NO_TONE_DBM;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;

  calibration_harness #(.STEP_NS(STEP_NS)) loop (.clk, .rst_n, .tone_dbm, .bench_cmp(1'b0));

  always #25 clk = ~clk;

  string case_name = "";
  int cases = 0;
  int checks = 0;
  int failed = 0;
  int case_failed = 0;
  int unknown_outputs = 0;
  realtime done_time = -1.0;

  always @(posedge loop.done) done_time = $realtime;

  function automatic void record(string what, bit ok, string detail);
    checks++;
    if (!ok) begin
      failed++;
      case_failed++;
      $display("FAIL %s: %s: %s", case_name, what, detail);
    end
  endfunction

  // settled search
  // The trial codes and decisions that a search on the model's settled comparisons takes.
  task automatic settled_search(real tone, output logic [4:0] result, output logic [4:0] decisions);
    logic [4:0] trial;
    logic       decision;
    result = 5'd16;
    trial = 5'd16;
    decisions = 5'd0;
    for (int k = 4; k >= 0; k--) begin
      decision = loop.modelled.model.steady_decision(tone, result);
      decisions[k] = decision;
      if (decision) result &= ~trial;
      trial >>= 1;
      result |= trial;
    end
  endtask

  function automatic int flattest_code(real tone);
    int  best;
    real smallest;
    best = 0;
    smallest = 1e9;
    for (int k = 0; k < 32; k++)
      if ($abs(loop.modelled.model.steady_flatness_db(tone, k)) < smallest) begin
        smallest = $abs(loop.modelled.model.steady_flatness_db(tone, k));
        best = k;
      end
    return best;
  endfunction

  // The tone that gives +6 dBm at code 16, then corrected after each settled search until the
  // calibrated output lies within 0.2 dB of +6 dBm. The runner gives the comparator no offset.
  task automatic find_level();
    real        tone;
    real        miss;
    logic [4:0] chosen;
    logic [4:0] decisions;
    tone = loop.modelled.model.steady_drive_dbm(TONE_OUTPUT_DBM, 5'd16);
    for (int calibrations = 1; calibrations <= LEVEL_CALIBRATIONS; calibrations++) begin
      settled_search(tone, chosen, decisions);
      miss = TONE_OUTPUT_DBM - loop.modelled.model.steady_output_dbm(tone, chosen, 1'b0);
      if (miss < TONE_TOLERANCE_DB && miss > -TONE_TOLERANCE_DB) begin
        $display("logic_check: level %.6f dBm at code %0d after %0d calibrations, %.3f dB %s",
                 tone, chosen, calibrations, miss, "from +6 dBm");
        return;
      end
      tone += miss;
    end
    $fatal(1, "logic_check: the output stays %.3f dB from +6 dBm after %0d calibrations",
           miss, LEVEL_CALIBRATIONS);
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

  function automatic logic [6:0] levels_seen();
    return {loop.att_in, loop.att_tap, loop.sample_a, loop.sample_b, loop.latch, loop.det_en,
            loop.done};
  endfunction

  // one half cycle
  // The code is checked against a search that follows the DUT's own cmp, so an error of the
  // logic shows here and an error of the comparison shows in the final code.
  task automatic check_half(string when, logic [6:0] want_levels, logic [4:0] want_code,
                            logic want_limit);
    logic [7:0] flags;
    flags = {levels_seen(), loop.code_at_limit};
    if ($isunknown(loop.code)) unknown_outputs++;
    for (int flag = 0; flag < 8; flag++)
      if ($isunknown(flags[flag])) unknown_outputs++;
    record({when, " levels"}, levels_seen() === want_levels,
           $sformatf("levels %b, expected %b", levels_seen(), want_levels));
    record({when, " code"}, loop.code === want_code,
           $sformatf("code %0d, expected %0d from cmp", loop.code, want_code));
    record({when, " code_at_limit"}, loop.code_at_limit === want_limit,
           $sformatf("code_at_limit %b, expected %b", loop.code_at_limit, want_limit));
  endtask

  task automatic run_case(real tone, real release_ns, int expect_kind);
    logic [4:0] searched;
    logic [4:0] settled_decisions;
    logic [4:0] timed_decisions;
    logic [4:0] following;
    logic [4:0] trial;
    logic [6:0] levels;
    logic       limit;
    realtime    released;
    int         flattest;
    int         decision_index;
    string      detail;

    cases++;
    case_failed = 0;

    // reset and tone, asserted just after a falling edge
    rst_n = 1'b0;
    tone_dbm = tone;
    #1 check_half("in reset", RESET_LEVELS, 5'd16, 1'b0);
    @(posedge clk);
    settled_search(tone, searched, settled_decisions);

    // release
    #(release_ns) rst_n = 1'b1;
    released = $realtime;
    done_time = -1.0;
    following = 5'd16;
    trial = 5'd16;
    timed_decisions = 5'd0;
    decision_index = 4;
    #1 check_half("after release", RESET_LEVELS, following, 1'b0);

    // sequence, both halves of every cycle
    for (int k = 1; k <= LAST_CYCLE; k++) begin
      levels = levels_in_cycle(k);
      limit = levels[0] && (following == 5'd0 || following == 5'd31);
      @(posedge clk) #1 check_half($sformatf("cycle %0d first half", k), levels, following, limit);
      @(negedge clk);
      if (levels == C_LEVELS) begin
        timed_decisions[decision_index] = loop.cmp;
        decision_index--;
        if (loop.cmp) following &= ~trial;
        trial >>= 1;
        following |= trial;
      end
      #1 check_half($sformatf("cycle %0d second half", k), levels, following, limit);
    end

    // outcome
    if (done_time < released) detail = "done never rose";
    else detail = $sformatf("done rose %.1f ns after release", done_time - released);
    record("done within 1.2 us", done_time >= released && done_time - released <= DONE_WITHIN_NS,
           detail);
    record("final code against the settled search", loop.code === searched,
           $sformatf("code %0d with decisions %b, the settled search gives %0d with %b",
                     loop.code, timed_decisions, searched, settled_decisions));
    if (expect_kind == EXPECT_FLATTEST) begin
      flattest = flattest_code(tone);
      record("final code next to the flattest code",
             int'(loop.code) - flattest <= 1 && flattest - int'(loop.code) <= 1,
             $sformatf("code %0d (%.4f dB), flattest %0d (%.4f dB)", loop.code,
                       loop.modelled.model.steady_flatness_db(tone, loop.code), flattest,
                       loop.modelled.model.steady_flatness_db(tone, flattest)));
    end
    if (expect_kind == EXPECT_LIMIT)
      record("final code at an end of the range", loop.code === 5'd0 || loop.code === 5'd31,
             $sformatf("code %0d", loop.code));

    $display("logic_check: case %s ends at code %0d, settled search %0d, decisions %b, %0d failed",
             case_name, loop.code, searched, timed_decisions, case_failed);
  endtask

  // case file
  // Each line is "name tone_dbm release_ns expectation", as benches/logic.py writes it.
  task automatic run_cases(string path);
    int    file;
    int    fields;
    string line;
    string name;
    real   tone;
    real   release_ns;
    int    expect_kind;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_check: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      fields = $sscanf(line, "%s %f %f %d", name, tone, release_ns, expect_kind);
      if (fields != 4) $fatal(1, "logic_check: unreadable line in %s: %s", path, line);
      case_name = name;
      run_case(tone, release_ns, expect_kind);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    $timeformat(-9, 1, " ns", 10);
    #1;
    if ($test$plusargs("find_level")) begin
      find_level();
    end else begin
      if (!$value$plusargs("cases=%s", path)) $fatal(1, "logic_check: no +cases file given");
      run_cases(path);
      $display("logic_check: %0d cases, %0d checks, %0d failed, %0d unknown outputs",
               cases, checks, failed, unknown_outputs);
    end
    $finish;
  end

endmodule
