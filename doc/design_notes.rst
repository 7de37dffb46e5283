Design notes
============

Each entry is a design failure met while the channel was built, with its cause
and the fix. Each figure holds at the corner named and comes from a schematic
simulation unless the entry says that the blocks were extracted.
Figures marked (block) come from block testbenches that were run while the
block was designed and are not kept in the project. The others come from the
project's benches (bench/), run through ``signoff sim`` or ``make signoff``.

Gate-switched trim legs leak at the fast corner
-----------------------------------------------

With each trim group turned off by pulling its leg gates to vdd, the leak bench
read a ratio of 0.27 at ff, 1.32 V and 70 C, against a limit of 0.1 (0.053 at
tt, block). At that corner vbp sits only 0.134 V below vdd, so a leg with zero gate
drive still carries about 2.6 % of its on current, and the eight legs of bit 3
add up to 0.21 before the switch leaks at all. Changing the leg size does not
help, because the ratio follows 8 exp(-Vsg / n UT) whatever the leg.

The groups are now switched in their drains. Each group's legs keep their gates
on vbp, and one sg13_hv_pmos (w = 1 um, l = 1 um) joins their drains to vbp while
the trim bit is low. The thick oxide has no gate tunnelling, which an lv switch
with 1 V across its oxide showed at 48 pA (tt) to 122 pA (ff, block). The leak
bench now reads 0.015 at fast_hot and 70 C. The switch is gated by the pin itself, so the plan's trim
inverters are no longer needed.

Tail current below the width rule
---------------------------------

A single 3.8 um tail finger carries about 21 % less than the 10 nA x W / 21.5 um
that the 43 reference legs of 0.5 um suggest (block), because narrow and wide
devices differ in threshold. The tail unit was therefore sized from the measured G and
the real 43-leg reference (w = 3.8 um gives 1.39 nA and 1 kHz at tt), not from
the width ratio. The follower tails are drawn as 64 fingers of 0.5 um, which
track the reference to 0.1 %.

Mirror output conductance in the followers
------------------------------------------

A plain long-channel NMOS mirror (w = 2 um, l = 10 um) carried 23 % more current
at the output's drain voltage than at the diode's, which gave the followers a
6.6 mV offset and only 36 dB of loop gain (block). Each mirror side is now a
self-cascode (a w = 10 um, l = 1 um device on a stack of three 0.7 um by 10 um
devices), and the offset is 0.19 mV at tt (block).

Signal-ground follower without a dominant pole
----------------------------------------------

Above about 160 Hz C1 and C2 look resistive from vsg, because they return to the
high-impedance nodes v1 and v2. With the core as its only load, the vsg
follower's loop gain stayed flat near 21 dB and never crossed unity (block). A
2 pF cap_cmim from vsg to vss set the dominant pole, and the stab bench read
a phase margin of 86 degrees at every corner. That follower was later replaced
by the two-stage follower described below, which has no load capacitor.

False operating point at trim code 11
-------------------------------------

At code 11 the DC solution failed to converge in ngspice's default 100
iterations, and ngspice fell back to a transient operating point that settled
with vsg at 0.22 V and vbp at 1.12 V. The AC run that followed gave a response
with no peak. That state is the channel's own state with no PTAT current, in
which every tail is off: the fallback ramps the sources, and it ended there
before the PTAT current had taken hold. It is not a second stable state with
the current flowing. Started from it with the current on, at tt and slow_cold
and at codes 0, 11 and 15, the circuit left it within 0.1 ms, and ngspice's
default solve at code 11 reached the right state through gmin stepping (runs of
the first-cut review, not kept in the project).

Every simulation now runs with itl1 = 1000, and the trim and distortion
searches fail when ngspice reports a transient operating point. The row
function_late_bias powers the channel up with the PTAT current arriving 1 ms
after the supply, so the channel must leave its unbiased state on its own. At
tt it reads -0.03 dB, the same as with the current present from the start
(``signoff sim signoff/tarq.toml func --corner tt``, schematic).

Trimmed centre drifting out at the fast corner
----------------------------------------------

With single-finger 3.8 um tails, the trim bench in the first sign-off run chose
code 13 at ff, 27 C and 1.2 V (991 Hz), and it gave 1051 Hz once held at 70 C and 1.32 V, just over the 1050 Hz limit
of f0_trimmed. The tail-to-leg current ratio of devices of unlike width moves
with temperature and process (0.80 of the width ratio at tt, 0.77 at fast_hot),
(block), so the drift came from the mirror, not from G. Each tail unit is now six
fingers of 0.5 um, the width of a reference leg, and the same code drifts by
0.45 % between 27 C and fast_hot. The process spread of the untrimmed centre
grew to +13 % at ff with bcs capacitors (code 2 chosen) and -10 % at ss with wcs
capacitors (code 12), both inside the trim range.

Systematic offset of the transconductor
---------------------------------------

With zero input and the output held at 0.48 V, one transconductor gave
-66 pA (one tail unit a side) and -117 pA (two a side), about 2 mV at the
input (gm bench at tt, schematic, on the first-cut mirror). Sweeping the held
output showed the cause: the diode of the NMOS mirror sits at 0.16 V, and
between 0.16 V and 0.48 V the current of the output stack rose by 64 pA, while
M2's own current moved by 1.7 pA. In the kit's models even a 30 um stack has
that much drain-voltage dependence.

