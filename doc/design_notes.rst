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

**Load on the held node.** With the switch closing 40 ns after the rising edge, the change at
ss_cold was 2.40 ns. Twice the switch width gave 2.16 ns, half the hold capacitor 1.88 ns and both
together 1.74 ns, so most of the mid-range excess comes with the load on vh (the 44 pair gates and
ten comparator inputs), which the T/H cell cannot change. A wider nfet dummy (40 um) gave 1.69 ns
and brought the pedestal change at ff_hot from 0.125 to 0.103 LSB. Both rows stay pending with
these three attempts recorded.

**Input above the supply.** The next channel of a multiplexer arrives while the sample is held,
so the off switch sees the held level on one side and the new input on the other. The ``th``
bench now holds 0.63125 V while the input moves to VDD + 0.3 V 20 ns after the hold edge and
prints the change of the held level at the next strobe (``above_supply_lsb``). With the committed
T/H (schematic T/H on the extracted core, ``signoff sim`` of the ``th`` bench on commit 19eb00b
with the input's final level edited in a copy) the held level moves by:

.. list-table::
   :header-rows: 1

   * - Input during the hold
     - ss_hot (1.62 V)
     - ff_hot (1.98 V)
   * - VDD - 0.3 V
     - not run
     - 0.013 LSB
   * - VDD - 0.2 V
     - 0.017 LSB
     - 0.42 LSB
   * - VDD - 0.1 V
     - 0.023 LSB
     - 5.0 LSB
   * - VDD
     - 0.64 LSB
     - 29.4 LSB
   * - VDD + 0.3 V
     - 81.8 LSB
     - not run

The pfet_01v8_lvt switch has its gate and well at VDD in hold. At 105 C it conducts with a
gate-source voltage of 0 V, most of all at ff_hot, so a held sample does not survive an input at
the supply, let alone above it. Inputs up to VDD - 0.3 V leave it within 0.013 LSB at ff_hot. At
the fast corner with a 1.62 V supply and 105 C, a crossed corner that was not run, an input at the
top of the range lies only 0.22 V below VDD. Three attempts to hold up to VDD + 0.3 V were made on
the ``th`` bench:

- The well and, in hold, the gate of the pfet taken to the higher of VDD and VIN, by two
  cross-coupled pfets on a well node that also fed the gate driver. The driver drew the gate
  charge of every hold edge through the well switch, the well sagged, and the pedestal change at
  ff_hot rose from 0.133 to 0.48 LSB.
- The same with a second inverter for the nfet switch and the pfet dummy, so that the switches
  turned over in their old order: 0.18 LSB at ff_hot.
- The same with 5.5 pF on the well node: the T/H rows came back (pedestal change 0.130 LSB at
  ff_hot, time-constant change 2.286 ns at ss_cold), but the held level still moved by 73 LSB
  with the input at VDD + 0.3 V at ss_hot, and the ``overrange`` bench still read 37 for 2 there.
  The cross-coupled pair cannot hand the well to an input that lies only 0.18 to 0.3 V above
  VDD, below the pfet's threshold, and even a perfect selector would leave the pfet at 0 V of
  gate drive, which already costs 0.64 LSB at ss_hot.

Holding an input above the supply needs the pfet's gate a threshold above the input in hold (a
boosted gate), a T-switch on the pfet's path, or a standard-Vt pfet. Each of them moves the
tracking time constant or the pedestal, whose rows are already short. The absolute input range
while a sample is held is therefore stated in the datasheet, and ``input_above_supply`` stays
listed.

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

**Decoupled taps.** Six 30 um by 30 um MIM units on every folder tap (10.9 pF at typical, 9.6 pF
at the low capacitance corner) bring the kick to q/C_d and took the schematic's settling at
ss_cold from 2.08 to 0.284 LSB. MOS capacitors were not used, because tap -15 sits at 0.41 V,
where an nfet does not stay inverted.

