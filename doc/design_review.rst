Design review of the plan
=========================

The plan was reviewed before design work by readers who had no part in it. The
table keeps each failing case they showed, its severity, the fix we took, the
test or run that covers it and where it stands now. Findings R1 to R10 come from
the first review and N1 to N3 from a second review of the plan and the
specification. Figures name their bench and corner; every transistor figure here
is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A pfet_01v8 pair (Vth 1.14 V at ss, -20 C) cannot conduct at tap 12
       (0.725 V) on 1.62 V, so T[5] to T[12] never set.
     - serious
     - PMOS pairs on pfet_01v8_lvt, NMOS pairs on nfet_01v8_lvt, crossover
       between taps 12 and 13.
     - row crossover_overdrive (headroom bench, ss_cold); the every-tap sweep
       outside CI
     - met: 92 mV least overdrive at ss_cold (headroom); the every-tap sweep
       (make headroom-sweep) reads 92 mV at tap 12, ss_cold, and more everywhere else
   * - R2
     - Offset constants are per device, and at the far end of each range the
       pair integrates with a gain of 1 to 2, so the latch's mismatch reaches
       the input almost whole.
     - serious
     - Pairs sized from the kit's constants, latch devices sized for their
       share.
     - rows offset_sigma_ntail and offset_sigma_ptail at both range ends, tt
       and ss_cold
     - NMOS tail met (5.84 mV at tap 31, ss_cold); PMOS tail missed at tap 1 (6.19 mV at tt, pending), 30 samples, with the drawn comparators' wiring in the estimates (CI run of e30e7e5)
   * - R3
     - An undecoupled tap steps about 0.2 V as evaluation starts and recovers
       inside the decision.
     - serious
     - A MIM capacitor on every tap (5 pF on PMOS-tail taps, 2 pF on
       NMOS-tail taps) and a 2.1 kohm ladder. The kick is also cancelled at
       its source (see N1).
     - own row kickback_taps (kickback bench, tt and ss_cold)
     - superseded by sampling switches and 1 pF tap capacitors; the kick rows are open (see S1)
   * - R4
     - A 128-cycle ramp steps 0.25 LSB, so a 1.7 LSB code can read +0.5 DNL.
     - serious
     - Ramp offset by 1/8 LSB; DNL is the worst value the sample brackets
       allow over codes 1 to 30.
     - tests of the DNL measurement in tests/test_measure.py (ideal reads
       0.25, a 1.7 LSB code fails at 20 ramp phases, bad files fail)
     - done
   * - R5
     - A dead converter passes row 4, because DOUT is 0 while dark and a
       final code taken from the run itself settles at once.
     - serious
     - Dark state reached by converting 0.2 V then 1.6 V; final code is the
       median from 0.5 us to 1 us and must lie in 22 to 25; EN rises in both
       clock phases.
     - wake bench and its post script; planted fault with the ladder switch
       gate inverted
     - met: 149 and 154 ns at ss_cold over both EN phases, after 1 us dark (CI run of e30e7e5); the planted ladder fault fails its own row ladder_tap_error
   * - R6
     - The sleep budget left out the running clock.
     - moderate
     - CLK reaches only the enable latch and one NAND input while dark;
       current averaged over whole clock periods of a transient.
     - sleep bench, CLK running (row) and stopped high (datasheet)
     - met: 2.457 uA at ff_hot with CLK running, the core's 1.671 uA and the encoder's 0.786 uA of leakage; 1.644 uA from the core with CLK stopped high (CI run of e30e7e5)
   * - R7
     - Overdrive read at the clock edge is negative whatever the devices.
     - moderate
     - Read at the peak of the pair's channel current, VIN at the tap.
     - headroom bench, checked against a hand operating point of one device
       (0.1 mV apart at ss_cold)
     - done
   * - R8
     - Kickback and the NMOS-tail common-mode dip make a 2 mV delay
       meaningless.
     - moderate
     - Trip point found by bisection at the corner with the clock running;
       last crossing of the SR output timed; Q and QB must end right and
       complementary; SR thresholds kept away from the dip.
     - slice_delay bench printing first and last crossings
     - met: 2.37 to 2.46 ns at ss_cold on the four drawn comparators' extraction, first and last crossings printed (slice_delay, CI run of e30e7e5)
   * - R9
     - A metastable thermometer bit feeds two one-hot lines and the code can
       jump by 16.
     - moderate
     - Gray-coded first register, then binary.
     - encoder bench (every code with its transition bit taken both ways and
       as unknown)
     - done
   * - R10
     - CI did not close in 30 minutes.
     - moderate
     - No separate agreement ramp; benches run at 100 ps print steps.
     - CPU time per bench recorded in the README
     - see S5
   * - N1
     - The net kick of the 31 input pairs flows through VIN's 100 ohm
       source, which no tap capacitor can cancel.
     - serious
     - Dummy devices on both inputs of every latch, on in reset and off in
       evaluation, driven by a weak local inverter so that they return the
       pair's channel charge at the rate the tail takes it.
     - own row kickback_vin (kickback bench, tt and ss_cold)
     - superseded: the dummies are removed (S1)
   * - N2
     - CK launches new thermometer bits on the edge on which CKD captures the
       previous ones, and the flow times only CKD.
     - moderate
     - CKD is driven from the CK phase node with a lighter load, so it leads
       CK at every corner.
     - own row clock_ckd_lead (clkgen bench, every corner); the flow's input
       delays must subtract the measured lead when the flow is built
     - met: CKD leads CK by 41 to 71 ps at the three corners (clkgen, CI run of 06cbfb9); the flow's SDC takes the largest lead off the fastest decision for the thermometer inputs' minimum delay and adds it to the slowest for their maximum, and the flow meets hold with 0.233 ns and setup with 2.915 ns of slack (encoder_flow, same run)
   * - N3
     - With CLK stopped high, EN low leaves the enable latch holding 1, so
       every latch stays in evaluation while dark.
     - moderate
     - EN low resets the enable latch at once; the pulse in flight may be
       cut, which is harmless because ENA clears the encoder at the same
       moment.
     - own row clock_parked_stopped_high (clkgen bench, every corner); sleep
       bench with CLK stopped high
     - met: CK stays below 0.1 mV at every corner