Each side of the mirror now has a cascode (M9 as a diode on top of the M7
stack, M10 gated from it on top of the M8 stack), which holds the top of the
output stack at the diode's voltage and costs no current. M10 is longer than
M9 because at fast_hot the stack's gate sits only 80 mV above vss and M9 leaves
saturation, and the longer M10 takes the small size's offset there from 2.8 mV
to 1.9 mV. Longer cascodes closed it further but pulled the mirror pole under
100 kHz. At tt the offset is now 0.06 mV and 0.04 mV, and the DC gain rose
from 45 dB to 64 dB (gm bench, schematic).

Centre frequency after the cascodes and the extraction
-------------------------------------------------------

The cascoded mirror and the two-finger input devices lowered G by 4.4 % (the
mirror's excess current had been inflating it), and the drawn core adds about
1 % of wiring capacitance on v1 and v2. Code 8 then gave 945 Hz at tt on the
extracted core (``signoff sim signoff/tarq.toml ac --corner tt``). The
reference now has 34 fixed legs instead of 36, which raises every mirrored
current by 4.9 % and gives 990 Hz at tt on the extracted core. The LSB leg is
then 0.029 of the fixed part, so the largest trim step stays under 3 %.

Drawing the core
----------------

These faults were met while the layout script was brought to a clean DRC and
LVS (``signoff run signoff/tarq_core.toml``):

- Two tail rows that share a bus channel had their drain strips in the same
  column, which shorted drains of different transconductors (M2.b, M3.b and an
  LVS short). Rows 2 and 4 now take their drains from the right-hand pad,
  which is also what turning those rows about the centre gives.
- The gate drop vias of the input pairs sat 8 um from the pair centre and
  violated Metal2 spacing to the source and drain strips (M2.b). They now sit
  at 9 um.
- The kit's generator draws a MOS with one gate contact 0.095 um off its gate
  centre, so those devices are placed 0.095 um back.
- The l = 1 um and l = 3 um cascodes have 0.26 um Metal1 pads, not the 0.3 um
  of the long devices, so strips that ended on the assumed pad edge left d7
  open (M1.d, M1.b, LVS split of d7). The strips now overlap the pads.

A signal ground that followed the input
---------------------------------------

C1 and C2 return their signal current into vsg, and the one-stage follower had
an output impedance near 4.25 MOhm at 1 kHz, so vsg carried 0.29 of the input.
Every bench hung its source on vsg, which hid it. With the source on a quiet
0.4 vdd (the ground bench), the channel read f0 941 Hz, Q 1.63 and a peak gain
of -2.17 dB at tt (schematic).

The follower is now two-stage. A PMOS pair with self-cascode NMOS mirror
(12 nA) drives an NMOS sink of the same current density (15 nA against a PMOS
source from vbp), with a 2 pF Miller capacitor behind an rhigh nulling
resistor. The output impedance is about 220 kOhm at 1 kHz (block run), and the
ground bench reads Q 2.05, a peak gain of +0.26 dB and 18 mV of vsg ripple per
volt of input at tt (``signoff sim signoff/tarq.toml ground --corner tt``,
extracted core, schematic periphery). The supply current rose from 60 nA to
74.7 nA at tt, with the bias change below included.

These faults were met on the way (block runs, schematic):

- A nulling resistor under 1/gm2 leaves the right-half-plane zero in the loop:
  3.7 MOhm with 1 pF gave 53 degrees at tt and 37 degrees at fast_hot.
- A resistor far above 1/gm2 lifts the loop gain back towards unity past the
  zero: 7.4 MOhm read 46 to 60 degrees at slow_cold. The resistor is 5.9 MOhm
  (7 bends) with 2 pF.
- A plain NMOS sink (w 8 um, l 5 um) pulled vsg to 0.02 V at fast_hot, and a
  single long one left x at 0.1 V with 1 mV to 2.7 mV of offset. The sink is
  now a self-cascode copy of the mirror diode at 2.5 times its size.
- With 15 nA in the first stage and 12 nA in the second, ngspice stopped with
  'timestep too small' near the end of power-up in 4 of 9 idle and func runs
  at tt and slow_cold. The swap to 12 nA and 15 nA passes all of them. No root
  cause was found, and small edits of other sizes flipped the result, so the
  power-up benches stay the first place to look after any change here.

A mismatch sample that fell back to a transient operating point
---------------------------------------------------------------

On the extracted core, sample 12 of the ac bench at slow_cold read f0 218 Hz,
Q 2.41 and -4.8 dB. ngspice's DC solve had failed gmin and source stepping,
and its fallback to a transient operating point rested in the unbiased state.
With a nodeset of vsg at 0.4 vdd the same sample converges through gmin
stepping and reads 885 Hz, Q 1.98 and +0.43 dB. The bench fixture now sets that
nodeset, and every post script refuses a run whose log reports a transient
operating point, so such a sample fails instead of printing a wrong figure.


Crossings of the ranges
-----------------------

``make crossings`` runs the shortest bench of each block at four crossings of
the supply, temperature and passive ranges, with the nominal device of every
mismatch row. It was run once, on the drawn core (extracted core, schematic
periphery), at revision 7a26845, which added the stiff signal ground. No crossing run
was made on the schematic core, because the core was drawn first. Every row
that applies was met, and no block stopped working.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.08 V, 70 C, fast passives
     - ss, 1.08 V, 0 C, fast passives
     - ff, 1.32 V, 70 C, slow passives
     - ss, 1.32 V, 70 C, slow passives
   * - ac f0 (Hz), q, peak gain (dB)
     - 1095, 2.03, +0.07
     - 1092, 2.03, +0.19
     - 912, 2.02, +0.05
     - 901, 2.02, +0.15
   * - ground q, peak gain (dB), ripple (mV/V)
     - 2.05, +0.13, 16.7
     - 2.06, +0.29, 14.9
     - 2.04, +0.10, 21.2
     - 2.04, +0.24, 19.9
   * - trim code, f0 (Hz)
     - 4, 1000
     - 4, 997
     - 12, 1007
     - 12, 997
   * - stab vsg, output (deg)
     - 81.5, 83.2
     - 89.7, 83.3
     - 104.9, 83.4
     - 104.0, 83.2
   * - func tone gain (dB)
     - -0.48
     - -0.31
     - -0.54
     - -0.57
   * - idle (nA)
     - 88.6
     - 70.9
     - 84.2
     - 83.3
   * - leak ratio at 70 C
     - 0.0142
     - 0.0022
     - 0.0141
     - 0.0023
   * - stress rise (dB), recovery (cycles)
     - -5.40, 1.7
     - -6.53, 1.9
     - -4.56, 1.5
     - not run

The supply current is a row at tt alone, and the crossings read it at other
supplies and temperatures for information. The stress bench runs at the first
three crossings only, because it is the longest.

Schematic against extracted core
--------------------------------

The table compares the channel with the core on its schematic (``signoff sim
signoff/tarq.toml BENCH --corner CORNER --schematic``) and on Magic's extraction
of the drawn core (the same without ``--schematic``), for the ac and noise
benches at code 8 with the nominal device, at revision 60f5c04. The periphery
is on its schematic in both. The drawn core adds about 1 % of wiring
capacitance on v1 and v2, which lowers f0 by 1.5 %, and raises Q by about 1 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (Hz), schematic / extracted
     - Q, schematic / extracted
     - peak gain (dB), schematic / extracted
     - output noise (uV rms), schematic / extracted
   * - tt
     - 1005.9 / 990.3
     - 2.009 / 2.027
     - +0.10 / +0.17
     - 122.1 / 121.8
   * - slow_cold
     - 911.3 / 898.6
     - 2.006 / 2.022
     - +0.09 / +0.15
     - 112.7 / 112.4
   * - fast_hot
     - 1128.6 / 1109.0
     - 2.008 / 2.027
     - +0.02 / +0.09
     - 135.1 / 134.7

Transconductor fit at the fast corner
-------------------------------------

The model's first characteristic, Isat sinh(a x) / (b + cosh(a x)) with an
input offset, fitted the DC sweep of the small transconductor to 0.08 % of Isat
at tt but only to 2.2 % at fast_hot, and the model bench stopped there on its
1 % fit limit (model bench, revision b614828 before its commit). At ff, 1.32 V
and 70 C the output current saturates at +3.18 nA and -3.39 nA, 6 % apart, and
an odd curve cannot place both levels. The difference points at the mirror's
ratio when the whole tail flows through the diode side, which was not traced
further. The curve now
carries a constant I0, the mean of the two saturated levels (-0.11 nA there),
beside the input offset. It fits every corner to better than 0.05 %, and the
fitted curve's 1 % THD amplitude lies within 1 % of the measured one at
fast_hot (56.4 mV against 55.9 mV).

Model records made with a faulted fit
-------------------------------------

The first stress records on the model read a 50 mV tone 0.6 dB low and a
three-transconductor rise of +2.9 dB, against +0.7 dB on the transistors. The
parameter file that they read had been written by a hand run of the planted
diffusor fault, which had raised G by 20 %, in the same run folder. The long
records now refit the model at tt in the same make target
(``make model-params``) before each record, and the records in the model
document were all made that way.

Output noise over the stretch row
---------------------------------

The stretch row noise_stretch read 121.8 uV at tt against 120 uV (sign-off run
of revision ace853f, extracted core). The output follower carried 15.7 % of
the noise power, and nothing shapes its noise. Its input pair was almost all
thermal noise (about 23 uV of channel noise and 15 uV of correlated gate noise
per device, flicker 0.4 % of the total each), because the pair is deep in weak
inversion, so a larger pair alone could not help. The mirror's thermal noise
added 4.6 %. More supply current was ruled out.

One attempt was made, and it met the row. Each follower mirror side now stands
on a 9.7 MOhm rhigh resistor (76 mV at tt), which cuts the mirror's noise
power by about 56 % and still leaves the output device saturated at the bottom
of a 100 mV swing at slow_cold. The input pair's bulk moved from its tail to
vdd, where the reverse body bias gives about 3 % more gm from the same current,
and the pair grew to 80 um2 for its flicker noise. The noise bench read
119.28 uV at tt, 131.96 uV at fast_hot and 109.94 uV at slow_cold, the
follower's share fell to 12.5 %, and the supply current stayed at 74.69 nA
(``signoff sim`` on revision 371de77, extracted core, schematic periphery).
The follower's phase margin rose to 85.7 to 86.0 degrees.

The bulk on vdd has a cost. The pair's gate-to-bulk capacitance is no longer
bootstrapped by the follower and loads v1, which the model bench reads as
C1 rising from 10.32 pF to 10.46 pF at tt. The untrimmed f0 fell from 990.3 Hz
to 984.1 Hz and the nominal Q rose from 2.027 to 2.041, so the trim at tt now
picks code 9, and the worst Q of the 20 samples at slow_cold rose from 2.179 to
2.193 (limit 2.3). Moving the bulk was worth about 0.76 uV. The resistors and
the larger pair alone left the figure between 119.85 uV and 120.19 uV in the
runs made, too close to the row to keep.

Drawing the bias
----------------

Three faults stood between layout/tarq_bias.tcl and a clean
``signoff run signoff/tarq_bias.toml``:

- The generator gives a 0.5 um leg drain and source pads of 0.088 um2 of
  Metal2, under the 0.144 um2 of M2.d, and the leg cell failed DRC on its own.
  The leg cell now extends both pads downwards, away from the gate.
- The first drain drops ran from each channel up to the top of the array
  instead of to their own leg, which shorted vdd and vbp in LVS. Each drop
  now ends on its own drain pad.
- With the switches at arbitrary heights, one source pad landed on the vbp
  spine 0.1 um from the via pad of a vbp track (M4.b). Each switch now sits
  level with the gap above a channel, and its source drops into the gap
  below, where the spines carry no pads.

Guard rings of the follower's resistors
---------------------------------------

The first drawing of tarq_buf stacked the two degeneration resistors so that
their guard rings' pSD edges touched, and the kit's deck reported Act.b
(0.21 um) along the joint (``signoff run signoff/tarq_buf.toml --only drc,lvs``).
The generator's pSD reaches 0.03 um past the ring's Activ, so the two Activ
strips stood only 0.06 um apart. R1 now sits 12.4 um above R2 instead of
12.76 um, so the two rings share one middle strip, and the block passes drc and
lvs.

Signal-ground follower unstable at code 15
------------------------------------------

Once vsg_stability was judged at codes 0, 8 and 15, the stab bench read
58.9 degrees at slow_cold and code 15 (``signoff sim signoff/tarq.toml stab
--corner slow_cold --at code=0,8,15``, extracted core, schematic periphery).
Both follower stages mirror vbp, so a higher code raises gm1 and gm2 together,
while the nulling resistor and the x-node capacitance stay where they are. At
slow_cold, where rhigh is highest, gm1 (Rz - 1/gm2) came to about 1.6, and the
loop gain stayed near +4 dB from 10 kHz to 40 kHz before the pole of Rz with
the sink's gate capacitance at x took the phase down. Lengthening or
shortening Rz only moved the problem between slow_cold at code 15 and fast_hot
at code 0, where rhigh is lowest (b = 5 gave 99.5 and 67.3 degrees there in
the hand reruns described at the end of this note).

The follower is still biased from vbp, and the compensation was retuned
instead. The first-stage tail went from 51 to 32 unit legs (8 nA at code 8) and
the two Miller units from 1 pF to 0.62 pF each. This keeps the integrator's
unity-gain frequency, and with it the ripple on vsg, but brings the shelf
below 0 dB at every corner. Each mirror leg is now one 0.44 um by 10 um device
under its 6.4 um cascode, and the sink is four fingers of each, so the
capacitance at x fell and its pole moved up. The nulling resistor is unchanged.
Biasing the follower from an untrimmed current was not pursued, because the
block's only bias input is vbp.

The phase margins below are from ``signoff sim`` (the crossings through
bench/crossings.toml) on the schematic of the follower with the extracted core
and bias. The worst of the 30 mismatch samples at slow_cold read 99.6 degrees
(code 15).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (deg)
     - Code 8 (deg)
     - Code 15 (deg)
   * - tt
     - 92.4
     - 98.4
     - 105.1
   * - slow_cold
     - 105.7
     - 112.3
     - 106.7
   * - fast_hot
     - 81.3
     - 84.3
     - 88.4
   * - fast_hot_low
     - 80.9
     - 83.9
     - 87.9
   * - slow_cold_fast_passives
     - 83.4
     - 88.2
     - 93.9
   * - fast_hot_slow_passives
     - 97.6
     - 103.7
     - 110.9
   * - slow_hot_high
     - 98.4
     - 105.1
     - 111.9

At tt the ripple on vsg fell from 18.27 mV/V to 16.17 mV/V (ground bench, with
the bias on its schematic), and reads 15.79 mV/V with the drawn bias. The
channel's supply current fell from 74.69 nA to 70.10 nA, of which the signal
ground draws 36.9 nA (idle bench). Note that at fast_hot the ripple rose from
16.6 mV/V to 33.1 mV/V (31.4 mV/V with the drawn bias). At that corner x rests
near 70 mV, and the cascodes of the single-device mirror legs work with only a
few millivolts across them. No row limits the ripple, and ground_q and
ground_peak_gain hold there. A version with two stacked 0.44 um devices in each
leg held 20.7 mV/V there, but its tt ripple (18.1 mV/V) and margin (75 degrees
at fast_hot and code 0) were worse. These comparisons, the fast_hot ripple of
the old follower and the figures for b = 5 come from the ground and stab decks
that ``signoff sim`` wrote with the bias on its schematic, rerun by hand in
ngspice with only the follower's subcircuit exchanged.

The planted fault of this block wired one of the two Miller units to x. With
the smaller Miller units that slip left 65.4 degrees at tt and code 0, so it no
longer broke vsg_stability. The fault now wires both units to x, past the
nulling resistor, and it reads 54.0 degrees at tt (drawn follower).

Mismatch samples without an operating point
-------------------------------------------

At slow_cold, mismatch sample 28 of 30 of the stab bench failed gmin and
source stepping, and ngspice fell back to a transient operating point, which
the post script refuses (``signoff sim signoff/tarq.toml stab --corner
slow_cold --samples 30``, extracted core, schematic periphery). The same
sample solved in the ac bench, where vout is not behind a loop-break source.
The stab bench then set vout and both loop-break nets to 0.4 vdd as well as
vsg, and all 30 samples solved. The row vsg_stability_mismatch holds the 30
samples at codes 0, 8 and 15.

The first 200-sample run of ``make mismatch`` (revision bfcb345, every block
extracted) met the same failure in the ground bench at slow_cold, sample 61 of
200. Rerun by hand in ngspice with the kit's models, that sample solved once
vout started at 0.4 vdd. The bench fixture now starts vout there for every
bench, and the stab bench adds only its two loop-break nets.

Q centred by shrinking C1
-------------------------

With equal capacitor units the extracted core gave a nominal Q of 2.041 at tt
in the ac bench and 2.068 in the ground bench, because the output follower's
gate and the wiring load v1 more than v2. Shortening C1's units from 27.7 um
to 26.2 um centred Q (1.990 and 2.013 with the retuned follower), but the
smaller capacitance raised the output noise at tt from 119.3 uV to 121.2 uV,
over the 120 uV stretch row. C2's units were grown from 27.7 um to 29.2 um
instead. That gives a Q of 1.989 (ac) and 2.010 (ground) with 118.6 uV of
noise, and the untrimmed centre at tt falls from 1008.8 Hz to 957.8 Hz, which
sits better in the trim range (``signoff sim`` at tt with no samples, every
block extracted but the signal ground).

Drawing the signal ground
-------------------------

The first drawing of tarq_vsg failed the kit's deck with 12 M1.b errors
(``signoff run signoff/tarq_vsg.toml --only drc,lvs``). The source of each long
mirror device dropped to the tap strip from the device's centre line, so the
drop ended 0.13 um from the end of the device's own gate contact strip, where
0.18 um is needed. Each drop now starts below the source pad, and the block
passes drc, lvs, pex and vsg_level.

The tail rows' end dummies were tied to the tap strip by a Metal1 rect that
reached the top of their drain and source contacts, 0.21 um under the wide gate
strip's vbp end over a run of 1.87 um: six M1.e errors (0.22 um beside a line
wider than 0.3 um over a run of more than 1.0 um) in tarq_vsg and the same six
in the channel. Neither the sign-off drc nor the kit's run_drc.py Metal1 table
marked them; a KLayout projection space check run by hand on the GDS did. The
tie now stops 0.2 um under the row's centre line, so only the 0.26 um contact
strips reach up, as a leg's do. The same hand check finds no such space in any
drawn cell, and the block and the channel pass their drc and lvs
(``signoff run signoff/tarq_vsg.toml --only drc,lvs`` and the same on
signoff/tarq_channel.toml).

