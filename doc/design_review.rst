Design review
=============

The plan was reviewed before any circuit was drawn, by readings that had only the
specification and the plan. Each reading worked concrete cases through the plan with numbers:
headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU
time of the longest run. The plan was then fixed. A second reading of the fixed plan added the
cases R1 to R3. The table keeps every failing case with the fix and the test or run that covers
it now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - critical
     - The fine code wraps to 0 at tap 64 on the ring node between F3 (tap 63) and the
       inverted F0 (tap 65). F0's crossing at tap 65 has no outer neighbour and moves inward at
       105 C, so ramp sample 127 reads 48 with only seven coarse comparators: a 15-code error and
       a decrease at ss_hot and ff_hot.
     - Eight coarse comparators on taps 4 to 60, all in the quadrature decode; P = 4 forces 63
       and raises OVR, so the wrap may sit anywhere from tap 60 to 68.
     - ``ramp`` rows at ss_hot and ff_hot; ``overrange`` bench at 1.45, 1.5 and 1.8 V.
   * - 2
     - critical
     - With one over-range pair at each end the end transitions sit up to 0.74 LSB off at 105 C,
       and an extension string 10 % short adds 0.5 LSB. A foot device under the lower string makes
       it 22 % short at 105 C.
     - Two over-range pairs below, fed by a 48-unit string from VREFN straight to VSS, exact by
       ratio; one above, fed by a copy of the ladder current within 3 %. The top keeps 0.2 to
       0.4 LSB of systematic error at 105 C.
     - ``ramp`` rows at every corner; ``ladder`` bench (``ladder_upper_spacing``,
       ``ladder_lower_error``) at every corner.
   * - 3
     - critical
     - The fine-threshold budget left out the ring's loading and the 1.7-fold weight of a pair's
       own offset, and came to 0.36 to 0.38 LSB against 0.35 LSB.
     - Pair W L at least 40 um2, tails 0.5 %, loads 0.15 %, fine comparator sigma at most 0.8 mV,
       slope at every comparator at least 5 mV per LSB.
     - ``fine_threshold_sigma`` (``mismatch`` bench, 20 seeds); ``fine_slope`` (``core`` bench).
   * - 4
     - critical
     - The tails sized for 0.5 % matching put 13 to 36 pF on the tail line, which a 2 uA bias
       charges in 11 to 16 us at ss_cold, while a bench with one tail shows 0.3 us.
     - A separate diode branch of about 5 uA drives the tail line; the start-up bench carries all
       44 tails and the extension current copy.
     - ``bias_startup`` at every corner, VDD ramps of 1 us and 100 us.
   * - 5
     - major
     - No CPU budget: a whole-converter ramp with the kit-cell encoder takes 15 to 36 minutes on
       one core, run twice a corner.
     - The ramp runs once a corner with the encoder RTL in d_cosim and compares the model on
       the same samples in the same run; the power bench keeps the kit-cell netlist; the
       mismatch bench strobes at 5 MHz over the 17 transitions on taps 24 to 40 (10 MHz moved
       the thresholds); every bench sets ``minutes``.
     - ``model_ramp_match`` and ``model_ramp_difference`` in the ``ramp`` bench; run time of
       each bench in the README.
   * - 6
     - major
     - Below tap -8 every folder saturates and ring node 7 loses its signal, so at 0 V about half
       of the dies read code 7 with OVR low.
     - Range comparators on tap -4 (pfet_01v8_lvt inputs) and tap 68 force 0 or 63 and raise
       OVR.
     - ``overrange`` bench at 0.55, 0.5, 0.3 and 0 V, each followed by an in-range sample.
   * - 7
     - minor
     - The SINAD estimate undercounted static error (0.7 dB, not 1.0 dB) and T/H distortion
       (0.1 dB, not 0.3 dB).
     - Estimate corrected to about 36.6 dB; the T/H time-constant change across the range is
       capped at 1.5 ns.
     - ``th`` bench (``th_tau_change`` at ss_cold, ``th_pedestal_change``); ``model_sinad``
       and ``model_sinad_stretch`` at ss_cold, with the measured T/H in the model.
   * - 8
     - minor
     - With t7 tripping before t6 at a fold boundary the count reads 9 where 7 is right, then 8:
       a 2-LSB decrease.
     - A three-input majority filter over the circular code t0..t7, ~t0..~t7 before the count.
     - ``encoder`` bench cases with swapped neighbours at every fold boundary.
   * - R1
     - major
     - The start-up row passes when the bias never starts: with the loop stuck at zero current
       the final tail current is leakage, which "settles" at once.
     - The start-up bench reports a settling time only when every final tail current and the
       extension current lie within 10 % of their live operating point, found with a nodeset
       before the transient from zero.
     - ``bias_startup``; the planted fault ``bias_no_startup``.
   * - R2
     - major
     - The upper extension string needs a copy of the ladder current, but the bias offers only a
       PTAT current, which makes the upper step 26 % wide at 105 C.
     - ``damfi_extref``: a replica string held at exactly VREFN whose current is mirrored into the
       upper string; the PTAT bias no longer feeds it.
     - ``ladder`` bench (``ladder_upper_spacing``) at every corner; ``bias_startup`` carries the
       copy as load.
   * - R3
     - major
     - Rows that the specification states on the extracted core can pass on the schematic core,
       because nothing passes an extracted netlist to the benches.
     - The rows on the extracted core stay pending until the core is drawn and its extracted
       netlist replaces the schematic in those benches.
     - The ``extracted_core`` row of ``signoff/pending``, which stays until the extracted core
       replaces the schematic in the ``ramp``, ``mismatch`` and ``settle`` benches.