Review of the first cut
=======================

After the first cut landed, one reader who had no part in it was given the
specification, the plan and the design as built and asked to break it. Its
findings S1 to S5 and where they stand are below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The clocked dummies switch in 200 ps at every corner while the pair's
       charge forms over 0.3 ns (ff_hot) to 3 ns (ss_cold), so VIN is pulled
       down and pushed up inside the integration; 31 codes at ss_cold and
       ff_hot, 2 LSB sine error at ff_hot.
     - serious
     - Dummies removed. Sampling switches with 0.2 pF hold capacitors on
       both latch inputs, chosen over RC isolation by an array transient at
       three corners, and reviewed (F1 to F7 below).
     - kickback bench (peak and mean over the first 0.3 ns, every corner,
       own rows kickback_taps, kickback_vin, kickback_hold); ramp and sine
       rows at every corner
     - met for the specification's rows (32 codes, DNL within 0.5 LSB and 1 LSB sine error at every corner); the own kick rows are open at tap 31 (pending)
   * - S2
     - At tap 1 the PMOS latch decides on its own mismatch (25.7 to
       29.2 mV sigma, 2.86 ns at ss_cold); tap 31 NMOS reads 6.37 mV.
     - serious
     - PMOS pair graded with tap at 12 um2, cross-coupled PMOS on lvt,
       1/0.5 discharge devices, high-Vt tail. The NMOS cross-coupled pair
       was not changed: every size tried missed (design notes).
     - offset rows at both range ends, tt and ss_cold; latch-only mismatch
       runs at taps 1 and 31 (design notes)
     - row 3 met on the extraction at all four range ends (2.37 to 2.46 ns, ss_cold); offset met on the NMOS tail (5.84 mV) and missed at tap 1 on the PMOS tail (6.19 mV at tt, pending), CI run of e30e7e5
   * - S3
     - Row 5 cannot be met with the dummies: 3.01 mW for the core at tt.
     - serious
     - No dummies, 4.4 kohm ladder, clock drivers sized to the tails alone.
     - ramp bench power at tt with its parts printed
     - met: 2.173 mW at tt, the core's 2.083 mW and the encoder's 0.090 mW from the flow's power report (CI run of e30e7e5)
   * - S4
     - Sleep is standard-Vt PMOS leakage, and the average window caught the
       tap capacitors still charging: 9.5 uA at ff_hot for the core.
     - serious
     - Every pull-up that is off while dark on pfet_01v8_hvt, a hand-built
       enable latch that does not toggle with CLK, and an average that
       starts 700 ns after EN falls, once VREFP's current is flat.
     - sleep bench at ff_hot with the clock generator's share
     - met: 2.457 uA at ff_hot, the core's 1.671 uA and the encoder's 0.786 uA of leakage at ff_100C_1v95 (CI run of e30e7e5)
   * - S5
     - CI took 79 minutes on a clean clone, set by a chain of two 1100 s
       wake runs; the offset searches took 96 of about 198 CPU-minutes.
     - moderate
     - One wake event a run (``at`` over the EN phase, own row
       wake_both_phases), 430 ns after EN; the ladder-switch fault aimed at
       the 9 s ladder bench through its own row ladder_tap_error; offset
       searches of 11 runs of 7 ns.
     - clean-clone CI wall time, recorded in the README
     - open: the whole of .ci/run took 26.6 minutes on 8 cores in a clean clone of 06cbfb9, then 35.1 minutes in one of 37f17f1 and 29.8 minutes in one of fad6bce on the same benches, so it is not held under 30 minutes with margin (pending list, ci_time)