**Tail gate line.** What was left came from the tail line. The 44 tails kick it by 2.7 mV on a
full-scale step, it recovered with about 325 ns, and through the pairs it dragged the held node
by 1.6 mV. With the line pinned in a what-if the bench read 0.186 LSB. Twelve diode units and
33 pF of nfet_01v8_lvt decoupling (inverted at the line's 0.53 to 0.62 V) gave 0.231 LSB on the
schematic, for 11 uW more at tt. 66 pF on six units gave 0.211 LSB but took 14.7 us to start up
from zero at ss_cold, and nine units gave 0.233 LSB. On the extracted core the tail line no longer
rules: six units with 16 pF settle to 0.41 LSB at ss_cold against 0.39 for twelve units with
33 pF, and both read the same wrong codes in the ``overrange`` bench. The six units stay, because
they save 9.4 uW. The decoupling was halved so that start-up at ss_cold stays at 7.4 us (33 pF on
six units took 9.8 us). Fifteen units with 49.5 pF have since replaced them (see Slow settling
residue).

**Fine comparator load.** The fine preamplifier's pair loads the ring with its gate. At 60 um2
the ``settle`` bench read 0.56 LSB at ss_cold, 0.55 with cascodes on the pair (so the Miller
capacitance is not the cause), and 0.34 LSB at 30 um2 with 1 MOhm loads. With the 1.5 MOhm
loads that were kept it reads 0.35 LSB (commit 5425387). The ring still decays with about 46 ns
there, and a tail of about 1 mV from the ladder and the tail line remains 300 ns after the step,
so ``folder_settling`` stays pending. The core bench's ring time constant with the comparators as
load rose from 39.0 to 45.9 ns at ss_cold.

Slow settling residue
---------------------

The ``settle`` bench at ss_cold read 0.3506 LSB on the extracted core (commit 3b55229). The error
of every ring signal against its value 1.95 us after the hold edge falls in two parts: the ring's
own decay of about 46 ns, and a residue of about 1 mV that decays with about 500 ns (comparator 4:
0.87, 0.60 and 0.22 mV at 300, 500 and 1000 ns). The residue has the same sign after the step up
and after the step down. The two held levels (59.8 and 3.9 LSB) lie 56 LSB apart, three and a
half fold periods, so every ring signal's slope changes sign between them, and a disturbance that
changes sign with the step then reads with the same sign on the ring.

**Diagnosis.** Each what-if ran the bench's own deck of commit 3b55229 (extracted core, ss_cold)
with one node held: the tail line by a source at its operating point (0.6213 V), the 44 folder
taps by 10 nF each, the held node by an ideal switch to its final level from 3 ns after each hold
edge, or the fine comparators left in reset, so that neither their strobe nor their reset lands
220 ns before the hold edge.

.. list-table::
   :header-rows: 1

   * - Held
     - ``error_lsb``
     - Comparator 7 after the step down, 150 ns
     - Largest error at 300 ns
     - Largest error at 500 ns
   * - nothing (as drawn)
     - 0.3506
     - 2.19 mV
     - 0.92 mV
     - 0.62 mV
   * - tail line
     - 0.2694
     - 1.65 mV
     - 0.37 mV
     - 0.24 mV
   * - folder taps
     - 0.3364
     - 2.11 mV
     - 0.90 mV
     - 0.62 mV
   * - held node
     - 0.3573
     - 2.18 mV
     - 0.80 mV
     - 0.53 mV
   * - fine comparators in reset
     - 0.3520
     - 2.20 mV
     - 0.91 mV
     - 0.61 mV
   * - tail line, taps and held node
     - 0.3417
     - 1.54 mV
     - 0.21 mV
     - 0.02 mV

The tail line carries the residue. The step kicks it by 2.4 mV (up) and 2.0 mV (down), and it
returns with about 510 ns: 1.8 mV is left at 150 ns. A line 1.8 mV high raises every tail current
by about 3 %, which lowers the pairs' common sources, and these pull the held node through
the gate capacitance of the 44 pairs (1.6 mV at 150 ns after the step up, 0.9 mV after the step
down). With the line held, the held node moves by 0.2 mV at most. With the held node held instead,
the step up loses most of its residue (comparator 4 from 1.19 to 0.28 mV, fitted slow part at
150 ns) and the step down keeps it, because at the low level few pairs conduct on the held node's
side. The ladder carries the rest of the residue after the step down: the taps near VREFN sag and
return with about 440 ns (tap 3 by 0.72 mV at 150 ns, tap 1 by 0.32 mV), about 0.4 mV on the ring
signals, and its share does not depend on the tail line. The fine comparators' strobe and reset
add nothing measurable.

At the worst point of the bench (comparator 7, 150 ns after the step down, 2.19 mV) the shares are:
the ring's own decay 1.54 mV, the tail line 0.55 mV, the ladder 0.09 mV, the held node 0.02 mV and
the comparators' strobe none. The parts do not simply add on the other comparators: there the
ladder's sag and the ring's decay have opposite signs, so holding the taps makes comparator 1 after
the step down worse (from 1.78 to 1.99 mV). With every slow part held the ring alone reads
0.34 LSB, so the ring time constant decides the row.

**Tail line.** The line returns with its capacitance over the gm of its diode units, so the
residue at 150 ns follows the kick (charge over capacitance) times exp(-150 ns/tau). More
decoupling shrinks the kick and slows the return, more units speed the return at 1.6 uW a unit
at tt. Each variant ran the same deck (extracted core, ss_cold):

.. list-table::
   :header-rows: 1

   * - Diode units, decoupling
     - Kick (up)
     - Return time constant
     - Line at 150 ns (up)
     - ``error_lsb``
   * - 6, 16.5 pF (as drawn)
     - 2.38 mV
     - 510 ns
     - 1.80 mV
     - 0.3506
   * - 18, 16.5 pF
     - 2.20 mV
     - 195 ns
     - 1.03 mV
     - 0.3280
   * - 6, 49.5 pF
     - 1.21 mV
     - 745 ns
     - 1.02 mV
     - 0.3090
   * - 12, 66 pF
     - 1.14 mV
     - 525 ns
     - 0.87 mV
     - 0.3053
   * - 15, 49.5 pF
     - 1.40 mV
     - 370 ns
     - 0.95 mV
     - 0.3120
   * - 18, 49.5 pF
     - 1.38 mV
     - 315 ns
     - 0.88 mV
     - 0.3099
   * - held ideally
     - 0
     - 0
     - 0
     - 0.2694

Fifteen units with 49.5 pF were kept (commit f19fcee). The ``settle`` bench reads 0.3120 LSB at
ss_cold on the extracted core, and the residue falls from 0.92 to 0.64 mV at 300 ns, from 0.62 to
0.40 mV at 500 ns and from 0.24 to 0.14 mV at 1000 ns (largest over the eight signals and both
steps). The charging current grows with the decoupling, so the ``startup`` bench got faster and
no charge path was needed: 6.56 us at ss_cold (7.56 before), 5.26 us at ff_hot (5.34) and 4.82 us
at tt (5.39), and 6.34 us at ss_hot. The ``power`` bench reads 153.56 uW at tt (commit f19fcee,
extracted core) against 139.53 uW, with 27.0 uW in the bias.

The fifteen units first stood as 33 separate instances. The ``cmp_fine`` bench then read an offset
sigma of 1.04 mV at tt against 0.93 mV, with the comparator unchanged, because the added instances
ahead of it in the deck moved its mismatch draws. Six and three wider devices kept the draws, but
the width term of the threshold model set the line 3.3 mV low at ss_cold, which cut the tail
current by about 6 % (crossing slopes of 5.8 to 6.3 mV/LSB in place of 6.2 to 6.8) and read
0.3319 LSB (commit d2df0c3). The units are now held with m and mult in six and three instances
(commit 201e0cb, then three instances of three units and three of two in place of six of 2.5,
so that each instance is whole units). That gives the same line as separate units, since the ``settle`` bench reads
0.3120 LSB again and the ``startup`` bench the same at tt, ss_cold and ff_hot, and it gives every
other block the same draws, since the ``cmp_fine`` offset sigma is 0.9297 mV at tt. The ``th`` rows
moved by under 2 % (tau change 2.283 ns at ss_cold against 2.274 and 1.685 ns at ff_hot against
1.657, pedestal change 0.1327 LSB at ff_hot against 0.135), and the ``overrange`` bench still reads 0.70625 V after 1.39375 V as 9 at
ss_hot and ff_hot.

A line driver with a loop of its own was tried on a bench of the bias and the 44 tails alone, with
every tail drain stepped by 0.35 V at ss_cold. One unit senses the line and an nfet_01v8_lvt
follower drives it, loaded by four diode units. It held the line at 0.33 mV 150 ns after the step,
against 1.27 mV for six diode units and 0.65 mV for the fifteen above, on a third of the current
of the fifteen. Without 0.5 MOhm and 1 pF on its internal node it oscillated. With them it
undershot by 0.15 mV for about 1 us, and its sense device, at 1.2 V of drain, set the line 2.8 mV
low (about 5 % of tail current). It was not adopted.

**Over-range step at ss_hot.** With the fifteen units the ``overrange`` bench at ss_hot still reads
0.70625 V after 1.39375 V as 9 for 8 (commit f19fcee, extracted core), and so does the same deck
with the tail line held by 10 nF. The sample sits on its transition rather than being pushed
across it by the residue. In the core sweep at ss_hot (run ci-9424bf0, extracted core) comparator
0 crosses at 8.785 LSB, 0.215 LSB below tap 9, and the held level lies at 8.576 LSB with its
0.95 mV pedestal, 0.65 mV from that crossing. In the clocked converter comparator 0 sees 0.5 mV
less than in the sweep. At its strobe it reads +0.21 mV when the level repeats (code 8),
+0.13 mV one period after a step from 1.19375 V (code 9) and +0.04 mV after the step from
1.39375 V with the tail line held (code 9), so the comparator turns between +0.13 and +0.21 mV.
This wrong code needs the static transition error at ss_hot and the 0.5 mV lost in the clocked
converter reduced, not only the residue.

**Cost of the row.** The ring alone reads 0.34 LSB, so the tail line cannot meet the row by
itself, even held ideally (0.269 LSB). If the ring reaches its own 38 ns row, its part at 150 ns
shrinks by exp(-150/38)/exp(-150/45.8) = 0.51, and with the residue of the fifteen units the bench
would read about 0.21 LSB (an estimate from the split of each signal into the ring's part and a
fitted slow part). With diode units alone, 30 units and 100 pF would still leave about 0.4 mV on
the line at 150 ns (estimated from the measured kick charge and the gm of a unit), and the 15
units more would take the converter to about 177 uW, over the 160 uW row. A line driver with its own loop, once its sense device
sits at the diode's drain level, is the lever that fits the power. The ladder's share after the
step down returns with the ladder's own RC and would need a lower unit resistance, at
proportionally more reference current. It was not tried.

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
- The T/H switch closed 10 ns after the strobe while the fine comparators took up to 16 ns. The
  coarse and range comparators now strobe on a phase of their own after the fine strobe ends,
  and the switch closes about 40 ns after the rising edge, after both strobes (4 to 7 ns after
  the coarse strobe at every corner). The third delay ramp costs about 3 uW.
- At ss_hot each fine comparator's input moved by 20 to 30 mV before its latch decided. While
  the tail pulls the pair sources down, the pair gates draw channel charge and the ring dips by
  200 to 300 mV, and the two halves of the ring absorb the dip unequally. A slow release edge
  that returns charge through 65 fF on each input cut the early drift, and the ``motion`` bench
  then read 1.5 to 6.7 LSB-equivalents over the corners against 0.25. The charge return cost
  12 uW, which took the converter to 169 uW with the decoupled tail line, and it slowed the
  ring: settling at ss_cold was 0.57 LSB with it and 0.39 without. The ramp at ss_hot read
  within 1 LSB without it as well, once the coarse strobe had moved, so it was removed and
  ``fine_input_motion`` stays pending.
- A stronger fine tail made the motion worse (10.5 LSB at W 2.5 um) and a weaker one changed
  nothing. Neutralising devices of the pair's size with 0.15 pF of charge return cut the motion to
  1.55 LSB, but raised the fine comparators to 3.7 pJ a decision and the converter to 182 uW, so
  they were left out.

- On the extracted core the latch pair's channel charge, drawn from the ring at every strobe, set
  the fine transitions 0.6 to 0.9 LSB off without mismatch (see Fine thresholds). A static
  preamplifier now sits between the ring and the latch: an nfet_01v8 pair of 30 um2 in weak
  inversion on a 0.3 uA tail from the tail line, with 1.5 MOhm res_xhigh_po loads. Its gain is
  5.4 at ss_cold and 5.7 at ff_hot, its tail sits 0.59 V above VSS at ss_cold, and its outputs
  stay at 1.46 V or more. The latch pair shrinks to 8 um2, whose offset the gain divides. On the
  ``cmp_fine`` bench (commit 5425387) the offset is 0.81 mV over 20 samples (from 1.01), the
  kickback 0.04 mV at tt and 0.49 mV at ff_hot (from 1.25), the decision 6.8 ns at worst (from
  15.3) and the energy 0.61 pJ a decision with the preamplifier's static current (from 1.61).
  The bias block has a supply of its own on that bench, so its current is not counted. A 60 um2
  pair read 0.74 mV but slowed the ring (see Ladder), and 1 MOhm loads read 0.89 mV. Cascodes on
  the pair cut the input motion at ff_hot only from 1.28 to 1.07 LSB, and were left out.
- At ff_hot the latch pair still kicked the ring through the preamplifier. As the latch tail
  turned on, its gate capacitance pulled the 1.5 MOhm preamplifier outputs from 1.73 to 1.01 V
  within 5 ns, and with the preamplifier's source at 0.92 V its pair was left with about 0.08 V
  of drain-source voltage. The ring's common mode fell by 15 to 27 mV and the comparator inputs
  moved by 1.28 LSB-equivalents (``motion`` bench), with 0.49 mV of kickback. The latch gates
  are now isolated by a minimum pfet switch on each side, which opens on the strobe. A local
  clock turns the latch tail on 0.5 to 1 ns later and off with the strobe, and the switches close
  only after the tail is off, so the latch decides on the charge held on its own gates. The reset
  devices stay on the strobe. On the ``cmp_fine`` bench (schematic, commit fd95533) the kickback
  is below 0.0001 mV at all four corners, the decision takes 8.1, 14.2, 17.0 and 7.0 ns at tt,
  ss_cold, ss_hot and ff_hot, and the energy is 0.615 pJ at tt (from 0.608). The ``motion``
  bench on the extracted core reads 0.009, 0.0053, 0.0074 and 0.0172 LSB (from 0.252, 0.188,
  0.278 and 1.28). In the converter the latches regenerate within 10.2, 25.9, 21.3 and 9.2 ns
  of strobes 25, 35.6, 35.2 and 19.3 ns long. ``ring_time_constant`` reads 45.78 ns at ss_cold
  (from 45.84), since the ring sees the same preamplifier pair. The ramp at ff_hot on the
  extracted core reads 27 of 128 samples one code off (from 28), within 1 LSB and with no
  decrease, and the model agrees on 96.09 % of them (from 95.3). Those 27 lie in runs of
  whole folds (one low from code 4 to 12, one high from 17 to 29, 49 to 61 and 81 to 93), so
  they come from static thresholds, not from the kick. The converter draws 139.53 uW at tt
  (from 140.08), and two samples of the ``mismatch`` bench at tt read 0.27 and 0.35 LSB of
  fine threshold sigma (mean 0.31).
- When the switches close, the latch gates have not yet returned to their level before the
  strobe, because the latch's common source recovers slowly after reset. The preamplifier
  outputs then dip by about 0.23 V at ff_hot and the ring's common mode by 2.8 mV, shortly
  before the T/H tracks again. The preamplifier stays in saturation, and both have recovered
  within 70 ns, long before the next hold edge.
- The offset over 20 samples reads 0.93 mV with the switches (0.81 before). Added devices change
  every mismatch draw, so the two figures do not compare sample by sample. On the same 20 draws
  the preamplifier alone gives 0.90 mV (0.82 mV from its pair, 0.05 mV from its loads) and the
  latch and switches 0.33 mV, so the row rests on the 30 um2 pair.
- A MOS capacitor of about 20 fF on each latch gate (W 2 um, L 1.2 um) kept the gates stiffer
  while the tail pulled them down, and cut the decision at tt from 8.1 to 5.0 ns on a single
  ``cmp_fine`` deck. It raised the energy to 0.656 pJ and slows the preamplifier's tracking by
  the same capacitance, so it was left out.

Temperature coefficient of the preamplifier loads
-------------------------------------------------

The benches load the kit's combined models, where the body of res_xhigh_po is a resistor whose
value is an expression of its own voltage, and its tc1, tc2 and tnom sit on the model card
(``resbody``: tc1 = -1.47e-3 - 5e-7 R_sheet, tc2 = 2.7e-6, tnom = 25 C). ngspice turns such a
resistor into a behavioural source and drops the card's coefficients. A deck of one
res_xhigh_po_0p69 of L 480 um read 1.7413 MOhm at both -40 and 25 C with the ss_cold models, and
1.2871 MOhm at both 105 and 25 C with the ff_hot models. res_high_po, a plain resistor on its card,
kept its coefficient (-2.7 % at -40 C, +4.8 % at 105 C). The card gives the loads of the fine
comparator's preamplifier +18 % at ss_cold (R_sheet 2300 ohm/sq) and -17 % at ff_hot (1700
ohm/sq). The older model in libs.ref carries tc1 -1.47e-3 on the instance line, where ngspice
keeps it, and gives +11 % at -40 C and -10 % at 105 C against 27 C.

