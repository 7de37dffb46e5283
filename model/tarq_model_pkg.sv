// TARQ model parameters

`timescale 1ns / 1ps

package tarq_model_pkg;

  // one transconductor size, fitted to its block runs
  typedef struct {
    real isat_a;       // saturated output current
    real slope_per_v;  // a in sinh(a x) / (b + cosh(a x))
    real shape;        // b
    real offset_v;     // input offset
    real bias_a;       // I0, the mean of the two saturated levels
    real cm_per_v;     // relative change of the curve per volt of input common mode
    real charge_inp_f_per_v;  // q of the charge q vp^2 that inp sends to the output
    real charge_inn_f_per_v;  // q of the charge q vn^2 that inn sends to the output
    real gout_s;       // output conductance
    real pole_hz;      // mirror pole
    real zero_hz;      // mirror zero
  } ota_t;

  typedef struct {
    ota_t half;           // G1 and G4
    ota_t full;           // G2 and G3
    real  c1_f;            // v1 against vsg
    real  c2_f;            // v2 against vsg
    real  buffer_gain;
    real  buffer_pole_hz;
  } channel_t;

  localparam real PI = 3.14159265358979;

endpackage