Review of the sampling front end
================================

The sampling front end was reviewed before it was built on the whole array,
by one reader who had no part in it and was given only the specification
and the plan with the change. The reader used short ngspice runs of its own
on the kit and hand working; it simulated no StrongARM latch and no project
bench. Its findings and where they stand are below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The tracking lag depends on the tap: 1.24 ns at tap 1 to 3.5 ns at
       tap 16 at ss_cold with equal switches, so each comparator samples a
       different instant. With that spread and 5 mV offsets an idealised
       converter gives 4.51 bits at ss_cold against 4.76 with none.
     - serious
     - Each switch sized by the core script for about 2.5 kohm at its own
       tap's voltage at ss_cold. The sine bench reads the aperture delay at
       every comparator's held difference and prints the spread.
     - sine bench, aperture_delay_ns and aperture_spread_ns at every corner;
       the model's per-tap lag (model_enob)
     - done: 0.75 to 0.81 ns of aperture spread over 31 taps on the transistors (sine, every corner, CI run of e30e7e5); the model carries a lag for each tap, 1.7 ns of spread at ss_cold, not reconciled with the sine bench
   * - F2
     - At mid-rail at ss_cold the proposed switch has 31 to 57 mV of
       overdrive and 2.5 to 6.1 kohm, so the hold settles in 1.8 time
       constants.
     - moderate
     - As F1: sizing against 2.5 kohm at the tap's voltage, 0.2 pF holds.
     - kickback bench, held-input error (own row kickback_hold)
     - done in steady state (held error under 0.05 LSB at taps 1, 12 and 13 at tt); after a full-scale step the hold is not settled at the next sample (kickback_hold, pending)
   * - F3
     - All 31 VIN-side switches open onto a node held only by 100 ohm, while
       each tap-side switch opens onto a stiff tap, so the VIN-side hold
       takes 0.09 to 0.35 LSB more injection than the tap side.
     - moderate
     - 4 pF MIM on VIN to stiffen it. Bottom-plate sampling was not built.
     - kickback bench, kickback_hold and kickback_vin at every corner
     - open: kickback_hold 0.10 to 0.52 LSB and kickback_vin 0.12 to 0.35 LSB, worst at tap 31 (CI run of e30e7e5, pending)
   * - F4
     - The power budget does not close: the switch gates cost 0.12 to
       0.20 mW, so row 5 reaches 2.34 mW by hand.
     - moderate
     - The half of each switch that cannot conduct near its tap is kept at
       minimum width; the clock generator prints its own power with all its
       loads.
     - ramp bench power at tt; clkgen power_uw
     - done: the core draws 2.08 mW at tt (ramp, CI run of e30e7e5); the clock generator draws 420 uW with all its loads (clkgen, tt, a signoff sim run of this change), over its 0.25 mW line, which the 9.9 kohm ladder pays for
   * - F5
     - The SMP and SMPB drivers' standard PMOS pull-ups leak about 1.6 uA at
       ff_hot while dark.
     - moderate
     - Every pull-up that is off while dark is pfet_01v8_hvt.
     - sleep bench at ff_hot with the clock generator's share
     - done: the clock generator draws 0.023 uA while dark at ff_hot (sleep)
   * - F6
     - The wake estimate left out the hold capacitors; about 120 ns against
       200 ns, and the 100 ns stretch goal missed.
     - minor
     - Wake measured instead of estimated.
     - wake bench at ss_cold, both EN phases
     - done: 149 and 154 ns at ss_cold (wake, both EN phases, CI run of e30e7e5); the 100 ns stretch goal is missed since the 9.9 kohm ladder (L3)
   * - F7
     - The closing edge was left open: switches that close before the tails
       turn off dump the whole evaluation shift onto VIN.
     - minor
     - The switches close only once CK has fallen (169 to 356 ps after it,
       own rows sample_return_smp and sample_return_smpb).
     - clkgen bench at every corner
     - done: the switches close 170 to 356 ps after CK falls at every locked corner (clkgen, CI run of e30e7e5)

