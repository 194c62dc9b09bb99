# Pentac

Pentac is a 5-bit, 100 MS/s flash ADC for SKY130 at 1.8 V. It digitises the receive
channel of a wearable ultrasound bladder monitor after the time-gain amplifier, and it
goes dark between pulse lines: EN opens the reference ladder and parks every latch in
reset, and the code is back within 1 LSB of final about 140 ns after EN rises at the
slow, cold corner.

A res_high_po ladder of about 8.9 kohm between VREFN (0.2 V) and VREFP (1.6 V) sets 31
taps one LSB (43.75 mV) apart, each with a 1 pF capacitor. Each tap feeds a dynamic
StrongARM latch and an SR latch. The latches split by tail type: taps 1 to 12 use
PMOS-tail latches with pfet_01v8_lvt pairs and taps 13 to 31 NMOS-tail latches with
nfet_01v8_lvt pairs, so every pair keeps gate overdrive at the slow, cold corner. Each
tail's pairs are graded in W/L with the tap at a constant gate area, short and wide near
the crossover for current and long at the range ends for gain, and one table
(`spice/sizes.py`) holds every per-tap size. The NMOS-tail latches equalise both node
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
06cbfb9 (26.6 minutes of wall time on 8 cores). The commits after it change the model
bench's process handling (model_enob rerun at ss_cold, two samples, gave the CI run's
figures), a plot title and documents. Two later clean-clone `.ci/run` runs gave the same
figures: of commit 0d08a21 in 28.9 minutes (benches 23.6, faults 3.9, pytest 53 seconds),
and of commit acadb4f, whose model decks take their clock lines from one place with the
same element lines, in 26.5 minutes (benches 21.3, faults 3.9, pytest 50 seconds), its
table of every specification figure equal to that of 0d08a21 line for line. Limits are the specification's. Corners: tt
(1.8 V, 25 C), ss_cold (ss, 1.62 V, -20 C), ff_hot (ff, 1.98 V, 85 C). Figures are from
the schematic with wire estimates, except row 3, which is from the extracted slice
where the table says so, and the model's rows. The datasheet in `doc/` gives the same
figures with their parts, timing and plots, and the carry report beside it says what
changed from the 45 nm design.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| 1, codes seen on the 128-cycle ramp | 32 | 32 | 32 | 32 | met |
| 1, worst DNL on the ramp | 0.5 LSB | 0.5 | 0.5 | 0.5 | met |
| 2, NMOS-tail offset sigma, tap 13 / tap 31 (30 samples) | 6 mV | 2.64 / 3.03 | 2.52 / 4.38 | | met |
| 2, PMOS-tail offset sigma, tap 1 / tap 12 (30 samples) | 6 mV | 3.81 / 2.84 | 3.74 / 3.06 | | met |
| 3, clock to SR output, NMOS tail, tap 13 / tap 31 | 2.5 ns | | 2.97 / wrong decision (extracted) | | missed |
| 3, clock to SR output, PMOS tail, tap 1 / tap 12 | 2.5 ns | | 2.14 (schematic) / 2.24 (extracted) | | met |
| 4, wake-up to within 1 LSB, DC at 3/4 scale, EN in either clock phase | 200 ns (stretch 100) | | 69 / 74 | | met, stretch met |
| 5, average power during the ramp, core and encoder | 2.2 mW | 2.135 | | | met (core 2.045, encoder 0.090 from the flow) |
| 6, powered-down current, core and encoder leakage | 5 uA | | | 2.467 | met (core 1.681, encoder 0.786 at ff_100C_1v95) |
| 7, model ENOB, 5 MHz at -0.5 dBFS, 10 samples | 4.5 bits (stretch 4.8) | | 4.587 to 4.666 | | met, stretch missed |
| crossover overdrive, least of both pairs | 0 mV | | 92 | | met |
| sine, worst code error | 1 LSB | 1 | 1 | 1 | met |
| model against the transistor ramp, worst transition | 0.3 LSB | 0.139 | | | met |
| encoder bench failures / unknown bits | 0 / 0 | 0 / 0 | | | met (RTL in Icarus) |
| encoder flow: route violations, setup / hold slack with 5 % derate | 0, 0 ns, 0 ns | 0, 2.915 (slow), 0.233 (fast) | | | met |