We measured what that hides with a copy of the kit's subcircuit that writes 1 + tc1 (T - 25) +
tc2 (T - 25)^2 into the body's expression through ``temper``. It read the kit's value at 25 C and
the card's factor within 0.01 % at -40 and 105 C. Both loads of ``damfi_cmp_fine`` used the copy, and everything else
stayed at commit 9d60ff8. ``cmp_fine`` is the schematic comparator on its ring load, and ``motion``
is the whole converter on the extracted core with the schematic comparators. Both ran without
mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, as simulated
     - ss_cold, with coefficient
     - ff_hot, as simulated
     - ff_hot, with coefficient
   * - kickback (``cmp_fine``)
     - 0.0128 mV
     - 0.0135 mV
     - 0.490 mV
     - 0.372 mV
   * - decision time (``cmp_fine``)
     - 5.712 ns
     - 5.704 ns
     - 3.628 ns
     - 3.646 ns
   * - energy (``cmp_fine``)
     - 0.419 pJ
     - 0.413 pJ
     - 1.126 pJ
     - 1.137 pJ
   * - offset without mismatch (``cmp_fine``)
     - 0.0004 mV
     - -0.0004 mV
     - -0.0001 mV
     - 0.0001 mV
   * - input motion (``motion``)
     - 0.188 LSB
     - 0.208 LSB
     - 1.280 LSB
     - 1.017 LSB
   * - codes (``motion``)
     - 4 5 5 6 12 13 13 14
     - 4 5 5 6 12 13 13 14
     - 4 4 5 5 13 13 14 14
     - 4 4 5 5 13 13 14 14

At ff_hot the kickback moves by 0.12 mV and the input motion by 0.26 LSB, more than a tenth of
their limits (0.45 mV and 0.25 LSB). In both the constant load is the pessimistic case, because
the lower load at 105 C holds the preamplifier outputs more firmly against the latch's kick. The
offset without mismatch, the decision time and the codes hardly move.

A load that keeps its coefficient in ngspice is res_high_po. At 325 ohm/sq, 1.5 MOhm takes W 0.35
um and L 1519 um (1.512 MOhm at tt against 1.514 MOhm, -2.9 % at -40 C and +4.7 % at 105 C).
Drawn by the kit's generator as eight segments, it covers 6.2 um by 190 um (1170 um2) against
8.9 um by 62.7 um (557 um2) for res_xhigh_po_0p69 at L 480 um, so the 16 loads of the eight
comparators would grow by about 9800 um2 and carry 1.6 times the parasitic capacitance. Its own
coefficient is small (+0.51e-3 per K), so the preamplifier gain would then vary less with
temperature.

The same what-if was repeated on the comparator whose latch is isolated from the preamplifier
(commit 51bd388, same benches, corners and netlists, no mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, as simulated
     - ss_cold, with coefficient
     - ff_hot, as simulated
     - ff_hot, with coefficient
   * - kickback (``cmp_fine``)
     - 0.00004 mV
     - 0.00006 mV
     - 0.00006 mV
     - 0.00005 mV
   * - decision time (``cmp_fine``)
     - 14.22 ns
     - 14.70 ns
     - 6.99 ns
     - 6.70 ns
   * - energy (``cmp_fine``)
     - 0.419 pJ
     - 0.416 pJ
     - 1.260 pJ
     - 1.261 pJ
   * - offset without mismatch (``cmp_fine``)
     - -0.0001 mV
     - 0.0001 mV
     - 0.0001 mV
     - -0.0001 mV
   * - input motion (``motion``)
     - 0.0053 LSB
     - 0.0063 LSB
     - 0.0172 LSB
     - 0.0164 LSB
   * - codes (``motion``)
     - 4 5 5 6 12 13 13 14
     - 4 5 5 6 12 13 13 14
     - 4 4 5 5 13 13 14 14
     - 4 4 5 5 13 13 14 14

No figure moves by a tenth of its limit now, because the latch no longer pulls on the
preamplifier outputs while it decides, so the loads stay res_xhigh_po.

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
  +13 %. Over 20 samples of the ``ladder`` bench the upper string's spacing reached 10.7 %
  against 3 % (sigma of its magnitude 2.7 %). Four attempts are recorded. Twice the unit size
  gave 5.6 %. Three times gave 4.0 %, but the loop then took 5 to 9 us to settle after a step.
  Twice the size with the reference branch at the whole replica current (so the pfet ratio is 4
  to 9, not 1 to 9) gave 3.46 %, but the start-up at ss_hot rose to 10.7 us. The kept design has
  four times the unit area on both sides and a full-current reference branch, 3.44 % at worst
  over the 20 samples with start-up within 7.2 us. ``ladder_upper_spacing_mismatch`` stays
  pending with that figure.
- At fs and 105 C (a crossed corner) the bottom follower of the replica string had 0.11 V of
  drain-source voltage, which is not saturation in weak inversion at that temperature, and the
  replica held 0.55 V in place of 0.6 V: the extension current was 6.6 % low. Wider sink units
  lower the sense node by 30 mV and leave 4.0 % there. Denser followers fixed fs and 105 C but
  starved the top feed at sf and -40 C (4.3 %).
- The start-up bench began its transients from its own starting guesses for the bias (the tail
  line at 0.57 V) while VDD was still 0, so it never counted the charging of the tail line. It now
  forces those nodes to 0 V. From zero, six tail-line units with no decoupling start in 4.9 us at
  ss_cold where the old bench read 6.8 us.

Power-down
----------

With PD high the bias core, the tail line's diode branch and the extension current are off, the
tail line is held at VSS and the upper string's taps fall to VREFP. Each clamp switches with the
current source that it replaces, and each kick is held low only while its weak pull-up is open,
so no path crosses from VDD to VSS. With PD low every added device is off, and the operating
points of the ``startup`` bench moved by 3 ppm (tail current) and 2 ppm (extension current) at
ss_cold and by 11 and 20 ppm at ff_hot.

The figures below come from the schematic at commit a9c23d9, on a deck of the ``startup`` bench
with PD driven and the whole ladder hung on the extension cell, kept outside the tree. Restart
times count from PD falling until a signal stays within a band of its final value, which is 1 %
for the core, tail and extension currents and 0.1 LSB (1.25 mV) for the upper string's taps 65
to 71. The tail and extension columns together give the measure of ``startup.settle_us``. The
deck uses Gear integration, because with trapezoidal integration the tail meters ring by about
1 % from one 20 ns step to the next. Standby current is the mean VDD current of the bias and
extension cells over the last 2 us of a 20 us power-down.

.. list-table::
   :header-rows: 1

   * - Corner, PD pulse
     - Core
     - Tails
     - Extension current
     - Upper taps
   * - ss_cold, 50 ns
     - 3.61 us
     - 4.17 us
     - 4.13 us
     - 5.87 us
   * - ss_cold, 500 ns
     - 4.79 us
     - 5.37 us
     - 3.89 us
     - 6.19 us
   * - ss_cold, 20 us
     - 5.44 us
     - 6.00 us
     - 3.56 us
     - 6.04 us
   * - ff_hot, 50 ns
     - 3.44 us
     - 3.84 us
     - 4.64 us
     - 4.90 us
   * - ff_hot, 500 ns
     - 3.90 us
     - 4.28 us
     - 4.70 us
     - 4.96 us
   * - ff_hot, 20 us
     - 4.03 us
     - 4.41 us
     - 4.75 us
     - 5.01 us
   * - tt, 20 us
     - 4.31 us
     - 4.75 us
     - 3.27 us
     - 4.03 us
   * - ss_hot, 20 us
     - 5.03 us
     - 5.55 us
     - 4.19 us
     - 4.69 us

The standby current of the two cells is 1.3 nA at tt (bias 0.19 nA, extension 1.13 nA), 0.2 nA at
ss_cold, 6.3 nA at ss_hot and 48 nA at ff_hot (bias 13.5 nA, extension 34.9 nA).

- The tail line first charged only from the diode branch's copies of the core current, for about
  3 us from 2 us after VDD rose at ss_cold. We then held the kick until the line carried current
  as well, through a second clearing device driven by the line, and charged the line from a
  switched source meanwhile. The kick then drove the core far above its operating point. The line
  rose to 0.644 V against 0.621 V at ss_cold and 0.650 V against 0.534 V at ff_hot, and the tails
  carried up to 1.7 and 4.3 times their current, more than 10 % high for about 2 us. The kick now
  clears on the core alone, as before, and sets a flag that switches about 24 copies of the core
  current onto the line until the line clears it 50 to 90 mV below its final value. ``startup``
  reads 4.23, 5.15, 4.95 and 4.51 us at tt, ss_cold, ss_hot and ff_hot (4.82, 6.56, 6.34 and
  5.26 us at commit b66e5ed), and the core's own slow approach to its current now sets most of that time.
- After PD fell, each restart waited for its weak pull-up. The extension cell's kick took 3.3 us
  to rise at ss_cold, and after pulses of 50 and 500 ns its current settled in 7.1 and 7.4 us and
  the upper taps in 9.1 and 9.7 us. A MIM capacitor from pdb to each kick lifts it above 1 V as
  PD falls.
- With that lift, a 50 ns pulse at ss_cold left the replica string and the cascode bias charged.
  The top follower's current cleared the kick before the loop ran, the loop sank back, and the
  restart waited for the pull-up again (extension current 8.4 us, upper taps 8.3 us). The string's
  top and the cascode bias are now emptied in power-down as well.
- In power-down at ss_cold, with KLU, the transient stopped 0.7 us after PD rose with "timestep
  too small" at the extension cell's output meter. The default solver runs the same deck.
- The added devices come after the old ones in each cell, so each cell keeps its own mismatch
  draws, but a block placed after the bias or the extension cell in a deck now gets other draws.
  On the ``ladder`` bench the worst of 20 samples reads 3.4394 % (4 samples over 3 %) against
  3.4436 % (3) at commit b66e5ed, and the ``cmp_fine`` offset sigma at tt reads 0.8772 mV
  against 0.9299 mV, with the comparator unchanged. Neither figure says anything new about the
  design. The ``mismatch`` bench also places both cells ahead of the core and the comparators.

Core layout
-----------

The core is drawn by ``layout/damfi_core.tcl`` from the kit's generators: one folder cell placed
four times, with each pair as A B B A over its own tail, dummies at both ends of both rows, the
loads interdigitated P N N P P N N P, and the two halves of each ring segment placed at
mirrored positions so that every segment has its centroid at the middle of the row.

- Magic's LU.2 rule wants every diffusion within 15 um of a substrate tie. The 17 um pairs gave
  472 errors, and tie strips between the rows and above the pairs removed them.
- In the first layout the outp and outn lines of a folder ran side by side on metal 2 to 4 and
  coupled 60 fF. That coupling counts twice in the comparator input difference and cost about
  4 ns of ring time constant. Separated lines and metal 4 tracks 3 um apart brought it to 12 fF.
  The extracted core carries 2157 fF of wiring in all, 111 to 149 fF on each even ring node.
- The core's own row first stood in for the fine comparators with 0.5 pF on every ring node and
  gave 58 to 99 ns after an 8 LSB step, with a tail gate fed through 1.2 MOhm. Both were wrong
  for the part. The comparators in reset load the ring far less than 0.5 pF (the ``core`` bench,
  with them, reads 30 to 45 ns), and the undecoupled tail gate's own recovery and the pairs'
  slewing ruled the late decay. The row now takes the core alone, with a tail line decoupled as
  in the bias and a 1 LSB step, from 20 to 80 ns after the step.
- The extracted core is slower than the schematic. Settling at ss_cold rose from 1.94 to 2.26 LSB
  with the bare ladder, and the tail headroom probes had to follow the extracted netlist's flat
  net names (xf0_s0 for xf0.s0).

Floor plan
~~~~~~~~~~

The ring stands above the middle of the folder row, turned so that its node tracks face the
folders. Each folder output reaches its ring node over a route of 252 um, a metal 3 riser from
the output track, a metal 4 line above the loads and a metal 3 drop to the node track. The output
tracks run nearly the whole width of the folder, so the riser can be placed where the route comes
out at exactly that length. The drop columns keep every riser off the loads and 12 um from the
other riser of its folder. In the first drawing the ring stood at the right-hand end of the row,
and folder 0's outputs ran about 540 um to it.

The table gives the capacitance on each ring node, summed over the extracted capacitors of
``signoff extract signoff/damfi_core.toml damfi_core`` (extracted core, commit 3b55229 before and
80bdaa6 after). Folder f drives n(2f) with outp and n(2f+8) with outn.

.. list-table::
   :header-rows: 1

   * - Ring nodes
     - n(k) before (fF)
     - n(k) after (fF)
     - n(k+8) before (fF)
     - n(k+8) after (fF)
   * - n0, n8 (folder 0)
     - 135.9
     - 105.8
     - 149.5
     - 117.8
   * - n1, n9
     - 15.6
     - 15.7
     - 12.1
     - 12.2
   * - n2, n10 (folder 1)
     - 133.9
     - 113.3
     - 139.8
     - 117.0
   * - n3, n11
     - 15.5
     - 15.5
     - 10.9
     - 11.0
   * - n4, n12 (folder 2)
     - 121.6
     - 112.0
     - 128.2
     - 115.4
   * - n5, n13
     - 14.3
     - 14.4
     - 9.8
     - 9.8
   * - n6, n14 (folder 3)
     - 110.8
     - 110.7
     - 116.7
     - 114.2
   * - n7, n15
     - 13.2
     - 13.3
     - 8.4
     - 8.4

The core's wiring fell from 2157 to 2069 fF, and its bounding box grew from 0.132 to 0.177 mm2,
because the space on either side of the ring is empty.

We also extracted the folder cell, the ring cell and the whole core each on its own with Magic at
the same settings (its totals read about 1 fF a node above those of ``signoff extract``), to split
an even node into its parts:

- The routes went from 24.5 to 56.2 fF to between 22.9 and 23.4 fF, so they now load the nodes
  equally.
- The folder's own wiring carries 75.0 fF on outp and 83.2 fF on outn (73.6 and 81.7 fF before the
  output tracks were lengthened). Most of it lies inside the pair cells (24 fF of coupling to the
  taps and to vh, 12.3 fF between outp and outn), and outn couples 6 fF to the vdd track next to
  it, which outp does not.