Review of the drawn slice
=========================

After the sampling front end, the drawn slice, the model and the encoder flow
landed, one reader who had no part in them was given the specification, the
plan and the design as built, and asked to break it. The reader ran
single-comparator schematic transients, slice_delay on the schematic and the
extraction, copies of the extracted slice with devices added or resized, and
the model on made-up parameters. The fixes stand in the plan's section
"Comparators after the drawn slice". T5 belongs to the model's own work and is
listed with its status.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The NMOS-tail latch is not reset by the next edge: 7.6 mV of
       hysteresis at tap 31 (schematic, ss_cold), so a 2 mV decision after an
       opposite one goes wrong.
     - serious
     - CK-driven pfet_01v8 1/0.15 equalisers across OUTM-OUTP and DM-DP in
       pentac_sa_ntail; CK driver widened to 9/18 um for their load. The
       PMOS-tail latch was checked the same way and takes none (design notes).
     - own rows hysteresis_ntail and hysteresis_ptail (slice_delay, drawn
       comparators at taps 1, 12, 13, 31, tt and ss_cold); offset benches
       print the band; clock_skew
     - NMOS tail met: -0.2 to 0.4 mV at taps 13 and 31, tt and ss_cold (slice_delay, extracted, CI run of e30e7e5); PMOS tail open at tap 1, -1.1 mV at ss_cold (pending)
   * - T2
     - Tap 13 decides in 2.97 ns on the extraction, with one NMOS pair size
       for all 19 taps and no DM, DP or OUTM-OUTP wiring in the estimates.
     - serious
     - One size table (spice/sizes.py) for every per-tap size, read by the
       core, the drawn cells, the layout and the benches; NMOS pair and
       cross-coupled pair graded at 7.2 um2 a device (24/0.3 and 8/0.15 at
       taps 13 to 18, 12/0.6 and 24/0.15 at taps 28 to 31); wrappers carry
       DM, DP and OUTM-OUTP estimates.
     - row 3 (delay_ntail) at taps 13 and 31 on the extraction; offset rows
       at both range ends; crossover headroom
     - met for row 3: 2.38 ns at tap 13 and 2.46 ns at tap 31 at ss_cold (slice_delay, extracted, CI run of e30e7e5); row 2 met on the NMOS tail (5.84 mV at tap 31, ss_cold) and missed at tap 1 on the PMOS tail (6.19 mV at tt, pending), with the redrawn comparators' wiring in the estimates
   * - T3
     - The drawn NMOS-tail comparator carries about -9 mV of systematic
       offset from unequal couplings (OUTM-DP 1.00 fF against OUTP-DM
       0.71 fF) that equal totals hide.
     - serious
     - Pair members exchange tracks at the axis, the holds sit one each
       side, every pair is ABBA with a dummy between its halves, the column
       trim is gone; ``make couplings`` prints each mirrored pair's coupling
       to every neighbour.
     - own rows trip_ntail and trip_ptail (slice_delay, no mismatch, tt and
       ss_cold); make couplings
     - open: every neighbour within 0.13 fF (make couplings); tap 31 trips at -2.25 mV (ss_cold) and tap 1 at -3.7 mV (tt) on the extraction, taps 12 and 13 within 0.85 mV (CI run of e30e7e5, pending)
   * - T4
     - Row 3 was judged partly on a schematic tap-1 comparator and on the
       tap-13 comparator driven at tap 31, and every trip read 2.7 mV low
       because the tap node sits below its source.
     - serious
     - The tap-1 and tap-31 comparators are drawn leaf cells at their core
       sizes, each with its own configuration of kind analog; slice_delay
       times all four drawn comparators on their extraction and reads the
       trip against each tap node at the sampling instant.
     - row 3 at taps 1, 12, 13 and 31; signoff/pentac_cmp_tap1.toml and
       signoff/pentac_cmp_tap31.toml
     - met: taps 1, 12, 13 and 31 drawn and timed on their extraction, 2.37 to 2.46 ns at ss_cold (slice_delay, CI run of e30e7e5); both range-end cells SIGNOFF PASS
   * - T5
     - The model's lag is counted twice and its offsets come from schematic
       comparators without the drawn systematic offset and hysteresis.
     - serious
     - Not built in this change.
     - model_enob at ss_cold; the model's lag against the sine bench's
       aperture
     - open: model_enob meets 4.5 bits (4.591 worst, CI run of e30e7e5) on
       schematic trip points (pending key model_extracted_offsets)

