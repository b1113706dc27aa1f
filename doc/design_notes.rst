Design notes
============

Failures met while the converter was built, each with its cause and the fix or the state it was
left in. Figures come from the schematic, run through ``signoff sim`` at the corner named, unless
a note says otherwise.

Folder pairs
------------

**Slope factor.** A pair of nfet_01v8_lvt, W 30 um and L 1.4 um, on a 0.85 uA tail with 82 kOhm
loads, has a transfer of I R_L tanh(V/(2 n U_T)). Fitted to its DC sweep at tt, n is 1.50 at
-40 C, 1.39 at 27 C and 1.32 at 105 C, higher than the 1.25 of the plan. At W 15 um and L 2.8 um
(the same area) n rises to 1.53 at 27 C, because the pair leaves weak inversion, so the wide,
short pair stays.

**Slope at the comparators.** With ring segments of half a folder load the smallest crossing
slope was 3.8 mV per LSB at tt. Raising each ring segment to a full load (83 kOhm) brought it to
4.7 mV per LSB in a DC sweep with ideal bias and 4.8 mV per LSB with the real bias (``core``
bench), still short of the 5 mV per LSB of the plan. The higher n costs the difference. Raising
I_t R_L would take the top pair out of saturation at ss_hot, where it keeps only 0.13 V of V_DS
at 82 kOhm. The ``fine_slope`` row stays pending.

**Tail output resistance.** The static transitions carried a systematic error of up to 0.27 LSB
at tt and 0.45 LSB at ss_hot, falling towards the top of the range. With ideal tail currents it
vanished (0.017 LSB RMS). The tails of pairs whose tap lies above the input sit at a drain
voltage that rises with the tap, so their currents rise with the tap (about 0.6 % per 100 mV,
20 MOhm), and the alternating sum of these currents lands on the loads. Longer tails (L 12 and
16 um) did not change it, because the kit's model keeps the same output conductance there. A
cascode has no headroom at ss_cold, where the tail keeps 0.11 to 0.18 V. The error is left in
the budget and printed by the ``core`` bench (``core_transition_error``).

Track-and-hold
--------------

**pfet_01v8_lvt length.** The first switch used pfet_01v8_lvt at L 0.15 um and the deck would not
load. The device has no model below L 0.35 um.

**Time constant across the range.** A switch of 8 um and 16 um moved the tracking time constant
by 3.5 ns over 0.6 to 1.4 V at ss_cold, with the worst point in the middle, where both devices
are weakest. At 48 um and 96 um the change fell to 1.4 ns with ideal clock edges and a 3 pF load.
The pedestal then varied by 0.25 LSB with half-size dummies, and the dummies were tuned to 32 um
(nfet) and 84 um (pfet), which left 0.03 LSB. With the clock generator and the real load on the
held node (core and all comparators) the ``th`` bench gives 10.4, 13.5 and 11.5 ns at 0.6, 1.0
and 1.4 V, a change of 3.1 ns, against 1.5 ns. The load on the held node is larger than the 3 pF
the plan assumed. ``th_tau_change`` stays pending.

Ladder
------

**Kickback of the folder pairs.** The ``settle`` bench at ss_cold gave 1.48 LSB against 0.25 LSB.
A full-scale step on the held node moves the common source of every pair that it passes by up to
0.8 V, and each tap-side device, cut off, couples about 13 fC through its overlap capacitance
into its tap. Tap 33 jumped by 45 mV and took over 1 us to recover, because the 274 kOhm ladder
with its tap capacitance is a distributed RC line. The 1 pF decoupling of the coarse taps made it
worse, from 0.25 to 0.54 LSB 300 ns after the step, because it slows the line.

A study on the core and ladder alone at ss_cold, with a full-scale step on the held node through
1 kOhm, gave these errors of the folded outputs:

.. list-table::
   :header-rows: 1

   * - Ladder
     - 150 ns
     - 300 ns
     - 400 ns
   * - 4.3 kOhm units, coarse taps decoupled
     - 0.86 LSB
     - 0.54 LSB
     - 0.39 LSB
   * - 4.3 kOhm units, no decoupling
     - 1.41 LSB
     - 0.25 LSB
     - 0.11 LSB
   * - 2.1 kOhm units
     - 0.59 LSB
     - 0.11 LSB
     - 0.07 LSB
   * - 1.4 kOhm units
     - 0.37 LSB
     - 0.10 LSB
     - 0.07 LSB
   * - 1.1 kOhm units
     - 0.30 LSB
     - 0.10 LSB
     - 0.07 LSB

