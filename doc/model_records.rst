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

These are the parameters of the model bench run at tt on revision 3aa25e6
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

``make model-stress`` ran on revision 631bd15. The tone is the specification's
50 mV at 1 kHz, and the blocker at 105 Hz starts at 10 ms. The rise is the
largest reading of the 1 kHz component in dB over its value for the tone
alone, and the recovery is counted in 1 kHz cycles, both read as the stress
row reads them.

.. list-table::
   :header-rows: 1

   * - Blocker
     - Length
     - Four: rise (dB)
     - Four: recovery (cycles)
     - Three: rise (dB)
     - Three: recovery (cycles)
   * - 400 mV (specification)
     - 38.1 ms (4 cycles)
     - -5.87
     - 1.8
     - +0.64
     - 2.4
   * - 400 mV
     - 2 s
     - -5.82
     - 1.9
     - +0.64
     - 2.5
   * - 100 mV
     - 38.1 ms
     - -1.26
     - 1.3
     - -0.19
     - 0.9
   * - 200 mV
     - 38.1 ms
     - -3.82
     - 1.8
     - -1.03
     - 1.9
   * - 700 mV
     - 38.1 ms
     - -4.71
     - 1.7
     - +4.13
     - 2.3
   * - 1 V
     - 38.1 ms
     - -4.13
     - 1.7
     - +5.05
     - 3.0

With four transconductors the 1 kHz component falls while the blocker is on,
at every amplitude and over the whole 2 s record. With three, it rises above
the tone's own level: by 0.64 dB at the specification's 400 mV, by 4.1 dB at
700 mV and by 5.1 dB at 1 V, which misses the specification's 1 dB. At tt the
three-transconductor channel meets the stress row at 400 mV with only 0.36 dB
to spare, and at slow_cold and fast_hot it misses it (table below).

The same ``make model-stress`` ran one transistor check of that comparison,
``signoff sim bench/records.toml stress3 --corner tt``, on a copy of the core
wired with three transconductors (schematic, not a mode of the product). It
reads a rise of +0.64 dB and a recovery of 2.5 cycles, against +0.64 dB and 2.4
cycles from the model. The stress bench on the extracted four-transconductor
core at tt reads -5.95 dB and 1.8 cycles (``signoff sim signoff/tarq.toml
stress --corner tt`` on revision 631bd15), against -5.87 dB and 1.8 cycles from
the model.

``make model-stress`` now fits the model and runs the specification's stress
input at each corner, and runs the three-transconductor copy on transistors
there too. The copy takes the core's capacitors (C2 was left at 10.0 pF in
the earlier runs) and its filtered pair wells. On revision 8a24af1, with the
drawn blocks extracted and the copy on its schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Four, model (dB, cycles)
     - Three, model (dB, cycles)
     - Three, transistors (dB, cycles)
   * - tt
     - -5.62, 1.7
     - +0.61, 2.3
     - +0.59, 2.4
   * - slow_cold
     - -4.85, 1.5
     - +2.69, 1.5
     - +2.74, 2.1
   * - fast_hot
     - -5.34, 1.7
     - +1.89, 2.3
     - +2.00, 1.7

The three-transconductor channel meets the stress row only at tt. At
slow_cold and fast_hot it rises 1.9 dB to 2.7 dB, over the specification's
1 dB, on the model and on transistors alike, while the four-transconductor
channel falls by at least 4.8 dB at every corner. The 2 s records of the same
runs read the same rises within 0.05 dB.

THD records
-----------

``make model-thd`` ran on revision 631bd15, with tones at half, once and twice
the model's centre of 981.1 Hz. THD is read over ten whole periods after 30 ms.

.. list-table::
   :header-rows: 1

   * - Tone
     - Four: 1 % THD at
     - Three: 1 % THD at
   * - 491 Hz
     - 46.1 mV
     - 52.4 mV
   * - 981 Hz
     - 116.8 mV
     - 121.4 mV
   * - 1962 Hz
     - 78.4 mV
     - 83.3 mV

At the centre the model reaches 1 % THD at 116.8 mV peak, where the distortion
search on the extracted transistors at tt reads 108.8 mV (sign-off run of
revision b1c7ddc). Below 20 mV the model's THD settles near 0.003 % at the
centre. This floor is the second harmonic of the fitted offsets, which grows
with the amplitude as the fundamental does.