Review of the higher-ohmic ladder
=================================

The ladder change was reviewed by one reader who had no part in it and was
given only the specification and the plan with the change. The reader ran
single-device and ladder-network transients on the kit and worked the rest by
hand; it simulated no converter.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - Row 5 meets with about 52 uW of margin (2.148 mW by hand), 20 uW if
       the power that VREFN takes in is not credited, and the plan's budget
       table is out of date.
     - moderate
     - The ramp bench prints every supply and reference share; the budget
       follows the measured lines. No further saving was built.
     - ramp.power_mw at tt with its parts
     - met with little margin: 2.173 mW at tt (ramp, CI run of e30e7e5), after the unit was lengthened to 4.2 um (about 9.9 kohm, 12 % over the 8.9 kohm reviewed, within the 14 % of L3) to pay for larger cross-coupled pairs at taps 28 to 31
   * - L2
     - The sleep window opened 700 ns after EN falls, where the slower
       ladder still charges its taps (2.6 uA at 500 ns, 0.1 uA at 864 ns at
       ff_hot in a ladder-network run).
     - moderate
     - The sleep bench averages from 1.1 us after EN falls and prints the
       VREFP drift across the window.
     - sleep.i_off_ua and sleep.i_vrefp_drift_ua at ff_hot
     - done: 2.457 uA at ff_hot with 0.010 uA of VREFP drift across the window (sleep, CI run of e30e7e5)
   * - L3
     - The wake-up stretch goal (100 ns) is lost, and R x C can grow by only
       about 14 % before row 4 fails (172 to 186 ns by hand).
     - minor
     - Stated in the datasheet; no further increase of the ladder or tap
       capacitance.
     - wake.t_wake_ns at ss_cold, both EN phases
     - row met, stretch missed: 149 and 154 ns at ss_cold, EN in a CLK-high and a CLK-low phase (wake, CI run of e30e7e5)
   * - L4
     - After 200 ns dark the taps had not floated to VREFP, so the wake-up
       read about 18 ns early.
     - minor
     - The wake bench stays dark for 1 us before EN rises.
     - wake bench at ss_cold
     - done: wake bench 1 us dark

Review of the range-end comparators
===================================

