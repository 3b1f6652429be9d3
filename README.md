# cicstep

cicstep is one channel of a first-order two-step incremental delta-sigma ADC on SKY130
(sky130A) for a multiplexed sensor-readout chip. It converts a ±0.7 V differential input
against a 0.8 V differential reference Vr1 to a step of 0.78 mV in 274 cycles of a 1 MHz
clock, from 1.62 to 1.98 V and -40 to 125 C.

Step 1 runs N = 256 cycles against Vr1 and one handover cycle, step 2 runs M = 16 cycles
on the residue against Vr2 = K·Vr1 with K nominally 0.125, and the host forms
Vin/Vr1 = Qupper/N + K·Qlower/N. DAC2 takes its small step from one unit capacitor behind a
series split, so the split-node parasitic moves K by a few percent. A test mode converts the
DAC2 charge against DAC1 in two halves of opposite polarity, so the OTA offset cancels and
the count is L·K, with K the step that DAC2 applies over whole cycles, as in step 2.

```
                vrefp vrefn            cmc         cclk
                    |  |           +----------+      |
 vinp --+     +-----v--v-----+     |   cmfb   |      |
        +---->|  integrator  |     +--^----+--+      |
 vinn --+     | Cin Cr1 DAC2 | sum    |    |    +----v-------+  d   +-------------+
              | Ci, LVT TGs  |--->[ ota ]--+------>| comparator |--+-->|  sequencer  |--> upper
              |   (drawn)    |<--- outp, outn      +------------+  |   | RTL in      |--> lower
              +------^-------+                                     |   | d_cosim     |--> busy, done
                     | switch controls                             |   +------+--^---+
              +------+-------+<------------------------------------+          |  |
   clk ------>|   phasegen   |<------------ levels, levelbuf drivers ---------+  |
              |              |------------------------------------- p1 ----------+
              +--------------+

   ota_bias: beta multiplier (nbias ncas pbias pcas cmref), VCM and VCMI taps across the references
```

The integrator's capacitor array and switches are drawn in Magic (layout/integrator.tcl)
and every bench that contains the integrator simulates its extraction. The other cells are
xschem schematics with junction areas and estimated wire loads. The channel idles in
reset, so its summing nodes sit on VCMI from power-up, and a disabled input bank is off
the pins with its bottom plates shorted, so the input may change once step 1 and the
handover of a conversion are over.

![Drawn integrator core](doc/integrator_layout.png)

## Results