The sine bench also prints the aperture delay from each comparator's held input: 2.9 ns
(tt), 3.9 ns (ss_cold) and 2.2 ns (ff_hot), with 0.76 to 0.83 ns between the earliest and
the latest comparator. The drawn slice (tap 12 and tap 13
comparators with their switches, holds, ladder units and tap capacitors) passes the
kit's KLayout and Magic DRC, matches its schematic in LVS, and decides right in its own
row at every corner (`signoff run signoff/pentac_slice.toml`, SIGNOFF PASS); its area is
10903 um2. The layout is in `doc/pentac_slice.png`. The range-end comparators at tap 1 and
tap 31 are drawn as cells of their own, each with its two holds, and pass in the same way
(`signoff/pentac_cmp_tap1.toml`, 3530 um2, and `signoff/pentac_cmp_tap31.toml`, 3514 um2).

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| CK to CKB skew | 20 ps | 3.7 | 8.5 | 9.0 |
| CKD rising minus CK rising | 0 ps | -50 | -71 | -41 |
| CK with CLK stopped high and EN low | 0.05 V | 0.3 nV | 0.2 nV | 10 nV |
| SMP / SMPB lead ahead of CK | 150 ps at least | 458 / 448 | 782 / 748 | 348 / 310 |
| SMP / SMPB return after CK falls | 500 ps | 227 / 235 | 356 / 330 | 169 / 181 |
| SMP drop / SMPB level while dark | 0.05 V | 0 / 0.8 uV | 0 / 0.8 uV | 0 / 1.1 uV |
| worst tap against the ladder's own pins | 0.2 LSB | 0.098 | 0.071 | 0.126 |
| tap kick less VIN kick, peak over the first 0.3 ns | 0.1 LSB | 0.22 | 0.11 | 0.34 |
| VIN minus its source, peak over the first 0.3 ns | 0.1 LSB | 0.24 | 0.13 | 0.38 |
| held input error at the sampling instant | 0.1 LSB | 0.32 | 0.50 | 0.11 |
| wake-up, EN in a high / low CLK phase | 200 ns | | 69 / 74 | |

