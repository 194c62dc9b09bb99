# Pentac

Pentac is a 5-bit, 100 MS/s flash ADC for SKY130 at 1.8 V. It digitises the receive
channel of a wearable ultrasound bladder monitor after the time-gain amplifier, and it
goes dark between pulse lines: EN opens the reference ladder and parks every latch in
reset, and the code is back within 1 LSB of final about 60 ns after EN rises at the
slow, cold corner.

A res_high_po ladder of about 3.7 kohm between VREFN (0.2 V) and VREFP (1.6 V) sets 31
taps one LSB (43.75 mV) apart, each with a 1 pF capacitor. Each tap feeds a dynamic
StrongARM latch and an SR latch. The latches split by tail type: taps 1 to 12 use
PMOS-tail latches with pfet_01v8_lvt pairs, graded in W/L with the tap at a constant
gate area, and taps 13 to 31 NMOS-tail latches with nfet_01v8_lvt pairs, so every pair
keeps gate overdrive at the slow, cold corner. Both inputs of every latch sit behind a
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

RESULTS_TABLE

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
| `spice/` | one block a file: `pentac_sa_ntail`, `pentac_sa_ptail`, `pentac_sr_nand`, `pentac_sr_nor`, `pentac_cmp_ntail`, `pentac_cmp_ptail` (sampling switches, hold capacitors, latch and SR latch), `pentac_clkgen`, `pentac_slice` (hand-written); `pentac_ladder` and `pentac_core` (typed out by `gen_ladder.py` and `gen_core.py`, which also holds the per-tap pair and switch sizes) |
| `layout/` | `pentac_slice.py`, the klayout.db script that draws the slice into `build/gds/`, and `render.py`, which draws `doc/pentac_slice.png` |
| `rtl/pentac_encoder.sv` | encoder and the wrapper that d_cosim runs in Icarus |
| `bench/` | ngspice testbenches, their post scripts, the comparator clock include and the crossings configuration writer |
| `tb/` | the encoder's self-checking Icarus bench |
| `pentac/` | Python measurements used by the post scripts |
| `signoff/` | sign-off configurations (`pentac.toml`, kind models, and `pentac_slice.toml`, kind analog), the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, and planted faults |
| `doc/` | design notes, the design review table and the slice picture |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, KLayout's Python
module (the Python that `$PYTHON_EXE` names), Magic and Netgen, the sky130A PDK at
`$PDK_ROOT`, Python 3.11 with numpy, scipy and pytest, and `signoff`, the sign-off tool
of this workplace. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

```
make ramp            # installs the Python package, builds netlists, slice GDS and encoder, runs the ramp at tt
make check           # the same set-up, pytest, then signoff run on both configurations, then the pending list
make bench-NAME CORNER=ss_cold   # any other bench at one corner
make crossings       # design runs at the crossings of the specification's ranges, outside CI
make headroom-sweep  # crossover overdrive over every tap pair at tt, ss_cold and ff_hot, outside CI
make picture         # redraws doc/pentac_slice.png
```

`.ci/run` installs what is missing and calls `make check`.

## Testbenches

TESTBENCH_TABLE

## Not simulated

- Only the slice (the tap 12 and tap 13 comparators with their switches, holds, ladder
  units and tap capacitors) is drawn. The rest of the core is the schematic, with wire
  estimates taken from the slice's extraction on the comparator outputs and hold nodes,
  and estimates elsewhere. Row 3 is judged on the extracted slice for taps 12 and 13;
  at taps 1 and 31 it runs the slice's and a tap-1 comparator's schematic sizes at those
  taps' voltages on the extraction (tap 31) and on the schematic (tap 1).
- The encoder runs as RTL through d_cosim. Its gate-level timing, the flow and its power
  and leakage are not in any figure yet, so rows 5 and 6 print the core alone.
- Comparator noise, the behavioural model and the process corners sf and fs were not
  simulated. Mismatch enters only the offset benches; the converter benches run without
  it.
