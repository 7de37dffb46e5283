TARQ subthreshold bandpass channel
==================================

TARQ is one channel of a gm-C bandpass filter for the always-on acoustic front
end of a speech wake-up chip. It has a 1 kHz centre, a Q of 2 and unity peak
gain, draws 70 nA from 1.2 V, and is built from sg13_lv devices in IHP SG13G2
for 1.08 V to 1.32 V and 0 °C to 70 °C. Its distinguishing property is that it
stays damped under an input far beyond its linear range: when a large tone
saturates the input transconductor, the gain falls and Q stays where it was.

The channel follows the four-transconductor RLC prototype. G1 turns the input
into a current into v1, G4 alone damps v1, and G2 with G3 form a gyrator that
makes C2 look like an inductor. Every voltage is taken against the signal
ground vsg:

    C1 s v1 = G1 vin - G4 v1 - G3 v2
    C2 s v2 = G2 v1

With G2 = G3 = G, G1 = G4 = G/2 and C1 = C2 = C, the centre is f0 = G / 2πC,
Q = G / G4 = 2 and the peak gain is G1 / G4 = 1. Because G1 sees only the
input, its saturation cannot reach the damping.

Block diagram
-------------

::

                   +-------------------- tarq_core ----------------------+
    vin o--[10k]---|-> G1(+vin, -vsg) ---------+                        |
                   |   G4(+vsg, -v1)  ---------+--> v1 --+--------------|--> tarq_buf --o vout (1 pF)
                   |   G3(+vsg, -v2)  ---------+         |              |
                   |   G2(+v1, -vsg)  --> v2             |              |
                   |   C1 from v1 to vsg, C2 from v2 to vsg             |
                   +---------^-----------------------------^------------+
    iptat o----[tarq_bias: 40 fixed legs, 4 trim groups]   [tarq_vsg: rhigh at 0.4 vdd, two-stage follower]--o vsg
    trim3..0 o--'

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tarq_core
     - four transconductors (tarq_gm), their tail array (tarq_tails), C1 of
       10.0 pF and C2 of 10.5 pF in cap_cmim
   * - tarq_gm
     - subthreshold PMOS pair with two diffusors at half its W/L between the
       sources, split tails and a cascoded NMOS mirror
   * - tarq_tails
     - the eight tails as single 0.5 µm by 10 µm PMOS fingers, six a side for
       G1 and G4 and twelve a side for G2 and G3, in a 12 by 6 array inside a
       ring of 40 dummy fingers
   * - tarq_bias
     - PMOS reference for the PTAT current: 40 fixed legs and four binary trim
       groups of unit legs (tarq_trim_leg) in one 11 by 5 array with every
       group's centroid on its centre, each group switched in its drains by a
       thick-oxide PMOS (tarq_trim_switch)
   * - tarq_vsg
     - rhigh divider at 0.4 vdd with 73 pF of MIM on its tap, and a two-stage
       Miller follower that holds vsg
   * - tarq_buf
     - follower OTA that drives vout into the 1 pF next stage, its input pair
       in a well of its own on the tail

Each transconductor gives Iout = Ib sinh(x) / (2 + cosh(x)) with x = κ Vd / UT,
so G = κ Ib / 3UT. The diffusors cancel the cubic term and need no DC drop. All
tails mirror one PTAT reference, so G1 and G4 carry half the current of G2 and
G3 by unit count, and G, and with it f0, stays nearly flat over temperature.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 V to 1.32 V
   * - vss
     - ground
     - 0 V
   * - vin
     - input
     - signal centred on vsg, from a source of up to 10 kΩ
   * - vout
     - output
     - filtered signal, buffered, to be read against vsg, 1 pF load
   * - vsg
     - output
     - signal ground at 0.4 vdd, the reference of vin and vout
   * - iptat
     - input
     - bias node, sink 11.46 nA · T / 300.15 K from it to vss
   * - trim3 to trim0
     - input
     - centre-frequency code at static CMOS levels, 1000 (8) untrimmed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - °C
   * - PTAT current at iptat
     - 10.4
     - 11.46
     - 13.1
     - nA
   * - Source resistance at vin
     -
     - 10
     -
     - kΩ
   * - Load on vout
     -
     - 1
     -
     - pF

The PTAT current is 11.46 nA · T / 300.15 K, which the figures above give at
0 °C, 27 °C and 70 °C. Every figure in this datasheet was simulated with that
current drawn by an ideal source in the testbench.

.. include:: characteristics.rst

Unless a figure names another run, every figure in this datasheet comes from
that sign-off run, on transistors with every block simulated from its
extraction, and a figure of the real-number model says so.

