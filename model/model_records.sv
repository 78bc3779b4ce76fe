`timescale 1ns / 1ps

module model_records;

  localparam real TONE_OUTPUT_DBM = 6.0;
  localparam real TONE_TOLERANCE_DB = 0.2;
  // as benches/model_tb.sv, whose code at ss_hot moves with each correction of the tone
  localparam int  CALIBRATIONS = 6;
  localparam real SMALL_SIGNAL_BELOW_TONE_DB = 24.0;
  localparam real STEP_DB = 6.02;
  localparam real CURVE_STEP_DB = 0.5;
  localparam real CALIBRATION_LIMIT_NS = 2000.0;

  real        tone_dbm = -200.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;

  calibration_harness loop (.clk, .rst_n, .tone_dbm, .bench_cmp(1'b0));

  always #25 clk = ~clk;

  // One start-up calibration, reset held for four cycles first. A search that has not
  // finished by the limit is reported with finished low rather than stopping the run.
  task automatic calibrate(output logic [4:0] result, output logic finished,
                           output logic at_limit, output real time_ns);
    realtime released;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    released = $realtime;
    fork
      wait (loop.done);
      #(CALIBRATION_LIMIT_NS);
    join_any
    disable fork;
    time_ns = $realtime - released;
    result = loop.code;
    finished = loop.done;
    at_limit = loop.code_at_limit;
  endtask

  // tone from the output at code 16, then calibrations and corrections as a system makes them
  task automatic nominal();
    logic [4:0] chosen;
    logic finished;
    logic at_limit;
    real time_ns;
    real output_dbm;
    real high_dbm;
    tone_dbm = loop.modelled.model.steady_drive_dbm(TONE_OUTPUT_DBM, 5'd16);
    $display("start_tone %.6f", tone_dbm);
    for (int index = 1; index <= CALIBRATIONS; index++) begin
      calibrate(chosen, finished, at_limit, time_ns);
      output_dbm = loop.modelled.model.steady_output_dbm(tone_dbm, chosen, 1'b0);
      $display("calibration %0d %.6f %0d %0d %0d %.1f %.6f", index, tone_dbm, chosen, finished,
               at_limit, time_ns, output_dbm);
      if ($abs(TONE_OUTPUT_DBM - output_dbm) < TONE_TOLERANCE_DB) break;
      if (index < CALIBRATIONS) tone_dbm += TONE_OUTPUT_DBM - output_dbm;
    end
    $display("tone %.6f", tone_dbm);

    // every code from small signal to past saturation, on one grid of drive
    if (!$value$plusargs("curve_above_tone_db=%f", high_dbm))
      $fatal(1, "model_records: +curve_above_tone_db is not given");
    for (int trial = 0; trial < 32; trial++)
      for (int step = 0; tone_dbm - SMALL_SIGNAL_BELOW_TONE_DB + step * CURVE_STEP_DB
                         <= tone_dbm + high_dbm + 1e-9; step++) begin : point
        real drive;
        drive = tone_dbm - SMALL_SIGNAL_BELOW_TONE_DB + step * CURVE_STEP_DB;
        $display("curve %0d %.6f %.6f %.6f %.6f", trial, drive,
                 loop.modelled.model.steady_output_dbm(drive, trial[4:0], 1'b0),
                 loop.modelled.model.steady_phase_deg(drive, trial[4:0]),
                 loop.modelled.model.steady_supply_mw(drive, trial[4:0]));
      end
  endtask

  // one calibration at each tone offset around a given tone, nothing corrected
  task automatic sweep();
    real tone;
    real low_db;
    real step_db;
    int steps;
    logic [4:0] chosen;
    logic finished;
    logic at_limit;
    real time_ns;
    if (!($value$plusargs("tone_dbm=%f", tone) && $value$plusargs("tone_low_db=%f", low_db)
          && $value$plusargs("tone_step_db=%f", step_db)
          && $value$plusargs("tone_steps=%d", steps)))
      $fatal(1, "model_records: a sweep needs +tone_dbm, +tone_low_db, +tone_step_db, +tone_steps");
    for (int index = 0; index < steps; index++) begin
      tone_dbm = tone + low_db + index * step_db;
      calibrate(chosen, finished, at_limit, time_ns);
      $display("sweep %.6f %0d %0d %0d %.1f %.6f %.6f", tone_dbm, chosen, finished, at_limit,
               time_ns, loop.modelled.model.steady_output_dbm(tone_dbm, chosen, 1'b0),
               loop.modelled.model.steady_output_dbm(tone_dbm - STEP_DB, chosen, 1'b0));
    end
  endtask

  initial begin
    string records;
    #1;
    if (!$value$plusargs("records=%s", records))
      $fatal(1, "model_records: +records=nominal or +records=sweep is not given");
    if (records == "nominal") nominal();
    else if (records == "sweep") sweep();
    else $fatal(1, "model_records: unknown +records=%s", records);
    $display("end");
    $finish(0);
  end

endmodule