After the range-end comparators were drawn, one reader who had no part in them
was given the specification, the plan and the design as built, and asked to
break it. The reader ran the offset and slice_delay benches in a clone, copies
of the latch cells and of the drawn cells' extraction with only the pair's model
changed, and single samples of the searches at 20, 10 and 5 ps. The fixes stand
in the plan's section "Range-end pairs".

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - Row 2 misses at tap 1 (6.19 mV at tt): the lvt 8/1.5 pair runs at
       0.58 V of overdrive at 0.244 V and passes the latch devices' mismatch
       to the input nearly whole; no lvt size met rows 2 and 3 together.
     - serious
     - Standard-Vt pfet_01v8 24/0.5 pair at the low range end, in a latch
       cell of its own (pentac_sa_ptail_svt).
     - offset_ptail at range_end 0, tt and ss_cold; slice_delay on the
       redrawn tap-1 cell
     - met: tap 1 at 2.83 / 2.51 mV (tt / ss_cold) on CI's draw (clean-clone
       CI run of ea49059), 3.77 / 3.16 mV on the second draw; the drawn
       tap-1 cell decides in 2.05 ns at ss_cold
   * - U2
     - Row 2 at tap 31 held only on CI's draw (5.84 mV, 6.10 mV on another).
     - serious
     - Standard-Vt nfet_01v8 pair from tap 19 up (12/0.6 at tap 31), in a
       latch cell of its own (pentac_sa_ntail_svt); both offset rows rerun on
       a second draw by make offset-second-draw.
     - offset_ntail at range_end 1, tt and ss_cold; the second draw outside CI
     - met: tap 31 at 3.16 / 4.10 mV on CI's draw (CI run of ea49059),
       3.30 / 4.25 mV on the second draw
   * - U3
     - The drawn range-end comparators missed their trip (-3.7 mV at tap 1,
       -2.25 mV at tap 31) and hysteresis (-1.1 mV at tap 1) rows.
     - serious
     - The pairs of U1 and U2, redrawn without lvtn.
     - trip and hysteresis rows on the four drawn comparators, tt, ss_cold
       and ff_hot
     - trips met, from -1.35 to 0.5 mV; hysteresis met from -0.7 to 0.6 mV
       but at tap 1 at ss_cold, -1.7 mV once the comparators are clocked as
       in the core (pending list; CI run of 37f17f1)
   * - U4
     - The offset searches ran at a 200 ps step, not converged at tt (single
       trips moved by up to 9.35 mV, false hysteresis up to 16 mV).
     - serious
     - Every search and timed decision is run at 5 ps and at candidate
       settings of step limit and reltol, at tt, ss_cold and ff_hot, with
       finer searches than CI's (make step-check). The offset searches run
       at 200 ps with reltol 1e-5, the drawn comparators' and the
       innermost standard-Vt comparators' at 20 ps.
     - make step-check, at tt, ss_cold and ff_hot
     - done for the offset searches (within 0.025 mV), the bench in the
       core (0.0125 mV and 2.7 ps, on the bench of 407fb65) and inner_delay
       (0.038 mV and 2.6 ps, not rerun since its SR latches changed); open for the
       model's trip search (0.61 mV at 40 ps, a scatter that does not
       follow the step) and for the converter benches, which ngspice does
       not run at 5 or 10 ps (pending list)
   * - U5
     - Rows met by a few percent: row 5 by 27 uW, row 7 by 2 %, row 3 by 1.6
       to 5 %.
     - moderate
     - Power by block from the ramp bench; ladder of 12.1 kohm, SMPB NOR
       pull-ups of 6 um, taps 28 and 29 on the grade of taps 25 to 27.
     - ramp bench at tt with its power by block
     - met for row 5: 2.096 mW, 0.104 mW of margin; row 3 at 2.36 ns in the
       core, 0.14 ns of margin; row 7 open, 4.600 bits, until the model
       carries its extracted parameters (pending list; CI run of 37f17f1)

Review of the standard-Vt range ends
====================================