The datasheet, doc/datasheet.md, holds every row of the specification with its figure at
each corner, the timing, the K calibration, the mismatch spreads, a noise estimate and the
main curves. The figures below come from the clean-clone CI run of `.ci/run` on 2026-12-22
at commit 0c6c36c (empty HOME, eight cores). It ended SIGNOFF OPEN for the channel, with
every spec row met at the points that its bench runs and only pending items open, and
SIGNOFF PASS for the drawn integrator.
The run of the same commit pinned to two cores gave the same spec/values.csv. Transistor figures come from the schematic cells with the drawn integrator's
extraction wherever a bench contains the integrator (capacitance only). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V,
-40 C), with the resistors and capacitors at their corner. A blank corner was not run,
because its row is stated at fewer corners.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Origin |
|---|---|---|---|---|---|---|
| OTA DC gain (dB) | ≥ 66 | 76.2 | 75.2 | 74.6 | 75.4 | schematic, extracted array |
| OTA phase margin, p2 / p1 network (°) | ≥ 60 / ≥ 45 | 78.8 / 74.3 | 79.9 / 72.5 | 79.6 / 74.2 | 78.1 / 74.0 | schematic, extracted array |
| Common-mode loop phase margin (°) | ≥ 45 | 85.6 | 86.4 | 88.3 | 84.8 | schematic, extracted array |
| Start-up after a supply ramp (µs) | ≤ 20 | 9 | 8 | 9 | 9 | schematic, extracted array |
| Vr1 step error from 400 ns to the end of p2 (%) | ≤ 0.05 | 0.0013 | 0.0044 | 0.0010 | 0.0029 | schematic, extracted array |
| Short conversion error at ±0.6 V (mV) | ≤ 5 | 0 | 0 | 0 | 0 | schematic, extracted array |
| the same, residue-corrected (mV) | ≤ 5 | 1.72 | 1.59 | 1.66 | 2.06 | schematic, extracted array |
| Full conversion error at +0.45 V (mV) | ≤ 2 | 0 | | | | schematic, extracted array |
| the same, residue-corrected (mV) | ≤ 2 | 0.26 | | | | schematic, extracted array |
| Untrimmed input offset, mean ± 3σ of 30 samples (mV) | ±10 | -4.3 to 6.7 | | | | schematic, extracted array |
| Supply current (mA) | ≤ 0.4 | 0.094 | | | | schematic, extracted array |
| Result shift for a 100 mV supply step (mV, stretch) | ≤ 2 | 0 | 0 | 0 | 0 | schematic, extracted array |
| the same, residue-corrected (mV, stretch) | ≤ 2 | 0.18 | 0.13 | 0.11 | 0.22 | schematic, extracted array |
| INL over ±0.7 V, worst of K at 0.8, 1.0 and 1.2 times the extracted value (mV) | ≤ 0.8 (stretch 0.4) | | 0.275 | 0.221 | | model |
| Model against transistors, short conversion (quanta) | ≤ 1 | 0.12 | 0.11 | 0 | 0 | transistors and model |
| Model against transistors, 128-cycle count (counts) | ≤ 2 | 0 | 0 | 0 | 0 | transistors and model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| Setup and hold slack, slow and fast (ns), routing violations | ≥ 0, ≥ 0, 0 | 285.2, 0.269, 0 | | | | OpenROAD flow |

The INL rows run K at those three values only, and the model's INL rises between them: at
ss_hot the stretch limit fails for K at 1.14 to 1.15 times the extracted value (up to
0.449 mV in model runs outside CI at 51f027b, listed in signoff/pending as
inl_stretch_between_k), while the 0.8 mV row holds (datasheet, under Results).

The project rows (test-mode count against L·K at 0.22 to 0.27 counts, the OTA gain at
125 C and 1.62 V at 67.3 dB, the leak at 132 to 295 ppm a cycle at the 0.5 V swing, K of
30 mismatch samples within ±20% of nominal, the comparator offset at -36.9 to 37.3 mV, the
phase gap at 4.0 to 11.2 ns, bank isolation and comparator decisions) are met as well, and
the datasheet lists them. K's σ under mismatch is 0.14%, and the mismatch bench's mean of
+2.5 to +3.1% above nominal holds coupling. The ratio bench's K, used by the count row and
the model, is the charge of one p2 and lies several percent above the whole-cycle K that
the test mode counts (datasheet, introduction and Test mode).
The drawn integrator's charge_ratio row reads -0.0032 to -0.0016 mV.

The specification's conversion inputs fall on code centres, so a code row reads 0 for any
analog error under half a step. The residue-corrected rows, ((Qupper + K·Qlower)·Vr1 +
3·(outn − outp))/N with the nominal K, show the margin that the code hides. Four faults
are planted as patches on a copy and three are caught. The input pair at minimum length
stays inside the INL row, which is a listed miss (doc/notes/input-pair-length-fault.md).
The crossings of the specification's ranges are recorded in doc/crossings.rst, with
short conversions of ±0.7 V at 0.7 and 0.9 V input common mode at ss_cold and ff_cold,
which return the exact codes. The datasheet gives the input, reference and supply loading.
The model against the transistors over the whole input range is recorded in
doc/range.rst (`make range`, outside CI). The model takes its block parameters from block
runs at the corner, except Ci/Cr1, the p2 feedback factor and the p2 settling time, which
are design values (doc/verification.md).

## CPU time

The whole `.ci/run` of commit a59d118 and of main at d69252b ran on one machine on
2026-12-21, each on a clean clone with an empty HOME under GNU time with -v. The pinned
pair ran at the same time on two cores each, and the eight-core runs one after the other.

