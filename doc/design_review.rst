Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by reading and hand calculation, and no
circuit was simulated for the review. Each finding below was fixed in the plan
before the circuits were drawn up, and the last column names the run that now
covers it. A second reading of the plan and the specification added the cases
S1 and S2, and the change of the trim switch made during design was reviewed
the same way (T1). The first cut on transistors was then reviewed with runs at
the corners and crossings, mismatch samples and power-up sequences (V1 to V8),
and the stiff signal ground that V1 called for was reviewed before it was
built (G1 to G5). The drawn core, the model and the datasheet were reviewed
with runs on the extracted core (E1 to E11), and the drawn periphery with runs
on every block extracted (F1 to F8). E4 to E9 are now covered by runs on the
drawn channel.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A one-cycle DFT reads a stress rise of 1.3 dB to 2.3 dB from a filter
       whose true 1 kHz component cannot change, because windows straddle the
       burst onset and the 105 Hz tone leaks into the 1 kHz bin.
     - major
     - A least-squares fit of a constant, 1 kHz and 105 Hz over a 2 ms window,
       stepped by 0.1 ms. Both tones start at a rising zero crossing, the
       burst lasts four cycles, the reference is taken from 5 ms to 10 ms and
       the rise over windows wholly inside the burst.
     - Detector tests in ``tests/test_measure.py`` (tone beside 105 Hz within
       0.05 dB, linear bandpass rise under 0.1 dB and recovery under 2.5
       cycles, a step followed within 2 ms) and the stress bench.
   * - R2
     - Reference-side legs give f0 proportional to 1/(1 + a(15 - code)), so a
       span of +-20 % needs steps of 4 %. The polarity of a bit was not stated.
     - major
     - A set bit removes its group. With a near 0.028 the span is about +19 %
       and -15 % about code 8 in steps of 2.0 % to 2.8 %.
     - The trim bench prints f0 at all 16 codes with the span and the largest
       step, at every corner, and row f0_trimmed.
   * - R3
     - Mirror ratios sized for an assumed kappa of 0.75 put code 8 near
       1.17 kHz at tt, because the kit's kappa is nearer 0.88.
     - major
     - The tail unit is sized from G measured in a DC sweep of tarq_gm at tt
       (kappa came out at 0.88 in that block testbench, which is not kept).
     - The ac bench's f0_hz at code 8 and the function rows.
   * - R4
     - A model holding 10 pF misses f0 by 10 % at the capacitor corners.
     - major
     - The model bench measures the capacitance of v1 and v2 on the
       extracted core at its corner (10.32 pF and 10.21 pF at tt).
     - The model bench and row model_agreement at every corner.
   * - R5
     - ngspice's integrated input noise divides the flat follower noise by
       the stopband gain and reads the dynamic range 15 dB low.
     - minor
     - in_uv is out_uv over the peak gain of the same run, and the dynamic
       range is the rms input at 1 % THD over in_uv.
     - The noise and dr benches, and the dynamic range test with a known gain.
   * - R6
     - The noise budget used an excess factor of 6 and left out flicker noise,
       which does not fall with C.
     - minor
     - C stays at 10 pF, area floors of 20 um2 for pairs, tails and follower
       inputs and 10 um2 for mirrors, and the noise bench prints each
       device's share.
     - The noise bench at every corner.
   * - R7
     - The leakage ratio needs currents inside one cell, which the sign-off
       tool renumbers, so the row could not run.
     - minor
     - The switch and the unit leg are cells of their own, and the leak bench
       holds them on a real vbp with 0 V sources in series.
     - The leak bench at 70 C at every corner.
   * - R8
     - At the centre v1 equals vin, so the filter reaches 1 % THD well above
       the 50 mV peak at which one transconductor's output current reaches
       1 % (gm bench at tt, schematic, both sizes). A search bracketed near
       one transconductor's figure never finds the crossing.
     - minor
     - A coarse sweep from 20 mV to 300 mV at the filter's own centre, then
       bisection in the first bracket, with every point printed.
     - The thd bench at every corner, and the search tests.
   * - S1
     - The plan had no configuration of kind analog, so a core drawn with a
       swapped diffusor gate or with coupling that moves Q to 2.4 would pass
       every row on the schematic.
     - major
     - The core gets its own configuration of kind analog (DRC, LVS and
       extraction), and every channel bench simulates its extracted netlist.
     - ``signoff run signoff/tarq_core.toml`` (drc, lvs, pex, core_q at three
       corners) and every binding row of ``signoff run signoff/tarq.toml``,
       whose cells.spice holds tarq_core extracted by Magic.
   * - S2
     - The leak bench held one unit leg, but the bit 3 group has eight, so a
       leg that passes alone can fail as a group.
     - major
     - The leak bench holds a whole off bit 3 group (eight legs and its
       switch) against one on LSB leg.
     - The leak bench.
   * - T1
     - With the legs switched at their gates, a leg whose gate is at vdd still
       carries 2.6 % of its on current at ff and 70 C, because vbp sits only
       0.13 V below vdd there. The off bit 3 group then leaks 0.27 of an LSB
       leg (schematic, in the bias block testbench, which is not kept).
     - major
     - Each group is switched in its drains by a thick-oxide PMOS
       (sg13_hv_pmos) gated by its trim pin. An off group's legs then carry
       no current into vbp, and the thick oxide has no gate tunnelling.
     - The leak bench.
   * - V1
     - vsg is a 4.25 MOhm node at 1 kHz and carries 0.29 of the input,
       because C1 and C2 return their current into it. With the source on a
       quiet 0.4 vdd, as a bank's shared preamplifier drives it, the channel
       read Q 1.63 and -2.17 dB at tt.
     - major
     - A two-stage Miller follower with an rhigh nulling resistor (G1 to G5
       below). The ground bench reads Q 2.05, +0.26 dB and 18 mV of ripple
       per volt at tt (extracted core, schematic periphery).
     - Rows ground_q (with 20 samples) and ground_peak_gain at every corner,
       and vsg_stability.
   * - V2
     - G1's two tail units sat at positions 3 and 10 of the row, symmetric
       about the middle but with their centroids 7 units apart, so a linear
       gradient shifts G1 against itself and moves the peak gain.
     - minor
     - Every tail unit is split into two halves of three fingers. The 24
       halves sit in four rows whose lower two are the upper two turned about
       the centre, so every side of every transconductor, G1 and G4 included,
       has its centroid at the centre of the array.
     - LVS of the drawn core, and the q and peak_gain rows with mismatch on
       its extraction.
   * - V3
     - One transconductor gave -66 pA (G1 size) and -117 pA (G2 size) at zero
       input, about 2 mV at the input, because its NMOS mirror carried 4.7 %
       more current at the output's 0.48 V than at the diode's 0.16 V.
     - minor
     - A cascode on each side of the mirror holds the top of the output stack
       at the diode's voltage. The offset is now 0.06 mV and 0.04 mV at tt
       and at most 1.9 mV at fast_hot, and the DC gain rose from 45 dB to
       64 dB at tt.
     - The gm bench, which prints each size's offset at every corner it runs.
   * - V4
     - The design note on the false operating point blamed the simulator. The
       state with vsg at 0.22 V and vbp near vdd is the channel's own state
       with no PTAT current, which it leaves within 0.1 ms once the current
       flows.
     - minor
     - The note is corrected. The guard against a transient operating point
       stays in the searches.
     - Row function_late_bias (PTAT current 1 ms after the supply, at tt).
   * - V5
     - One transconductor's slope fell 1 % at about 20 mV and its output
       current reached 1 % THD at 47 mV, narrower than the plan's figures.
     - minor
     - Each input device is now two 2 um fingers, the width of a diffusor,
       which brings the range near the ideal characteristic (slope down 1 %
       at -23.8 mV and +24.0 mV, 1 % THD at 50.4 mV, small size at tt,
       schematic). The model fits its characteristic to the gm bench's whole
       DC sweep, and R8 quotes the measured figure.
     - The gm bench, and the model bench at every corner (row
       model_agreement).
   * - V6
     - A 2 ms window cannot part 1 kHz from the 9th and 10th harmonics of
       105 Hz that the saturated G1 makes, so the blocker alone reads up to
       -10 dB of the tone's level as 1 kHz.
     - note
     - None. The rise reads high, which errs on the safe side for a maximum.
       The datasheet states it.
     - The stress bench at every corner.
   * - V7
     - Over 200 samples the untrimmed f0 has a sigma of 1.5 % and the peak
       gain 0.31 dB to 0.35 dB. The 20 locked samples understate Q's sigma
       by about a quarter, with no limit at risk.
     - note
     - None. The ac run prints the f0 and peak-gain spread of its 20 samples
       at every corner, and the datasheet will state the spreads and that a
       part is trimmed on its own.
     - Row q with its samples, and the mismatch line of the ac bench.
   * - V8
     - The untrimmed centre spreads from -10 % to +13 % while the trim reaches
       -15 % and +19 % about code 8. At fast and hot with fast passives and
       1.08 V the search picks code 2, two codes from the end.
     - note
     - None yet. The trim is to be re-centred if the drawn core moves f0 up.
     - The trim bench at every corner and at the crossings.
   * - G1
     - The proposed two-stage follower left the node x out of its second
       pole. With 0.6 pF of core gates on vsg its phase margin was 53 to
       58 degrees at the corners, and the right-half-plane zero sat near
       62 kHz.
     - major
     - An rhigh nulling resistor in series with the Miller capacitor (since
       the retune of E1, 0.62 pF units). In the clean-clone sign-off run of
       revision 23150df the stab bench reads 88.9 degrees at tt, 99.1 at
       slow_cold and 74.2 at fast_hot at code 8, and 71.7 at fast_hot and
       code 0, the lowest (every block extracted).
     - Row vsg_stability at every corner, and the planted fault that wires
       the Miller capacitance past the resistor (one unit until the retune of
       E1, both units since).
   * - G2
     - The second stage's gm was 1.5 times lower than estimated, so the
       output impedance at 1 kHz was 140 kOhm and the ripple 1.2 %, not 0.8 %.
     - minor
     - gm2 and the output impedance were taken from block runs (220 kOhm at
       1 kHz). The ground bench prints the ripple per volt at 1 kHz.
     - The ground bench at every corner.
   * - G3
     - Once vsg is stiff its noise (about 85 uV from 100 Hz to 10 kHz, half
       from the divider) reaches v1 whenever the source is on a quiet
       reference, and no bench read it.
     - minor
     - None in the circuit. A noise run of the channel with the quiet
       reference (schematic, at tt, not kept in the project) put the vsg
       share at under 2 uV of the output total, with the first stage at 12 nA
       or 15 nA alike.
     - Not covered by a project bench. The noise bench reads against vsg.
   * - G4
     - The follower draws 27 nA against the plan's 25 nA line.
     - note
     - The total stays at 74.7 nA at tt against the 100 nA limit, because the
       core draws less than the plan's estimate.
     - Row supply_current.
   * - G5
     - The proposal called the core a resistive load on vsg. With a quiet
       reference it is G(1 + j) at 1 kHz and about C/2 below the centre, and
       with the source on vsg only the gate parasitics remain.
     - note
     - The stab bench opens the loop with the real core attached, so it sees
       whichever load applies.
     - The stab bench.
   * - E1
     - Both follower stages of the signal ground mirror vbp, which the trim
       scales. At slow_cold the margin fell to 62.1 degrees at code 14 and
       58.9 degrees at code 15, because the nulling resistor left a loop-gain
       shelf near 0 dB from 10 kHz to 40 kHz. The stab bench ran at code 8
       only.
     - major
     - The locked stability rows are judged at codes 0, 8 and 15. The first
       stage now runs from 32 unit legs instead of 51, the Miller units are
       0.62 pF instead of 1 pF, and the mirror legs and the sink are smaller,
       which takes the shelf under 0 dB and the pole at x above the crossing.
       The follower stays on vbp, its only bias input.
     - Rows vsg_stability and buffer_stability at codes 0, 8 and 15 at every
       corner, the crossings run, and the planted fault that wires both
       Miller units past the nulling resistor. The block is drawn, so the
       channel benches simulate its extraction and no longer read the
       schematic. The fault therefore patches layout/tarq_vsg.tcl and is
       rebuilt with make layout. The retuned follower kept 65 degrees with
       one unit miswired, so the slip now covers both.
   * - E2
     - At slow_cold one of 30 mismatch samples of the stab bench found no
       operating point.
     - moderate
     - The opened loops start at signal ground (a nodeset on vout and both
       loop-break nets), and every one of the 30 samples solves.
     - Row vsg_stability_mismatch (30 samples at slow_cold, codes 0, 8 and
       15).
   * - E3
     - Q sat 2 % to 3.5 % above its centre over 200 samples, because C1 was
       loaded more than C2 and the signal ground still rippled.
     - minor
     - C2's units are 5 % taller than C1's. Shrinking C1 instead centred Q
       too but raised the output noise over 120 uV at tt. The retuned follower
       also lowered the ripple at tt.
     - Rows q and ground_q, and the 200-sample ``make mismatch`` table in the
       design notes.
   * - E4
     - The tail array cancels only linear gradients for G1, G2 and G4, and
       has dummies only at its row ends.
     - moderate
     - The tail array is a cell of its own (tarq_tails), placed once in the
       core: 0.5 um fingers in a 12 by 6 array inside a ring of 40 dummies,
       each n side the mirror image of its p side and each side in
       edge-adjacent and inner rows, at equal mean and mean square distance
       from the centre. Its track pairs run between vdd tracks.
     - The placement check that layout/tarq_tails.tcl prints from its own
       placement list (make layout), and the mismatch rows q and ground_q
       and the output offset's spread in the sign-off run named in the
       README.
   * - E5
     - Metal3 rails cross every pair gate, and one riser runs over one finger
       of G3's and G4's inn device only.
     - moderate
     - The transconductor is a cell of its own (tarq_gm), placed four times
       in the core, with its pair row turned so that its rails run above
       and below the row, end dummies in the pair row and no routing over it.
     - layout/tarq_gm.tcl prints the metal over each pair gate (0.000 um2 for
       all six devices), and the core routes nothing over the cells' pair
       rows.
   * - E6
     - The capacitor array has no dummy ring, C2's joining strips add more
       capacitance than C1's, and the core has no fill exclusion, guard ring
       or antenna diode on vsg.
     - low
     - A ring of dummy units on vsg, a v1 plate that balances the strips,
       NoMetFiller over the pairs, the tail array and the capacitors, a
       substrate guard ring round the core, and an antenna diode on vsg
       where the channel joins it. Each trim pin of the channel has one too.
     - signoff/tarq_core.toml (drc, lvs and core_q) and the extraction, in
       which v1 and v2 each have 89.95 fF to vsg (signoff extract
       signoff/tarq_core.toml tarq_core, revision 92720c2).
   * - E7
     - The model's distortion below 1 % is up to seven times lower than the
       transistors'.
     - minor
     - One run reads v1 and vout at 20 mV, 34 mV and 59 mV at the centre.
       They agree, so the follower is not the cause. The cause is the
       transconductor driven from one input: a common-mode term in its DC
       curve, which cancels at the centre, and the charge its gates send to
       the mirror, which grows with frequency. The model carries both, fitted
       by the gm bench, and reads 0.120 % at 20 mV against 0.133 %.
     - The nodes record (signoff sim bench/records.toml nodes) against the
       model's THD record in doc/model_records.rst, and the model's known
       answer for the charge term in tests/test_model.py.
   * - E8
     - The three-transconductor stress record breaks the 1 dB limit at
       slow_cold and fast_hot, while the records quote tt only.
     - minor
     - The steps of ``make model-stress`` run the record on the model and on
       transistors at every corner, and the model records quote each.
     - The stress records of revision 92720c2 in doc/model_records.rst:
       +0.53 dB, +2.61 dB and +1.71 dB on transistors at tt, slow_cold and
       fast_hot.
   * - E9
     - The crossings table and several quoted figures were stale.
     - minor
     - The crossings were rerun on the drawn channel, and the datasheet,
       README, design notes and model records quote runs of this revision.
       The datasheet's tail array is now the single fingers it is, and kappa
       is 0.85, from the model's fit at tt.
     - The crossings run of revision 449496b in the design notes, and the
       clean-clone sign-off run named in the README.
   * - E10
     - The -300 mV step overshoots 15.4 mV at fast_hot, more than in the
       first cut.
     - note
     - Not traced yet. No row covers the step.
     - Not covered.
   * - E11
     - The signal ground draws 41.5 nA of the 74.7 nA at tt, and the rhigh
       divider's current rises about 1.6 times at fast_hot.
     - note
     - The follower's first stage draws a third less, so the channel draws
       70.1 nA at tt. The idle bench prints the current of each block, and the
       datasheet gives the split at each corner. The divider is unchanged.
     - Row supply_current and the idle bench's split.
   * - F1
     - The signal-ground level leaves its +-1 % over 30 mismatch samples at
       tt (-1.011 % to +0.787 % extracted), because the follower's mirror
       devices are 4.4 um2 each.
     - major
     - The mirror is four 1 um by 10 um devices in series a side (40 um2),
       the two sides interleaved between end dummies, and the sink is one
       unit at the mirror's current density.
     - Row vsg_level of signoff/tarq_vsg.toml over 30 samples at each corner,
       and the stability rows at codes 0, 8 and 15.
   * - F2
     - The largest trim step passes 3 % in 17 of 30 samples when one drawn
       array is stepped through its codes, and the step bench compared
       different arrays in each sample.
     - moderate
     - 40 fixed legs in a full 11 by 5 array with every group's centroid on
       the centre, and the bench's PTAT current raised to 11.46 nA so that
       every mirrored current stays as it was. The step bench steps one
       array through all 16 codes.
     - Row trim_step of signoff/tarq_bias.toml over 30 samples at each
       corner, and the trim bench.
   * - F3
     - The main job took half an hour on every core, ran 90 mismatch decks
       of the stability bench, repeated the 1 % THD search for the dynamic
       range and printed nothing while it ran.
     - moderate
     - ``make tt`` runs each bench once at tt with no samples and passes
       JOBS to signoff. The thd bench prints the dynamic range from its own
       search, found by false position in about seven runs instead of
       thirteen. The README names the command that writes the results table
       and the curves and gives the time of each target.
     - ``make tt``, timed in the README, and the search tests in
       tests/test_measure.py.
   * - F4
     - Superseded figures stood in the documents with no revision.
     - minor
     - The figures that this work changed name the sign-off run that made
       them. The rest are regenerated with the drawn channel.
     - The sign-off run named in the README.
   * - F5
     - The three-transconductor copy kept C2 at 10.0 pF after the core's C2
       grew by 5 %.
     - minor
     - The copy takes the core's capacitors, its pair wells and the well
       filter, and ``make model-stress`` runs the record at every corner.
     - tests/test_wiring.py compares the copy's capacitors with the core's,
       and the record in doc/model_records.rst.
   * - F6
     - The periphery's matched rows had no end dummies, the signal-ground
       pair's well was off centre and no fill exclusion was drawn.
     - note
     - The signal ground has end dummies on its pair, mirror and tail rows,
       a centred pair well and NoMetFiller over the whole block. The output
       follower's pair has end dummies in a well of its own and NoMetFiller
       over the pair and the resistors. Its tail rows still end without
       dummies, and it draws no Activ or GatPoly no-fill marks, because a
       first try with them and the top-metal marks lost its devices in LVS;
       the signal ground draws them over its divider, resistor, pair and
       mirror.
     - Each block's own configuration (drc and lvs).
   * - F7
     - The divider's two full-size end dummies took about 11,300 um2.
     - note
     - The end dummies are four fingers each.
     - signoff/tarq_vsg.toml (drc, lvs and the area it prints).
   * - F8
     - 10 mV of supply ripple at 1 kHz reaches the output with 8 dB of
       rejection from a quietly referred source, because vsg is an
       unfiltered divider of vdd.
     - moderate
     - 73 pF of MIM on the divider's tap, drawn over the divider. The
       remaining path was the gate-to-well capacitance of PMOS gates whose
       well sat on vdd. The core's pair wells now sit on a copy of vdd
       filtered by one tail finger and 4 pF, and the output follower's pair
       has its well on its tail.
     - Rows supply_rejection and supply_rejection_quiet at every corner, and
       the function and late-bias rows.
