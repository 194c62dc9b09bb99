# Pentac

Pentac is a 5-bit, 100 MS/s flash ADC for SKY130 at 1.8 V. It digitises the receive
channel of a wearable ultrasound bladder monitor after the time-gain amplifier, and it
goes dark between pulse lines: EN opens the reference ladder and parks every latch in
reset. At the slow, cold corner the first code within 1 LSB of final is sampled 179 ns
after EN rises in the specification's wake-up run, which settles to code 24, and DOUT
shows it two CLK cycles (20 ns) later.

A res_high_po ladder of about 12.1 kohm between VREFN (0.2 V) and VREFP (1.6 V) sets 31
taps one LSB (43.75 mV) apart, each with a 1 pF capacitor. Each tap feeds a dynamic
StrongARM latch and an SR latch. The latches split by tail type: taps 1 to 12 use
PMOS-tail latches and taps 13 to 31 NMOS-tail latches, so every pair keeps gate overdrive
at the slow, cold corner. Each tail's pairs are graded in W/L with the tap at a constant
gate area, short and wide near the crossover for current and long towards the range ends
for gain, and graded in threshold too: lvt near the crossover, standard Vt where an lvt
pair would run with most of the supply as overdrive (pfet_01v8 at taps 1 and 2, nfet_01v8
from tap 19 up). Each flavour is a latch cell of its own, and one table (`spice/sizes.py`)
holds every per-tap size and flavour. The NMOS-tail latches equalise both node
pairs in reset, so no decision leaves a trace on the next. Both inputs of every latch sit behind a
lvt transmission gate and a 0.2 pF hold capacitor. The gates open about 0.3 ns before
the tails fire and close after they turn off, so the pairs' channel charge and the
regeneration kick come from the hold capacitors and do not reach VIN or the taps while
the latches decide. Each gate is sized for the same on-resistance at its own tap's
voltage, so every comparator samples VIN at about the same instant. A SystemVerilog
encoder removes single bubbles, encodes the thermometer code to Gray code, registers
it, and registers the binary code as DOUT, two cycles after the sample.

```
   VREFP ─┬─ R32                                        CK, CKB, SMP, SMPB
          ├─ tap 31 ─ 1 pF ─ S/H ─ SA (N tail) ─ SR ─ T31 ─┐   ┌──────────────┐
          │   ...                                           │   │ enable latch │── CK, CKB
          ├─ tap 13 ─ 1 pF ─ S/H ─ SA (N tail) ─ SR ─ T13 ─┤   │ clock gate   │── SMP, SMPB (lead)
          ├─ tap 12 ─ 1 pF ─ S/H ─ SA (P tail) ─ SR ─ T12 ─┤   │ delay, split │── CKD
          │   ...                                           │   │ drivers      │── ENA
          ├─ tap 1  ─ 1 pF ─ S/H ─ SA (P tail) ─ SR ─ T1  ─┤   └──────────────┘
   VREFN ─┴─ power switch (ENA)                             ▼
   VIN ── 4 pF ── every S/H       encoder: majority, Gray, register, binary, register ── DOUT[4:0]
```

## Results

