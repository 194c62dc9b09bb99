# Design notes

Failures met while building the converter, with their cause and the fix. Figures are
from the schematic at the corner named, from the bench named, unless they say they
are from the extracted slice. The drawn comparators in the core come first, then margins,
time steps and CI time, then the standard-Vt range ends, then the drawn range ends, then the
second cut
(sampling front end, graded comparators, 4.4 kohm ladder, new clock generator, drawn
slice), then the first cut.

## Drawn comparators in the core

Figures in this section are from `signoff sim` runs of slice_delay, and from copies of
their extracted netlists with single devices edited, made while the change was built; the
datasheet carries the CI run's.

- **Row 3 timed on the bench's own clocks and loads.** slice_delay clocked the drawn
  comparators from kit inverters that carried only the four cells, and hung one kit buffer
  on each Q and QB. In the core the clock generator drives the whole array through the
  core's wire estimates, Q carries the thermometer buffer and a wire square, and QB a wire
  square. Fix to the bench: the drawn cells sit in the core in place of their schematic
  comparators (`bench/core_open.inc`, typed out by `spice/gen_core.py`), clocked by the
  clock generator and loaded as in `pentac_core`. The other 27 comparators are an equal
  load: every device of theirs whose gate is on a clock or sampling line or on a hold, with
  widths and junctions summed, and their holds summed. With the whole array in its place
  (`make whole-array`, ss_cold) the bench read the same trips and hysteresis at all four
  cells and delays within 2 ps, and in a trial of the same comparison it took 46 CPU-minutes
  for both range ends against 8.9 with the equal load. The array takes VIN and the core's
  4 pF from a source of its own. On one VIN with the drawn cells, the holds of the far
  comparators, which do not settle a 20 mV step within a cycle, read as -3.7 to -8.4 mV of
  hysteresis with the whole array (the kickback bench's held error). On the unchanged
  circuit the bench read 2.24, 2.59, 2.59 and 2.59 ns at taps 1, 12, 13 and 31 (ss_cold),
  over row 3. `make step-check` on the bench of 407fb65 held it at 20 ps within
  0.0125 mV of trip and 2.7 ps of delay of a 5 ps run at tt, ss_cold and ff_hot (374 CPU
  seconds a run against 1298 at 5 ps, with finer searches than CI's).
- **Slow SR set in the core.** The latch outputs part at the same instant as on the old
  bench; the time goes in the SR latch. In the NAND latch the weak 0.42/0.3 input PMOS
  charged Q, with its buffer and wire, at about 0.9 V/ns, and QB began to fall only once Q
  passed about 0.85 V (tap 31, ss_cold: Q crossed half supply 2.16 ns after CK, QB 2.59
  ns). The NOR latch pulled QB down through its weak input NMOS and then Q up through two
  1 um PMOS in series. Attempts:
  1. Inverters on the SR latch's outputs, so that the buffer and wire no longer load its
     nodes (copy of the extraction): 2.65 ns at tap 31, no gain, because the time is spent
     in the latch's own set.
  2. A 1.26/0.3 pfet_01v8_hvt input PMOS, and the NOR at twice its widths (drawn): 1.96,
     2.30, 2.11 and 2.11 ns at taps 1, 12, 13 and 31, but 1.2 to 1.5 mV of hysteresis at
     taps 1, 12 and 31 at ff_hot. The input device's drain is Q or QB, so its gate load on
     the latch output follows the stored state, and that load had grown threefold.
  3. Short input devices and 3 um stacks (drawn): row 3 and the hysteresis met, but the
     ramp read 2.110 mW at tt, a margin of 0.090 mW, from the gate load that the latch
     outputs charge every cycle.

  Fix: short input devices of no more than the old gate area, a 0.5/0.15 pfet_01v8_hvt in
  the NAND latch and a 0.52/0.15 nfet_01v8 in the NOR, and 2 um stacks whose rail-end
  input devices see no stored state. On a slow ramp with the other input idle the NAND sets
  Q below 0.57 V at ss_cold, 0.70 V at tt and 0.74 V at ff_hot (0.60, 0.70 and 0.74 V
  before), and the NOR clears QB above 0.79, 0.90 and 1.03 V (0.76, 0.88 and 1.02 V
  before), so each stays at least as far from the outputs' common-mode swing as before.
  Row 3 reads 2.00, 2.36, 2.22 and 2.16 ns at taps 1, 12, 13 and 31 (ss_cold), the ramp
  2.096 mW at tt and the sleep bench 3.007 uA at ff_hot.
- **Hysteresis of the tap-1 comparator in the core.** -1.6 mV at ss_cold on the unchanged
  circuit and -1.7 mV after the fix, against -0.8 mV on the old bench. At ss_cold the clock
  generator closes the switches 0.4 ns after CK falls and opens them 0.8 ns before CK
  rises, which leaves the holds 3.6 ns to track against 4.5 ns on the old bench's clocks,
  and the tap-1 hold keeps part of the 20 mV history. On copies of the extraction the old
  bench's switch timing gave -0.4 mV, and a tap-1 NMOS switch of twice the width -0.1 mV.
  With the core's 4 pF on the drawn cells' VIN it read -2.1 mV. Not fixed: the row stands
  on the pending list, beside the kickback bench's held error, which has the same cause.
- **CI over its 30 minutes again.** The first clean-clone CI run with the bench in the core
  (407fb65) took 32.4 minutes: its searches took 24 runs, and the ss_cold runs 562 s each.
  Fix: searches over +-6.4 mV in 7 runs, which keep the 0.1 mV interval, since the drawn
  comparators' trips lie within 2 mV; 18 runs, the same figures. The next run (37f17f1)
  still took 35.1 minutes and 239 CPU-minutes, because every run took 1.6 to 1.8 times as
  long as in the run of ea49059 (the ramp at tt 614 s against 352 s).
  This is open (pending list, ci_time).

## Margins, time steps and CI time

Figures in this section are from `signoff sim` runs of single benches and from `make
step-check`, made while the change was built; the datasheet carries the CI run's.

- **Searches not converged in their time step.** The offset searches ran at a 200 ps step
  limit, which had been checked at ss_cold only; in the review's runs at tt single trips
  moved by up to 9.35 mV against a 20 ps run. `make step-check` now runs every search and
  timed decision at 5 ps and at candidate settings, at tt, ss_cold and ff_hot: the offset
  benches on three samples at each range end, the model's trip search on two, the drawn
  comparators and the innermost standard-Vt comparators without mismatch. A setting passes
  when every trip is within 0.1 mV and every delay within 5 ps of the 5 ps run. ngspice's
  reltol bounds the truncation error as well as the Newton error, and at 1e-5 a 200 ps
  limit gave the trips of 5 ps to 0.025 mV at under a third of its time:

  | Search | Setting | Worst trip / delay against 5 ps | CPU s a run (5 ps) |
  |---|---|---|---|
  | offset benches | 200 ps, reltol 1e-5 (CI) | 0.025 mV | 13 (46) |
  | offset benches | 200 ps, reltol 1e-4 | 0.062 mV | 7.8 |
  | slice_delay | 20 ps (CI) | 0.088 mV, 4.1 ps | 181 (547) |
  | slice_delay | 200 ps, reltol 1e-5 | 0.013 mV, 5.3 ps (over) | 167 |
  | inner_delay | 20 ps (CI) | 0.038 mV, 2.6 ps | 54 (169) |
  | inner_delay | 200 ps, reltol 1e-5 | 0.013 mV, 2.6 ps | 52 |
  | model's trip search | 40 ps (CI) | 0.61 mV (over) | 57 (230) |
  | model's trip search | 20 ps | 0.71 mV (over) | 79 |
  | model's trip search | 200 ps, reltol 1e-5 | 0.75 mV (over) | 166 |

  CPU times are those of the check's runs, with 12 or 13 bisections a search; CI's
  searches run 8 to 10. The model's trip search, all 31 comparators in one deck behind the
  core's clock generator, misses at every setting, and a 2.5 ps run at tt moved single
  trips by up to 0.69 mV against the 5 ps run, so its scatter does not follow the step.
  The 31 latches share the clock generator and its lines, and a decision that flips at one
  tap between two runs moves the edges that the others see; that reading is not yet
  tested. The search stays at 40 ps and on the pending list.
- **The step check could not resolve its own tolerance.** The searches of CI stop at an
  interval of 0.1 mV (0.2 mV in the model's), so two runs differ in whole intervals and a
  difference of one interval can stand for any move under 0.2 mV. Fix: the check runs
  every search with 10 to 12 bisections, to an interval of 0.0125 mV.
- **Converter benches under trtol 1.** With d_cosim in the circuit ngspice lowers trtol
  from 7 to 1 for the whole circuit, and the ramp at tt took 12.2 minutes. Fix: the
  converter decks set `xtrtol=7`, the truncation control of every bench without XSPICE,
  and solve with KLU: 5.8 minutes, with every one of the 128 codes the same, VIN at the
  sampling instants within 0.17 mV and the power 0.5 uW higher (ramp at tt, 100 ps step
  limit in both). A finer check failed to run: at a 5 ps limit ngspice stopped with
  "timestep too small" at 25 ns, and at 10 ps near 481 ns, in the ramp and the sine at
  every corner, with KLU or Sparse, trtol 1 or 7, and gear at 5 ps. At a 20 ps limit the
  ramp gave the same 128 codes at every corner and 0.8 uW less power at tt, and the sine
  the same 64 codes at every corner, its aperture delays within 19 ps and their spreads
  within 32 ps of the CI run's. The kickback bench ran at 10 ps at tt: kick on the taps
  0.181 LSB, on VIN 0.214 and held error 0.342, the same as at its 20 ps in the CI run.
  The wake bench at 20 ps read 139 ns against 179 ns at its 0.5 ns limit: VIN sits on tap
  24, so the final code is 23 or 24 by a fraction of a millivolt, and the wake-up time,
  read to within 1 LSB of that final code, moves by 40 ns with it (the CI run's CLK-low
  phase also settled to 23, in 144 ns). The row holds at the worse of the two. The
  converter benches' step check stays on the pending list.
- **Searches that ran once.** With the bisection count taken from a deck parameter, the
  drawn comparators' searches ran a single step and reported the edge of their range (25.6
  mV, no right decision): ngspice reads a repeat count inside a loop when the loop begins,
  before the count was set within it. Fix: the count is set before the loop in
  `bench/decision_search.inc`.
- **CI over its 30 minutes.** The previous clean-clone CI run took 35.1 minutes, with its
  offset searches at 200 ps and the default reltol, unconverged at tt; at 5 ps a search
  took about 46 CPU seconds in the check, and CI runs 240. Fix: the offset searches at 200
  ps with reltol 1e-5 (about 10 s a run with CI's nine bisections), the converter benches
  on KLU with xtrtol 7 (above), the project's wake row at the CLK-low phase alone and the
  planted ladder-unit fault aimed at the model's ENOB without mismatch (one run in place
  of ten). The agreement bench still repeats the ramp bench's 128-cycle ramp at tt:
  signoff's benches share no results, and the lock's rows name both. The clean-clone CI
  run of ea49059 took 19.8 minutes of wall time on 8 cores and 136 CPU-minutes (user and
  system time of `.ci/run`): pytest 40 s, the specification's benches 18.1 minutes, the
  planted faults 39 s. Its longest runs were the ramps (up to 352 s), the sleep run (481 s
  with its flow) and the agreement (298 s). A second clean-clone run, of d0e97fa, gave the
  same figures in 23.7 minutes and 159 CPU-minutes, every run about a quarter slower on
  the same machine, so the wall time varies by that much from run to run.

- **Row 5 by 27 uW.** The previous CI run read 2.173 mW at tt with the ladder at 9.9 kohm.
  A ladder unit of 5.73/5.4 (12.1 kohm) and the clock generator's SMPB NOR pull-ups at 6
  um in place of 10 took it to 2.104 mW (ramp at tt): PMOS-tail comparators 0.503 mW,
  NMOS-tail 0.919, SR latches 0.001, clock generator 0.427, ladder 0.162, thermometer
  buffers 0.003, encoder 0.090. Taps 28 to 31 drew 59 to 60 uW each against 49 to 50 uW at
  taps 25 to 27, from their 24/0.15 cross-coupled pair and 6 um tail, which had been sized
  for offset when those pairs were lvt. Fix: taps 28 and 29 on the grade of taps 25 to 27,
  2.087 mW. Offset sigma with that grade, 30 samples, tt / ss_cold: tap 28 2.83 / 3.66 mV
  and tap 29 2.99 / 4.07 mV on CI's draw, 3.05 / 3.87 and 3.20 / 4.25 mV on the second
  draw (`--seed 2`), against 3.16 / 4.10 mV on CI's draw and 3.30 / 4.25 mV on the second
  at tap 31; tap 30 on that grade read 3.19 / 4.55 mV on CI's draw and decided in 1.70 ns
  at ss_cold, so taps 30 and 31 keep the large grade. The clock generator's other drivers
  gave 1 to 2 uW each for up to 70 ps of the sampling leads and returns, and were left.

## Standard-Vt range ends

Figures in this section are from `signoff sim` runs of single benches at one corner, made
while the change was built; the datasheet carries the CI run's.

- **Offset at the range ends.** On lvt pairs, tap 1 read 6.19 mV at tt and tap 31 held 6
  mV only on CI's draw (6.10 mV on another), because there the pair runs with most of the
  supply as overdrive and integrates with a gain of 1 to 2. Fix: standard-Vt pairs,
  pfet_01v8 24/0.5 at taps 1 and 2 and nfet_01v8 from tap 19 up (12/0.6 at tap 31), each
  flavour a latch and a comparator cell of its own. Offset sigma, 30 samples, at the
  searches' converged setting (200 ps, reltol 1e-5, above); CI's draw from the CI run of
  ea49059, the second draw from `make offset-second-draw` on the same design, with the
  worst sample's hysteresis at tt / ss_cold:

  | Range end | CI's draw, tt / ss_cold (mV) | second draw (`--seed 2`), tt / ss_cold (mV) | worst sample's hysteresis, tt / ss_cold, CI's draw; second draw (mV) |
  |---|---|---|---|
  | tap 1, pfet_01v8 | 2.83 / 2.51 | 3.77 / 3.16 | 0.1 / -0.8; 0.1 / -0.7 |
  | tap 12, lvt | 3.97 / 4.18 | 3.91 / 3.58 | 0.2 / 0.1; 0.2 / 0.1 |
  | tap 13, lvt | 2.76 / 2.76 | 3.97 / 4.01 | 0.1 / 0.1; 0.1 / 0.1 |
  | tap 31, nfet_01v8 | 3.16 / 4.10 | 3.30 / 4.25 | 0.3 / 0.1; 0.3 / -0.1 |

  Every range end stays under 4.3 mV on both draws, where a 30-sample sigma over 6 mV
  would take a true sigma about 40 % above the figure.
- **Standard-Vt PMOS pairs too far in.** With pfet_01v8 at taps 1 to 4, the tap-4
  comparator decided at 2 mV in 3.18 ns at ss_cold and tap 3 in 2.53 ns (schematic with
  wire estimates, the drawn cells' search on copies of slice_delay). The pair's overdrive
  at tap 4 is still 88 mV at peak tail current, so speed and not headroom sets the
  boundary. Fix: standard Vt at taps 1 and 2 only (2.12 ns at tap 2) and the lvt 8/1.5
  pair with the 8 um tail at taps 3 and 4 (2.11 ns at tap 3). The inner_delay bench now
  times the innermost standard-Vt comparator of each tail at ss_cold: 2.12 ns at tap 2 and
  1.56 ns at tap 19.
- **Overdrive at the standard-Vt boundary.** At peak tail current at ss_cold the
  standard-Vt pairs keep 132 mV at tap 2 and 162 mV at tap 19 (headroom bench, project
  rows svt_overdrive_ptail and svt_overdrive_ntail), against 45 mV at the crossover.
- **Offset benches and two cells a tail.** The range ends of a tail are now different
  cells, and ngspice's netlist `.if` on a size-table function broke the kit's parameter
  evaluation. The offset benches are therefore command benches (`bench/offset.py`) that
  type the comparator of the tap's flavour from the size table into the deck's include.
- **Drawn range ends on standard-Vt pairs.** The layout script took every pair's model
  from a fixed lvt table, so the new pairs would have been drawn under lvtn and failed
  LVS. Fix: the pair's model follows the size table's flavour. The redrawn tap-1 cell
  (3547 um2) decides in 2.05 ns at ss_cold against 2.37 ns, trips at -0.5 mV (tt) and
  -0.35 mV (ss_cold) against -3.7 and -3.1 mV, with -0.8 mV of hysteresis at ss_cold; the
  tap-31 cell trips at -1.15 mV at ss_cold against -2.25 mV (slice_delay on the
  extraction).

## Drawn range ends

Figures in this section are from `signoff sim` runs of single benches at one corner,
made while the change was built; the datasheet carries the CI run's.

- **Hysteresis of the NMOS-tail latch.** The precharge devices alone left OUTM and OUTP
  about 8 mV apart at the next edge, which tap 31 passed to its input as 7.6 mV of
  hysteresis. Fix: CK-driven pfet_01v8 1/0.15 equalisers across OUTM-OUTP and DM-DP. On
  the schematics of the drawn cells the band is -0.2 to 0.1 mV at taps 13 and 31 at
  ss_cold (slice_delay with `--schematic`), and on their extraction 0.5 mV at tap 31.
- **Skew from the equalisers' gate load.** The 38 equalisers put about 50 fF more on CK,
  and the CK-CKB skew rose to 47 ps at ss_cold (clkgen). Fix: CK driver from 7/14 to 9/18
  um, 8.6 to 13.5 ps over the three corners.
- **Offset at tap 31 with the drain-node wiring.** Adding the extracted DM and DP
  wiring (8 fF to ground, 2.7 fF to each output, 3 fF between the outputs) to the
  comparator wrappers raised the tap-31 offset sigma at ss_cold from 4.38 mV to 5.78 mV
  with the old single-evaluation search (30 samples). Without the equalisers it reads
  6.27 mV, so they are not the cause. The two-history search gives 5.65 mV. We kept the
  sizes: the row is met, with less margin than before.
- **Offset searches with histories.** Two trips in one run, after two high and after two
  low decisions, need six evaluations (60 ns) where one was enough before. At a 20 ps
  step a run took 25 s at ss_cold against 5 s. A 200 ps step moved the trips at taps 1
  and 31 by 0.1 mV at most against 100 ps and 20 ps, and nine steps over +-25.6 mV (about
  six sigma) keep the 0.1 mV interval, so a run now takes about 7 s.
- **Power with the drain-node wiring.** The ramp at tt read 2.367 mW against 2.2 mW once
  the wrappers carried the DM and DP wiring: VDDA rose from 1.60 mW to 1.83 mW. Fix: one
  res_high_po 5.73/3.6 a ladder unit in place of two in parallel, about 8.9 kohm in all,
  which takes the ladder from 0.44 mW to 0.22 mW; 2.148 mW with the encoder, and
  2.158 mW once the tap-1 tail below was widened. A reader with no part in the change
  reviewed it on the specification and the plan (L1 to L4 in the review table). The
  larger cross-coupled pairs at the top taps (below) took the first clean-clone CI run to
  2.225 mW. Fix: those pairs at taps 28 to 31 only, and a 5.73/4.2 unit, about 9.9 kohm,
  2.173 mW (ramp at tt). The review's estimate leaves about 14 % of R x C before row 4
  fails; the wake bench reads 149 and 154 ns at ss_cold (CI run of e30e7e5).
- **Sleep window for the slower ladder.** With about 9 kohm the taps were still charging
  towards VREFP in the old window (760 to 1000 ns): 0.17 uA of VREFP current, 2.638 uA in
  all at ff_hot. Fix: CLK runs for 160 periods and the average starts 1.1 us after EN
  falls.
- **Wake-up from a half-floated ladder.** The wake bench went dark for 200 ns, after which
  the slower ladder had not floated up to VREFP, so the wake-up started closer to its
  final taps than after a real pulse-line gap: 114 and 119 ns. Fix: 1 us dark.
- **Offset with the redrawn comparators' wiring.** The wrappers' estimates were then taken
  from the extraction of the redrawn comparators: besides about 7.6 fF on each output and
  8 to 10 fF on each drain node, 4.6 to 5.3 fF between OUTM and OUTP, 2 to 3.7 fF between DM
  and DP, and about 1.2 fF from each drain node to the output on the other side. With them
  the offset sigma read 7.80 mV at tap 31 (ss_cold) and 6.19 mV at tap 1 (tt), 30 samples.
  In copies of the wrapper, dropping the cross couplings alone gave 6.36 mV at tap 31, so
  they set most of it: they feed each drain node's fall back to the far output against the
  regeneration. Fix at taps 28 to 31: a 24/0.15 cross-coupled pair and a 6 um tail,
  5.84 mV at tap 31. Tried there: 16/0.25 (7.17 mV), a 24/0.15 pair with the 4 um tail (6.24 mV), the
  6 um tail alone (6.99 mV). The taller cross-coupled row broke LU.2, so a substrate tie
  now runs between the input pair and the cross-coupled pair; the tap-31 comparator then
  decides in 2.47 ns and trips at -2.3 mV (ss_cold). At tap 1 no size met both row 2 and
  row 3: a 4 um tail gives 5.71 mV and 2.73 ns, 6 um 6.82 mV and 2.49 ns, 8 um 6.19 mV and
  2.37 ns, 10 and 12 um 6.53 and 6.37 mV; an 8/0.35 cross-coupled pair, an 8/2 or 10/1.5
  input pair and 2/0.5 discharge devices gave 6.23 to 6.43 mV with the 8 um tail. We kept
  the 8 um tail, which meets row 3.
- **Systematic trip of the drawn comparators.** On the first drawing the tap-31
  comparator tripped at -16.45 mV at ss_cold and -5.7 mV at tt, against -0.25 mV on its
  schematic. The coupling report (`make couplings`) showed OUTM 4.19 fF to VDDA against
  3.18 fF for OUTP, and OUTM-DP 3.14 fF against OUTP-DM 2.72 fF. Fix: the members of each
  pair exchange tracks at the axis, the holds sit one each side, and every pair is ABBA
  with a dummy between its halves; every neighbour now differs by 0.13 fF at most, and
  tap 31 trips at -3.8 mV (ss_cold) and -0.7 mV (tt). The rest sits in differences of
  about 0.1 fF on 15 to 18 fF output nodes, which the gain of 1 to 2 at the range ends
  refers to the input nearly whole. A tap-31 tail of 2.5 or 2 um in place of 3 um, for
  more gain, made it worse (-4.65 and -5.2 mV) and slower (2.54 and 2.65 ns).
- **Delay of the drawn tap-1 comparator.** The extracted tap-1 comparator decided in
  2.63 ns at ss_cold on the first drawing and 2.73 ns after the coupling redraw, which put
  4.5 fF between OUTM and OUTP. Cutting its output and SR-output wiring by half in a copy
  of the extraction gave 2.06 ns, so the wiring sets it. The PMOS tail is saturated at tap
  1, and its width sets the integration time. Fix: an 8 um tail at taps 1 to 4 (4 um
  before), 2.37 ns. The tap-1 offset sigma rose from 3.81 to 5.30 mV at tt (30 samples).
- **Equalisers in the PMOS-tail latch.** With the 8 um tail the tap-1 hysteresis read
  -1.1 mV at ss_cold. NMOS equalisers across both node pairs moved it to -1.0 mV but cost
  0.2 ns at taps 1 and 12 (2.57 and 2.61 ns); on DM-DP alone, 2.45 ns and -1.0 mV. We
  left them out.

- **Operating point of the model's trip deck.** With the new wire estimates, dynamic gmin
  stepping failed in two of the ten ss_cold samples of the 31-comparator trip deck before
  true gmin stepping converged, and the model bench stops on any failed step, so the
  first clean-clone CI run had no ENOB at those samples, and the planted ladder fault
  could not be judged. 500 Newton iterations did not help, and gmin stepping switched off
  left a latch undecided. Fix: gmin of 1e-11 S in that deck; all ten samples run.
- **CI over its 30 minutes.** The first clean-clone CI run of this change (commit 061f287) took 31.1
  minutes: the wake runs, with 1 us dark at a 100 ps step limit, came last and ran alone
  for about 9 minutes. Fix: a 0.5 ns step limit in the wake deck, the same 134.08 ns at
  ss_cold in 30 % less time. The second run (commit e30e7e5) took 35.1 minutes, with the
  specification's benches at about 29 and the planted faults at 4.7; this is open. The
  wake runs come last in the run's order, and the project's both-phase row repeats the
  specification's EN phase in a run of its own, so the next step is a project row for the
  low phase alone, which saves one 9-minute wake run.

## Encoder flow and the model

- **Derate lost after synthesis.** The stock flow writes each step's SDC with
  write_sdc, which leaves out set_timing_derate, so every step after synthesis repaired
  and timed the encoder without the 5 % derate. Fix: `flow/load_step.tcl`, which each
  step sources in place of the platform's layer parasitics, applies the SDC's derate
  lines again.
- **Driving cell gives only part of the input delay.** set_driving_cell on the
  thermometer inputs charges only the load-dependent part of buf_2's delay, so the input
  delays at first left out 0.32 ns at the slow corner. Fix: the SDC adds buf_2's no-load
  delay at each corner to the latch's decision.
- **Fastest decision from the schematic.** The fastest slice decision at ff_hot is
  0.325 ns on the schematic and 0.595 ns on the extracted slice (`make decide-fast`).
  The SDC takes the schematic figure for the thermometer inputs' minimum delay, because
  the other 29 comparators are not drawn; hold is still met at the fast corner.
- **ENA is asynchronous to CKD.** ENA clears the encoder's registers and is released
  with no relation to CKD; its release is bounded to half a cycle and has no hold check,
  so the first code after EN rises may be lost. That falls inside the wake-up time,
  which the wake bench measures on the whole converter.
- **The hold lag grows with the slope.** In the model's block benches, the lag of each
  hold behind VIN depended on the ramp used to read it, because every hold restarts from
  its last held level each cycle: ramps of 4 and 8 LSB a cycle gave up to 1.9 ns more
  lag at taps 10 to 12 at ss_cold than ramps of 3 and 6 LSB. Fix: ramps of 3 and 6 LSB
  a cycle, which bracket the steepest slope of the 5 MHz sine at -0.5 dBFS (4.7 LSB a
  cycle), with the lag taken from their difference so that the pedestal drops out.
- **CI over its 30 minutes.** The first whole CI run with the model ended after about
  40 minutes, when its machine was shut down with the planted ladder fault still running. The model run took about
  4 minutes a sample under load: its trip search reparsed all 31 comparators and 248
  private clock inverters for each of its nine steps, and the planted ladder fault reruns
  the ten ENOB samples with the two cores that signoff gives each of the three faults.
  The agreement bench, which comes late in the run's order, ran its block benches and
  its 128-cycle ramp one after the other. Fix: the trip search alters the VIN sources in
  place (parsed once, same mismatch draw) over +-25.6 mV in eight steps, and all 31
  comparators take their edges from the core's clock generator, as in the converter; the
  hold-lag decks stand in each parked latch's buffer by its 1.7 fF input; the two ramps
  of the hold-lag bench are decks of their own, and the three long decks run side by
  side; the agreement starts its ramp before its block benches. Two model samples at
  ss_cold now take 39 s of wall time together (`signoff sim` of model_enob, two samples,
  two cores), against about 130 s for one before. The hold lags moved by up to 0.4 ns at
  single taps (taps 18 to 22) with the buffers gone, where nothing moves but the
  simulator's time steps, so the lag estimate carries about that much numerical scatter;
  ENOB moved by under 0.03 bits. A clean-clone CI run with the first half of this fix
  (commit ffb961e) took 28.6 minutes, of which the specification's benches took 23 minutes
  and the planted faults 4.3. With the whole fix (commit 06cbfb9) it took 26.6 minutes,
  22.2 for the benches and 3.5 for the faults. The agreement bench still ends the
  benches' part: it starts after about 11 minutes, behind the model samples and the sine
  runs in the run's order, and its ramp takes about 12 minutes under load. A later
  clean-clone run of commit 0d08a21, whose changes after 06cbfb9 are runner plumbing
  and documents, took 28.9 minutes (benches 23.6, faults 3.9, pytest 53 s against 37 s),
  which leaves about a minute of margin: the agreement bench started 10.4 minutes into
  the benches and its ramp took 13.1 minutes. The next run, of commit acadb4f, took 26.5
  minutes with the same figures, so the same work spreads over about 2.5 minutes from
  run to run. The specification's rows set the run order, so a shorter CI needs a
  shorter agreement ramp; this is open.
- **Planted ladder fault.** A ladder unit of twice the length between taps 30 and 31
  (a slip of one length in the ladder script) must fail the model's ENOB row. It does,
  at ss_cold: 4.32 to 4.58 bits over the 10 samples, four of them under 4.5 (the faults
  check of the CI run of 06cbfb9).

## Front end of the second cut

- **Kick without the dummies.** With the clocked dummies removed and nothing in their
  place, the kickback bench put VIN 7.1 LSB (tt), 5.6 LSB (ss_cold) and 8.2 LSB (ff_hot)
  off its source at tap 31, peak over the first 0.3 ns of evaluation. This is the
  starting point the two candidate front ends were judged against, on the whole array
  with the first-cut ladder and clocks.
- **RC isolation kicked VIN through every resistor.** A res_high_po of 2 kohm and a
  1 pF MIM on each latch input gave a VIN peak of 1.09, 1.31 and 0.91 LSB (tt, ss_cold,
  ff_hot), and 0.1 to 0.2 LSB of the precharge kick was left at the next decision,
  because the VIN side recovers through the shared 100 ohm source more slowly than the
  tap side through its own capacitor. A lower peak needs a lower bandwidth in
  proportion, so the scheme was dropped for sampling switches.
- **Sampling switches opened too late.** With the switches opened one gate delay ahead
  of CK (40 to 130 ps), their charge injection still overlapped the first 50 ps of
  evaluation, and VIN read 0.33 to 0.60 LSB. A lead near 190 ps at ss_cold brought
  taps 1, 12 and 13 to 0.003 LSB. The clock generator now delays CK and CKB behind a
  chain of long inverters and keeps a lead of 310 ps or more at every corner.
- **Holds settled slowly at mid-rail.** With 0.4 pF holds and lvt switches of 1/0.15 and
  2/0.35, the held input after an 11 LSB step took four cycles to settle at taps 12 and
  13 at ss_cold (about 3 ns time constant), because at 0.73 V to 0.85 V neither half of
  a lvt transmission gate conducts well on 1.62 V (DC runs: 13 kohm and 65 kohm for 1 um
  devices at 0.77 V). Fix: 0.2 pF holds, and each switch sized by the core script for
  about 2.5 kohm at its own tap's voltage at ss_cold, so every comparator tracks VIN with
  about the same lag. The half that cannot conduct near the tap is kept at minimum width.
- **VIN bounced as the switches opened.** All 62 switches open onto VIN at once, and VIN
  is held only by its 100 ohm source, so the VIN-side holds took 0.1 to 0.25 LSB more
  than the tap-side holds at tap 31 (held-input error at the sampling instant). A 4 pF
  MIM on VIN cut that to 0.05 to 0.07 LSB, but then the pin decays more slowly and
  still sits 0.24 LSB off its source at the next edge at tap 31 (tt), where the PMOS
  halves of all switches inject together. Without the capacitor VIN reads 0.004 LSB and
  the held error 0.18 LSB at tap 31 (tt). Not fixed; both rows are listed.

## Comparators of the second cut

- **Far-end PMOS latch decided on its own mismatch.** At tap 1 the pair is saturated only
  briefly at ss_cold and the standard-Vt cross-coupled PMOS turned on too late, so the
  latch's own devices set 25.7 to 29.2 mV of offset sigma. Fix: the pair graded with tap
  at about 12 um2 (8/1.5 at taps 1 to 4, 12/1.0 at 5 to 8, 24/0.5 at 9 to 12), the
  cross-coupled PMOS on pfet_01v8_lvt 8/0.5, a high-Vt tail. Offset_ptail then read 4.94
  and 4.23 mV (tt, taps 1 and 12) and 4.21 and 4.61 mV (ss_cold), 30 samples, before the
  sampling front end was added.
- **Discharge devices set the tap-1 offset.** M9 and M10 at 0.42/0.15 still hold DM and
  DP while the tail turns on, and the kit gives such small devices about 55 mV of
  threshold mismatch each. They alone gave 4.97 mV at tap 1 (tt). Fix: 1/0.5 devices.
- **Latch share measured with the pair matched.** The kit multiplies only the mismatch
  term by the instance's `mult`, so analysis copies of the latch cells with `mult=1e8`
  on the pair alone (outside the product files) left the latch devices' share: 3.13 mV
  (tt) and 1.89 mV (ss_cold) at tap 1, 3.36 mV (tt) and 5.01 mV (ss_cold) at tap 31.
  The 2.5 mV target is missed at tap 1 at tt and at tap 31 at ss_cold.
- **Tap-31 NMOS offset.** 5.83 mV (tt) and 7.25 mV (ss_cold) with the first-cut
  cross-coupled NMOS 16/0.15. Tried: 16/0.25 (5.64 / 6.77 mV, but tap 13 slows to
  2.53 ns and a 2 mV decision after an opposite one fails at tap 31), 32/0.15 (5.34 /
  6.25 mV, tap 13 at 3.86 ns), pair 17/0.42 (5.3 / 9.14 mV), pair 4.25/1.7 (6.53 /
  7.47 mV), tail 1.5/0.15 (5.15 / 7.25 mV), tail 1/0.5 (4.42 / 7.94 mV), M5/M6 4/0.15
  (5.77 / 7.08 mV). A standard-Vt nfet_01v8 pair gave 4.15 / 4.97 mV and 1.53 ns at
  tap 31, but it needs a latch cell of its own for the upper taps.
- **Offset searches were the CPU bill.** 13 runs of 30 ns took about 16 s a search.
  Fix: 11 runs of 7 ns, one evaluation each, over +-102.4 mV (0.1 mV resolution) at a
  20 ps step, which stays within 0.1 mV of a 5 ps run (a 100 ps step moved one trip
  point by 1.8 mV). About 2.2 s a search.
- **Sampling front end slowed tap 13.** The floating gates droop as the pair's channel
  forms, so at ss_cold the NMOS-tail decision at tap 13 went from 2.29 ns to 2.78 ns
  (slice_delay, schematic, 3.0 kohm ladder; 2.39 ns with the 3.3 kohm ladder).
- **Latches too slow with drawn wiring.** With 8 fF added on OUTM and OUTP and 6 fF on DM
  and DP in an analysis copy of the cells (bench/wired_delay.py), tap 13 read 2.98 ns and
  tap 1 2.59 ns at ss_cold. Cause: too little pair current at 0.77 V at tap 13, and the
  8/0.5 cross-coupled PMOS loading the outputs at tap 1. Fix: NMOS pair 12/0.6 at the same
  area (2.32 ns), cross-coupled PMOS 6/0.35 (2.20 ns). Tried and dropped: NMOS tail 6/0.15
  (2.77 ns), NMOS tail 4/0.15 (2.21 ns, more tail current), NMOS pair 14.4/0.5 (2.11 ns, but
  5.74 mV at tap 31), PMOS tail 6/0.15 hvt (2.37 ns).
- **Tap-31 offset with the front end.** Behind the sampling switches the old cells read
  4.64 mV (ss_cold) at tap 31, not 7.25 mV, and the 12/0.6 pair gives 5.23 mV (ss_cold) and
  3.28 mV (tt), 30 samples. A standard-Vt nfet_01v8 12/0.6 pair reads 3.95 mV (ss_cold) and
  would suit taps 19 to 31, but it needs a cell of its own, which the row benches do not
  instantiate, so it was not built.

## Ladder and clocks of the second cut

- **Enable latch never set at ss_cold.** The hvt set path of the hand-built enable latch
  lost to a pull-down keeper, the enable node stopped at 0.42 V and CK never rose. Fix:
  only the high state has a keeper; the low state floats for at most one high phase.
- **Kit latch toggled while dark.** The kit's latch has clock inverters that switch with
  CLK, 0.80 uA at ff_hot with CLK running. Fix: the hand-built latch above.
- **Rising-edge skew of 29 ps at ss_cold.** The hvt CK pull-up lagged CKB falling. Fix:
  the transmission gate's PMOS on hvt too, so both rising paths race the same device
  type (13 ps). The falling-edge skew then swung from -17 ps (ss_cold) to +21 ps
  (ff_hot), because the CKB pull-up carried three times the load per width of the
  CK-phase PMOS. Fix: CKB pull-up 9 um, CK pull-down 7 um, split PMOS 4.5 um (9 ps).
- **SMP too slow at first.** A NOR with a 2 um pull-down on the whole switch load let
  SMPB lead CK by only 116 ps and closed the switches 0.58 to 0.89 ns after CK fell.
  Fix: a small NOR with buffered drivers and 10 um series PMOS (lead 310 ps or more,
  closing within 356 ps).
- **CKD lagged CK by 9.8 ps at ff_hot.** Fix: CKD's hvt pull-up from 3 um to 6 um.
- **Leakage of standard PMOS pull-ups.** pfet_01v8 leaks about 44 nA/um at ff_hot and
  pfet_01v8_hvt 0.006 nA/um. Every pull-up that is off while dark is hvt; the clock
  generator's dark current fell from 2.34 uA to 0.028 uA (clkgen, ff_hot).
- **Planted fault voided the ladder run.** With the switch drawn as a PMOS the settle
  measure found no crossing, and a void is no catch. Fix: the ladder row reads the tap
  error, and settling is read as the last instant out of band over the whole record.
- **Power over the core's share.** With the drawn wiring estimates on the comparators the
  core drew 2.13 mW at tt (ramp) with the 3.7 kohm ladder, over the 2.05 mW that leaves
  the encoder its share; 3.3 kohm had given 2.08 mW before those estimates. Fix: the
  ladder to 4.4 kohm (2.04 mW); wake-up grew from 59 ns to 69 ns at ss_cold.
- **Tap error does not follow the ladder resistance.** It rises with tap number (0.127
  LSB at tap 28, ff_hot) and was the same at 3.0 and 3.3 kohm. Not explained yet; the
  kit's voltage-dependent res_high_po is a suspect.

## Drawn slice

- **Wiring slowed the decisions.** The first drawing put about 17 fF on each latch
  output and 13 fF on DM and DP (estimates were 2 fF). Clock to SR output at ss_cold
  read 3.35 ns (tap 13) and 4.16 ns (tap 12) on the extraction against 1.95 and 1.74 ns
  on the schematic; with the parasitic capacitors removed from the extracted netlist it
  read 1.75 ns, so the drawn devices are right. Clustering rows and strapping the latch
  nets in metal 1 only at the top of each finger took OUTM from 24 fF to 17 fF.
- **Offset from one-sided routing.** A single side column per net gave DM 19.1 fF and DP
  16.0 fF, which moved the tap 13 trip point from -8.25 mV (schematic) to +17.7 mV
  (extracted, tt). Fix: mirrored columns and equal-length tracks (under 0.1 fF apart,
  -5.4 mV).
- **Offset from unequal neighbours.** Equal totals were not enough. With tracks stacked
  from the outside in, OUTM saw 1.0 fF more VDDA than OUTP, DM 0.6 fF more VSSA than DP and
  HIN 2.2 fF more VSSA than HREF (tap 31), and the tap 31 trip read -16 mV at ss_cold. Fix:
  the two members of a pair exchange tracks at the axis (one changes track in met2, the other
  hops over it in met3, and they take turns bank by bank), the hold capacitors sit one each
  side, a dummy sits between the halves of every ABBA pair, and the cross-coupled rows put
  the other member's units outside. Every neighbour now differs by 0.13 fF at most on
  OUTM:OUTP and DM:DP in all three cells, and HIN:HREF by 0.07 fF in the tap 1 and tap 31
  cells. The tap 31 trip reads -3.9 mV at ss_cold, and it decides in 2.46 ns (tap 12 in
  2.38 ns). The residue comes from the inner and outer units of each ABBA row, which see
  different surroundings. In the slice the holds still differ by 0.4 fF, because each tap's
  strap crosses the comparator from the ladder and VIN has no such strap.
- **Tap 1 is slower since.** The coupling of OUTM to OUTP in the tap 1 cell rose from 3.2 fF
  to 4.5 fF (Q to QB from 0.5 to 1.4 fF), and its decision at ss_cold went from 2.63 ns to
  2.73 ns against 2.5 ns, with the trip at -2.7 mV. Tap 13 reads 2.37 ns and 0 mV. Where the
  extra coupling sits in the drawing has not been found.
- **Planted layout fault after the track exchange.** The faulted pair row is not mirrored,
  and the new track code refused to draw it, so the fault no longer built. Fix: a pair that
  is not mirrored gets two whole tracks; the fault builds again and LVS catches it.
- **Coupling report on the slice.** `make couplings` stopped with "net VIN is in two
  pairs", because the report takes one mirror a net and VIN faces both TAP12 and TAP13.
  Fix: the slice's line maps VIN to TAP13 only.
- **Unequal source diffusion.** Merging the two middle units of the separate-source
  cross pair gave DM more diffusion than DP. Fix: separate islands.
- **Rules met on the way.** Latch-up (LU.2, LU.3): ties at both edges of every well and
  one in the middle of the PMOS well. Via cuts 5 nm short from rounding each edge: the
  cut centre is snapped to the 5 nm grid. m1.5: 0.26 um metal 1 stripes, with the 0.06 um enclosure along the stripe. rpm.2 between
  parallel units: one rpm shape over both. met3.3c at the notch between bottom plates:
  one bottom plate under the whole capacitor grid.
- **npc short of a lone gate's contact (licon.15).** The npc over each row's gate contacts
  ended 0.1 um beyond the outermost gates. A 0.17 um licon on a lone 0.15 um gate is 0.01 um
  wider on each side, so npc enclosed it by 0.09 um against the kit's 0.1 um: 8 places in the
  tap 1 cell, 12 in the tap 31 cell, 16 in the slice. The sign-off's KLayout deck has no
  licon.15 and its Magic rules did not flag it. Fix: the npc edge follows the outermost licon;
  `tests/test_layout.py` checks the rule on the three cells, with a planted fault.
- **A 5 mV decision check fails on the schematic too.** The systematic trip offsets
  exceed 5 mV (-8.25 mV at tap 13, tt), so the slice's own row decides at 20 mV.

## Corner crossings

`make crossings` runs each block's shortest bench, outside CI, at the crossings the
specification's ranges allow: ss_cold (ss, 1.62 V, -20 C, high passives), ff_lowv_hot (ff,
1.62 V, 85 C, low passives), ss_cold_low_rc (ss, 1.62 V, -20 C, low passives) and
ff_hot_high_rc (ff, 1.98 V, 85 C, high passives), each with two mismatch samples. The
ladder, clock generator, headroom, offset and kickback benches ran with the 3.3 kohm
ladder and the comparators before the wiring resize; slice_delay ran on the final cells
and the extracted slice. Every block worked at every crossing, with these figures:

| Bench | Figure | Crossings |
|---|---|---|
| clkgen | CK to CKB skew | 3.9 to 8.5 ps |
| clkgen | SMP, SMPB lead ahead of CK | 300 to 792 ps |
| ladder | worst tap error | 0.072 to 0.103 LSB |
| ladder | tap 24 settled after EN | 37 to 61 ns |
| headroom | least overdrive at taps 12 and 13 | 92 mV (ss_cold_low_rc) to 249 mV |
| offset_ntail, offset_ptail | trip point found at both range ends | every crossing |
| kickback | tap, VIN, held error, worst tap | as at the locked corners: 0.09 to 0.36, 0.11 to 0.39, 0.15 to 0.42 LSB |
| slice_delay (extracted) | NMOS tail, tap 13 / tap 31 | 2.97 / wrong (ss_cold), 3.07 / wrong (ss_cold_low_rc), 1.75 / 1.27 ns (ff_lowv_hot), 0.84 ns at tap 31 (ff_hot_high_rc) |
| slice_delay | PMOS tail, tap 1 / tap 12 | 2.14 / 2.24, 1.89 / 2.23, 1.53 / 1.35, and 0.99 ns at tap 12 (ff_hot_high_rc) |

- **Wrong decision at tap 31 on the extraction.** The crossings show the same failure as
  ss_cold: the extracted NMOS-tail comparator, run at tap 31, holds its earlier state when
  VIN steps 2 mV over the trip point found by the search (trip -14.0 mV against -4.0 mV on
  the schematic). Listed with row 3.
- **Tap-1 run void at ff_hot_high_rc.** At range_end 0 the PMOS crossings found nothing to
  time: the first cycle already decided high, so Q never rose in the second. The bench
  checks the second and third decisions only. Not mended; this crossing is recorded here.
- **Headroom over every tap.** `make headroom-sweep` (tt, ss_cold, ff_hot) reads at least
  92 mV at every tap pair; the least is tap 12 at ss_cold, and the NMOS side rises from
  145 mV at tap 13 to 487 mV at tap 31 (ss_cold).

## Converter, first cut

- **Array kick through VIN.** The first whole-converter ramp at tt (ramp bench) showed
  only 27 codes, from code 2 at 0.206 V to code 28, each about 5 samples wide. The
  kickback bench put VIN 2.16 LSB high at tap 1 and 2.31 LSB low at tap 31 (tt), and
  3.2 and 4.1 LSB at ff_hot, averaged over the first 0.5 ns of evaluation. Cause: the
  channel charge that every input pair takes as its tail turns on flows through the
  100 ohm source of VIN, 12 PMOS pairs up at low input and 19 NMOS pairs down at high
  input. Tap capacitors cannot help. Fix: a dummy device of the pair's type on each
  input gate, on in reset and off in evaluation, whose shorted source and drain are
  driven by a local inverter from the opposite clock, so that it returns the charge at
  about the rate the pair takes it.
- **Dummies behind a resistor slowed the clock.** Driving the dummies from CK and CKB
  through a 2 to 3 kohm res_high_po worked on one comparator (VIN kick at tap 1 fell
  from 10.5 mV to 0.4 mV), but in the array it loaded CK with about 2 pF, so CK took
  1.5 ns to reach 1.2 V. Fix: a local inverter in each latch drives its dummies, and
  the clock lines see only its input.
- **Dummies too late at the top of the range.** With a two-stage local buffer from the
  latch's own clock, the dummies' node moved 250 ps after CK, after the NMOS tails had
  already pulled VIN 170 mV down at 1.58 V input (tt). Comparators 29 to 31 then
  decided low with 30 mV of overdrive. Fix: one inverter from the opposite clock (CKB
  for the NMOS-tail latch, CK for the PMOS-tail one), so both latch types take CK and
  CKB.

- **Dummy drivers skewed the clocks.** The local dummy drivers added about 190 fF to CKB
  and 80 fF to CK, and the CK to CKB skew grew from 8 ps to 104 ps at ss_cold (clkgen
  bench with those loads added). Fix: the split, the transmission gate and the final
  drivers were scaled up (CK 10/20 um, CKB 20/28 um), which leaves 16 ps at ss_cold and
  ff_hot and 6 ps at tt.
- **Dummy strength does not track the corners.** With the dummy drivers tuned at tt
  (4 um PMOS pull-up in the NMOS-tail latch, 2 um NMOS pull-down in the PMOS-tail one),
  the sine bench reads a worst code error of 1 LSB at tt and ss_cold but 2 LSB at ff_hot,
  where the PMOS pairs kick harder and the low codes read up to 2 high. A stronger
  pull-down mends ff_hot and breaks tt. Not fixed; the convert row is pending at ff_hot.

## Comparators, first cut

- **SR latch memory.** With the first SR latch sizing, the PMOS-tail latch at tap 1
  decided wrongly at -50 mV input, because the SR latch input load depended on the
  stored state. Fix: the input-gated device sits at the rail end of each stack, so its
  terminals stay at the rail in both states.
- **Slow SR set.** The NAND's weak pull-up took about 0.5 ns to set at ss_cold. Fix: a
  strong feedback PMOS with a 0.42/0.3 input PMOS, and the same on the NOR. The
  single-comparator delay at ss_cold went from 1.82 ns to 1.62 ns.
- **Long first-cut pairs too slow.** With 3/1.25 NMOS and 8/1.5 PMOS pairs, the PMOS-tail
  decision at tap 12 took 2.99 ns at ss_cold before any slice loading. Fix: shorter
  pairs of the same area (8.5/0.85 and 24/0.5).
- **Headroom instant.** The tail switch's own current peaks about 0.12 ns after the
  edge, while it empties the tail node, and the overdrive read there is -78 mV and
  -128 mV at ss_cold. The headroom bench therefore reads the overdrive at the peak of
  the pair's summed channel current.
- **Far-end offset.** At 0.24 V input the PMOS pair acts as a closed switch and the
  cross-coupled devices decide. The input-referred share of M3's mismatch is 3.7 at a
  pair W/L of 48 and 1.0 at 5.3, but a pair at W/L of 3 makes no decision at tap 12 at
  ss_cold, so the offset at tap 1 and the delay at tap 12 conflict. This is not fixed
  (offset_ptail at range_end 0 reads 20.2 mV sigma over 5 samples at tt).
- **Kit mismatch scaling.** The kit scales nfet_01v8 threshold mismatch up by about 1.4
  to 1.5 for small and short devices, so sizing the cross-coupled devices from
  3.356 mV um alone underestimates their share.

## Ladder and clocks, first cut

- **Ladder switch too weak at ff_hot.** Eight 8 um fingers gave 14 ohm at ff_hot (ladder
  bench). Fix: sixteen fingers, 7.1 ohm at ff_hot and 7.9 ohm at ss_cold.
- **Keeper latched the clock split.** A 1.0/2.0 um cross-coupled keeper between the CK
  and CKB phases stopped them switching at ss_cold. Fix: minimum keeper, 0.42/0.84 um.
- **Transmission gate tracked the corners badly.** A 0.6/1.2 um always-on transmission
  gate moved the CK to CKB skew by 17 ps across the corners, and 1/2 um moved it under
  2 ps. The remaining offset was trimmed with the inverter branch.

## Encoder co-simulation

- **Wide ports lose bits.** A 33-bit input port of the co-simulated top lost bits,
  because ngspice's Icarus interface carries each port as one 32-bit word. Fix: the
  wrapper splits the inputs into a 2-bit control port and a 31-bit tap port.

## Benches and tools

- **Repeated time points.** ngspice steps of well under 0.1 ps near d_cosim events
  printed equal times at `numdgt=7`, and the measurement reader refused the ramp file
  (time does not increase). Fix: the decks write with `numdgt=12`.

- **Parameters in .control.** `{vrefn}` inside `.control` became an unparsed expression
  in `meas ... val=`, and the measure failed. Fix: decks read parameters from source
  nodes (`meas ... find v(vrefn_src)`) inside `.control`.
- **meas lines read as figures.** A `meas` in `.control` prints `name = value`, which
  signoff reads as a figure. Fix: measures that are not figures end in `> /dev/null`.
- **Simulation step.** The ramp at tt took 12 CPU minutes at a 20 ps print step and
  5.9 minutes at 100 ps, with the same 128 codes. Converter benches use 100 ps.
- **Measurement tests missed a bit swap.** An ideal ramp has 4 samples in every code,
  so swapping d0 and d4 only relabels codes and left counts and DNL unchanged. Fix: the
  ramp test checks each sample's code.