With the drawn follower in the channel, the worst vsg margin fell from 81.03
degrees to 79.05 degrees (fast_hot, code 0), and every margin of the stab bench
fell by 2.0 to 4.4 degrees. The tt ripple rose from 15.77 mV/V to 16.26 mV/V,
and the supply current moved from 70.08 nA to 70.06 nA. These figures are from
``signoff sim`` with every block extracted (revision ba2ab66) and with the
schematic follower (revision b143cad). In hand reruns of the fast_hot deck at
code 0 in ngspice, removing the extracted wiring capacitors gave the schematic
margin back. The wiring on vsg (about 78 fF to vdd, vbp and vss) was worth 1.2
degrees, and the wiring on x (about 35 fF) 0.6 degrees.

Q over 200 mismatch samples
---------------------------

``make mismatch`` ran the ac and ground benches with 200 fixed-seed samples at
tt and slow_cold, untrimmed at code 8, on revision 449496b, with the drawn
channel's extraction. Every one of the 800 runs solved. The table is printed
by ``bench/results.py --mismatch``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Mean
     - Sigma
     - Min
     - Max
     - Mean - 4 sigma
     - Mean + 4 sigma
   * - ac
     - slow_cold
     - f0_hz
     - 876.4
     - 14.98
     - 838.8
     - 917.2
     - 816.5
     - 936.3
   * - ac
     - slow_cold
     - q
     - 1.957
     - 0.06471
     - 1.813
     - 2.103
     - 1.698
     - 2.216
   * - ac
     - slow_cold
     - peak_gain_db
     - 0.05778
     - 0.3233
     - -0.7417
     - 0.9936
     - -1.235
     - 1.351
   * - ac
     - tt
     - f0_hz
     - 966.4
     - 14.88
     - 927.9
     - 1007
     - 906.8
     - 1026
   * - ac
     - tt
     - q
     - 1.959
     - 0.05848
     - 1.823
     - 2.086
     - 1.725
     - 2.193
   * - ac
     - tt
     - peak_gain_db
     - 0.06502
     - 0.2896
     - -0.6625
     - 0.8985
     - -1.093
     - 1.223
   * - ground
     - slow_cold
     - f0_hz
     - 874.7
     - 14.9
     - 837.1
     - 915.1
     - 815.1
     - 934.3
   * - ground
     - slow_cold
     - q
     - 1.981
     - 0.06637
     - 1.833
     - 2.129
     - 1.715
     - 2.246
   * - ground
     - slow_cold
     - peak_gain_db
     - 0.1414
     - 0.3267
     - -0.6688
     - 1.092
     - -1.165
     - 1.448
   * - ground
     - tt
     - f0_hz
     - 964.4
     - 14.8
     - 926.3
     - 1004
     - 905.2
     - 1024
   * - ground
     - tt
     - q
     - 1.983
     - 0.06003
     - 1.844
     - 2.115
     - 1.743
     - 2.223
   * - ground
     - tt
     - peak_gain_db
     - 0.1502
     - 0.2928
     - -0.5875
     - 0.9977
     - -1.021
     - 1.321