The characteristics come from the sign-off run named above the first table
(``signoff run signoff/tarq.toml``), on transistors at three corners:
tt (1.2 V, 27 °C), slow_cold (ss, 1.08 V, 0 °C, high resistance and
capacitance) and fast_hot (ff, 1.32 V, 70 °C, low resistance and capacitance).
"Extracted" means that the channel was simulated from Magic's extraction of
its drawn layout, blocks and wiring between them together, where a bench holds
the whole channel. A bench that splits the channel into its blocks simulates
each block's extraction, wired by the channel's schematic. The model's fit
reads the extraction of the drawn transconductor and tail array. Where a row has mismatch samples (Q and ground_q, 20
fixed-seed samples a corner), Typ is the mean of the tt samples. The stability
rows are judged at codes 0, 8 and 15, and Typ is their figure at code 8.
f0_trimmed is read at the code chosen for the corner (see Trimming one part),
and every other row runs at code 8.

The rows are these. f0_trimmed is the centre after trim, q and peak_gain the
small-signal Q and peak gain from vin to vout, noise the output noise from
100 Hz to 10 kHz, thd_amplitude the input peak at which the output reaches
1 % THD at the filter's own centre, stress_rise and stress_recovery the stress
figures described under Large inputs, supply_current the current at 1.2 V and
27 °C without the PTAT current, trim_leakage the largest off-switch leakage
over the LSB leg current at 70 °C, function_typical and function the gain of a
20 mV tone after power-up, vsg_stability and buffer_stability the phase
margins of the two followers, and model_agreement the centre of the
real-number model against the transistors. ground_q, ground_peak_gain and
function_late_bias are described under Signal ground and PTAT bias input.

Mismatch
--------

The spread table above gives f0, Q, peak gain and the output offset (vout
against vsg at the operating point) over the 20 mismatch samples of the ac
bench at each corner, untrimmed at code 8. The untrimmed f0 has a sigma of
about 14 Hz (1.5 %), which trim takes out for each part. Q and the peak gain
are not trimmed, so their spread is what you get: the peak gain has a sigma of
0.30 dB to 0.38 dB, and Q lies within 1.85 to 2.08 over the 60 samples. With
the source on a quiet 0.4 vdd (row ground_q) it lies within 1.87 to 2.10,
against the specification's 1.7 to 2.3. The output offset has a sigma of
2.0 mV to 2.3 mV and stays within -4.9 mV to +4.8 mV over the 60 samples, as
before the core's matching was redrawn (1.7 mV to 2.4 mV over the runs of
earlier revisions, which 20 samples a corner do not tell apart). The nominal
offset is at most 0.57 mV (at fast_hot). Over 200 samples at tt and slow_cold (``make
mismatch``) the spreads are those of the table in the design notes.

Signal ground
-------------

vsg sits at 0.4 vdd, set by a divider of five rhigh segments (13 nA at 1.2 V)
and driven by a two-stage follower with a Miller capacitor and nulling
resistor. Both filter capacitors return to vsg, so their signal current flows
into it, and the follower must hold vsg stiff at audio frequencies. The ground
bench drives vin from a quiet 0.4 vdd instead of from vsg and reads how far vsg
moves per volt of input at 1 kHz: 17.1 mV/V at tt, 16.9 mV/V at slow_cold and
18.6 mV/V at fast_hot. You should read vout against vsg, because
noise and ripple on vsg are common to vin, v1, v2 and vout. A source referred
to a quiet 0.4 vdd, as a shared preamplifier would be, sees the same filter
(rows ground_q and ground_peak_gain). Do not load vsg with more than the next
stage's reference input. vsg has no load capacitor, and its phase margin (row
vsg_stability, at least 71.7 degrees at codes 0, 8 and 15 at every corner) was
shown with the channel's own load only.

Supply ripple reaches vsg only through the divider's tap, which 73 pF of MIM
filters with a corner near 100 Hz. The core's pair wells sit on a copy of vdd
that one tail finger and 4 pF filter, and the output follower's pair has its
well on its own tail, because a gate over a well on vdd couples supply ripple
into v1 and v2 through its gate-to-well capacitance. The supply bench puts
10 mV on vdd with no tone and reads the ripple at vout against vsg:

.. list-table::
   :header-rows: 1

   * - Source
     - 100 Hz
     - 1 kHz
     - 10 kHz
     - Row at 1 kHz
   * - on vsg
     - 57.4
     - 43.2
     - 34.2
     - supply_rejection, at least 30 dB
   * - on a quiet 0.4 vdd
     - 35.1
     - 23.3
     - 35.2
     - supply_rejection_quiet, at least 20 dB