- The ring's node tracks carry 8.7 to 16.0 fF, because their lengths (12 to 84 um) follow from
  the interdigitation.

The time constants moved little, because the routes were a small part of each node:

.. list-table::
   :header-rows: 1

   * - Figure (extracted core)
     - Corner
     - Before, 3b55229
     - After, 80bdaa6
   * - ``core`` bench, ``ring_tau_ns``
     - ss_cold
     - 45.78 ns
     - 45.27 ns
   * - ``core`` bench, ``ring_tau_ns``
     - tt
     - 41.64 ns
     - 41.32 ns
   * - ``core`` bench, ``ring_tau_ns``
     - ff_hot
     - 38.21 ns
     - 38.18 ns
   * - ``settle`` bench, ``error_lsb``
     - ss_cold
     - 0.3506 LSB
     - 0.3502 LSB
   * - ``core_ring`` row of the core alone
     - tt, ss_cold, ss_hot, ff_hot
     - 24.56, 29.37, 34.49, 20.34 ns
     - 23.98, 28.75, 33.79, 19.77 ns

A vdd track between the outp and outn tracks of each folder was also tried. It cut the coupling
between n(k) and n(k+8) from 12.6 to 12.8 fF to 9.1 to 9.3 fF but added 1.6 to 2.4 fF to every
folder node, and it was not kept. What the drawing still adds to the ring time constant lies in
the folder's own wiring and the ring's tracks, not in the routes.

**Folder current.** A what-if on the schematic core with signoff's estimated wire loads (commit
12fc279 with the change, ``core`` bench at ss_cold) raised every tail current by 1.19, through
narrower tail diode units, and shortened the loads and ring halves to 0.84 of their length, so
that I_t R_L stayed. The ring time constant fell from 39.5 to 36.3 ns, a ratio of 0.92 and not
0.84, with the slope at 6.06 mV/LSB (6.19) and the tail headroom at 0.126 V (0.131). The same
ratio on the extracted core gives about 41.6 ns, for about 17 uW more at tt (0.19 of the folders'
91 uW). Reaching 38 ns by current alone would take about 1.4 times the folder current, some 37 uW
more, which puts the converter near 190 uW against the 160 uW row. The levers left are area and
offset: the folder's own wiring (75 to 83 fF on each output) and the preamplifier pair, which adds
about 7 ns and cannot shrink while ``fine_comparator_offset`` is over its limit.

Encoder
-------

- The reset test first read all seven outputs unknown: the reset input started at 0 by its
  declaration, which Icarus does not take as a falling edge. The test now starts reset unknown
  and drives it low at 1 ns, as at power-up.
- A first rule for bubbles took any bit whose two neighbours agreed as a bubble. Flipping t_m also
  flips ~t_m, which can isolate a neighbour next to a thermometer edge, so the code really moves.
  Bubbles are now only taken where the two entries on each side agree.

Real-number model
-----------------

``model/damfi_model.sv`` computes each folder as a sum of tanh pairs on its taps, solves the ring
for the eight comparator inputs, lets the ring settle toward that transfer, and sends the
decisions through ``rtl/damfi_encoder.sv``. Its parameters come from five decks that the
``model``, ``ramp`` and ``sine`` benches run at their own corner: the core's DC transfer on the
extracted netlist (slow ramp of the held node, every tap saved), the T/H on the core, one fine
and one coarse comparator without mismatch, and the ring deck of the ``core`` bench
(``benches/model_bench.tcl``, ``scripts/damfi/folding.tcl``, ``benches/core_bench.tcl``).

- With the ladder's ideal taps, ideal tail currents and a fitted slope factor, the model's
  transitions missed the fold-by-fold pattern of the core's (+0.3 LSB in the first fold, -0.2 in
  the second, shrinking up the range), which the Folder pairs section traces to the tails'
  output resistance. The pairs' tail currents are now taken from the folders' common mode, which no ring
  current disturbs: a least-squares fit of 1 + g1 x + g2 x^2 in the pair's common source, with
  the source following the higher gate. The model then followed the core within 0.06 LSB at tt
  and ss_cold.
- The remaining 0.03 to 0.06 LSB, all of one sign, was the ladder. The taps sit 0.01 to 0.04 LSB
  above their ideal levels, and the model now reads every tap from the same sweep. It then
  follows the core within 0.03 LSB at tt and ss_cold.
- At 105 C the model's transitions on taps 57 to 62 stay 0.1 to 0.24 LSB above the core's, and
  at ff_hot this costs four of the six ramp samples on which the model and the transistors
  differ (95.3 % agreement against the 95 % row). A slope factor that falls with the pairs'
  source voltage (body effect), fitted to the same sweep, brought the top within 0.05 LSB at
  both hot corners but moved the rest of the range by up to 0.1 LSB, and the model then
  disagreed with the transistor ramp on 7 samples at tt in place of 1. A cubic tail law changed
  nothing. Neither was kept, and the cause is not found.
- In run ci-4ef16e0 the model and the transistors agree on 99.2, 99.2, 96.9 and 95.3 % of the
  128 ramp samples at tt, ss_cold, ss_hot and ff_hot, and never differ by more than one code.
  At ss_cold the model gives an INL of 0.33 LSB and a SINAD of 37.2 dB. With one ladder unit
  drawn at twice its length (fault ``ladder_long_unit``) its INL rises to 0.75 LSB.
- The model leaves out the comparators' kickback and input motion and every random mismatch.

**Ring settling.** Each ring signal follows the static transfer of the held node with its own
time constant, as a first-order lag that is updated every 25 ns while the T/H tracks, at the hold
edge and at the strobe. On top of it sits a slow residue. Every move of the held node adds to it
in proportion to the size of the move, with separate weights for steps up and down, and it
decays with one time constant. The ring deck of the ``core`` bench supplies both. After its eight
1 LSB steps it now holds the held node, driven through 100 Ohm, at 0.6 V, then 1.4 V, then 0.6 V
for 2 us each. The residue is fitted through three points 0.5, 1.2 and 1.9 us after each
full-scale step, which needs no settled final value.

- The held node moves when the T/H switch closes, about 40 to 57 ns after the rising edge, not at
  the hold edge. A sample therefore reaches the fine strobe about 460 ns after the held node
  moved, where the ring's own decay (41 to 49 ns) has left about e^-10 of the step. Only the
  slow residue is left to matter at the strobe.