On revision 6c5dd65, with the blocks wired by the schematic, Q's mean was
1.998 (ac) and 2.021 (ground) at tt. On the drawn channel it is 1.959 and
1.983, about 2 % lower. The two runs differ in the core's placed cells, its
dummy ring and strips, and the top-level wiring together, and which of them
moved Q was not isolated. The 4 sigma span of Q stays inside the
specification's 1.7 to 2.3 except at the low end of the ac bench at
slow_cold, which reaches 1.698, 0.002 under 1.7; the lowest of the 400 ac
samples there and at tt is 1.813. The peak gain's 4 sigma span now reaches
+1.35 dB (ac) and +1.45 dB (ground) at slow_cold, inside the specification's
1.5 dB, and the largest of the 800 samples is +1.09 dB. The untrimmed f0's
sigma is 14.9 Hz (1.5 %) at tt, against 15.7 Hz on revision 6c5dd65.

Crossings on the drawn channel
------------------------------

``make crossings`` was rerun on revision 449496b, with the channel drawn as one
macro: the ac, func, trim, ground and stress benches hold the whole channel and
simulate its extraction, and the stab, idle and leak benches simulate each
block's extraction (the core with its placed transconductor and tail array
cells). The stability rows run at codes 0, 8 and 15. Every row that applies
was met, no block stopped working, and the run printed no miss
(build/crossings/crossings.log).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.08 V, 70 C, fast passives
     - ss, 1.08 V, 0 C, fast passives
     - ff, 1.32 V, 70 C, slow passives
     - ss, 1.32 V, 70 C, slow passives
   * - ac f0 (Hz), q, peak gain (dB)
     - 1065, 1.948, -0.05
     - 1064, 1.954, +0.06
     - 885, 1.944, -0.05
     - 878, 1.944, +0.04
   * - ground q, peak gain (dB), ripple (mV/V)
     - 1.962, -0.03, 18.7
     - 1.979, +0.15, 14.5
     - 1.957, -0.04, 21.4
     - 1.968, +0.12, 18.0
   * - trim code, f0 (Hz)
     - 5, 1002
     - 5, 1001
     - 14, 1011
     - 14, 1003
   * - stab vsg at codes 0, 8, 15 (deg)
     - 71.5, 73.9, 76.8
     - 75.2, 78.6, 82.2
     - 91.5, 95.7, 98.6
     - 90.9, 95.2, 97.4
   * - stab output at codes 0, 8, 15 (deg)
     - 82.2, 81.1, 80.1
     - 80.3, 79.7, 79.2
     - 81.6, 80.7, 80.1
     - 79.9, 79.5, 79.2
   * - func tone gain (dB)
     - -0.30
     - -0.16
     - -0.96
     - -0.98
   * - idle (nA)
     - 83.1
     - 66.6
     - 78.6
     - 77.9
   * - leak ratio at 70 C
     - 0.0113
     - 0.0019
     - 0.0113
     - 0.0019
   * - stress rise (dB), recovery (cycles)
     - -5.36, 1.7
     - -6.46, 1.8
     - -4.05, 1.4
     - not run