Each entry is the worst rejection in dB over tt, slow_cold and fast_hot in the
sign-off run of the revision named in the README, with every block extracted.
Before the tap filter and the wells, the rejection at 1 kHz was 32 dB to 34 dB
with the source on vsg and 7.6 dB to 8.8 dB from a quiet source.

The filtered tap slows power-up. Its time constant is about 2.4 ms at
slow_cold, so vsg reaches its final level within 0.01 % about 24 ms after the
supply ramp, while the filter already passes a tone within 1.5 dB in the
function rows' window from 20 ms to 30 ms.

Supply current
--------------

The idle bench reads the current of each block from a transient after 15 ms
of settling, at code 8 and without signal. The bias column is the PTAT
current that the bias diode carries, which the total leaves out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Signal ground (nA)
     - Core (nA)
     - Output follower (nA)
     - Total without PTAT (nA)
     - Bias, PTAT (nA)
   * - tt
     - 36.9
     - 17.6
     - 15.6
     - 70.1
     - 11.5
   * - slow_cold
     - 30.4
     - 16.0
     - 14.2
     - 60.6
     - 10.4
   * - fast_hot
     - 48.8
     - 20.4
     - 18.0
     - 87.3
     - 13.1

These figures come from ``signoff sim signoff/tarq.toml idle --corner
tt,slow_cold,fast_hot`` on the clean clone of revision 23150df, with every
block extracted. The
signal ground's share rises at fast_hot, because the rhigh divider's current
follows the resistor's -2300 ppm/K and its bcs corner.

Trimming one part
-----------------

A set trim bit removes its group of reference legs, so a higher code gives
more current and a higher f0, which goes as 1 / (55 - code). Code 8 is the
untrimmed centre (964.5 Hz at tt). The span runs from about -14 % (code 0) to
+17 % (code 15) about code 8, in monotonic steps of 1.8 % to 2.5 %, and one
code scales every current together,
so Q and the peak gain do not move with the code. To trim one part:

1. Hold the part at 27 °C and 1.2 V with its PTAT current applied.
2. Measure f0 at code 8 with a small tone sweep read against vsg.
3. Step the code towards 1 kHz, one code per 1.8 % to 2.5 % of error, and
   measure again.
4. Keep the code whose f0 lies nearest 1 kHz, and hold it on the trim pins
   over supply and temperature.

The trim bench does exactly this for each process corner's nominal device and
gives codes 10 (tt), 14 (slow_cold) and 5 (fast_hot) (sign-off run of the
revision named in the README). With 34 fixed legs and 10 nA the codes were 10,
13 and 5, and the span -16 % to +20 % in steps of 2.1 % to 2.8 %. The held centre stays
within the specification's 5 % over supply and temperature (row f0_trimmed).
Each off switch leaks under 1.2 % of an LSB leg at 70 °C (row trim_leakage).

PTAT bias input
---------------

iptat is the common gate of every current source in the channel. The PTAT
generator of the chip sinks 11.46 nA · T / 300.15 K from it. Because G = κ Ib / 3UT,
a current proportional to absolute temperature holds G, and so f0, nearly
constant over temperature. TARQ has no start-up circuit of its own: it is
biased once the PTAT current flows. The channel leaves its unbiased state
when the current arrives after the supply (row function_late_bias, PTAT 1 ms
late).

Large inputs
------------

The stress input is 50 mV at 1 kHz, joined at 10 ms by four cycles of 400 mV
at 105 Hz, centred on vsg and driven through 10 kΩ. The 1 kHz output
component is read by a least-squares fit of a constant, 1 kHz and 105 Hz over
a 2 ms window stepped by 0.1 ms. While the blocker saturates G1, the 1 kHz
component falls (a negative stress_rise), because G1's current is spent on the
blocker and G4 keeps damping v1. It returns within 1 dB of its level alone
within two 1 kHz cycles after the blocker ends (stress_recovery).

Note that the 2 ms window cannot part 1 kHz from the 9th and 10th harmonics of
105 Hz (945 Hz and 1050 Hz), which the saturated G1 makes. With the blocker
alone the detector reads up to -10 dB of the tone's level as 1 kHz. The rise
therefore reads high, on the safe side for a maximum, and its margin is larger
than the table shows.

Real-number model
-----------------