The kick rows miss at tap 31, where every switch's PMOS half injects as it opens, and the
held error after a full-scale step; taps 1, 12 and 13 stay under 0.08 LSB in steady state.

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
| `spice/` | one block a file, hand-written: `pentac_sa_ntail`, `pentac_sa_ptail`, `pentac_sr_nand`, `pentac_sr_nor`, `pentac_cmp_ntail`, `pentac_cmp_ptail` (sampling switches, hold capacitors, latch, SR latch and wire estimates), `pentac_clkgen`; `sizes.py`, the table of every per-tap size; typed out by scripts: `pentac_ladder` (`gen_ladder.py`), `pentac_core` and the benches' size functions `pentac_sizes.spice` (`gen_core.py`), and the drawn cells' schematics `pentac_slice`, `pentac_cmp_tap1` and `pentac_cmp_tap31` (`gen_drawn.py`) |
| `layout/` | `pentac_slice.py`, the klayout.db script that draws the slice and the tap-1 and tap-31 comparators into `build/gds/` at the sizes of `spice/sizes.py`, and `render.py`, which draws `doc/pentac_slice.png` |
| `rtl/pentac_encoder.sv` | encoder and the wrapper that d_cosim runs in Icarus |
| `bench/` | ngspice testbenches, their post scripts, the comparator clock include, the crossings configuration writer, the model's command benches (`model_enob.py`, `agreement.py`) with `model_blocks.py` and its block decks (`model_trip.sp`, `model_front.sp`, `model_kick.sp`, `model_noise.sp`), and `wired_delay.py`, a design script that reruns the slice delay with drawn-wiring loads on a copy of the latches |
| `tb/` | the encoder's self-checking Icarus bench |
| `flow/` | the encoder's OpenROAD-flow-scripts configuration, its SDC, `run_flow.sh`, which runs the stock flow and times the routed encoder at the slow and the fast corner, the power report script, and `decide_fast.sp`, the slice deck behind the fastest decision in the SDC (`make decide-fast`) |
| `pentac/` | Python measurements used by the post scripts, the behavioural model (`model.py`), `couplings.py`, which compares the extracted coupling of a latch's mirrored nets, and `command.py`, which runs the model benches' block decks and transistor ramp |
| `signoff/` | sign-off configurations (`pentac.toml`, kind models, and `pentac_slice.toml`, `pentac_cmp_tap1.toml` and `pentac_cmp_tap31.toml`, kind analog), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, and planted faults |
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
make couplings       # extracts every drawn cell and prints how far each latch's mirrored nets differ in coupling
```

`.ci/run` installs what is missing and calls `make check`.

## Testbenches

Wall time is that of one run inside the CI run above, with up to eight runs at once on
8 cores (one thread a run), so it is an upper bound on the CPU time of the run. In that
run the specification's benches took 22.2 minutes, the planted faults 3.5 minutes and
pytest 37 seconds, 26.6 minutes in all.

| Bench | Purpose | Runs in CI | Wall time of one run |
|---|---|---|---|
| `ramp` | 128-cycle ramp from 0.2 V to 1.6 V: codes, DNL brackets, core power; at tt also the encoder's flow and power report | 3 | 952 s at most |
| `sine` | 64 samples of a 4.6875 MHz sine at -0.5 dBFS: worst code error, aperture delay | 3 | 504 s at most |
| `wake` | one wake-up from dark a run, EN in either clock phase | 3 | 479 s at most |
| `sleep` | dark current with CLK running and with CLK stopped high, clock generator share; the encoder's flow and its Liberty leakage | 1 | 544 s |
| `kickback` | kick on VIN, on the taps and on the held inputs at taps 1, 12, 13, 31 | 3 | 328 s at most |
| `offset_ntail`, `offset_ptail` | trip point by bisection, 30 mismatch samples at each range end | 240 | 5 s at most |
| `slice_delay` | clock to SR output at 2 mV from the trip point, on the extracted slice | 2 | 112 s at most |
| `headroom` | pair overdrive at peak channel current, taps 12 and 13 (or any pair by `sweep`) | 1 | 7 s |
| `clkgen` | skew, CKD lead, sampling phases, parking, first pulse, power | 3 | 30 s at most |
| `ladder` | tap accuracy and settling after EN; the planted switch fault reruns it | 3, and 3 with the fault | 6 s |
| `model_enob` | block benches for the model's parameters, then the model's ENOB on a 4096-sample sine; the planted ladder fault reruns it | 10 samples at ss_cold, and 10 with the fault | 93 s at most |
| `agreement` | block benches and a 128-cycle transistor ramp at tt, side by side, then the model's transition levels against the ramp's | 1 | 713 s |
| `encoder_bench` | self-checking encoder bench and reset test in Icarus; the planted majority fault reruns it | 1, and 1 with the fault | 1 s |
| `encoder_flow` | the stock OpenROAD flow on the encoder, route violations, setup and hold slack at the slow and the fast Liberty | 1 | 55 s |
| `slice_decide` | both slice comparators decide right at 20 mV (analog configuration) | 3 | 6 s at most |

## Not simulated

- Four comparators are drawn: the slice (taps 12 and 13 with their switches, holds,
  ladder units and tap capacitors) and the range-end cells at taps 1 and 31. The rest of
  the core is the schematic, with wire estimates taken from the drawn comparators'
  extraction on the latch nodes and hold nodes, and estimates elsewhere. Row 3, the
  hysteresis rows and the trip rows are judged on the four drawn comparators' extraction;
  rows 1, 2, 4, 5 and 6 and the converter rows on the schematic.
- The extraction is capacitance only. Layout-dependent effects on the devices (well
  proximity, diffusion length) are not modelled, so mirrored devices of a pair are equal
  in the extracted netlist.
- The encoder runs as RTL through d_cosim in every converter bench. Its gate-level
  netlist and parasitics enter only the flow's timing, power and leakage.
- The process corners sf and fs were not simulated. Mismatch enters the offset benches
  and the model; the converter benches run without it.
- Comparator noise enters the model only, as an estimate from .noise. The transistor
  benches are noiseless.
- The encoder's leakage is taken from the kit's ff_100C_1v95 Liberty, which is hotter
  than the 85 C corner and at 1.95 V rather than 1.98 V.
