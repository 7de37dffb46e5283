// TARQ channel model

`timescale 1ns / 1ps

module tarq_channel
  import tarq_model_pkg::*;
#(
    parameter int OTAS = 4
) (
    input  logic     clk,
    input  real      step_s,
    input  channel_t fit,
    input  real      vin,
    output real      v1,
    output real      v2,
    output real      vout,
    output real      i1
);

  real i2, i3, i4, follower_decay;

  // drive and damp v1
  // With three transconductors G1 takes vin against v1 and damps v1 itself.
  generate
    if (OTAS == 4) begin : four
      tarq_ota g1 (.clk, .step_s, .fit(fit.half), .inp(vin), .inn(0.0), .out(v1), .iout(i1));
      tarq_ota g4 (.clk, .step_s, .fit(fit.half), .inp(0.0), .inn(v1), .out(v1), .iout(i4));
    end else begin : three
      tarq_ota g1 (.clk, .step_s, .fit(fit.half), .inp(vin), .inn(v1), .out(v1), .iout(i1));
      assign i4 = 0.0;
    end
  endgenerate

  // close the gyrator
  tarq_ota g3 (.clk, .step_s, .fit(fit.full), .inp(0.0), .inn(v2), .out(v1), .iout(i3));
  tarq_ota g2 (.clk, .step_s, .fit(fit.full), .inp(v1), .inn(0.0), .out(v2), .iout(i2));

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    vout = 0.0;
  end

  // integrate C1 dv1/dt = I1 + I3 + I4 and C2 dv2/dt = I2, every current into its node
  always @(posedge clk) begin
    v1 <= v1 + step_s * (i1 + i3 + i4) / fit.c1_f;
    v2 <= v2 + step_s * i2 / fit.c2_f;
  end

  // follow v1 through one pole
  assign follower_decay = $exp(-2.0 * PI * fit.buffer_pole_hz * step_s);

  always @(posedge clk)
    vout <= fit.buffer_gain * v1 + follower_decay * (vout - fit.buffer_gain * v1);

endmodule