The SystemVerilog model in model/ holds four saturating transconductors and
the two capacitors, with the output follower as one pole. The model bench
fits every parameter at the corner from runs it makes itself: the
transconductor bench for both sizes, and the capacitance of v1 and v2 against
vsg on the extracted core. Its centre lies 0.13 % (tt), 0.13 % (slow_cold) and
0.27 % (fast_hot) below the transistors' (row model_agreement). Each
transconductor also carries the common-mode term and the input charge that a
transconductor driven from one input shows, so that the model's THD at the
centre lies within 17 % of the transistors' from 20 mV to 59 mV. The model carries the records that are
too long for sign-off, such as full THD sweeps and long two-tone inputs (``make
model-stress``, ``make model-thd``). Their results are in the document on the
real-number model and its long records. You can also run the model with three
transconductors, where G1 takes vin against v1 and no G4 is present. That
wiring is not a mode of the product, and it is kept to show what the fourth
transconductor buys.

Layout
------

Every block is drawn by its own script in layout/ from the kit's device
generators (``make layout``), and each passes its own sign-off configuration
with zero DRC errors, an LVS match and one row on the block alone. The channel
is one macro, drawn by layout/tarq.tcl, which places the four blocks, wires
them and rings them with vdd outside and vss inside. Its configuration
(signoff/tarq_channel.toml) adds the LEF check and one row on the channel's
own extraction: a 20 mV tone at 1 kHz passes within 1.5 dB after power-up at
tt, slow_cold and fast_hot.

.. image:: tarq.png

The macro is 480 µm by 400 µm (192,000 µm²). Its abstract is
build/layout/tarq.lef, which Magic writes (``make layout``): class BLOCK, each
pin on its metal, and obstructions over the rest on every metal layer. The pins
are below, with positions from the macro's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Position (µm)
     - Use
   * - vdd
     - Metal5 and Metal4
     - outer ring, 3 µm wide, on all four edges
     - supply, strap from any side
   * - vss
     - Metal5 and Metal4
     - inner ring, 3 µm wide, 5 µm in from every edge
     - ground, strap from any side
   * - vin
     - Metal3
     - left edge, y = 223.0
     - analog input, against vsg
   * - vout
     - Metal3
     - left edge, y = 62.0
     - analog output, against vsg
   * - vsg
     - Metal4
     - bottom edge, x = 320.0
     - signal ground out, for the next stage's reference only
   * - iptat
     - Metal4
     - bottom edge, x = 332.0
     - PTAT current input
   * - trim3 to trim0
     - Metal3
     - right edge, y = 79.6, 68.8, 58.0 and 47.2
     - static trim code, each with an antenna diode beside its pin

vin enters on the left straight into the core's G1, with vss running 2.8 µm
below it, and v1 drops from the core to the output follower inside the
macro's left channel. vin and vout leave on the left edge 161 µm apart, with the
core and the follower between them, and the trim pins are on the right edge
next to the bias, away from vin, v1 and v2. The core sits above the wiring
channel that carries iptat, vdd and vsg between the blocks, and the signal
ground sits beside it, turned so that its supply, bias and output face that
channel.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Matching
   * - tarq_core
     - 58,802
     - places tarq_gm four times in one row and tarq_tails below them; C1 and
       C2 in a 4 by 4 common-centroid array of cap_cmim units inside a ring of
       dummy units on vsg, with equal joining-strip capacitance to vsg; a
       substrate guard ring, fill exclusion over the pairs, tails and
       capacitors, and an antenna diode on vsg
   * - tarq_gm
     - 819
     - the input pair and its diffusors M3 M1 M2 M2 M1 M4 between end
       dummies in one well, turned so that no metal crosses a pair gate
   * - tarq_tails
     - 13,873
     - every side of every transconductor in edge-adjacent and inner rows at
       equal mean and mean square distance from the centre, inside a ring
       of dummies, each track pair shielded by vdd
   * - tarq_bias
     - 6,603
     - 49 unit legs in a 7 by 7 grid inside a ring of 32 dummy legs, every
       trim group's centroid on the fixed legs' centroid, the thick-oxide
       switches beside the array
   * - tarq_vsg
     - 54,913
     - the five divider segments in one row between two dummy segments, the
       input pair A B B A, the mirror sides and the sink side by side
   * - tarq_buf
     - 16,468
     - the input pair A B B A in the tail's well, the mirror stacks side by
       side, the two degeneration resistors side by side in one orientation