- At ss_cold the residue scales every ring signal alike, 2.1 % of its level 460 ns after a step
  up to 1.4 V and -2.9 % after a step down to 0.6 V, as a change of the tail current would. A
  share of the ring's levels was therefore the first form of the term. At ss_hot the residue
  differs from signal to signal (from +0.13 to -0.09 mV 460 ns after the step up), the sum of the
  signals does not decay as one exponential from 0.3 us, and that fit failed.
- An offset on each signal, fitted from 0.5 us, then worked at every corner. On the sine below it
  read two more samples wrong at ss_cold than the share did, because a residue that only scales
  the ring moves no crossing, while taken as an offset it moved them by up to 0.4 mV, about
  0.08 LSB.
- The residue of each step is now split in two. The part proportional to the settled levels
  scales the ring, and the rest is an offset of each signal. At ss_cold almost all of it is the
  share, and at the hot corners offsets of up to 0.39 mV remain, rising across the eight signals
  as a kicked ladder would leave them.

The ring deck of commit b3e22de gave these parameters on the netlists of run ci-9424bf0, with the
extracted core. The share and the offset are those at 460 ns after a full-scale step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring time constants
     - Residue time constant
     - Share after a step up, down
     - Largest offset
   * - tt
     - 40.6 to 41.6 ns
     - 492 ns
     - +1.2 %, -2.0 %
     - 0.12 mV
   * - ss_cold
     - 44.5 to 45.8 ns
     - 539 ns
     - +2.2 %, -3.0 %
     - 0.02 mV
   * - ss_hot
     - 48.0 to 49.5 ns
     - 1045 ns
     - +1.0 %, -2.3 %
     - 0.27 mV
   * - ff_hot
     - 37.4 to 38.2 ns
     - 789 ns
     - +1.0 %, -1.6 %
     - 0.39 mV

The steps add 6 us to the ring deck. At ss_cold it took 16,284 Newton iterations and 6,962
time points against 13,237 and 5,716 before, and its eight time constants did not change
(45.78 ns at most). The ``core`` bench now prints the residue too. At ss_cold (commit b3e22de,
extracted core) it reads +2.96 % of the ring's levels 300 ns after the step up and -4.00 % after
the step down, offsets of at most 0.033 mV and a time constant of 539 ns.

With the settling term the model reads the same codes as before on every sample of the 128-sample
ramp at all four corners, against the transistor codes of run ci-9424bf0: 99.22, 99.22, 97.66 and
96.09 % equal at tt, ss_cold, ss_hot and ff_hot, never more than one code apart. The ramp moves by
half an LSB a sample, so it hardly exercises the term. At ss_cold the model bench (commit
b3e22de) gives an INL of 0.33 LSB and a SINAD of 37.16 dB at 989.7 kHz, against 37.17 dB without
the term in run ci-9424bf0. Ten of the 4096 codes of its sine change, each by one code. The
settling that ``folder_settling`` measures 150 ns after a step is largely gone by the strobe, so
the model's SINAD stays a figure of the static transfer and the T/H.

**Held level at the strobe.** With the tail line on fifteen units the ``ramp`` bench at ff_hot
(commit 1957620, extracted core) read the same 128 transistor codes as run ci-9424bf0, but the model
agreed on only 121 of them (94.53 %, against 95 %). Swapping one parameter group at a time back to
the values of that run showed that the pedestals alone turned samples 81 and 93. They had fallen by
0.004 to 0.007 LSB, because the T/H deck reads the pedestal 100 ns after the hold edge, and the held
node still drifts by 0.002 to 0.014 LSB from there to the strobe, by an amount that the tail line
sets. The fine comparators decide on the level at the strobe, so the model now takes the held
level 2 ns before the next rising edge from the same deck. The ``th`` rows keep the pedestal at
100 ns. With that level the model agrees on 123 of 128 at ff_hot (96.09 %). On the
characterisation of the ``make sine`` runs (commit 1b2cfa0) against the ramp codes of run
ci-9424bf0 it agrees on 126 of 128 at tt and at ss_cold (127 with the pedestal at 100 ns), and on
the data of run ci-9424bf0 at ss_hot on 125 either way. The agreement moves by a sample or two
with a hundredth of an LSB in either direction, so ``model_ramp_match`` at ff_hot stays the row
with the least margin.

**Sine near Nyquist.** The ``sine`` bench (``make sine``) converts 64 samples of a coherent sine
of 31 cycles (968.75 kHz at 2 MS/s, 0.1 dB under full scale) on the whole converter and on the
model characterised in the same run, so that consecutive samples lie up to 63 codes apart. The
transistors run as three segments side by side, each warmed up by the two samples that precede it
in the sine. A phase of half a sample step keeps every sample at least 0.13 LSB from an ideal
transition. It also makes the samples equal in pairs, and each pair is reached by two different
steps. The same samples through an ideal quantizer give 40.92 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Equal codes
     - Largest difference
     - SINAD, transistors
     - SINAD, model
   * - ss_cold
     - 62 of 64 (96.88 %)
     - 1
     - 38.60 dB
     - 39.69 dB
   * - tt
     - 62 of 64 (96.88 %)
     - 1
     - 38.60 dB
     - 39.69 dB

The run is ``make sine`` at commit b3e22de with the extracted core, repeated at commit 1b2cfa0
with the floor plan and the tail line on fifteen units, which gave the same codes and figures at
both corners. Both corners read the same 64
codes, and at both the two samples that differ are 0.6277 V (2.22 LSB), after steps down from
1.3836 and 1.3575 V. The transistors read 1 and the model 2. Held without a step at ss_cold (a
converter deck of five samples at 0.6277 V and 0.5 mV either side, same netlists) the transistors
read 2, so the step down costs them more than 0.22 LSB, and in the direction of an overshoot, not
of a lag. The ring deck shows nothing of that size after its step down to 0.6 V, so the model
misses it. The deck drives the held node through 100 Ohm with the clock stopped, while in the
converter the T/H, the strobes and the coarse comparators take part, and the cause is not found.
The model of commit 3b55229, which has no settling term, reads the same 64 codes with the same
parameters at both corners, so the settling term changes no code of the sine. At tt OVR was high on
both samples at 1.3949 V (63.6 LSB), as on the last sample of the ramp at tt.

Each transistor segment of 24 periods took about 60,000 Newton iterations and 13,000 time points
at ss_cold (10 minutes of one core on a loaded machine).

Encoder place and route
-----------------------

``make flow`` takes the encoder through the kit's stock OpenROAD flow on sky130hd with the slow
and fast cell views, a 5 % derate and the SDC in ``flow/``. The ``flow`` bench reads the slack
and violations from the flow's own reports.

- The stock final report gives only the worst path over both views, and this OpenROAD has no
  corner option on ``report_worst_slack``. A final-report hook writes each view's worst setup
  and hold slack to a report of its own, and the bench takes the worst.
- A clean route leaves ``5_route_drc.rpt`` empty, the same as a report that was never written.
  The bench reads the router's final count from ``5_2_route.json`` instead, and counts the items
  of the KLayout DRC database, because ``6_drc_count.rpt`` counts value lines.
- The slowest and the fastest sky130_fd_sc_hd views are both the -40 C ones (ss at 1.60 V and ff
  at 1.95 V). Setup slack was 1.5 ns lower than with the ss view at 100 C.
- The platform's KLayout DRC deck runs 4 threads for a few seconds, over the flow's 2 cores.

Noise estimate
--------------

ngspice's devices make no noise in a transient, so the ``noise`` bench estimates the
input-referred noise from ``.noise`` at tt. A small deck first showed that res_high_po makes its
full 4kTR, but the body of res_xhigh_po is a behavioural resistor that makes none, only its
heads. The bench therefore adds the 4kT/R of the fine preamplifier's two loads as a current
source at each load node, sized from a replica of the load.

Wrong decisions from the time step
----------------------------------

The first whole ramps read samples 16 or more codes off at every corner, and raised OVR where no
input was out of range (at tt, samples 27, 87 and 125 read 0, 63 and 0 where 13, 43 and 62 are
right). Each was a coarse or range decision gone the wrong way with 50 mV or more of input. A
range comparator alone on a slow ramp, strobed 80 times, did the same in 3 decisions, and none
with a finer time step. trtol had been raised from 1 to 7 to save time, and the time step then
ran past the regeneration of the latch and settled it either way. With trtol at 1, the value
that ngspice takes once an XSPICE device is present, the same 80 decisions came out right. Every
transient of the project set it from then on, and only the mismatch decks later moved to trtol 3
after the comparison in Length of a whole run.

We traced the wrong decisions at trtol 7 (``option trtol=7`` with ``set xtrtol=7``) in the first
ramp segment cut to 8 periods (two warm-up samples and six read), at tt on the extracted core of
commit 9d60ff8, with the coarse comparators and the clock generator saved. At trtol 1 it read
0 0 1 1 2 2 in 19,940 Newton iterations. At trtol 7 it read 0 0 1 1 34 0 with OVR on the last
sample in 9,998. The low range comparator (``xrl``) decided wrong at the second and the last of
its nine strobes, and another coarse decision, not traced, set bit 5 of the fifth sample.

- Both wrong decisions came after one time step of 3.2 or 3.9 ns across the comparator's own
  strobe edge (``strobe_b``), where trtol 1 takes 0.04 to 0.05 ns. At trtol 7 a step of 1.4 to
  3.9 ns crossed that edge at every strobe but the first, and in the trials below every wrong
  decision came after a step of 1.4 ns or more. The last step ran from 4023.3 to
  4027.15 ns, across the end of the fine strobe, the coarse strobe edge and most of the
  integration. At its end the latch nodes already stood at 0.30 and 0.26 V, with xp ahead
  although VH was 80 mV above tap -4, and the latch regenerated from there. In two of the trials
  below a 3.65 ns step held the whole regeneration of the first strobe, and the latch crossed
  mid-supply 0.12 to 0.16 ns after the edge that linear interpolation places inside the step.
  A decision that fast is a sign of such a step.
- The negative tail voltage is trapezoidal ringing. At the end of a coarse strobe, steps of 0.4
  to 1 ns are much longer than the time constants of the reset nodes (about 0.1 ns), so
  ``coarse_strobe``, ``strobe_b``, sp, sn, xp and xn alternate in sign from one step to the next
  (``coarse_strobe`` 0.32, -0.13, 0.09, -0.03 V), and the tail overshot to -0.20 and -0.28 V. Once
  the tail is below the gates, the tail device and the pair are both off, so the error stays
  until the next strobe. The tail then starts an integration from 0.22 V, where trtol 1 has
  0.87 V.