| Run | d69252b wall (min) | d69252b CPU (min) | a59d118 wall (min) | a59d118 CPU (min) | CPU ratio | Target |
|---|---|---|---|---|---|---|
| pinned to two cores | 41.0 | 80.2 | 29.7 | 57.7 | 0.72 | ≤ 0.60 |
| all eight cores | 13.5 | 77.5 | 8.3 | 55.7 | 0.72 | ≤ 0.60, and ≤ 30 min of wall time |

The wall time on eight cores is met and the CPU ratio is missed, so channel_cpu stands in
signoff/pending with its best ratio. The leak at three residues since then costs more: in a
second sitting of 2026-12-22, pinned side by side, commit 0c6c36c took 69.9 CPU-minutes and
36.3 minutes of wall time against 90.5 and 46.3 for d69252b (0.77), inside CI's 120 minutes
on two cores. doc/cpu_time.md gives the CPU of each bench and of
each channel deck's cycle, and doc/notes/channel-cpu-per-cycle.md the attempts.

The current main, at 823d119, ran pinned side by side with the previous main at 51f027b in
a third sitting on 2026-12-22, clean clones with an empty HOME under GNU time with -v on
cores 2,3 and 0,1. It took 87.5 CPU-minutes against 87.4 and 45.1 minutes of wall time
each, a ratio of 1.00, with the same spec/values.csv. The machine was slower than in the
sittings above. At 45 minutes on two cores, CI's 120 minutes holds for a machine up to 2.6
times slower than this one.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the drawn core, the sequencer and the model, printing one line a step, then runs the conv_short bench at tt (short conversions of 0, +0.6 and -0.6 V and the short test mode on transistors, then the model), printing a line as each run ends and a table of input, Qupper, Qlower, result and error at the end with the rows' figures (about 6 CPU-minutes: its runs at tt took 344 s of ngspice analysis in the clean-clone CI run of 2026-12-21 at a59d118 pinned to two cores) |
| `make test` | builds everything and runs the whole check: every test of tests/ and `signoff run` on each configuration in signoff/ |

The other targets (crossings, noise, plots and the datasheet, the layout picture, the logic
and model benches, the flow) are listed in doc/verification.md, with the model, the logic
benches, the flow and the production test.

Each build step keeps its tool's whole output in a log under build/log, such as
build/log/magic/integrator.log, and a step that fails prints the last 200 lines of its log
and stops make.

The project needs these tools on the machine: `signoff` (the sign-off command), xschem,
Magic, ngspice 45 with its XSPICE code models and the Icarus shim for d_cosim, Icarus
Verilog, Verilator (for the INL bench), tclsh with tcltest, GNU make, GNU patch, Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (for the flow's GDS merge, and its
Python module for `make picture`), Python's matplotlib for `make plots` only, and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which `.ci/run` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with symbols, drawn and edited as the source |
| layout/integrator.tcl | the integrator core in Magic: common-centroid MIM array with dummies, switches beside it |
| spice/cicstep.spice | the channel, wiring the leaf cells and the level buffers |
| spice/sequencer.spice | the sequencer inside ngspice (d_cosim with its bridges) |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| tester/ | the tester procedure, its pin access and the model harness |
| benches/ | ngspice decks, one for each bench of the configurations, the measurement control files that they source (\*.ctl), the model benches' script and the logic benches with their runner |
| model/ | the real-number model, its agreement, range and INL testbenches and the INL judge |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, run script and timing script |
| signoff/ | the channel and integrator configurations, the locked limits copies and the pending list |
| crossings/ | the configuration of the crossings run |
| range/ | the configuration of the range run |
| doc/ | the datasheet with its curves, the verification and CPU-time records, design review table, crossings and range records and design notes |
| tests/ | tests of the project's own measurement scripts with their cases, and the planted faults |
| tools/ | the build steps' logging, the layout picture, the datasheet's curves and results tables, the range run's plot and table, and `make run`'s progress and table |