The areas are those that the sign-off run prints (the blocks' bounding boxes).
C2's units are 5 % taller than C1's, because the output follower's gate and
the wiring load v1 more than v2, and with equal units the nominal Q on the
extraction was 2.04.

.. image:: tarq_core.png

Changes from the 2 µm original
------------------------------

TARQ carries the four-transconductor bandpass of the paper on subthreshold
CMOS bandpass filters that compares the three- and four-transconductor RLC
prototypes (its design and chip sections). That filter was built in a 2 µm
process on ±1.25 V with 3.2 pF capacitors and tails of 1.25 nA and 2.5 nA.
The figures given as reasons below are schematic runs made when each change
was made, and the design notes give each with its run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - Single 1.08 V to 1.32 V supply, signal ground at 0.4 vdd
     - The chip has one supply. 0.4 vdd leaves headroom for the PMOS pairs'
       tails above the input and for the NMOS mirrors below the outputs at
       slow_cold, 1.08 V.
   * - C1 = 10 pF and C2 = 10.5 pF of cap_cmim (3.2 pF before)
     - Output noise falls with C. 10 pF meets the specification's noise limit
       with margin and brings the noise under the 120 µV stretch row. C2 is
       larger to balance the load that the output follower puts on v1.
   * - Tails of about 2.9 nA and 5.9 nA at tt (1.25 nA and 2.5 nA before)
     - G = κ Ib / 3UT must give 1 kHz on 10 pF. The tail unit was sized from G
       measured in a DC sweep, because this kit's κ is not the original's
       0.7. The model's fit at tt gives κ = 0.85 (its slope of 33.05 /V
       times UT, and 3 UT G / Ib with G = 32.17 nS and Ib = 2.93 nA; model
       bench of the revision named in the README, extracted transconductor).
   * - Input devices w = 4 µm in two fingers, l = 5 µm; diffusors 2 µm by 5 µm
     - 20 µm² per input device for offset and 1/f noise. The two-finger
       input device matches the diffusor's width, which brings the linear
       range near the ideal characteristic.
   * - Stacked mirror devices (three of 0.35 µm by 10 µm)
     - The kit's MOS models hold L only up to 10 µm, so longer devices are
       series stacks.
   * - Cascoded transconductor mirror
     - The plain stack carried 4.7 % more current at the output than at the
       diode (offset 2.0 mV at tt). The cascode takes it to 0.06 mV and raises
       the DC gain from 45 dB to 64 dB.
   * - Self-cascoded mirrors in both followers
     - A plain long lv NMOS gains over 20 % in current from its diode voltage
       to the output voltage in this kit, which gave a 6.6 mV follower offset.
   * - Thick-oxide trim switches in the legs' drains
     - Switching the legs' gates to vdd leaked 0.27 of an LSB leg at ff and
       70 °C. The sg13_hv_pmos in the drains has no gate tunnelling and leaks
       0.014.
   * - Two-stage signal-ground follower
     - The capacitors' signal current flows into vsg. A one-stage follower let
       vsg follow the input, which a bench referred to vsg did not show. Its
       first stage runs at half the second stage's current with 1.2 pF of
       Miller capacitance, so it stays stable at every trim code.
   * - Four-bit binary trim on pins, 40 fixed reference legs
     - cap_cmim moves ±10 % over its corners. The trim covers it in steps of
       at most 2.5 % nominal. 34 fixed legs gave 2.94 %, which mismatch took
       over 3 % in 17 of 30 samples, so the array grew to 40 fixed legs and
       the PTAT current to 11.46 nA, which keeps every mirrored current.
   * - PTAT bias from the chip's generator
     - A current proportional to absolute temperature holds G, and so f0,
       flat over 0 °C to 70 °C.
   * - Output follower OTA
     - The next stage is 1 pF, which v1 cannot drive without moving the
       filter.

Curves
------

The curves are drawn by doc/curves.py from the sign-off run of the
characteristics above (``python3 doc/curves.py --signoff`` with that run's
folder), with the drawn channel extracted. The model's curves come from the
long records of revision 92720c2 at tt in the document on the model (the steps
of ``make model-stress`` and ``make model-thd``), and the three-transconductor
transistor curve from ``signoff sim bench/records.toml stress3`` on revision
449496b, whose circuits and layouts are the same.

.. image:: response.png

Response from vin to vout at code 8 at the three corners, and at every trim
code at tt (every block extracted, ac and trim benches).

.. image:: stress.png

Output under the stress input at tt on transistors with four transconductors,
and the tracked 1 kHz component of four cases: the transistors with four
transconductors (drawn channel, extracted) and with three (schematic copy,
``signoff sim bench/records.toml stress3``), and the model with four and with
three.

.. image:: noise.png

Output noise density at tt with the four largest device contributions and
their integrated shares (every block extracted, noise bench).
Device names in the core are those of the extraction.

.. image:: thd.png

THD against input amplitude on the model at half, once and twice its centre,
with four and with three transconductors (``make model-thd``), and the points
of the distortion search on the transistors at tt at the filter's centre.