Every figure is from the `signoff run` that `.ci/run` made in a clean clone of commit
37f17f1: 35.1 minutes of wall time on 8 cores and 239 CPU-minutes (user and system time of
`.ci/run`), over the 30 minutes that CI aims at (pending list, `ci_time`). The commits
after it change documents, the plots, a bench comment, the tests, and the npc of the three
drawn cells, from which Magic extracts the same netlists as before. The clean-clone CI run
of fad6bce passed 38 of 42 specification items and failed only the four open rows, at the
figures the pending list gives, in 29.8 minutes. Limits are the specification's.
Corners: tt (1.8 V, 25 C), ss_cold (ss, 1.62 V, -20 C), ff_hot (ff, 1.98 V, 85 C). Figures
are from the schematic with wire estimates, except row 3 and the drawn comparators' rows,
which are from the extraction of the comparator named, and the model's rows. The datasheet
in `doc/` gives the same figures with their parts, timing and plots, and the carry report
beside it says what changed from the 45 nm design.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| 1, codes seen on the 128-cycle ramp | 32 | 32 | 32 | 32 | met |
| 1, worst DNL on the ramp | 0.5 LSB | 0.25 | 0.25 | 0.25 | met |
| 2, NMOS-tail offset sigma, tap 13 / tap 31 (30 samples) | 6 mV | 2.76 / 3.19 | 2.76 / 4.11 | | met |
| 2, PMOS-tail offset sigma, tap 1 / tap 12 (30 samples) | 6 mV | 2.84 / 3.95 | 2.51 / 4.19 | | met |
| 3, clock to SR output, NMOS tail, drawn tap 13 / tap 31 (extracted, in the core) | 2.5 ns | | 2.22 / 2.16 | | met |
| 3, clock to SR output, PMOS tail, drawn tap 1 / tap 12 (extracted, in the core) | 2.5 ns | | 2.00 / 2.36 | | met |
| 4, EN to the sampling edge of the first code within 1 LSB, DC at 3/4 scale, EN in a CLK high / low phase (final code 24 / 23) | 200 ns (stretch 100) | | 179 / 144 | | met, stretch missed |
| 5, average power during the ramp, core and encoder | 2.2 mW | 2.096 | | | met (core 2.007, encoder 0.090 from the flow) |
| 6, powered-down current, core and encoder leakage | 5 uA | | | 3.007 | met (core 2.222, encoder 0.786 at ff_100C_1v95) |
| 7, model ENOB, 5 MHz at -0.5 dBFS, 10 samples | 4.5 bits (stretch 4.8) | | 4.600 to 4.665 | | open: the model lacks the extracted parameters; stretch missed |
| crossover overdrive, least of both pairs | 0 mV | | 45 | | met |
| sine, worst code error | 1 LSB | 1 | 1 | 1 | met |
| model against the transistor ramp, worst transition | 0.3 LSB | 0.117 | | | met |
| encoder bench failures / unknown bits | 0 / 0 | 0 / 0 | | | met (RTL in Icarus) |
| encoder flow: route violations, setup / hold slack with 5 % derate | 0, 0 ns, 0 ns | 0, 2.915 (slow), 0.233 (fast) | | | met |

Row 4's time runs from EN to the CK edge that samples the first code within 1 LSB of the
final code, and DOUT shows that code two CLK cycles (20 ns) later. VIN at three-quarter
scale sits on tap 24, so the final code is 23 or 24 and the time moves by tens of
nanoseconds with it. Each figure belongs to the code its run settled to, not to the EN
phase.

Row 2's figures come from the range-end taps 1, 12, 13 and 31 alone. The comparators
between them differ in pair size and threshold flavour and were not measured.

Row 7 stays open until the model carries the drawn comparators' extracted trip and
hysteresis and a lag read like the sine bench's aperture (pending list). Its figure is from
the model as it stands. On some mismatch draws a model whose comparator thresholds were
fitted to a transistor sine of the whole core, in a check outside the project's benches,
fell below 4.5 bits.

Row 3 times the drawn comparators in their places in the core: the clock generator drives
them under an equal load for the other 27 comparators and the core's wire estimates, and
Q and QB carry the core's loads. On that bench the SR latches of the former sizes took
2.59 ns at taps 12, 13 and 31 (design notes).

Margins: at the range-end taps row 2 keeps 1.8 mV (4.19 mV at tap 12, ss_cold), and 1.7 mV
on a second draw of 30 samples (4.30 mV at tap 31, ss_cold; `make offset-second-draw`);
row 3 keeps 0.14 ns (5.8 %) at tap 12; row 4 21 ns; row 5 0.104 mW; row 6 2.0 uA. The
offset searches run at a 200 ps step limit with reltol 1e-5, and the drawn and the
innermost standard-Vt comparators' searches at 20 ps; `make step-check` holds each within
0.1 mV of trip and 5 ps of delay of a 5 ps run at tt, ss_cold and ff_hot (the drawn
comparators' bench in the core within 0.0125 mV and 2.7 ps, run on 407fb65; inner_delay
was checked before its SR latches changed and not since). The sine bench also prints the
aperture delay from each comparator's held input: 2.99 ns (tt), 3.84 ns (ss_cold) and 2.25
ns (ff_hot), with 0.75 to 0.83 ns between the earliest and the latest comparator.

