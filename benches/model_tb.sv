`timescale 1ns / 1ps

module model_tb;

  localparam real TONE_OUTPUT_DBM = 6.0;
  localparam real TONE_TOLERANCE_DB = 0.2;
  // The transistor benches stop at three calibrations for their run time. The model is cheap,
  // and at ss_hot its code moves with each correction, so it may take a few more.
  localparam int CALIBRATIONS = 6;
  localparam real SMALL_SIGNAL_BELOW_TONE_DB = 24.0;

  real        tone_dbm = -200.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;

  // a 0.5 ns step keeps the shortest time constant, the hold's, above one step at every corner
  calibration_harness #(.STEP_NS(0.5)) loop (.clk, .rst_n, .tone_dbm, .bench_cmp(1'b0));

  always #25 clk = ~clk;

  // one start-up calibration, reset held for four cycles first
  task automatic calibrate(output logic [4:0] result, output real time_ns);
    realtime released;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    released = $realtime;
    fork
      wait (loop.done);
      #2000 $fatal(1, "model_tb: done did not rise within 2 us");
    join_any
    disable fork;
    time_ns = $realtime - released;
    result = loop.code;
  endtask

  initial begin
    logic [4:0] chosen;
    real time_ns;
    real miss;
    real pin_ss, pout_ss, pin6, pin8, gain_ss, pin, gain, phase_ss, ampm, pae, flat6, step;
    int calibrations;

    // tone from the output at code 16, then calibrations and corrections as a system makes them
    #1 tone_dbm = loop.modelled.model.steady_drive_dbm(TONE_OUTPUT_DBM, 5'd16);
    calibrations = 0;
    forever begin
      calibrations++;
      calibrate(chosen, time_ns);
      miss = TONE_OUTPUT_DBM - loop.modelled.model.steady_output_dbm(tone_dbm, chosen, 1'b0);
      $display("model_tb: calibration %0d at %.3f dBm gives code %0d, %.3f dB from +6 dBm",
               calibrations, tone_dbm, chosen, miss);
      if (miss < TONE_TOLERANCE_DB && miss > -TONE_TOLERANCE_DB) break;
      if (calibrations == CALIBRATIONS)
        $fatal(1, "model_tb: the output stays %.3f dB from +6 dBm", miss);
      tone_dbm += miss;
    end

    flat6 = loop.modelled.model.steady_flatness_db(tone_dbm, chosen);
    step = 0.0;
    for (int neighbour = chosen - 1; neighbour <= chosen + 1; neighbour += 2)
      if (neighbour >= 0 && neighbour <= 31)
        if ($abs(loop.modelled.model.steady_flatness_db(tone_dbm, neighbour[4:0]) - flat6) > step)
          step = $abs(loop.modelled.model.steady_flatness_db(tone_dbm, neighbour[4:0]) - flat6);

    pin_ss = tone_dbm - SMALL_SIGNAL_BELOW_TONE_DB;
    pout_ss = loop.modelled.model.steady_output_dbm(pin_ss, chosen, 1'b0);
    pin6 = loop.modelled.model.steady_drive_dbm(6.0, chosen);
    pin8 = loop.modelled.model.steady_drive_dbm(8.0, chosen);

    // output at 1 dB compression, past any expansion
    gain_ss = pout_ss - pin_ss;
    pin = pin_ss;
    do begin
      pin += 0.05;
      gain = loop.modelled.model.steady_output_dbm(pin, chosen, 1'b0) - pin;
      if (pin > pin_ss + 45.0) $fatal(1, "model_tb: the gain never falls 1 dB");
    end while (gain > gain_ss - 1.0);
    pae = 100.0 * (10.0 ** ((gain + pin) / 10.0) - 10.0 ** (pin / 10.0))
          / loop.modelled.model.steady_supply_mw(pin, chosen);

    // phase change from small signal up to +6 dBm out
    phase_ss = loop.modelled.model.steady_phase_deg(pin_ss, chosen);
    ampm = 0.0;
    for (real drive = pin_ss; drive <= pin6 + 1e-9; drive += 0.1)
      if ($abs(loop.modelled.model.steady_phase_deg(drive, chosen) - phase_ss) > ampm)
        ampm = $abs(loop.modelled.model.steady_phase_deg(drive, chosen) - phase_ss);

    $display("model: code = %0d", chosen);
    $display("model: code_at_limit = %0d", loop.code_at_limit);
    $display("model: time_ns = %.1f", time_ns);
    $display("model: calibrations = %0d", calibrations);
    $display("model: tone_dbm = %.4f", tone_dbm);
    $display("model: flat6_db = %.4f", flat6);
    $display("model: step_db = %.4f", step);
    $display("model: pin_ss_dbm = %.4f", pin_ss);
    $display("model: pout_ss_dbm = %.4f", pout_ss);
    $display("model: pin6_dbm = %.4f", pin6);
    $display("model: pout6_dbm = %.4f", loop.modelled.model.steady_output_dbm(pin6, chosen, 1'b0));
    $display("model: pin8_dbm = %.4f", pin8);
    $display("model: pout8_dbm = %.4f", loop.modelled.model.steady_output_dbm(pin8, chosen, 1'b0));
    $display("model: supply8_mw = %.4f", loop.modelled.model.steady_supply_mw(pin8, chosen));
    $display("model: p1db_dbm = %.4f", gain + pin);
    $display("model: pae_p1db_pct = %.3f", pae);
    $display("model: ampm_deg = %.4f", ampm);
    $finish;
  end

endmodule