Review of the first converter
-----------------------------

The first converter on transistors was reviewed from its netlists, its clean-clone CI run and its
waveforms, with what-if runs of the schematic, and a second reading of the revised plan worked its
budgets again with a tanh-and-ring model. Cases 9 to 21 below are its findings, each with the test
or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 9
     - critical
     - A full-scale step just before the hold edge kicks every bare folder tap through the
       pairs' overlap capacitance, and the 275 kOhm ladder needs over 1 us to recover:
       2.08 LSB at 150 ns at ss_cold, and the sample after a 1.8 V input read 33 for 32 at tt.
     - Six 30 um by 30 um MIM units (10.9 pF at typical) on each of the 44 folder taps.
     - ``folder_settling`` (``settle`` at ss_cold); ``overrange`` rows at tt, ss_hot and
       ff_hot.
   * - 10
     - critical
     - With a quiet ladder the folded error still decays with about 47 ns at ss_cold, the
       ring's slowest mode against the fine comparator inputs.
     - Folder current 1.1 uA with 64 kOhm loads and ring segments (same I_t R_L); 16 pF of MOS
       decoupling on the tail line. Still 0.41 LSB at ss_cold on the extracted core (pending).
     - ``folder_settling``; ``ring_time_constant`` (``core`` bench, comparators as load) and
       the core's own ``ring_time_constant`` in ``signoff/damfi_core.toml``.
   * - 11
     - major
     - The T/H switch closed 10 ns after the strobe while a fine decision takes up to 15 ns.
     - The switch closes after the fine and coarse strobes have ended.
     - ``clkgen`` rows at every corner.
   * - 12
     - critical
     - At ss_hot the ramp read one code high in the rising half of every fold and one low in the
       falling half (2 LSB), because kickback moved the fine comparator inputs during the slow
       decision, and the coarse strobe kicked VH in the same window.
     - The coarse and range comparators strobe on their own phase after the fine decisions,
       and each fine comparator has a static preamplifier ahead of its latch (case 22), whose
       outputs are cut off from the latch while it decides (case 31). The ramp reads within
       1 LSB at every corner on the extracted core.
     - ``ramp_error`` at every corner; ``motion`` bench row at every corner.
   * - 13
     - major
     - damfi_extref is a feedback circuit whose stability was not shown, and its current spread
       from -5 to +13 % over 8 mismatch seeds.
     - Step bench for the loop; mirror units of four times the area and a reference branch at
       the whole replica current.
     - ``extref_overshoot`` at every corner; ``ladder_upper_spacing_mismatch`` (20 samples).
   * - 14
     - minor
     - The tracking time constant moved by 4.0 ns across the range at ss_cold against 1.5 ns.
     - Switch and dummies resized against the real held-node load.
     - ``th_tau_change`` at ss_cold; ``th_pedestal_change`` at every corner; ``model_sinad``
       at ss_cold, whose model tracks with the measured time constant at three levels.
   * - 15
     - major
     - At 105 C the fold boundaries at taps -8 and 64 move inward and leave about 3 LSB for the
       coarse and range thresholds.
     - The margin is measured from the ring crossings at every corner; the over-range inputs
       run at both hot corners.
     - ``coarse_margin`` (``core`` bench); ``overrange`` at tt, ss_hot and ff_hot with inputs at
       -7.5 and 63.5 LSB.
   * - 16
     - major
     - The upper string's mirror output has 0.12 V at 1.62 V.
     - The drain-matched reference holds the output voltage; the sink units are wide so the
       bottom follower stays saturated at fs and 105 C.
     - ``ladder_upper_spacing`` at every corner; the crossed corners in ``doc/design_notes.rst``.
   * - 17
     - minor
     - CI time was estimated at twice the 30-minute aim.
     - The ramp runs as four 32-sample segments side by side. The mismatch staircase covers the
       17 transitions on taps 24 to 40 in quarter-LSB steps, and the ring time-constant deck steps
       up to 5 ns.
     - CI wall time in the README; the missed aim stands in ``signoff/pending``
       (``ci_run_time``).
   * - 18
     - minor
     - The plan put the range comparators on the coarse string, which has no taps -4 and 68.
     - Plan text corrected; the design reads them from the extension strings.
     - ``ladder`` and ``overrange`` benches.
   * - 19
     - minor
     - The ring row and the sizing that met it disagreed.
     - Budget re-split: ladder 0.05 LSB at 10 pF, ring at most 38 ns.
     - As case 10.
   * - 20
     - minor
     - 1.4 times the tail current with unchanged pairs raises V_GS and eats the tails' headroom.
     - Pair W/L raised 1.27 times at the same area.
     - ``tail_headroom`` (``core`` bench, ss_cold); ``startup``; ``ramp`` at ss_cold.
   * - 21
     - minor
     - The plan's two power totals disagreed.
     - The power bench prints its breakdown by branch.
     - ``power`` and its branch figures.