Four comparators are drawn from the size table: the slice (taps 12 and 13 with their
switches, holds, ladder units and tap capacitors, 10322 um2) and the range-end cells at
tap 1 (3608 um2) and tap 31 (3856 um2), each with its two holds. Each passes the kit's
KLayout and Magic DRC, matches its schematic in LVS, and decides right in its own row at
every corner (`signoff/pentac_slice.toml`, `signoff/pentac_cmp_tap1.toml`,
`signoff/pentac_cmp_tap31.toml`, SIGNOFF PASS). The kit's rule licon.15 (npc encloses each
poly licon by 0.1 um) is not in the KLayout deck the sign-off runs, and its Magic rules do
not flag a 0.09 um enclosure; `tests/test_layout.py` checks it on the three cells.
The layout is in `doc/pentac_slice.png`.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CK to CKB skew | 20 ps | 8.1 | 12.6 | 12.5 |
| CKD rising minus CK rising | 0 ps | -50 | -68 | -43 |
| CK with CLK stopped high and EN low | 0.05 V | 0.3 nV | 0.2 nV | 10 nV |
| SMP / SMPB lead ahead of CK | 150 ps at least | 490 / 480 | 824 / 790 | 376 / 337 |
| SMP / SMPB return after CK falls | 500 ps | 254 / 266 | 395 / 377 | 190 / 205 |
| SMP drop / SMPB level while dark | 0.05 V | 0 / 0.9 uV | 0 / 0.8 uV | 0 / 1.1 uV |
| worst tap against the ladder's own pins | 0.2 LSB | 0.098 | 0.075 | 0.127 |
| hysteresis, drawn tap 13 / tap 31 (extracted, in the core) | 1 mV | 0.1 / 0.4 | -0.2 / 0 | 0.1 / 0.6 |
| hysteresis, drawn tap 1 / tap 12 (extracted, in the core) | 1 mV | -0.2 / -0.1 | -1.7 / -0.7 | 0 / 0 |
| trip without mismatch, drawn tap 13 / tap 31 (extracted, in the core) | 2 mV | 0.1 / -0.45 | -0.15 / -1.35 | 0.5 / -0.05 |
| trip without mismatch, drawn tap 1 / tap 12 (extracted, in the core) | 2 mV | -0.45 / -0.4 | -0.3 / -0.2 | -0.35 / -0.65 |
| standard-Vt pair overdrive at its innermost tap, tap 2 / tap 19 | 0 mV at least | | 132 / 162 | |
| clock to SR output at 2 mV, innermost standard-Vt tap 2 / tap 19 (schematic, kit-inverter clocks) | 2.5 ns | | 2.12 / 1.53 | |
| tap kick less VIN kick, peak over the first 0.3 ns | 0.1 LSB | 0.18 | 0.08 | 0.29 |
| VIN minus its source, peak over the first 0.3 ns | 0.1 LSB | 0.21 | 0.11 | 0.34 |
| held input error at the sampling instant | 0.1 LSB | 0.34 | 0.55 | 0.10 |
| wake-up, EN in a CLK low phase (final code 23) | 200 ns | | 144 | |
| model ENOB without mismatch | 4.5 bits | | 4.672 | |

The kick rows miss at tap 31, where every switch's PMOS half injects as it opens, and the
held error after a full-scale step. The tap-1 comparator's hysteresis misses at ss_cold,
where the clock generator leaves its hold 3.6 ns to track and the hold keeps part of the
last input, the cause of the held error. `make couplings` prints how far each drawn latch's
mirrored nets differ in coupling.

Everything that is missed or not built stands in `signoff/pending` with its reason.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | analog in | 0.2 V to 1.6 V, from a source of about 100 ohm |
| VREFP, VREFN | analog in | ladder ends, 1.6 V and 0.2 V |
| CLK | in | 100 MHz; latches evaluate while CLK is high |
| EN | in | high to convert, low to power down; asynchronous |
| DOUT[4:0] | out | binary code, two cycles after the sample, 0 while EN is low |
| VDDA, VSSA | supply | latches, SR latches, sampling switches, clock generator |
| VDDD, VSSD | supply | encoder and thermometer buffers |

## Sources