The coarse and range comparators now read a string of their own (16 units of 32 kOhm, 1.6 uA),
so their decoupling no longer loads the folder taps. Only the two range taps, 4 units from a
reference, keep a capacitor on the main ladder. Even 1.1 kOhm units leave 0.30 LSB at 150 ns, at
four times the ladder current and its copy (about 30 uW more), so the unit stays at 4.3 kOhm for
now and ``folder_settling`` stays pending. In normal operation the held node moves when tracking
starts, 390 ns before the point that the row measures, where the error is 0.1 LSB.

Comparators
-----------

These failures were met on the comparator benches (``cmp_fine``, ``cmp_coarse``), run at tt
and, where named, at ss_cold and ff_hot.

- Cascodes with their gates on VDD over the fine input pair, meant to cut kickback, left the pair
  drains floating during reset. At the strobe the channel charge pushed them to 2.5 V, which
  delayed the decision to 25 ns and let cascode mismatch into the offset (1.6 mV). The cascodes
  were removed, and the kickback fell from 1.1 to 0.5 mV.
- The NAND latch loaded the regenerating nodes by an amount that depends on its state, so the
  previous decision acted as 0.3 to 0.45 mV of offset. Inverters now sit between those nodes and
  the latch in all three comparators.
- Three ways of cutting the tail once a side had fallen gave 1.3 to 5 mV of systematic offset or
  3 mV of sigma, and saved only 10 to 15 % of the energy. They were dropped.
- A strong tail left the fine pair in strong inversion with little gain over the latch, and the
  offset sigma was 1.8 mV. A weak tail (W 0.42 um, L 0.5 um) with long reset devices and buffer
  inputs gave 0.74 mV over 20 seeds of a stand-alone run of the comparator bench. ``signoff sim``
  with its own 20 seeds gives 1.01 mV, and ``fine_comparator_offset`` stays pending.
- The fine comparator takes 1.6 pJ a decision against 0.5 pJ, and kicks its neighbour by 0.7 mV
  against 0.45 mV, because the 60 um2 pair forms and removes its channel charge on every
  decision. Both rows stay pending; the converter still meets its power row.
- With a wide tail and unequal source impedances, the coarse comparator's uneven kickback gave
  30 mV of offset at 1.4 V. A narrow tail brought it to about 2 mV. A bare tap took 40 to 180 mV
  of kickback, so each coarse and range tap carries 1 pF.
- A binary search for the offset started from the operating point gave thresholds a few mV off
  from clocked operation, so each step decides twice. In 9 of 20 samples a decision of the other
  sign just before still moves the coarse threshold by 2 to 6 mV. The cause is open and listed.
- The track delay of the clock generator rose by 66 % from tt to ss_cold, because resistor,
  capacitor and gate delays all rise together. The delay resistors were recentred (375 kOhm for
  the strobe, 175 kOhm for the track delay), which holds both within 30 % over the corners.

Bias and extension current
--------------------------

These were met on the ``startup`` bench at the four corners.

- A weak-inversion pfet_01v8_lvt copy with 0.12 V across it carried 10 % less than its diode at
  ss_hot. The reference diode's drain is now held at the output voltage by a cascode biased from
  a matched level tap on the output.
- The sky130 NMOS current in weak inversion rises 12 to 25 % between 0.3 and 1.2 V of drain, even
  at L 8 um, which made a 25 % mirror error. Every sink is now cascoded from a cascode-over-diode
  stack at the sense density.
- The two followers that hold the replica string's ends differed by 10 to 20 mV (-4 to -12 %),
  because their drain voltages differed. The top follower's drain now runs through that stack,
  with L 8 um followers.
- At the slow corners the extension source stopped in a state carrying about 0.3 uA, because the
  partial replica current cleared the start-up kick. The kick is now cleared by the top
  follower's current, which flows only in the live state.
- pfet_01v8 at W 0.42 um and L 20 um aborts the ss runs (the ss model gives it a negative pclm),
  so the weak pull-up uses W 0.5 um.