The edges themselves are ordinary. At tt (trtol 1) the coarse strobe rises in 0.56 ns and falls
in 0.44 ns (10 to 90 %), against 0.42 ns for both edges of the fine strobe and 0.8 ns for CLK.
The fastest edges are inside the comparators, 0.13 to 0.15 ns on the range comparator's
``strobe_b`` and 0.09 to 0.14 ns on the reset latch nodes. Three small changes to the cells were
tried on the same deck at trtol 7, and none decided right:

.. list-table::
   :header-rows: 1

   * - Change
     - Codes
     - Wrong range decisions of 9
   * - none
     - 0 0 1 1 34 0, OVR on the last
     - 2
   * - tail pulled to VSS in reset (nfet W 0.42 um, L 0.15 um)
     - 0 0 1 1 2 0, OVR on the second and last
     - 2
   * - coarse strobe driver at W 0.42 um (a quarter of its pull-up)
     - 0 0 0 1 2 2, OVR on the first and third
     - 4
   * - range comparator's strobe inverter at L 0.5 um
     - 0 0 1 1 2 0, OVR on the last
     - 1
   * - all three
     - 0 0 0 0 0 2, OVR on the third to fifth
     - 3

A defined tail removes the negative node but not the long step, so the cells stay as they are.
With Gear integration at trtol 7 (13,918 iterations) the tail stayed at 0.74 V or more and the
codes were right, but one warm-up decision still went wrong after a 2 ns step. A largest step of
1 ns at trtol 7 (16,608 iterations) decided all nine right, with steps of 0.7 to 0.8 ns across
the strobe, although the tail still started five integrations at -0.04 to 0.31 V. The converter
decks therefore stay at trtol 1.

Fine transitions at ss_hot
--------------------------

With trtol at 1 the 128-sample ramp read at most 1 LSB from the ideal code at tt, ss_cold and
ff_hot, with no decrease, and 2 LSB at ss_hot. At ss_hot nearly every code in the rising half
of a fold was one high and nearly every code in the falling half one low. Waveforms through
samples 6 to 11 showed the cause. A comparator with -3.9 mV at the strobe saw its input reach
+10 mV 9 ns later, before its latch regenerated, because the pairs' kickback drives the
high-impedance ring while the weak-tail StrongARM integrates for 15 ns, and the coarse strobe
kicked VH in the same window. With the coarse strobe moved after the fine decisions the ramp at
ss_hot read within 1 LSB with no decrease on the extracted core, but ff_hot read 2 LSB just above
taps 0, 12, 16, 32 and 48. With the fine preamplifier (see Comparators) the ramp reads within
1 LSB with no decrease at all four corners (commit 5425387), with 3 to 28 of the 128 samples one
code off.

Over-range inputs
-----------------

After an input at 1.8 V, the next sample at 1.00625 V read 33 where 32 is right, in the
``overrange`` bench at tt, because the ladder was still recovering from the kick of the pairs.
With the decoupled taps no wrong code is read at tt.

- Above tap 64 ring signal 7 no longer crosses zero (checked up to tap 76), so the fine MSB stays
  low and P = 4 holds OVR. The upper range comparator only has to sit above the wrap at 63.1 to
  63.9. At 105 C the low outer boundary moves from -8 to -7.0 LSB, which leaves 3.0 LSB to the
  range comparator at tap -4 (``coarse_margin``).
- At ss_hot a 1.8 V input lies above the 1.62 V supply. It turns on the off T/H pfet (gate at
  VDD, lvt, 105 C) and moves the sample held just before it, so 0.63125 V reads 37 for 2. The miss
  stays listed with its cause (Track-and-hold, Input above the supply).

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

The bench also booked each decision against the level before the one that it decided. A level
applied 40 ns after edge k is decided at edge k + 1, and was read as level k, so every transition
came out a quarter LSB low. This is where most of the 0.24 LSB without mismatch came from, and
the 0.32 LSB of run ci-8ac9256 carried the same shift. Each level is now read at the first strobe
after it is applied (``strobe_after``), and the schematic core reads 0.125 LSB without mismatch,
the quantisation of the quarter-LSB staircase.

