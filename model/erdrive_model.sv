`timescale 1ns / 1ps

module erdrive_model #(
    parameter string PARAMETER_FILE = "erdrive_parameters.txt",
    parameter real   STEP_NS = 0.25
) (
    input  real        tone_dbm,
    input  logic [4:0] code,
    input  logic       att_in,
    input  logic       att_tap,
    input  logic       sample_a,
    input  logic       sample_b,
    input  logic       latch,
    input  logic       det_en,
    output logic       cmp,
    output real        pout_dbm,
    output real        phase_deg,
    output real        supply_mw
);

  localparam int CODES = 32;
  localparam int TABLE = 512;
  localparam int ANGLES = 64;
  localparam real PI = 3.14159265358979;
  // below this the tone is taken as absent
  localparam real NO_TONE_DBM = -150.0;

  // rows of the measured curves
  localparam int STACK_DRIVE = 0;
  localparam int STACK_OUTPUT = 1;
  localparam int STACK_PHASE = 2;
  localparam int STACK_SUPPLY = 3;
  localparam int DETECTOR_AMPLITUDE = 4;
  localparam int DETECTOR_OUTPUT = 5;
  localparam int DRIVER_AMPLITUDE = 6;
  localparam int DRIVER_PHASE = 7;

  // fitted parameters, all read from PARAMETER_FILE
  real vdd, vpa, source_ohm, load_ohm;
  real comparator_offset, comparator_sense, comparator_delay_ns;
  real idle_offset;
  real idle_weight[0:4];
  real bias_time_constant_ns;
  real input_gain_magnitude[0:1][0:CODES-1];
  real input_gain_phase_deg[0:1][0:CODES-1];
  real transfer_start, transfer_step;
  int  transfer_points;
  real drain_current_table[0:TABLE-1];
  int  stack_points;
  int  detector_points;
  int  driver_points;
  real curve[0:7][0:TABLE-1];
  real bias_supply[0:CODES-1];
  real tap_gain[0:1];
  real detector_rest, detector_time_constant_ns;
  real hold_time_constant_ns;
  real pedestal[0:1];
  real droop_per_ns[0:1];

  // parameter file
  // Each line is "name index value". A line that starts with # is a remark, and any other
  // line that does not read as three fields stops the simulation.
  function automatic void store(string name, int index, real value);
    if (name == "vdd") vdd = value;
    else if (name == "vpa") vpa = value;
    else if (name == "source_ohm") source_ohm = value;
    else if (name == "load_ohm") load_ohm = value;
    else if (name == "comparator_offset") comparator_offset = value;
    else if (name == "comparator_sense") comparator_sense = value;
    else if (name == "comparator_delay_ns") comparator_delay_ns = value;
    else if (name == "idle_offset") idle_offset = value;
    else if (name == "idle_weight") idle_weight[index] = value;
    else if (name == "bias_time_constant_ns") bias_time_constant_ns = value;
    else if (name == "input_gain_magnitude_0") input_gain_magnitude[0][index] = value;
    else if (name == "input_gain_magnitude_1") input_gain_magnitude[1][index] = value;
    else if (name == "input_gain_phase_deg_0") input_gain_phase_deg[0][index] = value;
    else if (name == "input_gain_phase_deg_1") input_gain_phase_deg[1][index] = value;
    else if (name == "transfer_start") transfer_start = value;
    else if (name == "transfer_step") transfer_step = value;
    else if (name == "drain_current") begin
      drain_current_table[index] = value;
      if (index + 1 > transfer_points) transfer_points = index + 1;
    end
    else if (name == "stack_drive") begin
      curve[STACK_DRIVE][index] = value;
      if (index + 1 > stack_points) stack_points = index + 1;
    end
    else if (name == "stack_output") curve[STACK_OUTPUT][index] = value;
    else if (name == "stack_phase_deg") curve[STACK_PHASE][index] = value;
    else if (name == "stack_supply") curve[STACK_SUPPLY][index] = value;
    else if (name == "bias_supply") bias_supply[index] = value;
    else if (name == "tap_gain") tap_gain[index] = value;
    else if (name == "detector_amplitude") begin
      curve[DETECTOR_AMPLITUDE][index] = value;
      if (index + 1 > detector_points) detector_points = index + 1;
    end
    else if (name == "detector_output") curve[DETECTOR_OUTPUT][index] = value;
    else if (name == "driver_amplitude") begin
      curve[DRIVER_AMPLITUDE][index] = value;
      if (index + 1 > driver_points) driver_points = index + 1;
    end
    else if (name == "driver_phase_deg") curve[DRIVER_PHASE][index] = value;
    else if (name == "detector_rest") detector_rest = value;
    else if (name == "detector_time_constant_ns") detector_time_constant_ns = value;
    else if (name == "hold_time_constant_ns") hold_time_constant_ns = value;
    else if (name == "pedestal") pedestal[index] = value;
    else if (name == "droop_per_ns") droop_per_ns[index] = value;
    else $fatal(1, "erdrive_model: unknown parameter %s", name);
  endfunction

  function automatic void load(string path);
    int    file;
    int    fields;
    int    index;
    int    count;
    string line;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "erdrive_model: cannot open %s", path);
    count = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        fields = $sscanf(line, "%s %d %f", name, index, value);
        if (fields != 3) $fatal(1, "erdrive_model: unreadable line in %s: %s", path, line);
        store(name, index, value);
        count++;
      end
    end
    $fclose(file);
    if (transfer_points < 2 || stack_points < 2 || detector_points < 2 || driver_points < 2)
      $fatal(1, "erdrive_model: %s lacks a table (%0d transfer, %0d driver, %0d stack, %0d detector points)",
             path, transfer_points, driver_points, stack_points, detector_points);
  endfunction

  // straight-line interpolation in a table of rising abscissae, held at its ends
  function automatic real interpolate(int x, int y, int points, real at);
    int low;
    int high;
    int middle;
    if (at <= curve[x][0]) return curve[y][0];
    if (at >= curve[x][points-1]) return curve[y][points-1];
    low = 0;
    high = points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (curve[x][middle] <= at) low = middle;
      else high = middle;
    end
    return curve[y][low] + (curve[y][high] - curve[y][low]) * (at - curve[x][low])
           / (curve[x][high] - curve[x][low]);
  endfunction

  // tone source
  // peak EMF across the two antiphase sources, each behind source_ohm
  function automatic real source_emf(real available_dbm);
    if (available_dbm <= NO_TONE_DBM) return 0.0;
    return 2.0 * $sqrt(4.0 * source_ohm * 1e-3 * (10.0 ** (available_dbm / 10.0)));
  endfunction

  // bias DAC
  function automatic real dac_idle_current(logic [4:0] trial_code);
    real current;
    current = idle_offset;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (trial_code[bit_index]) current += idle_weight[bit_index];
    return current;
  endfunction

  // driver transfer, one half with its drain held by the cascode
  function automatic real drain_current(real gate_source);
    real position;
    int  index;
    position = (gate_source - transfer_start) / transfer_step;
    if (position <= 0.0) return drain_current_table[0];
    if (position >= transfer_points - 1) return drain_current_table[transfer_points-1];
    index = $rtoi(position);
    return drain_current_table[index]
           + (drain_current_table[index+1] - drain_current_table[index]) * (position - index);
  endfunction

  // gate bias at which one half draws its idle current
  function automatic real gate_bias(real idle);
    real low;
    real high;
    real middle;
    low = transfer_start;
    high = transfer_start + transfer_step * (transfer_points - 1);
    repeat (32) begin
      middle = 0.5 * (low + high);
      if (drain_current(middle) < idle) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Each half takes half the differential gate swing. The primary carries half the difference
  // of the two drain currents, which is the fundamental of one half alone.
  function automatic real driver_fundamental(real gate_amplitude, real bias);
    real sum;
    real angle;
    sum = 0.0;
    for (int k = 0; k < ANGLES; k++) begin
      angle = 2.0 * PI * (k + 0.5) / ANGLES;
      sum += drain_current(bias + 0.5 * gate_amplitude * $cos(angle)) * $cos(angle);
    end
    return 2.0 * sum / ANGLES;
  endfunction

  // mean supply current of both halves, which rises with drive in class AB
  function automatic real driver_supply(real gate_amplitude, real bias);
    real sum;
    real angle;
    sum = 0.0;
    for (int k = 0; k < ANGLES; k++) begin
      angle = 2.0 * PI * (k + 0.5) / ANGLES;
      sum += drain_current(bias + 0.5 * gate_amplitude * $cos(angle));
    end
    return 2.0 * sum / ANGLES;
  endfunction

  // the driver's own phase shift against its gate swing, from its input capacitance and
  // cascode pole, which the quasi-static transfer does not carry
  function automatic real driver_phase(real gate_swing);
    return interpolate(DRIVER_AMPLITUDE, DRIVER_PHASE, driver_points, gate_swing);
  endfunction

  // input attenuator, coupling, gate tank and gate resistors, as a linear network
  function automatic real gate_amplitude(real available_dbm, logic attenuated, logic [4:0] trial_code);
    return input_gain_magnitude[attenuated][trial_code] * source_emf(available_dbm);
  endfunction

  // interstage, stack and match: output peak voltage against the primary's fundamental current
  function automatic real stack_output(real primary_current);
    return interpolate(STACK_DRIVE, STACK_OUTPUT, stack_points, primary_current);
  endfunction

  function automatic real stack_phase(real primary_current);
    return interpolate(STACK_DRIVE, STACK_PHASE, stack_points, primary_current);
  endfunction

  function automatic real stack_supply(real primary_current);
    return interpolate(STACK_DRIVE, STACK_SUPPLY, stack_points, primary_current);
  endfunction

  // detector law, from its input's peak amplitude
  function automatic real detector_law(real amplitude);
    return interpolate(DETECTOR_AMPLITUDE, DETECTOR_OUTPUT, detector_points, amplitude);
  endfunction

  function automatic real power_dbm(real peak);
    if (peak <= 0.0) return -200.0;
    return 10.0 * $log10(peak * peak / (2.0 * load_ohm) / 1e-3);
  endfunction

  // steady state, for analyses and checks of the timed model
  function automatic real steady_output_dbm(real available_dbm, logic [4:0] trial_code,
                                            logic attenuated);
    real bias;
    bias = gate_bias(dac_idle_current(trial_code));
    return power_dbm(stack_output(driver_fundamental(
        gate_amplitude(available_dbm, attenuated, trial_code), bias)));
  endfunction

  // available tone that gives an output level at a code, by bisection
  function automatic real steady_drive_dbm(real level_dbm, logic [4:0] trial_code);
    real low;
    real high;
    real middle;
    low = -60.0;
    high = 20.0;
    if (steady_output_dbm(high, trial_code, 1'b0) < level_dbm)
      $fatal(1, "erdrive_model: code %0d never reaches %.2f dBm", trial_code, level_dbm);
    repeat (50) begin
      middle = 0.5 * (low + high);
      if (steady_output_dbm(middle, trial_code, 1'b0) < level_dbm) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // gain at the tone less the gain 6.02 dB below it, which the calibration sets to zero
  function automatic real steady_flatness_db(real available_dbm, logic [4:0] trial_code);
    return steady_output_dbm(available_dbm, trial_code, 1'b0) - available_dbm
           - steady_output_dbm(available_dbm - 6.02, trial_code, 1'b0) + available_dbm - 6.02;
  endfunction

  function automatic real steady_phase_deg(real available_dbm, logic [4:0] trial_code);
    real bias;
    real swing;
    bias = gate_bias(dac_idle_current(trial_code));
    swing = gate_amplitude(available_dbm, 1'b0, trial_code);
    return input_gain_phase_deg[0][trial_code] + driver_phase(swing)
           + stack_phase(driver_fundamental(swing, bias));
  endfunction

  // both rails, with the detector path off as it is after calibration
  function automatic real steady_supply_mw(real available_dbm, logic [4:0] trial_code);
    real bias;
    real amplitude;
    bias = gate_bias(dac_idle_current(trial_code));
    amplitude = gate_amplitude(available_dbm, 1'b0, trial_code);
    return 1e3 * (vdd * (driver_supply(amplitude, bias) + bias_supply[trial_code])
                  + vpa * stack_supply(driver_fundamental(amplitude, bias)));
  endfunction

  // readings a and b when they have settled at a code: the attenuated drive through the
  // direct tap, and the direct drive through the attenuated tap
  function automatic real steady_reading(real available_dbm, logic [4:0] trial_code, logic which);
    real peak;
    if (which == 1'b0)
      peak = stack_output(driver_fundamental(gate_amplitude(available_dbm, 1'b1, trial_code),
                                             gate_bias(dac_idle_current(trial_code))));
    else
      peak = stack_output(driver_fundamental(gate_amplitude(available_dbm, 1'b0, trial_code),
                                             gate_bias(dac_idle_current(trial_code))));
    return detector_law(tap_gain[which] * peak);
  endfunction

  // decision that a settled comparison gives, 1 to clear the trial bit
  function automatic logic steady_decision(real available_dbm, logic [4:0] trial_code);
    real difference;
    difference = steady_reading(available_dbm, trial_code, 1'b0) + pedestal[0]
                 - steady_reading(available_dbm, trial_code, 1'b1) - pedestal[1];
    return comparator_sense * (difference + comparator_offset) > 0.0;
  endfunction

  // timed state
  real idle;
  real bias;
  real primary_current;
  real detector;
  real hold[0:1];
  logic sample_previous[0:1];

  function automatic real relax(real value, real target, real time_constant_ns);
    return target + (value - target) * $exp(-STEP_NS / time_constant_ns);
  endfunction

  initial begin : start
    string path;
    transfer_points = 0;
    driver_points = 0;
    stack_points = 0;
    detector_points = 0;
    comparator_offset = 0.0;
    if (!$value$plusargs("parameters=%s", path)) path = PARAMETER_FILE;
    load(path);
    if ($value$plusargs("comparator_offset=%f", comparator_offset))
      $display("erdrive_model: comparator offset %g V", comparator_offset);
    idle = dac_idle_current(5'd16);
    detector = detector_rest;
    hold[0] = detector_rest;
    hold[1] = detector_rest;
    sample_previous[0] = 1'b0;
    sample_previous[1] = 1'b0;
    cmp = 1'b0;
  end

  // analog state, advanced at a fixed step
  always begin
    #(STEP_NS);
    idle = relax(idle, dac_idle_current(code), bias_time_constant_ns);
    bias = gate_bias(idle);
    primary_current = driver_fundamental(gate_amplitude(tone_dbm, att_in, code), bias);
    pout_dbm = power_dbm(stack_output(primary_current));
    phase_deg = input_gain_phase_deg[att_in][code]
                + driver_phase(gate_amplitude(tone_dbm, att_in, code)) + stack_phase(primary_current);
    supply_mw = 1e3 * (vdd * (driver_supply(gate_amplitude(tone_dbm, att_in, code), bias)
                              + bias_supply[code])
                       + vpa * stack_supply(primary_current));
    if (det_en)
      detector = relax(detector, detector_law(tap_gain[att_tap] * stack_output(primary_current)),
                       detector_time_constant_ns);
    else
      detector = relax(detector, detector_rest, detector_time_constant_ns);
    foreach (sample_previous[channel]) begin
      if (channel == 0 ? sample_a : sample_b)
        hold[channel] = relax(hold[channel], detector, hold_time_constant_ns);
      else if (sample_previous[channel])
        hold[channel] += pedestal[channel];
      else
        hold[channel] += droop_per_ns[channel] * STEP_NS;
      sample_previous[channel] = channel == 0 ? sample_a : sample_b;
    end
  end

  // comparator, its output held in the SR latch until the next decision
  // The holds are read at the end of the decision time, as the StrongARM evaluates them behind
  // its RC latch delay. sample_b opens on the latch edge, so they carry both pedestals by then.
  always @(posedge latch) begin
    #(comparator_delay_ns);
    cmp = comparator_sense * (hold[0] - hold[1] + comparator_offset) > 0.0;
  end

endmodule
