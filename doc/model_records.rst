Real-number model and its long records
=======================================

The model in model/ is the channel written as its equations in SystemVerilog
and compiled with Verilator. Every voltage is taken against vsg:

    C1 dv1/dt = I1(vin) - I4(v1) - I3(v2)
    C2 dv2/dt = I2(v1)

Each transconductor (model/tarq_ota.sv) delivers

    I = [I0 + Isat sinh(a x) / (b + cosh(a x))] (1 + k vcm),  x = vd - Vos

through its mirror doublet (1 + s/wz) / (1 + s/wp), with vcm the mean of its
two inputs, and adds

    d(qp vp^2 + qn vn^2) / dt - gout vout

where vp and vn are its inputs against vsg: the charge that each driven input
sends to the output, which gives even harmonics that grow with frequency. The output follower is a
gain with one pole. The model steps at 100 ns with explicit Euler for the two
capacitors, and each pole is discretised exactly. The fastest pole that the
fit finds is the mirror pole of G2 and G3, near 170 kHz (1 us), which the step
resolves tenfold. With
G2 = G3 = G, G1 = G4 = G/2 and no parasitics, the model gives 1000.09 Hz,
Q 2.002 and +0.01 dB for a G/2πC of 1000 Hz (tests/test_model.py).

The model bench (``signoff sim signoff/tarq.toml model --corner CORNER``) fits
every parameter at the corner from runs that it makes itself, with nothing
cached between runs:

- bench/gm.sp gives the DC sweep, the held-output sweep, the AC response and a
  1 kHz tone run of both transconductor sizes (extraction of the drawn
  transconductor and tail array, code 8). The characteristic above is fitted
  to the whole ±250 mV differential sweep; k is fitted to a sweep that drives
  one input with the other on vsg, as in the filter; gout is the slope of the
  held-output sweep; the pole and zero come from the AC response; and qp and
  qn are the sin(2wt) part of the output current when a 20 mV tone drives inp
  alone or inn alone.
- bench/cap.sp drives v1 and v2 of the extracted core in turn at code 8 and
  reads C1 and C2 from the imaginary part of each node's admittance at 1 kHz.
  G4's own doublet is taken out of C1, because the model carries it already.
  The same run gives the follower's gain and pole with its 1 pF load.
- bench/ac.sp gives the transistors' centre at code 8, the figure that
  model_agreement compares.

You can also choose the three-transconductor wiring of the same model, in which
G1 takes vin against v1 and no G4 is present. It is kept for comparison only.

Fit at tt
---------

These are the parameters of the model bench run at tt on revision 92720c2
(``signoff sim signoff/tarq.toml model --corner tt``), on the extracted
transconductor and tail array.

.. list-table::
   :header-rows: 1

   * - Parameter
     - G1 and G4
     - G2 and G3
   * - G = Isat a / (1 + b)
     - 32.17 nS
     - 63.65 nS
   * - Isat
     - 2.926 nA
     - 5.857 nA
   * - a
     - 33.05 /V
     - 32.68 /V
   * - b
     - 2.006
     - 2.007
   * - Vos
     - -0.044 mV
     - 0.007 mV
   * - k
     - -2.60 %/V
     - -2.81 %/V
   * - qp and qn
     - -685 fF/V and +319 fF/V
     - -906 fF/V and +527 fF/V
   * - gout
     - 0.019 nS
     - 0.036 nS
   * - mirror pole and zero
     - 80 kHz and 141 kHz
     - 174 kHz and 325 kHz

C1 is 10.32 pF and C2 10.75 pF, and the follower has a gain of 0.99962 and
its pole at 37.8 kHz. The curve fits the DC sweep to 0.033 % and 0.034 % of
Isat (rms). The model then gives f0 963.29 Hz, Q 1.953 and +0.066 dB, against
964.53 Hz, Q 1.951 and +0.053 dB on the drawn channel's extraction, so the
model's centre is 0.13 % low. With the schematic transconductor and tail array
(their layout keys taken out) the fit gave the same G, Isat and b within
0.03 %, and a mirror pole of 107 kHz (half) and 158 kHz (full).

Stress records
--------------

The steps of ``make model-stress`` fitted the model at tt, slow_cold and fast_hot and ran
its stress records there on revision 92720c2, and the three-transconductor copy on
transistors (``signoff sim bench/records.toml stress3``) on revision 449496b,
whose circuits and layouts are the same. The tone is the
specification's 50 mV at 1 kHz, and the blocker at 105 Hz starts at 10 ms. The
rise is the largest reading of the 1 kHz component in dB over its value for
the tone alone, and the recovery is counted in 1 kHz cycles, both read as the
stress row reads them. The copy takes the core's capacitors and filtered pair
wells and drops G4 (schematic, not a mode of the product).