The signal-ground follower's lowest margin, 71.5 degrees, is at the fast and
hot crossing at 1.08 V and code 0, where rhigh is lowest and the shelf that
the nulling resistor leaves sits nearest 0 dB. It was 78.7 degrees on revision
6c5dd65. The core's dummy capacitor ring, its TopMetal1 band and the larger
Metal5 sheet now put 235 fF between vsg and vss inside the core, which the
follower drives; that is the likely cause, but no run has isolated it. The two
slow-passive crossings trim to code 14, one code from the top (code 13 on
revision 6c5dd65). The function rows there read -1.0 dB untrimmed.

Trim step over mismatch
-----------------------

With 34 fixed legs the top trim step was 2.94 % nominal, and a step bench that
swept one drawn array through its 16 codes in each sample put 17 of 30
samples at tt over 3 % (worst 3.236 %, extracted). The largest spread is on
the steps that swap groups, code 7 to 8 (eight legs against seven) with a
sigma of 0.2 % to 0.3 %. On the schematic, 38 fixed legs still left one of
200 samples over 3 %. The array now holds 40 fixed legs and the four groups in
a full 11 by 5 grid inside the dummy ring, every group symmetric about both
axes, and the bench's PTAT current rose from 10 nA to 11.46 nA (10 nA times
47/41), which keeps the current of every mirror at code 8 within 0.03 %. The
worst step over 30 samples is now 2.77 % at tt and 2.84 % at slow_cold
(``signoff run signoff/tarq_bias.toml``, extracted).