Change after the review
-----------------------

The fine comparator gained a static preamplifier once the core was drawn (``doc/design_notes.rst``,
Fine thresholds). This changes its ports, the load on the ring and the tail line, so the change
was worked through the same kinds of case as the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 22
     - critical
     - On the extracted core the latch pair's kick, drawn from the ring at every strobe, set the
       transitions of the folder and interpolated comparators 0.6 to 0.9 LSB apart without
       mismatch (0.63 LSB RMS on the mismatch bench), and the ramp read 2 LSB at ff_hot.
     - A static preamplifier (30 um2 pair, 0.3 uA, 1.5 MOhm loads, gain 5.4 to 5.7) ahead of
       a latch pair of 8 um2.
     - ``fine_threshold_sigma``; ``ramp_error`` at every corner; ``motion`` and ``cmp_fine``
       rows.
   * - 23
     - major
     - At 1.62 V and ss_cold the ring sits at 1.22 V, and the preamplifier's tail and outputs
       must stay in saturation there.
     - The tail node sits 0.59 V above VSS with the tail line at 0.62 V, and the outputs at
       1.46 V or more, so no change was needed.
     - ``cmp_fine`` at every corner and at the crossings; ``ramp`` at ss_cold.
   * - 24
     - major
     - The preamplifier's pair loads the ring with its gate: at 60 um2 the settling at ss_cold
       read 0.56 LSB against 0.41 before.
     - The pair was halved to 30 um2 (0.35 LSB), which costs comparator offset (0.81 mV
       against 0.74 mV).
     - ``folder_settling``; ``ring_time_constant``; ``fine_comparator_offset``.
   * - 25
     - minor
     - Eight more tails on the tail line slow its start-up.
     - None needed: the start-up bench carries them.
     - ``bias_startup`` at every corner.

Review of the drawn core, the model and the flow
------------------------------------------------