- On the 100 us VDD ramp at ss_hot the extension current took 17 us to settle, because its
  reference gate line was dragged to 0 V while VDD was below VREFP. Smaller mirror units and a
  small clamp that lifts the gate during start-up brought the 100 us ramp within 2.4 us. The
  clamp's well, first on the level tap, was forward biased at ff_hot (+18 %) and now sits on VDD.
- Over 8 mismatch seeds at tt (operating point only) the extension current spread from -5 % to
  +13 %. The mirror units need about four times their area; this is listed as open.

Encoder
-------

- The reset test first read all seven outputs unknown: the reset input started at 0 by its
  declaration, which Icarus does not take as a falling edge. The test now starts reset unknown
  and drives it low at 1 ns, as at power-up.
- A first rule for bubbles took any bit whose two neighbours agreed as a bubble. Flipping t_m also
  flips ~t_m, which can isolate a neighbour next to a thermometer edge, so the code really moves.
  Bubbles are now only taken where the two entries on each side agree.

Wrong decisions from the time step
----------------------------------

The first whole ramps read samples 16 or more codes off at every corner, and raised OVR where no
input was out of range (at tt, samples 27, 87 and 125 read 0, 63 and 0 where 13, 43 and 62 are
right). Each was a coarse or range decision gone the wrong way with 50 mV or more of input. A
range comparator alone on a slow ramp, strobed 80 times, did the same in 3 decisions, and none
with a finer time step. trtol had been raised from 1 to 7 to save time, and the time step then
ran past the regeneration of the latch and settled it either way. With trtol at 1, the value
that ngspice takes once an XSPICE device is present, the same 80 decisions came out right. Every
transient of the project now sets it.

Fine transitions at ss_hot
--------------------------

With trtol at 1 the 128-sample ramp reads at most 1 LSB from the ideal code at tt, ss_cold and
ff_hot, with no decrease, and 2 LSB at ss_hot. At ss_hot nearly every code in the rising half
of a fold is one high and nearly every code in the falling half one low, so the rising fine
transitions come early and the falling ones late by 0.5 to 1 LSB. That is an offset on every ring
signal with the same sign. The static transfer at ss_hot (``core`` bench) has at most 0.45 LSB
and the fine comparator alone at ss_hot has no such offset, so the cause lies in the converter's
dynamics at that corner and has not been found yet. ``ramp_error`` stays pending.

Ladder kick after an over-range input
-------------------------------------

After an input at 1.8 V, the next sample at 1.00625 V read 33 where 32 is right, in the
``overrange`` bench at tt. The pairs' common sources fall by 0.45 V and the ladder takes the
same kick as in the settling case, so the threshold is still 0.5 LSB off when the comparators
decide 490 ns later. ``overrange_wrong_codes`` stays pending with the ladder.

Fine thresholds at 10 MHz
-------------------------

The plan strobes the mismatch bench at 10 MHz to save time. Without mismatch, the thresholds
came out 0.2 to 0.6 LSB late, and rising and falling transitions differed by 0.4 LSB. The reset of
the fine comparators kicks each ring node by an amount that depends on the last decision, and
70 ns later the ring has not recovered. Each comparator input is 60 um2 of gate, about 0.5 pF,
three times what the settling budget assumed, which slows the ring. At 5 MHz with 1/4 LSB steps
the bench runs for the same time. Without mismatch it then gave 0.24 LSB RMS, against 0.14 LSB
for the static transitions of the ``core`` bench, so part of the dynamic error remains and the
figure errs on the high side.

That first measurement took each transition against its nearest whole tap, which folds an error
beyond half an LSB back into the range with the wrong sign, and it missed a transition that lay
outside the staircase: 2 of the 20 samples of the first full run failed for that. Each transition
is now the threshold of its own comparator nearest to its tap, and the staircase runs 1 LSB past
both ends. The 20-sample mean rose from about 0.26 to 0.32 LSB (run ci-8ac9256), under the
0.35 LSB of ``fine_threshold_sigma`` on the schematic.

Simulation time
---------------

A whole-converter transient ran at 48 ms a time point, 750 points a conversion. The KLU solver
cut a 3 us test from 119 s to 107 s with the same codes, and a 5 ns print step is used in place
of 1 ns. Raising trtol to 7 as well cut it to 51 s, but decided latches wrongly (see above), so
trtol stays at 1. The run time of each bench is in the README.