.. list-table::
   :header-rows: 1

   * - Corner
     - Four, model (dB, cycles)
     - Three, model (dB, cycles)
     - Three, transistors (dB, cycles)
   * - tt
     - -5.63, 1.7
     - +0.68, 2.3
     - +0.53, 2.2
   * - slow_cold
     - -4.87, 1.5
     - +2.57, 1.6
     - +2.61, 2.2
   * - fast_hot
     - -5.32, 1.7
     - +1.78, 2.2
     - +1.71, 1.3

The three-transconductor channel meets the stress row only at tt. At
slow_cold and fast_hot it rises 1.7 dB to 2.6 dB, over the specification's
1 dB, on the model and on transistors alike, while the four-transconductor
channel falls by at least 4.8 dB at every corner.

The model's other records at tt:

.. list-table::
   :header-rows: 1

   * - Blocker
     - Length
     - Four: rise (dB)
     - Four: recovery (cycles)
     - Three: rise (dB)
     - Three: recovery (cycles)
   * - 400 mV
     - 2 s
     - -5.56
     - 1.9
     - +0.68
     - 2.4
   * - 100 mV
     - 38.1 ms
     - -1.19
     - 1.3
     - -0.23
     - 1.1
   * - 200 mV
     - 38.1 ms
     - -3.65
     - 1.7
     - -1.11
     - 1.9
   * - 700 mV
     - 38.1 ms
     - -4.47
     - 1.7
     - +4.38
     - 2.3
   * - 1 V
     - 38.1 ms
     - -3.88
     - 1.7
     - +5.07
     - 2.0

With four transconductors the 1 kHz component falls while the blocker is on,
at every amplitude and over the whole 2 s record. With three, it rises above
the tone's own level by 4.4 dB at 700 mV and 5.1 dB at 1 V. The 2 s records at
slow_cold and fast_hot read the 38.1 ms rises within 0.25 dB.

THD records
-----------

The step of ``make model-thd`` ran on the same fit at tt, with tones at half, once and
twice the model's centre of 963.3 Hz. THD is read over ten whole periods after
30 ms.

.. list-table::
   :header-rows: 1

   * - Tone
     - Four: 1 % THD at
     - Three: 1 % THD at
   * - 482 Hz
     - 41.5 mV
     - 47.1 mV
   * - 963 Hz
     - 109.9 mV
     - 119.0 mV
   * - 1927 Hz
     - 68.1 mV
     - 72.0 mV

Distortion below 1 %
--------------------

Before the charge term the model read 0.0073 % THD at 20 mV at the centre, and
after it took the common-mode term alone 0.011 %, against 0.13 % on the
transistors. One transistor run (``signoff sim bench/records.toml nodes
--corner tt``, revision 449496b, blocks extracted) reads each node at the
centre (964.7 Hz):

.. list-table::
   :header-rows: 1

   * - Tone
     - v1: THD, H2, H3 (%)
     - vout: THD (%)
     - model: THD (%)
   * - 20 mV
     - 0.133, 0.132, 0.010
     - 0.135
     - 0.120
   * - 34 mV
     - 0.227, 0.221, 0.053
     - 0.231
     - 0.21
   * - 59 mV
     - 0.423, 0.385, 0.165
     - 0.428
     - 0.35

v1 and vout agree within 0.006 %, so the output follower adds almost nothing,
and with vsg held by an ideal source the earlier run on the block-drawn core
read the same THD, so the signal ground's ripple is not the cause either. The
distortion is the second harmonic, and it comes from the transconductors
driven from one input, as each is in the filter. Driven that way, a
transconductor's DC curve carries an even part that the common-mode term k
holds (0.04 % of the fundamental at 20 mV), but at the centre G1 and G4 see the
same signal on opposite inputs and their DC even parts cancel. What does not
cancel grows with frequency: a hand run of one transconductor driven at 20 mV
read a second harmonic of 0.022 % (inp) and 0.028 % (inn) at 10 Hz, but
0.27 % (inp) and 0.13 % (inn) at 1 kHz. It is the charge that the pair's and
diffusors' gates send to the mirror and the tail, d(q v^2)/dt, which the model
now carries with qp and qn from the gm bench's tone run, steered through the
pair as the signal is. The model's figures in the table are read from the
THD record above, interpolated between its amplitudes. The gap that stays is
10 % of the transistors' THD at 20 mV, 8 % at 34 mV and 17 % at 59 mV, where
the third harmonic grows.