| Path | Contents |
|---|---|
| `spice/` | one block a file, hand-written: the latches `pentac_sa_ntail`, `pentac_sa_ptail` (lvt pairs) and `pentac_sa_ntail_svt`, `pentac_sa_ptail_svt` (standard-Vt pairs), `pentac_sr_nand`, `pentac_sr_nor`, the comparators `pentac_cmp_ntail`, `pentac_cmp_ptail`, `pentac_cmp_ntail_svt`, `pentac_cmp_ptail_svt` (sampling switches, hold capacitors, latch, SR latch and wire estimates), `pentac_clkgen`; `sizes.py`, the table of every per-tap size and pair flavour; typed out by scripts: `pentac_ladder` (`gen_ladder.py`), `pentac_core` and the benches' size functions `pentac_sizes.spice` (`gen_core.py`), the ramp bench's flattened core `bench/ramp_core.inc` (`gen_core.py` with `flatten.py`), and the drawn cells' schematics `pentac_slice`, `pentac_cmp_tap1` and `pentac_cmp_tap31` (`gen_drawn.py`), and `bench/core_open.inc`, the core with the drawn comparators' places open and an equal load for the other 27 comparators (`gen_core.py`) |
| `layout/` | `pentac_slice.py`, the klayout.db script that draws the slice and the tap-1 and tap-31 comparators into `build/gds/` at the sizes of `spice/sizes.py`, and `render.py`, which draws `doc/pentac_slice.png` |
| `rtl/pentac_encoder.sv` | encoder and the wrapper that d_cosim runs in Icarus |
| `bench/` | ngspice testbenches, their post scripts, the comparator clock include, the drawn and innermost comparators' shared search (`decision_search.inc`), the offset command bench (`offset.py` with `offset.sp`), the crossings configuration writer, the model's command benches (`model_enob.py`, `agreement.py`) with `model_blocks.py` and its block decks (`model_trip.sp`, `model_front.sp`, `model_kick.sp`, `model_noise.sp`), `step_check.py`, which runs the searches at 5 ps and at candidate step settings (`make step-check`), and `wired_delay.py`, a design script that reruns the slice delay with drawn-wiring loads on a copy of the latches |
| `tb/` | the encoder's self-checking Icarus bench |
| `flow/` | the encoder's OpenROAD-flow-scripts configuration, its SDC, `run_flow.sh`, which runs the stock flow and times the routed encoder at the slow and the fast corner, the power report script, and `decide_fast.sp`, the slice deck behind the fastest decision in the SDC (`make decide-fast`) |
| `pentac/` | Python measurements used by the post scripts, the behavioural model (`model.py`), `couplings.py`, which compares the extracted coupling of a latch's mirrored nets, and `command.py`, which runs the model benches' block decks and transistor ramp |
| `signoff/` | sign-off configurations (`pentac.toml`, kind models, and `pentac_slice.toml`, `pentac_cmp_tap1.toml` and `pentac_cmp_tap31.toml`, kind analog), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and of the kit rule licon.15 on the drawn cells, and planted faults |
| `doc/` | datasheet, carry report, design notes, the design review table, `plots.py`, which draws the datasheet's plots from a finished run, and the plots |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout's Python
module (the Python that `$PYTHON_EXE` names), Magic and Netgen, OpenROAD, Yosys with
its built-in slang reader, OpenROAD-flow-scripts at `$FLOW_HOME`, the sky130A PDK at
`$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and `signoff`, the sign-off tool
of this workplace. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

```
make ramp            # installs the Python package, builds netlists, the drawn cells' GDS and the encoder, runs the ramp at tt
make check           # the same set-up, pytest, then signoff run on every configuration, then the pending list
make bench-NAME CORNER=ss_cold   # any other bench at one corner
make crossings       # design runs at the crossings of the specification's ranges, outside CI
make headroom-sweep  # crossover overdrive over every tap pair at tt, ss_cold and ff_hot, outside CI
make flow            # the encoder's stock OpenROAD flow into build/flow, with its violations and slacks
make picture         # redraws doc/pentac_slice.png
make plots           # redraws the datasheet's plots from build/signoff/pentac and build/signoff/headroom_sweep
make decide-fast     # reruns the fastest slice decision that the encoder's SDC cites
make whole-array     # the drawn comparators' bench with the whole array in place of its equal load, ss_cold, outside CI
make couplings       # extracts every drawn cell and prints how far each latch's mirrored nets differ in coupling
make step-check      # every search and timed decision at 5 ps and at its candidate step settings, and the table, outside CI
make offset-second-draw   # both offset rows on another draw of 30 mismatch samples, outside CI
```

`.ci/run` installs what is missing and calls `make check`.

## Testbenches

Wall time is that of one run inside the CI run above, from its command to the end of its
post script, with up to eight runs at once on 8 cores and one thread an ngspice run. A
model run starts its long block decks side by side, so its CPU time exceeds its wall time;
for every other bench the wall time bounds the CPU time. The runs of the specification's
configuration add up to 232 minutes of wall time. In that CI run pytest took 65 seconds,
the specification's benches 32.2 minutes, the planted faults 67 seconds, and the build and
the three drawn cells' configurations the remaining 40 seconds, 35.1 minutes in all. Every
run took 1.6 to 1.8 times as long as the same run in the clean-clone CI run of ea49059,
which took 19.8 minutes in all (the ramp at tt 614 s against 352 s), and the drawn
comparators' bench in the core about 2 times (526 s against 259 s at ss_cold).

| Bench | Purpose | Runs in CI | Wall time of one run |
|---|---|---|---|
| `ramp` | 128-cycle ramp from 0.2 V to 1.6 V: codes, DNL brackets, core power by block; at tt also the encoder's flow and power report | 3 | 614 s at most |
| `sine` | 64 samples of a 4.6875 MHz sine at -0.5 dBFS: worst code error, aperture delay | 3 | 313 s at most |
| `wake` | one wake-up from 1 us dark a run, EN in a CLK-high phase (the specification's row) or a CLK-low phase (the project's) | 2 | 480 s at most |
| `sleep` | dark current with CLK running and with CLK stopped high, clock generator share; the encoder's flow and its Liberty leakage | 1 | 774 s |
| `kickback` | kick on VIN, on the taps and on the held inputs at taps 1, 12, 13, 31 | 3 | 351 s at most |
| `offset_ntail`, `offset_ptail` | command bench (`bench/offset.py`) that types the range end's comparator cell from the size table: trips after two high and after two low decisions by bisection, offset as the centre of the band, hysteresis as its width, 30 mismatch samples at each range end | 240 | 24 s at most |
| `slice_delay` | the four drawn comparators on their extraction in their places in the core, clocked by the clock generator under an equal load for the other 27 comparators, with the core's loads on Q and QB: trips and hysteresis against each tap node, clock to SR output at 2 mV from the centre | 6 | 526 s at most |
| `inner_delay` | the schematic comparators at the innermost standard-Vt taps (2 and 19), with the drawn comparators' search, on kit-inverter clocks with a kit buffer on Q and QB rather than in the core | 1 | 46 s |
| `headroom` | pair overdrive at peak channel current at the crossover taps and at the innermost standard-Vt taps (or any pair by `sweep`) | 1 | 19 s |
| `clkgen` | skew, CKD lead, sampling phases, parking, first pulse, power | 3 | 80 s at most |
| `ladder` | tap accuracy and settling after EN; the planted switch fault reruns it | 3, and 3 with the fault | 10 s at most |
| `model_enob` | block benches for the model's parameters, then the model's ENOB on a 4096-sample sine; the planted ladder fault reruns the sample without mismatch | 10 samples and 1 without mismatch at ss_cold, and 1 with the fault | 184 s at most |
| `agreement` | block benches and a 128-cycle transistor ramp at tt, side by side, then the model's transition levels against the ramp's; its ramp repeats the ramp bench's at tt, because benches share no results | 1 | 497 s |
| `encoder_bench` | self-checking encoder bench and reset test in Icarus; the planted majority fault reruns it | 1, and 1 with the fault | 1 s |
| `encoder_flow` | the stock OpenROAD flow on the encoder, route violations, setup and hold slack at the slow and the fast Liberty | 1 | 137 s |
| `slice_decide`, `cmp_tap1_decide`, `cmp_tap31_decide` | each drawn cell decides right at 20 mV (its own configuration of kind analog) | 3 each | under 10 s |

## Not simulated

- Four comparators are drawn: the slice (taps 12 and 13 with their switches, holds, ladder
  units and tap capacitors) and the range-end cells at taps 1 and 31. The rest of the core
  is the schematic, with wire estimates taken from the drawn comparators' extraction on
  the latch nodes and hold nodes, and estimates elsewhere. Row 3, the hysteresis rows and
  the trip rows are judged on the four drawn comparators' extraction; rows 1, 2, 4, 5 and
  6 and the converter rows on the schematic. In the row-3 bench the other 27 comparators
  are an equal load, their clocked and hold-gated devices summed; `make whole-array` runs
  the same bench with the whole array at ss_cold.
- The extraction is capacitance only. Layout-dependent effects on the devices (well
  proximity, diffusion length) are not modelled, so mirrored devices of a pair are equal
  in the extracted netlist.
- The encoder runs as RTL through d_cosim in every converter bench. Its gate-level netlist
  and parasitics enter only the flow's timing, power and leakage.
- The process corners sf and fs were not simulated. Mismatch enters the offset benches and
  the model; the converter benches run without it.
- Comparator noise enters the model only, as an estimate from .noise. The transistor
  benches are noiseless.
- The converter benches' steps were not checked against 5 ps: ngspice stops with "timestep
  too small" at 5 ps and at 10 ps. At 20 ps the ramp and the sine give the same codes at
  every corner; the wake reads 139 ns against 179 ns, because VIN sits on tap 24 and its
  final code flips from 24 to 23 (design notes, pending list). The model's trip search
  scatters by up to 0.61 mV against a 5 ps run, at every step tried (pending list).
- The encoder's leakage is taken from the kit's ff_100C_1v95 Liberty, which is hotter
  than the 85 C corner and at 1.95 V rather than 1.98 V.