The threshold grading was reviewed before it was built by one reader who had no
part in it and was given only the specification and the plan with the change.
The reader ran DC operating points of single devices at ss, 1.62 V, -20 C, tt
and ff, 1.98 V, 85 C, and transients of a hand-written latch of each tail with
sampling switches and 0.2 pF holds; no Monte Carlo, no SR latch and no drawn
cell. The latch sizes were the reader's own, so its latch figures are trends.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - At tap 31 nfet_01v8 12/0.6 still runs at 822 mV of overdrive and a
       gm/Id of 1.9 against 927 mV and 1.6 for lvt (DC, ss_cold), so a
       10 mV step on one cross-coupled device moved the reader's trip by
       11.4 mV against 17.0 mV; about 5.3 mV of offset was estimated.
     - serious
     - None beyond the plan: the tail is saturated at the top taps (6 um
       at 28 to 31), which limits the current, and the row is measured.
     - offset_ntail at range_end 1, tt and ss_cold, both draws
     - met: tap 31 at 3.16 / 4.10 mV and 3.30 / 4.25 mV (tt / ss_cold) on
       the two draws (CI run of ea49059, make offset-second-draw)
   * - V2
     - The standard-Vt pair's gain comes from the lower current its overdrive
       allows, not from the device itself (equal gm at equal current), so at
       ff, 1.98 V, 85 C the pair is back at a gm/Id near 2.2 at tap 1.
     - minor
     - The trip and hysteresis rows of the drawn comparators also run at
       ff_hot.
     - trip and hysteresis rows at ff_hot
     - met: at ff_hot the drawn comparators trip within -0.65 to 0.5 mV
       with 0 to 0.6 mV of hysteresis (CI run of 37f17f1)
   * - V3
     - Speed ends the PMOS standard-Vt region before overdrive does: the
       reader's latch took 1.42 ns at tap 4 and 1.99 ns at tap 5 without the
       SR latch, and row 3 times only the range ends.
     - moderate
     - Standard-Vt PMOS pairs at taps 1 and 2 only: with our latch and wiring
       estimates a pfet_01v8 pair took 3.18 ns at tap 4 and 2.53 ns at tap 3
       (schematic, ss_cold). A bench times the innermost standard-Vt tap of
       each tail.
     - inner_delay rows svt_delay_ptail and svt_delay_ntail at ss_cold
     - met: 2.12 ns at tap 2 and 1.53 ns at tap 19 at ss_cold, on kit-inverter
       clocks (CI run of 37f17f1)
   * - V4
     - The floating gates move by 50 to 70 mV in the first 0.3 ns at the
       PMOS taps, so an overdrive read with the gate held at the tap reads
       about 20 mV high.
     - minor
     - None needed: the headroom bench reads Vgs of the pair's own device,
       whose gate is the hold node, at peak tail current.
     - svt_overdrive_ntail and svt_overdrive_ptail at ss_cold
     - met: 132 mV at tap 2 and 162 mV at tap 19 at ss_cold, against 45 mV
       at the crossover (CI run of ea49059)
   * - V5
     - A true sigma of 5 mV gives a 30-sample sigma over 6 mV with about 6 %
       probability, so row 2 sized for 5 mV fails one of its figures often.
     - moderate
     - Sized for about 4.3 mV or less at every range end, and checked on a
       second draw.
     - offset rows, CI's draw and the second draw
     - met: every range end at 4.19 mV or less on CI's draw (CI run of
       37f17f1) and 4.30 mV or less on the second (make offset-second-draw,
       same sizes); the taps between were not measured
   * - V6
     - The step check cannot resolve its own 0.1 mV tolerance at the
       searches' 0.1 mV interval.
     - minor
     - The check runs every search with 10 to 12 bisections, to an interval
       of 0.0125 mV.
     - make step-check
     - done: make step-check, design notes "Margins, time steps and CI time"

Drawn comparators in the core
=============================

This case was found after the reviews above, by timing the drawn comparators inside
the core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - In the core's clocking and loads the drawn comparators took 2.59 ns at
       taps 12, 13 and 31.
     - serious
     - Short SR input devices, 2 um stacks.
     - slice_delay in the core, ss_cold
     - met: 2.36 ns worst, tap 12 (CI run of 37f17f1)