Supply ripple through the wells
-------------------------------

With 73 pF on the divider's tap, vsg carried only 0.4 mV of 10 mV of supply
ripple at 1 kHz, but the output still read 25 dB of rejection with the source
on vsg (schematic, tt). Holding each node in turn at an ideal quiet vsg showed
that the ripple enters capacitively, through the gate-to-well capacitance of
PMOS gates whose well sat on vdd: about 54 fF for each core gate node and
144 fF for the output follower's input, which carried more than half of the
total into v1. The tails' output conductance, the offset currents and the
drain junctions added almost nothing. The follower's pair now has a well of
its own on its tail. The core's pairs and diffusors keep one well a
transconductor, but on a copy of vdd filtered by one tail finger (about
100 MOhm near zero drop) and 4 pF of MIM. Together they raise the rejection at
1 kHz to over 42 dB with the source on vsg and over 23 dB from a quiet source
at every corner (extracted).

Pair wells that lag the supply
------------------------------

The filtered well's tail finger charges 4 pF at about 0.24 nA, and before the
PTAT current arrives vbp is not yet set. After a supply ramp the well lagged
vdd by about 1 V, the pair sources forward-biased it by up to 0.54 V, and at
slow_cold it still lagged 109 mV at 20 ms, inside the function rows' window
(extracted). A diode-connected tail finger from vdd to the well now lifts it
to within a threshold of vdd during the ramp. It passes at most 4 pA at rest,
so it does not spoil the filter, and the well settles by 10 ms at every corner
with under 0.17 V of forward bias in the first 50 us.