On the extracted core, with the fine comparator of the first converter, the bench read 0.63 LSB
without mismatch (0.65 with the strobe at 2 MHz, so the ring's memory is not the cause). The
transitions of the comparators on folder outputs and of those on interpolated nodes sat 0.6 to
0.9 LSB apart, with a sign that followed the slope of the fold. The latch pair drew its channel
charge from the ring at every strobe, and the inputs of every comparator moved by 2 to 7 mV before
its latch decided. The drawn wiring puts 110 to 150 fF on each folder node and about 12 fF on each
interpolated node, and the kicks of a comparator's neighbours no longer cancelled on its inputs.
With every extracted capacitance removed the bench read 0.125 LSB again, and with the coupling
capacitance moved to ground the error grew. The fine comparator now has a static preamplifier
(see Comparators). A what-if with its first version (a 60 um2 pair) read 0.15 LSB without
mismatch over taps 16 to 32 on the extracted core, and the ring nodes moved by less than 0.7 mV
during a decision. With the 30 um2 pair and 1 MOhm loads the first four mismatch samples read
0.27 to 0.40 LSB (mean 0.32).

Fine thresholds at 105 C
------------------------

The fine threshold error binds at every corner, and at 105 C it is missed. The locked row
``fine_threshold_sigma`` lists no corners, and signoff runs a row with samples and no corners at
the typical corner alone, so the project row ``fine_threshold_sigma_corners`` holds the same
figure at ss_cold, ss_hot and ff_hot. In ``signoff sim`` of the ``mismatch`` bench on commit
936c120 (extracted core, schematic fine comparators, 20 samples) the mean RMS over taps 24 to 40
is 0.309 LSB at tt, 0.241 at ss_cold, 0.490 at ss_hot and 0.495 at ff_hot, against 0.35.

The cause is the overlap of neighbouring pairs. The bias makes a current proportional to
n U_T over a res_high_po resistor, so a lone pair's slope, I_t R_L / (2 n U_T), does not move
with temperature. At 105 C, 2 n U_T is about 86 mV against the 100 mV pitch of a folder's pairs,
the neighbours cancel more of each crossing, and the least slope at the comparator inputs falls
from 4.8 mV/LSB at tt to 3.1 at ss_hot. Every offset behind the ring is divided by that slope, and
a pair's own offset is divided by the same overlap factor, so the input-referred error grows by
about 1.6 whatever the current.

We split the error at ss_hot with the static sweep of the extracted core, 20 samples, leaving
one kind of device with its mismatch at a time (decks outside the tree, the kit's mismatch
coefficients of the other kinds set to zero). Over taps 24 to 40:

.. list-table::
   :header-rows: 1

   * - Part
     - LSB
   * - systematic, no mismatch (tail output resistance)
     - 0.17
   * - folder pairs (nfet_01v8_lvt)
     - 0.22
   * - folder tails (nfet_01v8)
     - 0.21
   * - loads, ring and ladder (res_high_po)
     - 0.10
   * - core, all together
     - 0.40
   * - core with comparator offsets of 1.03 mV sigma, drawn apart
     - 0.43

The core alone is past the limit at ss_hot, so no comparator can meet the row there. With the
pairs' and the tails' Vt coefficients halved, which stands for four times their gate area, the
core read 0.28 LSB, and 0.34 with the comparator offsets added.

Three attempts were run with the clocked staircase at ss_hot on seeds 1 to 8 (``signoff sim``,
outside the tree):

- Offset averaging. The sixteen preamplifier outputs form a ring of res_xhigh_po resistors, ap0
  to ap7, then an0 to an7 and back to ap0, so the polarity swap of the ring closes it. With
  750 kOhm between neighbours (twice the load's conductance) the mean fell from 0.494 to 0.427
  LSB on the extracted core, with 375 kOhm and 1.5 MOhm to 0.433 and 0.443. The comparators'
  offsets in place fell from 1.07 to 0.80 mV RMS, but the core's 0.40 LSB is left.
- More current. The bias resistor at 0.8 times its length gives 1.25 times the tail current:
  0.460 LSB. The loads' drop then squeezes the top pairs at ss_hot, where the least slope fell
  to 2.87 mV/LSB, the ring time constant rose from 49.5 to 58.5 ns, the static transition error
  reached 0.495 LSB against 0.5, and the folders would take about 23 uW more at tt.
- Pairs and tails at twice the area with the same W/L (W 48.08 um, L 1.768 um; W 22.06 um,
  L 11.31 um), on the schematic core: 0.406 LSB against 0.445 for the schematic core as drawn.
  The ring time constant at ss_cold rose from 39.5 to 44.7 ns (schematic), where the row allows
  38 ns and is already missed.

None of them reaches 0.35 LSB, and none was kept. The overlap at 105 C is set by the folding
factor and the pair pitch, which the converter's structure fixes, so the row stays listed with
its figures.

The staircase of quarter-LSB steps at 5 MHz took about 70,000 Newton iterations a sample, about
230 core-minutes for 60 more samples. The bench now finds each die's thresholds from the ring's
crossings in the slow sweep and the comparators' offsets from a binary search on ring sections,
both with the comparators ahead of every other block (about 28,000 iterations a sample). The
comparators take their draws ahead of the core's in both decks, and nearly the same ones: at the
operating point of seed 1 at tt their preamplifier outputs agreed between the two decks within
1.2 mV (about 0.2 mV at the input), not exactly, so the sequence of draws is not quite the order
of the netlist. An earlier try of this kind read 0.349 LSB against 0.309
on seed 1 and was dropped. That try did not run the sweep under the tool's start-up file, whose
``ngbehavior=hsa`` changes the draws, so its sweep and staircase did not describe the same die.
With the same start-up file, fitting one offset to each comparator and one shift of level to
all of them took the staircase of seeds 1 to 4 at ss_hot to within 0.044 to 0.055 LSB RMS of the
sweep's crossings, the staircase's own quantisation. The fitted offsets had a sigma of 1.07 mV, as
on the ``cmp_fine`` bench (1.04 mV), and the common shift was +0.09 to +0.10 LSB, the lag of the
preamplifier's 1.5 MOhm outputs behind each quarter-LSB step. At tt, on the 20 samples of commit
936c120, the staircase (``make staircase``) reads 0.337 LSB and the offsets method 0.309 LSB. The
difference is the staircase's quantisation (0.072 LSB RMS) and that lag, which the static method
leaves out. At ss_hot the staircase read 0.494 LSB on seeds 1 to 8 and the offsets method 0.490 on
20 samples.

Crossed corners
---------------

Each block's shortest bench ran once, without mismatch, at the crossings that the locked corners
leave out (``make crossed``, configurations in ``signoff/crossed/``, schematic blocks and the
extracted core, runs of 2026-12-20). The blocks ran on the design before the fine preamplifier
(commit c86f721). The fine comparator and the start-up bench, whose tail line now also carries
the eight preamplifier tails, ran again on commit 5425387 (start-up 7.22 us and extension
current -4.10 % at worst, as before).
The corners are ss at 1.98 V and
-40 C, ff at 1.62 V and 105 C, ff at 1.98 V and -40 C, sf and fs at 1.62 V and both temperature
ends, ss at 1.62 V and -40 C with low R and C, and ff at 1.98 V and 105 C with high R and C.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Worst crossed figure
     - Where
     - State
   * - ladder (``ladder``)
     - upper string 4.02 % short (limit 3 %); lower taps 0.012 LSB at most
     - fs, 1.62 V, 105 C
     - missed, listed
   * - damfi_extref (``extref``)
     - 0.002 % overshoot, 3.1 us rise
     - fs, 1.62 V, 105 C
     - met
   * - damfi_bias (``startup``)
     - start-up 7.2 us; extension current -4.1 % (limit 3 %)
     - fs, 1.62 V, 105 C
     - start-up met; extension missed, listed
   * - damfi_clkgen (``clkgen``)
     - strobe 17.8 ns (window 18 to 42 ns), switch closes 3.4 ns after the strobes
     - ff, 1.98 V, -40 C
     - strobe window missed by 0.2 ns, listed; the decision there takes 5.4 ns
   * - damfi_cmp_fine (``cmp_fine``)
     - decision 5.99 ns; kickback 0.20 mV; energy 1.01 pJ (rerun with the preamplifier of
       commit 5425387; the first comparator read 14.1 ns, 1.03 mV and 2.37 pJ)
     - fs 105 C; ff high R and C; ff high R and C
     - decision and kickback met; energy above 0.5 pJ, a row stated at tt, where it reads
       0.61 pJ
   * - damfi_cmp_coarse and damfi_cmp_coarse_p (``cmp_coarse``)
     - 10.6 mV of offset at 1.4 V common mode with no mismatch, and no decision edge to time
       (the bench reports 1000 ns); 2.5 mV at most elsewhere
     - ff, 1.98 V, -40 C
     - missed, listed; the threshold moves with the previous decision, as in the open
       coarse_history case
   * - damfi_core (``core_ring`` of ``signoff/damfi_core.toml``)
     - 30.3 ns (limit 38 ns)
     - ff with high R and C
     - met at every crossing (18 to 30 ns)
   * - damfi_th (``th``)
     - tracking time constant changes by 2.37 ns across the range (limit 1.5 ns); pedestal
       changes by 0.158 LSB (limit 0.1 LSB); the sample is held and tracked at every crossing
     - sf, 1.62 V, -40 C; ff, 1.98 V, -40 C
     - both missed, as at the locked corners (2.23 ns at ss_cold, 0.135 LSB at ff_hot), and
       pending there; run with the fine comparator before its preamplifier, which loads the
       ring and not the held node

Encoder co-simulation
---------------------

ngspice lowercases the string that names the co-simulation's RTL image. In a clone under a path
with capitals every converter code read 0, and ngspice only warned that the co-simulator had no
ports. The bench now copies the image into the run folder under a lowercase name, and a run whose
log holds that warning, or a missing image, fails.

Simulation time
---------------

A whole-converter transient ran at 48 ms a time point, 750 points a conversion. The KLU solver
cut a 3 us test from 119 s to 107 s with the same codes, and a 5 ns print step is used in place
of 1 ns. Raising trtol to 7 as well cut it to 51 s, but decided latches wrongly (see above), so
the converter decks stay at trtol 1. The run time of each bench is in the README.

The ramp now runs as four segments of 32 samples side by side, each from its own operating point
after two warm-up samples of the levels before it, because the ramp moves only half an LSB a
sample. At tt on the schematic it read the same worst error and no decrease, in 8 minutes of
wall time on a loaded machine against about 25 for the whole ramp.

Length of a whole run
---------------------

The whole ``.ci/run`` of run ci-4ef16e0 took 111 minutes on 8 cores, and on the landing machine
it ran past its two-hour limit before the tests. Single decks of that run, timed again on the
8-core machine with up to eight running together, show where the time goes:

- a mismatch sample (140 strobes at 5 MHz) took 23 minutes of one core, so the 20 samples held
  about 460 core-minutes;
- a 32-sample ramp segment took 11 to 12 minutes, so the 16 segments at four corners held about
  185, and the model's characterisation decks in the same bench about 30 more;
- the power run took 14.5 minutes, an overrange run 7.5, the ring time-constant deck 7, the T/H
  deck 5 and a motion run 4.3.

ngspice sets trtol to 1 in every deck that holds the co-simulated encoder ("Reducing trtol to 1
for xspice 'A' devices") unless ``set xtrtol=N`` is given in the control section, which every
transient deck now writes with its trtol (see Simulator settings against trtol 1). In a mismatch
deck, which has no XSPICE device, trtol 4 ran 1.8 times faster, but comparators decide there (see
Wrong decisions from the time step), so it is not used. Gear integration ran 30 % slower, and
``option bypass`` moved the operating point and changed the decisions.

A cheaper fine-threshold measurement was tried and dropped. It took the static ring signals from a
slow ramp of vh (51 s a sample), bracketed each comparator's offset on one transition only, and
placed the other transitions where the static signal equals that offset. On seed 1 it read 0.349
LSB against 0.309 from the staircase, because a comparator's effective offset differs from fold to
fold by about 0.56 mV RMS.

Steps of 1/3 LSB over the same taps were tried as well, which would have cut a sample to 58
levels. In a whole run of commit abf0e33, stopped there, the first seven seeds read 0.283 to
0.445 LSB, 0.356 on average against 0.326 with quarter-LSB steps, over the 0.35 LSB of
``fine_threshold_sigma``. The reading error is larger than the 0.096 LSB RMS of a uniform
1/3-LSB quantiser, because the nominal transitions sit on levels of the staircase and a
transition near its tap then reads 1/6 LSB off either way. The quarter-LSB step stays.

Two changes were kept:

- The ``mismatch`` staircase covers the 17 transitions on taps 24 to 40 in place of the 33 on taps
  16 to 48, so every comparator is still measured on both slopes of a fold. It holds 76 levels in
  place of 140. Over the 20 seeds of run ci-4ef16e0, the RMS over taps 24 to 40 averaged 0.3145
  LSB against 0.3100 over taps 16 to 48, so the shorter range reads no better. The new staircase,
  run on seeds 1 to 4, read 0.273, 0.322, 0.311 and 0.421 LSB, against 0.273, 0.322, 0.333 and
  0.421 from the same transitions of the long staircase.
- The ring time-constant deck of the ``core`` bench takes time steps of up to 5 ns in place of
  1 ns. At tt the eight time constants moved by 0.05 ns at most (41.73 ns became 41.68 ns), and
  the deck ran in 106 s in place of 422 s.

With both, the whole ``.ci/run`` of run ci-76c6d90 took 91 minutes on 8 cores (the converter's
``signoff run`` 84 minutes against 104), and every figure but ``fine_threshold_sigma`` (0.3097
LSB against 0.3100) and ``ring_time_constant`` (45.84 ns against 45.89) came out as in run
ci-4ef16e0. The ramp at four corners and the 20 mismatch samples, which the locked rows ask for,
still need about 57 minutes of 8 cores by themselves, so the 30-minute aim stays missed and is
listed in ``signoff/pending``.

``signoff run`` starts the runs in the order of the rows that use them, the specification's rows
first, on a pool of one worker a core, and counts a ramp run as one core although it holds four
decks at once. The order of the ``[[bench]]`` entries and their ``minutes``, which is only a
time-out, set nothing. The specification's rows already start power, the four ramp corners and
the mismatch samples first. The project's rows now list the converter benches (``overrange``,
``th``, ``motion``, ``core``) ahead of the short block decks, so that their runs no longer start
last.

The ``steps`` bench (four runs of 5 minutes) and the ring deck added to the model's
characterisation (about 16,000 Newton iterations a corner) came in with the settling work. The
whole ``.ci/run`` of run ci-15c7713 still took 75 minutes, against 80 in run ci-9424bf0. The ramp
runs ended at 36 to 37 minutes against 38 to 40, and the mismatch samples after the first three
took 7 to 9 minutes against 9 to 10. A wall time of the whole run moves by several minutes with
the state of the machine, so the two runs show no gain from any change.

Simulator settings against trtol 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every transient deck of the command benches takes its control lines and its tran line from
``spice_settings`` and ``tran_line`` in ``scripts/damfi/bench.tcl``, by its kind (ramp,
overrange, motion, power, mismatch, settle, th, sweep, ring). Each kind carries its own trtol,
largest step and strobe marks, and every kind stays at trtol 1 until a comparison on the final
cells reads every code and figure unchanged at every corner. ``make tolerance`` runs the benches
once with ``DAMFI_SPICE_SETTINGS`` at trtol 1 and once for each candidate, which then replaces the
settings of every kind. It compares every line of the code files (``ramp_codes.txt``, the
``*_codes.txt`` of the other converter benches and ``mismatch_decisions.txt``, which holds each
fine comparator's decision on every level), every printed figure, and the Newton iterations and
time points that ``rusage all`` prints at the end of each deck. The comparator decks that the
model copies from ``benches/cmp_fine.sp`` and ``benches/cmp_coarse.sp`` keep their own settings
(ngspice's default trtol of 7) and only report their counts.

The candidates are these:

- ``trtol3``: trtol 3;
- ``trtol7``: trtol 7;
- ``trtol7_step1n``, ``trtol7_step2n``: trtol 7 with a largest step of 1 or 2 ns, used only where it
  is shorter than the deck's own. Without a largest step ngspice takes the print step or a
  fiftieth of the run, whichever is smaller, which is 5 ns in the converter, mismatch and ring
  decks and 0.2 ns in the T/H deck;
- ``trtol7_marks``: trtol 7 with a source on a node of its own whose PWL corners lie every 2 ns
  from each rising CLK edge to 60 ns after it. ngspice places a time point on every corner and
  restarts with a short step after it, so no step crosses a strobe edge, which the clock
  generator makes and which is therefore no breakpoint.

The pilot ran on the design of commit 9d60ff8 (extracted core, schematic blocks) with the
benches of commit 64a095a, on 2026-12-21, through ``make tolerance`` with ``SAMPLES=2``. Every
count is the sum over the decks of one run. The last column gives the figure of the bench's row
where it moved. In ``motion`` the other printed figures moved with it, and in ``core`` none of
the six moved except where named.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Setting
     - Newton iterations
     - Time points
     - Against trtol 1
     - Differences from trtol 1
   * - ``motion``, tt
     - trtol1
     - 26,617
     - 5,501
     - 1
     - reference: codes 4 5 5 6 13 13 14 14, ``motion_lsb`` 0.2520
   * -
     - trtol3
     - 18,212
     - 3,110
     - 0.68
     - codes same; ``motion_lsb`` 0.2578
   * -
     - trtol7
     - 14,403
     - 2,318
     - 0.54
     - 2 codes wrong (29 for 13, 30 for 14); ``motion_lsb`` 0.2375
   * -
     - trtol7_step2n
     - 16,826
     - 3,706
     - 0.63
     - codes same; ``motion_lsb`` 0.2383
   * -
     - trtol7_marks
     - 15,574
     - 3,703
     - 0.59
     - codes same; ``motion_lsb`` 0.2380
   * - ``motion``, ff_hot
     - trtol1
     - 24,215
     - 5,402
     - 1
     - reference: ``motion_lsb`` 1.2800
   * -
     - trtol3
     - 16,868
     - 3,207
     - 0.70
     - codes same; ``motion_lsb`` 1.2518
   * -
     - trtol7
     - 12,552
     - 2,312
     - 0.52
     - 4 codes wrong (0 with OVR for 4 and 5, 63 with OVR for 13, 30 for 14)
   * -
     - trtol7_step2n
     - 15,627
     - 3,712
     - 0.65
     - codes same; ``motion_lsb`` 1.2576
   * -
     - trtol7_marks
     - 14,187
     - 3,611
     - 0.59
     - codes same; ``motion_lsb`` 1.2599
   * - ``th``, tt
     - trtol1
     - 29,619
     - 10,952
     - 1
     - reference: ``pedestal_change_lsb`` 0.0993
   * -
     - trtol3
     - 27,950
     - 10,347
     - 0.94
     - ``pedestal_change_lsb`` 0.1005
   * -
     - trtol7, trtol7_step2n
     - 27,050
     - 10,134
     - 0.91
     - ``pedestal_change_lsb`` 0.1108
   * -
     - trtol7_marks
     - 26,036
     - 10,515
     - 0.88
     - ``pedestal_change_lsb`` 0.1109, ``tau_change_ns`` 1.496 for 1.490
   * - ``core``, tt
     - trtol1
     - 25,157
     - 10,925
     - 1
     - reference
   * -
     - trtol3
     - 25,254
     - 10,920
     - 1.00
     - none
   * -
     - trtol7, trtol7_marks
     - 25,677
     - 10,917
     - 1.02
     - none
   * -
     - trtol7_step2n
     - 161,342
     - 79,092
     - 6.41
     - ``ring_tau_ns`` 41.73 for 41.68
   * - ``mismatch``, tt, seeds 1 and 2
     - trtol1
     - 217,561
     - 52,385
     - 1
     - reference: ``fine_rms_lsb`` 0.2729 and 0.3223
   * -
     - trtol3
     - 133,766
     - 30,231
     - 0.61
     - none
   * -
     - trtol7
     - 89,705
     - 19,837
     - 0.41
     - 3 of 1,168 fine decisions (comparators 6 and 7 at 35.25 LSB on seed 1, comparator 0 at 24.25 LSB on seed 2); figures same
   * -
     - trtol7_marks
     - 134,160
     - 36,581
     - 0.62
     - none

- Plain trtol 7 read codes 16 to 50 off in the converter deck, with OVR raised, and turned 3
  fine decisions in the mismatch deck, as in Wrong decisions from the time step. The strobe
  marks, a 2 ns largest step and trtol 3 each kept every code at both corners, at 0.59, 0.64 and
  0.69 of the iterations.
- Figures read from waveforms moved with every candidate. The motion figure moved by 2 to 6 %,
  at tt to either side of its 0.25 LSB limit, and the T/H pedestal change rose from 0.0993 to
  0.1005 LSB at trtol 3 and to 0.111 LSB at trtol 7, over its 0.1 LSB limit. On this evidence
  ``motion`` and ``th`` keep trtol 1.
- The decks of the ``core`` bench are bound by their steps (25 ns in the sweep, 5 ns in the ring
  deck), so the tolerance saves nothing there. A 2 ns largest step for every deck made that bench
  6.4 times dearer, so a largest step suits the converter decks alone.
- In the mismatch deck trtol 3 and the marks each took 38 % fewer iterations with every decision
  unchanged.

The comparison was then run on the fine comparator whose latch is isolated from the preamplifier
(commit 51bd388, extracted core, schematic blocks), with trtol 3 alone as the candidate, through
``make tolerance -j 8 BENCHES="ramp:tt overrange power settle mismatch motion" CANDIDATES=trtol3``
with four mismatch seeds. The ramp ran at tt only, because trtol 3 failed there. The counts are
sums over the decks of one run, the ramp's with the model's characterisation decks.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Iterations at trtol 1
     - At trtol 3
     - Ratio
     - Differences at trtol 3
   * - ``ramp``, tt
     - 680,741
     - 578,276
     - 0.85
     - 16 codes, up to 26 off (coarse and range decisions, OVR raised on 12); 11 decreases
   * - ``overrange``, tt
     - 52,375
     - 34,242
     - 0.65
     - 1.01875 V and 1.38125 V read 63 with OVR
   * - ``overrange``, ss_hot
     - 46,938
     - 30,701
     - 0.65
     - 1.5 V reads 39 without OVR
   * - ``overrange``, ff_hot
     - 50,581
     - 32,181
     - 0.64
     - none
   * - ``power``, tt
     - 60,802
     - 37,337
     - 0.61
     - codes same; 140.63 uW against 139.53 uW
   * - ``settle``, ss_cold
     - 33,561
     - 30,196
     - 0.90
     - ``error_lsb`` 0.3511 against 0.3506
   * - ``motion``, four corners
     - 104,263
     - 68,786
     - 0.66
     - codes same; ``motion_lsb`` within 0.0005 LSB
   * - ``mismatch``, tt, seeds 1 to 4
     - 498,997
     - 281,907
     - 0.57
     - none: every decision of the eight comparators on every level unchanged

- At trtol 3 the converter decks turned coarse and range decisions, as trtol 7 did in Wrong
  decisions from the time step, so the ramp, overrange, power and motion decks keep trtol 1.
  Motion read the same codes, but it runs the same converter.
- The mismatch deck holds only the fine comparators, and its decisions did not move, so it takes
  trtol 3. That saves about 0.43 of the 20 samples' iterations.
- The settling deck stayed within 1 % of its limit, but it is one 4-minute deck, so it keeps
  trtol 1 while its row is worked on. The T/H deck keeps trtol 1 from the pilot, and the core
  decks are bound by their own steps.
- The comparison must be run again whenever a cell in the signal path changes.

With the mismatch decks at trtol 3 the whole ``.ci/run`` of run ci-9424bf0 took 80 minutes on 8
cores, against 91 in run ci-76c6d90. The 20 mismatch samples took 9 to 10 minutes each once the
ramp corners had ended, against 13 to 14. The ramp at four corners, with the model's decks, still
needs about 250 core-minutes at trtol 1, so the planned 60 minutes is not reached. The next lever
is a setting that keeps the coarse and range decisions of the converter decks, for example trtol
3 with time points forced across each strobe edge, which needs the full comparison at every
corner.

Clock and latches in power-down
-------------------------------

**Start state of the release flop.** The clock generator keeps PD in a latch pair (asleep) that PD
sets and that clears at a CLK rising edge after CLK has been low with PD low. With PD low and CLK
low both of its states are stable, so the operating point picks one. In the ``clkgen`` bench at
ss_cold (the cells of commit 9c6d968, schematic) it started asleep: the first cycle had no strobe
and the T/H tracked from time zero, and the bench, which then counted edges from time zero, read a
track delay of 556.71 ns, one period late. The other three corners started awake. A chip that
powers up asleep only loses its first strobe, because the flop clears at the first rising edge. The
bench now finds its third cycle by time (commit 9c6d968) and reads 56.71 ns at ss_cold and 40.39 ns
at tt, as an awake start gives.

**Latch forcing and the offset draws.** PD first forced each SR latch with two devices at the end
of the cell: a pmos in series with the pull-ups of the NAND that drives outp, and an nmos that
pulls outp low. In the ``cmp_coarse`` bench (tt, 20 samples, schematic, commit 9c6d968)
``range_comparator_offset`` rose from 7.70 to 14.41 mV and missed its 10 mV. The old cells with
two idle devices of the same types at their ends read 11.86 mV, so most of the rise came with the
mismatch draws, which move for every device that a cell gains, wherever it sits. The rest was
sample 1, at -41.3 mV against -16.4 mV with the old latch; there the threshold moves with the
previous decision (``coarse_history``), and the series pmos changed how far it moves. The latch is
now forced by one nmos alone, on outp in the fine and coarse cells and on outn in the low range
cell, so that range_lo reads in range during power-down. A decision still held by the StrongARM
fights the nmos only until the strobe ends, which PD does at once. With it the bench reads
7.50 mV (range) and 7.75 mV (coarse) at tt, and the fine offset sigma follows in the same way.

**Operating point of the release latch.** With PD and CLK low both states of the release latch are
stable, and in every converter deck the operating point came out between them, with asleep at
0.91 V and awake at 0.86 V, so the first gate of the clock generator sat at 1.1 V. The ``steps``
bench still read every code right at tt, because the latch resolves at the first CLK rising edge,
but the ``powerdown`` decks lost their operating point altogether. A nodeset on asleep did not
hold through gmin stepping. A power-on wake from RST_N (two nmos in the clock generator) gave a
clean start, but every device added ahead of the fine comparators moves their mismatch draws. The
converter and core decks now start the latch awake with an initial condition on asleep, which
holds through the operating point and is released for the transient.

**Converter decks with the kit-cell encoder.** In run ci-15c131a (commit 15c131a) the ``power``
bench did not finish within its 60-minute time-out, where it had taken 35 minutes in run
ci-15c7713. The ``powerdown`` decks, which carry the same encoder, had already crawled once PD
acted. A 3 us cut of the power deck at tt, run beside the same cut of run ci-15c7713 on a loaded
machine, took the same transient work (14,797 against 14,681 iterations, 3,277 against 3,315
timepoints), but its operating point failed gmin and source stepping and fell back to a transient
start (21,261 iterations in all against 16,366). The first periods therefore cost no more, and
the time goes later in the deck; the cause was not found. Decks with the co-simulated encoder
(``ramp``, ``steps``) were not slowed in the same way: the ramp read the same model agreement at
every corner as in run ci-15c7713.
