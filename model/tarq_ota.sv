// TARQ transconductor model

`timescale 1ns / 1ps

module tarq_ota
  import tarq_model_pkg::*;
(
    input  logic clk,
    input  real  step_s,
    input  ota_t fit,
    input  real  inp,
    input  real  inn,
    input  real  out,
    output real  iout
);

  real x, static_a, lag_a, decay, direct, inp_sq, inn_sq, steer, charge_a;

  // saturate as the characteristic fitted to the DC sweep
  // The argument is clipped where the curve is flat, to keep cosh finite. Inputs are
  // taken against vsg, so the common mode scales the curve as the single-input sweep showed.
  always_comb begin
    x = fit.slope_per_v * (inp - inn - fit.offset_v);
    if (x > 40.0) x = 40.0;
    if (x < -40.0) x = -40.0;
    static_a = (fit.bias_a + fit.isat_a * $sinh(x) / (fit.shape + $cosh(x)))
               * (1.0 + fit.cm_per_v * (inp + inn) / 2.0);
  end

  // pass the mirror doublet (1 + s/wz) / (1 + s/wp)
  // The pole is discretised exactly for a current held over one step.
  always_comb begin
    decay = $exp(-2.0 * PI * fit.pole_hz * step_s);
    direct = fit.pole_hz / fit.zero_hz;
  end

  initial lag_a = 0.0;

  always @(posedge clk) lag_a <= static_a + decay * (lag_a - static_a);

  // add the charge that a driven input sends to the output
  // Each input's gate charge reaches the mirror as d(q v^2)/dt, fitted to the tone run, which
  // gives the even harmonics that grow with frequency. The pair steers it as it steers the
  // signal, so it is scaled by the curve's slope over its slope at zero, which is 1 for a
  // small input and falls to 0 when a large input switches the pair over.
  always_comb
    steer = (fit.shape + 1.0) * (fit.shape * $cosh(x) + 1.0) / ((fit.shape + $cosh(x)) * (fit.shape + $cosh(x)));

  initial begin
    inp_sq = 0.0;
    inn_sq = 0.0;
  end

  always @(posedge clk) begin
    inp_sq <= inp * inp;
    inn_sq <= inn * inn;
  end

  always_comb
    charge_a = steer * (fit.charge_inp_f_per_v * (inp * inp - inp_sq)
                        + fit.charge_inn_f_per_v * (inn * inn - inn_sq)) / step_s;

  assign iout = direct * static_a + (1.0 - direct) * lag_a + charge_a - fit.gout_s * out;

endmodule