Operating points that fall back to a transient
----------------------------------------------

With only the output follower's pair moved into a well on its tail, the
stability bench found no operating point at fast_hot at codes 0 and 8, and
ngspice fell back to a transient operating point, which the post script
refuses. Nodesets on v1 and v2 at 0.4 vdd made it converge, a nodeset on the
follower's tail did not. The held run of the trim bench at fast_hot showed the
same fault at a single code, and which code failed moved with the PTAT current
in its fourth digit, already with 34 fixed legs. On the tree with the
filtered core wells, the follower's well and the 40-leg bias, both benches
converge at every corner and code without further nodesets (extracted). The
cause was not traced, so a mismatch sample or a crossing that finds no
operating point should be read as this fault first.

Fill marks that remove devices
------------------------------

Painting the Activ, GatPoly, TopMetal1 and TopMetal2 obstruction types of
Magic (the no-fill layers X/23) together with NoMetFiller over the output
follower's pair and resistors made LVS find no rhigh and split the PMOS
devices. With NoMetFiller alone, drc and lvs passed. Which of the obstruction
types removed the devices was not isolated. The signal ground paints the
Activ and GatPoly marks over its divider, nulling resistor, pair and mirror
before any tap, and passes drc and lvs. The output follower draws NoMetFiller
alone, which the kit's metal and top-metal fillers obey.

Noise shares that overflowed
----------------------------

The output follower's end dummies have every terminal on the tail, and
ngspice gives such a device a noise density at round-off level. The power-law
integration of the noise shares raised absolute frequencies to exponents in
the thousands and overflowed, so the block's share printed as nan and the
warnings reached the bench's log as unparsed figures. Each interval is now
integrated on frequencies relative to its start, which cannot overflow for
finite densities, and a test holds a density that rises 2000-fold in power
law over one point.


Signal-ground level over mismatch
---------------------------------

Over 30 samples at tt the extracted signal ground left its +-1 % (-1.011 % to
+0.787 %), because the follower's mirror devices were 4.4 um2 each and their
threshold spread reached the input almost unreduced in weak inversion. Each
side is now four 1 um by 10 um devices in series (40 um2) under its
self-cascode, the two sides interleaved between end dummies, and the sink is
one unit at the mirror's current density. The row vsg_level now holds over 30
samples at every corner (``signoff run signoff/tarq_vsg.toml``, extracted).

A signal-ground level read before the tap settled
-------------------------------------------------

With 73 pF on the divider's tap, the tap's time constant is about 2.4 ms at
slow_cold, and the level bench's average from 8 ms to 10 ms after the supply
ramp would have read the tap still charging. The bench now runs 26 ms and
averages the last 2 ms, when the tap is within 0.01 % of its final value.

Bare tracks in the tail array coupled two transconductors
---------------------------------------------------------

The first drawing of the tail array as a cell of its own ran each tail's drain
from its fingers to its pin on bare Metal3 tracks side by side. The
extraction put 109 fF between s2n and s3p, so G2's and G3's tail nodes fed
each other. Each pair of tracks now runs between tracks on vdd, which take the
coupling to vdd, where a tail's source sits. The cell grew from 60.55 µm to
75.15 µm tall. The extracted coupling left between two tails is now within one
transconductor: s2p to s2n 102 fF, s3p to s3n 108 fF, and s1 and s4 about
54 fF (``signoff extract signoff/tarq_core.toml tarq_tails``), which the gm
bench's mirror pole and zero carry into the model.

The transconductor and tail array as cells
------------------------------------------

