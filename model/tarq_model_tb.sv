// TARQ model testbench

`timescale 1ns / 1ps

module tarq_model_tb;
  import tarq_model_pkg::*;

  localparam real STEP_S = 100e-9;

  logic clk;
  channel_t fit;
  real vin = 0.0;
  real v1_four, v2_four, vout_four, i1_four;
  real vout_three;
  // verilator lint_off UNUSEDSIGNAL
  real v1_three, v2_three, i1_three;
  // verilator lint_on UNUSEDSIGNAL

  // hold the stimulus, two gated tones and a pulse
  real tone_amp[2], tone_hz[2], tone_on[2], tone_off[2];
  real pulse_amp, pulse_on, pulse_width, stop_s;
  longint every;
  string params_path, out_path;
  int out_file;

  tarq_channel #(.OTAS(4)) four (
      .clk, .step_s(STEP_S), .fit, .vin,
      .v1(v1_four), .v2(v2_four), .vout(vout_four), .i1(i1_four));

  tarq_channel #(.OTAS(3)) three (
      .clk, .step_s(STEP_S), .fit, .vin,
      .v1(v1_three), .v2(v2_three), .vout(vout_three), .i1(i1_three));

  initial clk = 1'b0;
  always #(STEP_S * 0.5e9) clk = ~clk;

  function automatic real plusarg_real(string name, real default_value);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = default_value;
    return value;
  endfunction

  function automatic real stimulus(real t);
    real value = 0.0;
    for (int k = 0; k < 2; k++)
      if (t >= tone_on[k] && t <= tone_off[k])
        value += tone_amp[k] * $sin(2.0 * PI * tone_hz[k] * (t - tone_on[k]));
    if (t >= pulse_on && t < pulse_on + pulse_width) value += pulse_amp;
    return value;
  endfunction

  // read one "name value" line per parameter
  task automatic read_params(string path);
    int file, count, seen;
    string key;
    real value;
    string keys[$] = '{"half_isat_a", "half_slope_per_v", "half_shape", "half_offset_v",
                       "half_bias_a", "half_cm_per_v", "half_charge_inp_f_per_v", "half_charge_inn_f_per_v",
                       "half_gout_s", "half_pole_hz", "half_zero_hz",
                       "full_isat_a", "full_slope_per_v", "full_shape", "full_offset_v",
                       "full_bias_a", "full_cm_per_v", "full_charge_inp_f_per_v", "full_charge_inn_f_per_v",
                       "full_gout_s", "full_pole_hz", "full_zero_hz",
                       "c1_f", "c2_f", "buffer_gain", "buffer_pole_hz"};
    int index[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    seen = 0;
    forever begin
      count = $fscanf(file, " %s %f", key, value);
      if (count <= 0 && $feof(file)) break;
      if (count != 2) $fatal(1, "%s: unreadable line after %0d parameters", path, $countones(seen));
      index = keys.find_first_index(name) with (name == key);
      if (index.size() == 0) $fatal(1, "%s: unknown parameter %s", path, key);
      if (seen[index[0]]) $fatal(1, "%s: %s given twice", path, key);
      if (value != value) $fatal(1, "%s: %s is not a number", path, key);
      seen[index[0]] = 1'b1;
      case (key)
        "half_isat_a": fit.half.isat_a = value;
        "half_slope_per_v": fit.half.slope_per_v = value;
        "half_shape": fit.half.shape = value;
        "half_offset_v": fit.half.offset_v = value;
        "half_bias_a": fit.half.bias_a = value;
        "half_cm_per_v": fit.half.cm_per_v = value;
        "half_charge_inp_f_per_v": fit.half.charge_inp_f_per_v = value;
        "half_charge_inn_f_per_v": fit.half.charge_inn_f_per_v = value;
        "half_gout_s": fit.half.gout_s = value;
        "half_pole_hz": fit.half.pole_hz = value;
        "half_zero_hz": fit.half.zero_hz = value;
        "full_isat_a": fit.full.isat_a = value;
        "full_slope_per_v": fit.full.slope_per_v = value;
        "full_shape": fit.full.shape = value;
        "full_offset_v": fit.full.offset_v = value;
        "full_bias_a": fit.full.bias_a = value;
        "full_cm_per_v": fit.full.cm_per_v = value;
        "full_charge_inp_f_per_v": fit.full.charge_inp_f_per_v = value;
        "full_charge_inn_f_per_v": fit.full.charge_inn_f_per_v = value;
        "full_gout_s": fit.full.gout_s = value;
        "full_pole_hz": fit.full.pole_hz = value;
        "full_zero_hz": fit.full.zero_hz = value;
        "c1_f": fit.c1_f = value;
        "c2_f": fit.c2_f = value;
        "buffer_gain": fit.buffer_gain = value;
        "buffer_pole_hz": fit.buffer_pole_hz = value;
        default: ;
      endcase
    end
    $fclose(file);
    foreach (keys[k]) if (!seen[k]) $fatal(1, "%s: parameter %s is missing", path, keys[k]);
  endtask

  // refuse values the equations cannot take
  task automatic check_ota(string name, ota_t ota);
    if (!(ota.isat_a > 0.0 && ota.slope_per_v > 0.0 && ota.shape > -1.0 && ota.gout_s >= 0.0
          && ota.pole_hz > 0.0 && ota.zero_hz > 0.0))
      $fatal(1, "%s transconductor parameters out of range", name);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    read_params(params_path);
    check_ota("half", fit.half);
    check_ota("full", fit.full);
    if (!(fit.c1_f > 0.0 && fit.c2_f > 0.0 && fit.buffer_gain > 0.0 && fit.buffer_pole_hz > 0.0))
      $fatal(1, "capacitor or follower parameters out of range");

    tone_amp[0] = plusarg_real("tone1_v", 0.0);
    tone_hz[0] = plusarg_real("tone1_hz", 1e3);
    tone_on[0] = plusarg_real("tone1_on", 0.0);
    tone_off[0] = plusarg_real("tone1_off", 1e9);
    tone_amp[1] = plusarg_real("tone2_v", 0.0);
    tone_hz[1] = plusarg_real("tone2_hz", 105.0);
    tone_on[1] = plusarg_real("tone2_on", 0.0);
    tone_off[1] = plusarg_real("tone2_off", 1e9);
    pulse_amp = plusarg_real("pulse_v", 0.0);
    pulse_on = plusarg_real("pulse_on", 0.0);
    pulse_width = plusarg_real("pulse_width", 0.0);
    stop_s = plusarg_real("stop", 0.0);
    if (!$value$plusargs("every=%d", every)) every = 10;
    if (!(stop_s > 0.0 && every > 0)) $fatal(1, "+stop must be positive and +every at least 1");

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);
    $fdisplay(out_file, "time vin v1 v2 four three i1");

    // apply the input between clock edges, then log it with the outputs
    for (longint n = 0; n * STEP_S <= stop_s; n++) begin
      @(negedge clk);
      if (n % every == 0)
        $fdisplay(out_file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e", n * STEP_S, vin, v1_four, v2_four,
                  vout_four, vout_three, i1_four);
      if (vout_four != vout_four || vout_three != vout_three) $fatal(1, "model output is not a number");
      vin = stimulus((n + 1) * STEP_S);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