The converter with its drawn core, its model, its encoder flow and its datasheet was reviewed from
its netlists, its layout and a clean-clone run, with short decks of that run repeated at two
integrator tolerances. A reading of the revised plan, with only the specification, the plan and
the findings, added cases 35 to 39. Cases 26 to 39 below keep each failing case with the test or
run that covers it, or say plainly that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 26
     - major
     - The model holds the folded outputs static, so its 37.2 dB SINAD at 989.7 kHz lacks the
       settling error that a full-scale step between samples leaves at ss_cold.
     - The model's ring moves toward each new level with the ring time constant and the slow
       residue that the core bench measures at the corner; a short coherent sine on the
       transistors is compared code by code with the model.
     - ``model_sinad`` and ``model_ramp_match`` with the settling term, and ``make sine`` at
       ss_cold and tt, recorded in ``doc/design_notes.rst`` (Real-number model). The sine
       still reads two samples after a step down one code lower on the transistors than on
       the model.
   * - 27
     - major
     - At trtol 7 one time step of 3.9 ns crossed the coarse strobe's rising edge and the
       whole integration of the low range comparator, which then read 0.64 V as below its
       0.55 V threshold: an edge made inside the circuit is no breakpoint.
     - Looser settings only where a recorded comparison at every corner shows every code
       unchanged and every figure within 1 % of its limit.
     - ``make tolerance``, recorded in ``doc/design_notes.rst`` (Length of a whole run).
   * - 28
     - major
     - The whole run took 91 minutes on 8 cores, near the 120-minute limit of a landing.
     - Settings per deck kind from the recorded comparison: the mismatch decks run at trtol 3,
       and every converter deck keeps trtol 1 because trtol 3 turned its coarse and range
       decisions. The whole run took 80 minutes, still over the 60 planned.
     - The README's run-time table; ``ci_run_time`` in ``signoff/pending`` while over 30
       minutes.
   * - 29
     - critical
     - ``folder_settling`` reads 0.35 LSB at ss_cold on the extracted core: the ring decays with
       45.8 ns against 38, and a slow residue of about 1 mV from the ladder and the tail line
       stays at 300 ns.
     - Partly mended. The tail line on fifteen diode units with 49.5 pF returns its kick
       faster (0.312 LSB), and the floor plan of case 30 takes 0.5 ns off the ring. With every
       slow node held the ring alone reads 0.34 LSB, so its time constant decides the row
       (design notes, Slow settling residue and Floor plan).
     - ``folder_settling``; ``ring_time_constant``; both pending.
   * - 30
     - major
     - The drawn core puts the ring at one end, so folder 0's outputs run about 500 um to it and
       the folder nodes carry 110 to 150 fF of unequal wiring.
     - The ring stands above the middle of the folder row, and the eight folder outputs reach
       it over routes of 252 um that carry 22.9 to 23.4 fF each. The folder nodes carry 106 to
       118 fF, most of it the folder's own wiring.
     - ``ring_time_constant`` 45.27 ns at ss_cold (45.78 before) and ``folder_settling``
       0.3502 LSB, extracted core; the core's ring row; ``doc/design_notes.rst`` (Floor plan).
   * - 31
     - major
     - At ff_hot the fine comparators' inputs move by 1.28 LSB-equivalents before their
       latches regenerate, and the neighbour's kick is 0.49 mV: the latch pair's gate pulls the
       1.5 MOhm preamplifier outputs down by 0.6 to 0.7 V and takes the preamplifier pair out of
       saturation.
     - A minimum pfet switch on each side between the preamplifier outputs and the latch
       gates opens as the strobe rises, a local clock turns the latch tail on 0.5 to 1 ns
       later, and the switches close only after the tail is off, so the latch decides on the
       charge held on its own gates. The preamplifier pair and the ring load are unchanged.
     - ``fine_input_motion`` and ``fine_comparator_kickback`` at every corner; ``ramp`` and
       ``model_ramp_match`` at ff_hot.
   * - 32
     - major
     - At ss_hot and ff_hot 0.70625 V after 1.39375 V reads 9 for 8, and random in-range
       levels read one code high after steps of 14 to 35 codes.
     - The ``steps`` bench holds eleven in-range levels, each within a quarter LSB of a code
       centre, after steps of 10 to 50 codes up and down, with the nearest transitions on all
       eight fine comparators. The over-range sample is not mended: with the tail line held it
       still reads 9 at ss_hot, because it lies 0.65 mV from a static transition that sits
       0.215 LSB low there, and the clocked converter takes 0.5 mV of that.
     - ``step_wrong_codes`` at every corner; ``overrange_wrong_codes`` at ss_hot and ff_hot
       (pending).
   * - 33
     - minor
     - At ss_hot a 1.8 V input arriving during a hold turns on the off pfet of the T/H and moves
       the held 0.63125 V by about 0.2 V, which reads 37 for 2.
     - Not mended. Three attempts took the pfet's well and gate to the higher of VDD and VIN;
       the last kept the T/H rows but still lost the sample, because the selector cannot switch
       for 0.18 to 0.3 V and the lvt pfet already leaks 0.64 LSB a hold at 0 V of gate drive
       (ss_hot). The datasheet allows any input within the range during a hold, and VSS to
       VDD - 0.3 V outside it.
     - The ``th`` bench's ``above_supply_lsb`` (VDD + 0.3 V during a hold) at every corner, and
       ``doc/design_notes.rst`` (Track-and-hold, Input above the supply);
       ``overrange_wrong_codes`` at ss_hot (pending); listed as ``input_above_supply``.
   * - 34
     - minor
     - ngspice drops res_xhigh_po's temperature coefficient, so the 1.5 MOhm preamplifier
       loads are simulated constant over temperature.
     - A what-if with the kit's coefficient written into the load's expression. On the
       comparator with the isolated latch no figure moves by a tenth of its limit, so the loads
       stay res_xhigh_po.
     - ``cmp_fine`` and ``motion`` at ss_cold and ff_hot with and without the coefficient,
       recorded in ``doc/design_notes.rst`` (Temperature coefficient of the preamplifier loads).
   * - 35
     - major
     - With PD high and CLK running, the encoder's flops draw 0.36 uA, 3.6 times the standby
       row.
     - CLK gated with PD at the clock generator's first gate, a NOR whose output stands still in
       power-down, so the encoder clock is static; standby current with the kit-cell encoder.
     - The ``powerdown`` bench (standby current with CLK running and standing, kit-cell
       encoder); its rows ``standby_current`` and ``standby_current_hot`` stay in
       ``signoff/pending`` (``powerdown_rows``) while its decks do not finish. The clock
       generator's own VDD current in power-down, 2 nA at tt and 0.9 uA at ff_hot with CLK
       running, comes from a deck of the clock generator and three comparators outside the tree.
   * - 36
     - major
     - Released at once after power-down, the T/H opens while the tails are still off, and
       their returning common sources kick VH by 18 to 30 mV.
     - PD released at a CLK rising edge that follows a CLK low, through a latch pair that PD
       sets; the T/H tracks through power-down and holds first at the CLK falling edge after
       the release.
     - The release with CLK running, standing low and standing high, on the deck of the clock
       generator and three comparators (first hold edge after at least 694 ns of tracking);
       ``powerdown_wrong_codes`` on the whole converter stays pending (``powerdown_rows``).
   * - 37
     - major
     - The tail line's slow residue needs 3.7 times its decoupling or 2.9 times its diode
       branch current, and the upper string returns 2.4 us after the extension current.
     - The line's current grew with its decoupling (fifteen units, 49.5 pF), so start-up at
       ss_cold fell to 6.56 us without a charge path, for 14.2 uW more at tt. A charge path of
       about 24 copies of the core current now runs from the start-up kick until the line nears
       its final value, after VDD rises and after PD falls: 5.15 us at ss_cold. The upper taps
       settle within 6.2 us of PD falling at ss_cold (``doc/design_notes.rst``,
       Power-down).
     - ``bias_startup`` at every corner; ``powerdown_startup`` at ss_cold and ff_hot after PD
       pulses of 50 and 500 ns (``pdpulse`` bench); the wake-up in parts at ss_cold from the
       ``powerdown`` bench; ``power``.
   * - 38
     - minor
     - The power-down bench as drafted could not measure its own rows (floating nodes, latches
       not reset, a spike row with no reference).
     - Standby current read once the nodes settle; PD forces every SR latch and the encoder's
       register; no spike row.
     - ``powerdown_startup`` (``pdpulse`` bench, 50 and 500 ns pulses at ss_cold and ff_hot) with
       the planted fault ``bias_pd_no_restart``; the latches within 10 ns of PD rising in each
       phase on the deck of the clock generator and three comparators; the converter rows
       ``standby_current``, ``standby_current_hot`` and ``powerdown_latches`` stay pending
       (``powerdown_rows``).
   * - 39
     - major
     - Every ramp sample lies a quarter LSB from a fine threshold, so at ff_hot its codes are set
       by the kick waveform that the tolerance changes, and the model's agreement there had no
       sample to spare.
     - The ramp stays at trtol 1 until the comparison holds for it at every corner; the
       comparison is rerun whenever a signal-path cell changes.
     - As case 28.
   * - 40
     - major
     - At 105 C the fine threshold sigma is 0.49 LSB; the pairs' overlap cuts the slope and the
       core alone gives 0.40 LSB.
     - Not mended; three attempts recorded.
     - ``fine_threshold_sigma`` (tt) and ``fine_threshold_sigma_corners`` (pending).