With both cells drawn, the gm bench and the model's fit read their extraction.
At tt the fit moved from the schematic cells (``signoff sim signoff/tarq.toml
model --corner tt`` with the two cells' layout keys taken out) to the
extracted ones as follows. G of the half size moved from 32.16 nS to
32.17 nS and of the full size from 63.64 nS to 63.65 nS. The saturated current
(2.93 nA and 5.86 nA) and the shape b (2.006 and 2.007) did not move, and the
gm bench's linear range (the input where the slope has fallen by 1 %) moved
from -23.80 mV / +23.93 mV to -23.84 mV / +24.05 mV for the half size and from
-23.23 mV / +23.41 mV to -23.24 mV / +23.54 mV for the full size (``signoff
sim signoff/tarq.toml gm --corner tt``, both ways). The mirror pole of the half
size fell from 107 kHz to 80 kHz, with its zero from 291 kHz to 141 kHz, and the
full size's pole rose from 158 kHz to 174 kHz, with its zero from 428 kHz to
325 kHz. Both stay over 80 times the centre. The model's centre at tt moved from
963.18 Hz to 963.29 Hz, against 964.53 Hz on the drawn channel.

With contacts on both sides of the mirror stacks' gates, the extracted mirror
pole of the half size was 64.6 kHz (transconductor alone, the tails on their
schematic). Contacts on the side that faces the other stack only took it to
67.4 kHz, and the drawn tail array, whose tail nodes are heavier but lower in
impedance, gives the 80 kHz above.

The redrawn matching (the tail array's dummy ring and second-order
placement, no metal over the pair gates, the capacitor array's dummy ring)
left the mismatch rows where they were within what 20 samples a corner can
tell. In the clean-clone sign-off run of revision 23150df the output offset's
sigma is 2.17 mV (tt), 2.26 mV (slow_cold) and 2.03 mV (fast_hot), against
2.0 mV in the review of the drawn core and 2.3 mV to 2.4 mV in the run of
revision 8a24af1. Q lies within 1.85 to 2.08 over the 60 samples of row q
and within 1.87 to 2.10 over those of ground_q. Which devices set the
offset's sigma was not traced in this work.

Joining strips to vsg after the dummy ring
------------------------------------------

The dummy ring around the capacitor array put C1's and C2's strips further
apart in their capacitance to vsg: v1 had 75.7 fF and v2 85.0 fF in the
extraction (59.5 fF and 66.8 fF before the ring). C2's plates meet through
TopMetal1 beside its units, C1's corners through TopMetal2 over the crossings.
The v2 strip moved to its own column beside the array's centre, and a v1 plate
over a vsg patch left of the array balances the two, which gave 84.7 fF and
85.0 fF. Placing the transconductor as a cell lengthened the v1 trunk to reach
G2's input and added 5 fF to v1. The plate was shortened by 5.9 µm, and both
strips now read 89.95 fF to vsg (``signoff extract signoff/tarq_core.toml
tarq_core``).

The planted diffusor slip reaches the channel
---------------------------------------------

The diffusor slip (both diffusors at the input devices' full W/L) was caught by
model_agreement while the core drew its own transconductors, because only the
model's fit read the slipped cell. Once the core places the drawn cell, the
channel and the model move together: on the patched copy at tt the model read
1153.4 Hz and the transistors 1154.4 Hz (-0.09 %, met), up 19.7 % from
963.3 Hz (``signoff sim signoff/tarq.toml model --corner tt``). The slip
still moves the model's figures, and it now breaks the trim's reach instead:
the fault is judged on f0_trimmed, as the trim range of about -14 % cannot
take a centre 20 % high at fast_hot back to 1050 Hz. The trim bench on the
patched copy at fast_hot chose code 0 and read 1103.3 Hz (``signoff sim
signoff/tarq.toml trim --corner fast_hot``, extracted).

Distortion below 1 % that the model left out
--------------------------------------------

The model read 0.007 % THD at 20 mV at the centre where the transistors read
0.054 % (block-drawn core) and 0.13 % (drawn transconductor and tail array,
``signoff sim bench/records.toml nodes --corner tt``, revision 449496b). v1 and
vout read the same, and an ideal vsg changed nothing, so neither follower was
the cause. A transconductor driven from one input, as each is in the filter,
has an even part in its DC curve (0.04 % at 20 mV, against 0.007 % driven
differentially), which the model now holds as a common-mode term. That term
cancels at the centre between G1 and G4, which see the same signal on opposite
inputs, and the model moved only to 0.011 %. A transconductor driven from one
input at 1 kHz gave 0.27 % (inp) and 0.13 % (inn) of second harmonic, against
0.02 % and 0.03 % at 10 Hz: the pair's and diffusors' gate charge reaches the
mirror and the tail, and its current grows with frequency. The gm bench now
runs a 20 mV tone on each input, and the model adds d(q v^2)/dt for each, which
brings it to 0.120 % at 20 mV.

With the charge term unsteered, the three-transconductor stress record at tt
rose to +1.60 dB on the model against +0.53 dB on transistors, because the
400 mV blocker swung q v^2 far beyond the 20 mV that fitted it. The charge
reaches the output only through the conducting side of the pair, so the model
now scales it by the curve's slope over its slope at zero. The record reads
+0.68 dB at tt, +2.57 dB at slow_cold and +1.78 dB at fast_hot, against +0.53,
+2.61 and +1.71 dB on transistors.
