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
the count is L·K.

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
main curves. The figures below come from the clean-clone CI run of `.ci/run` on 2026-12-21
at commit a59d118 (empty HOME, eight cores). It ended SIGNOFF OPEN for the channel, with
every spec row met and only pending items open, and SIGNOFF PASS for the drawn integrator.
The run of the same commit pinned to two cores gave the same spec/values.csv (CPU time,
below). Transistor figures come from the schematic cells with the drawn integrator's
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
| Full conversion error at +0.45 V (mV) | ≤ 2 | 0 | | | | schematic, extracted array |
| Untrimmed input offset, mean ± 3σ of 30 samples (mV) | ±10 | -4.3 to 6.7 | | | | schematic, extracted array |
| Supply current (mA) | ≤ 0.4 | 0.094 | | | | schematic, extracted array |
| Result shift for a 100 mV supply step (mV, stretch) | ≤ 2 | 0 | 0 | 0 | 0 | schematic, extracted array |
| INL over ±0.7 V, K off by up to 20% (mV) | ≤ 0.8 (stretch 0.4) | | 0.275 | 0.221 | | model |
| Model against transistors, short conversion (quanta) | ≤ 1 | 0.12 | 0.11 | 0 | 0 | transistors and model |
| Model against transistors, 128-cycle count (counts) | ≤ 2 | 0 | 0 | 0 | 0 | transistors and model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| Setup and hold slack, slow and fast (ns), routing violations | ≥ 0, ≥ 0, 0 | 285.2, 0.269, 0 | | | | OpenROAD flow |

The project rows (test-mode count against L·K at 0.22 to 0.27 counts, the OTA gain at
125 C and 1.62 V at 67.3 dB, the leak at 123 to 153 ppm a cycle, K under mismatch at
+2.5 to +3.1%, the comparator offset at -36.9 to 37.3 mV, the phase gap at 4.5 to 10.0 ns,
bank isolation and comparator decisions) are met as well, and the datasheet lists them.
The drawn integrator's charge_ratio row reads -0.0032 to -0.0016 mV.

The conversion inputs of the specification fall on code centres, so a row figure of 0 means
that the channel returned the exact code. Beside them the conversion benches print the
residue-corrected result ((Qupper + K·Qlower)·Vr1 + 3·(outn − outp))/N, which shows what the
code hides, with the nominal K = 0.125 (so it carries (0.125 − K)·Qlower·Vr1/N, about
0.2 mV at Qlower = ±8, for the drawn array's K of 0.123).

Four faults are planted as patches on a copy. The OTA cascode-bias slip and the input pair
at minimum length each fail ota_gain, the test-mode half counted without inversion fails
the logic bench, and the array unit wired to the wrong bank fails the integrator's LVS.
The input pair at minimum length moves the model's INL from 0.21 to 0.39 mV but stays
inside its row, so its entry against inl is a listed miss
(doc/notes/input-pair-length-fault.md).

The crossings of the specification's ranges are recorded in doc/crossings.rst, and every
row holds there after the benches' common-mode start was corrected
(doc/notes/common-mode-at-operating-point.md). `make crossings` also runs short conversions
of ±0.7 V at 0.7 and 0.9 V input common mode at ss_cold and ff_cold, which return the exact
codes, and the loading deck behind the datasheet's table of input, reference and supply
charge.

## Model

model/cicstep_model.sv is the channel in real numbers around the same rtl/sequencer.sv that
runs in the transistor decks. Each p2 moves the cycle's charge, in units of DAC1 charge,

    q = (Cin/Cr1)·(Vin + drift)·inen − D·Vr1·dac1en − D·K·Vr1·dac2en (± K·Vr1 in the test mode)

into Ci, with the OTA's finite-gain loss 1/(A·β), the integrator's leak a cycle, slewing and
then an exponential with the loop's time constant for the rest of p2, and the output
clipped at the swing. The comparator fires at the start of p1 on the output that the last
p2 left, with its offset. Its parameters are plusargs with nominal defaults.

Two command benches of signoff/cicstep.toml, conv_short and inl (benches/model.tcl), first
run the project's own block decks at the corner through signoff's header and cell netlist,
and take the model's parameters from them and from nothing else.

| Parameter | Block run |
|---|---|
| K, Cin/Cr1 | ratio, on the drawn array's extraction |
| A | ota_ac, DC gain in the p2 network |
| slew rate, time constant, Vr1 at the pins | transfer, one full-scale input charge in a real p2 |
| leak a cycle | leak |
| OTA offset drift a cycle | offset, without mismatch |
| comparator offset | comparator_offset, without mismatch |

conv_short then runs benches/conv_short.sp on transistors, short conversions of 0, +0.6 and
-0.6 V followed by the short test mode (386 cycles), and the same sequence on the model in
Icarus (model/agree_tb.sv). It prints the conversion row's error after the zero-input
result, the residue-corrected results, the difference of the combined results at ±0.6 V in
lower-step quanta 2·K·Vr1/N, the difference of the counts and the count against L·K from
the capacitors. The channel deck's edge margin and CPU a cycle are taken from its
edges.txt and log by the procedures of benches/channel_post.tcl, because a command bench
has no post step. inl runs the
model compiled by Verilator (model/inl_tb.sv): its own test mode with L = 1024, the K word
written back, then every code transition over ±0.7 V found by bisection to 1/32 of a step.
It does so with the DAC2 ratio at 0.8, 1.0 and 1.2 times the extracted K and the
systematic offset moved by ±10 mV, and prints the worst INL against the best straight line
(the end-point INL is printed beside it). The search takes some 10,000 conversions a run,
2 s in Verilator against about 70 s in Icarus.

## Logic

The sequencer (rtl/sequencer.sv) is judged outside ngspice by one command bench, logic,
and goes through the kit's stock OpenROAD flow in another, flow. Both have no corner of
their own, so their rows are printed at tt.

The reset test (benches/reset_tb.sv) starts the sequencer in Icarus with every register
unknown, pulls rst_n low and then high with the other inputs held, and counts the output
bits (48 in all) that are X or Z just after release and after eight idle cycles with d high
and then low. It refuses to judge a sequencer whose outputs are already known before reset.
tests/logic.test holds it to known answers on patched copies (done left out of reset gives
1, upper left out gives 12, counters initialised at power-up make it refuse).

The logic bench (benches/logic_tb.sv) drives the real-number model and checks it against a
first-order loop written in the bench from the conversion equations. It derives p1 from
clk, rising 10 ns and falling 1 ns after it, changes the host inputs on clk's falling edge
and reads the outputs just after p1 rises. The tester harness clocks the model the same
way. The bench runs twice.

- In the exact run the model is made ideal by plusargs (Vr1 = 1 V, Ci = Cr1, no leak, gain
  loss, settling error, clipping or offset) and every input is scaled by Vr1/0.8 V. Every
  reference charge is then a multiple of 1/8 V and the counts must equal the loop's. A conversion whose loop passes within 1 nV of the
  comparator threshold, without landing on it, is held to the bound instead.
- In the nominal run the model keeps its default block figures. Each conversion inside
  ±Vr1 must meet the same bound with the specification's INL limit added, and each
  test-mode count must lie within 2 of L·K.

Every run in both checks its length (1 + N + 1 + 16 cycles, or 1 + L/2 + 1 + L/2), busy and
done, result = 4096·upper + k_word·lower (4096·upper in test mode), and that result holds
still while busy. The cases are conversions at 0, ±0.3, ±0.6, ±0.7 V and four irregular
levels in both lengths, ±0.75, 0.79, ±0.9 and ±1.5 V, the test mode in both lengths, start, k_load, tm and short moved while busy, an input that moves during step 2,
back-to-back runs with start held high, K words of 600 and 4095, a K word kept through
rst_n, and a reset in the middle of a run.

| Check | Bound |
|---|---|
| counts, exact run | equal to the loop's |
| conversion inside ±Vr1 | \|4096·N·Vin/Vr1 − (4096·upper + 512·lower)\| ≤ 512, plus 4096·N·0.8 mV/Vr1 (the specification's INL limit) in the nominal run |
| test-mode count, nominal run | within 2 of L·K |
| input past ±Vr1 | result within 2·4096 of ±(4096·(N + 1) + 16·k_word), with the sign of the input |

An input between 0.7 V and Vr1 still converts within the bound. Past Vr1 the loop
overloads, upper runs to ±(N + 1) (less 2 when the first decision, taken on a reset
integrator, goes the other way) and lower to ±16, so the result saturates and never wraps.
Every width holds that code (result ±1,118,192 at k_word = 4095 fits in 22 bits).

The flow (flow/flow.tcl, with flow/config.mk and flow/sequencer.sdc) runs the kit's
OpenROAD flow scripts on the sequencer alone for sky130hd, reading the RTL with
read_slang. Its clock is p1 at 1 MHz on the p1 port, 4 to 14 ns behind a virtual clk. The
host inputs settle 200 ns after clk's falling edge and the comparator's decision 200 ns
after p1 rises. The levels must settle 200 ns before p1 falls, ahead of p2, and the host
outputs 200 ns before p1 rises again. It repairs and times two corners, ss at -40 C and
1.60 V and ff at -40 C and 1.95 V, since the kit has no cell view at 1.62 or 1.98 V, with
a 5% derate on both and a hold margin of 0.1 ns. flow/sta.tcl then times the routed
database with its extracted parasitics at each corner, and the script adds the detailed
router's last violation count to check_antennas' count. The flow's output stays in
build/flow.

The flow figures come from `tclsh flow/flow.tcl`, the flow bench's command, run alone on
2026-12-21 with rtl/sequencer.sv and flow/ as at commit a59d118, and the logic figures
from `signoff sim signoff/cicstep.toml logic --corner tt` on the same files. The routed
block has 7,681 µm² of core at 37% utilisation. Its setup slack is set by the comparator's
200 ns budget to p1's falling edge, less the 10 ns spread of p1's latency, not by the
logic. The planted fault of the test mode (the second half counted without inversion) gave
10 failures, the five test-mode cases in each run, when the logic bench ran on a patched
copy of the same files. Before the sequencer moved to p1 it gave the same 10 in its own
run under `signoff run signoff/cicstep.toml --only faults`, whose clean run of every spec
row was stopped unfinished, because it is the whole spec.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Unknown output bits after reset (of 48) | 0 | 0 | logic |
| Logic bench failures, exact and nominal runs of 44 cases | 0 | 0 | logic |
| Worst setup slack, slow and fast (ns) | ≥ 0 | 285.21 (slow), 288.88 (fast) | flow |
| Worst hold slack, slow and fast (ns) | ≥ 0 | 0.894 (slow), 0.269 (fast) | flow |
| Routing and antenna violations | 0 | 0 | flow |

## CPU time

The whole `.ci/run` of this revision (commit a59d118) and of main at d69252b, the
revision before phasegen lost its latches, ran on one machine (eight cores) on
2026-12-21, each on a clean clone with an empty HOME, under GNU time with -v, which
counts ngspice's children. The two pinned runs ran at the same time, d69252b on
`taskset -c 0,1` and a59d118 on `taskset -c 2,3`, with nothing else heavy on the
machine. The two runs on all cores ran one after the other on the otherwise idle
machine. Every run ended SIGNOFF OPEN for the channel with only pending items open and
SIGNOFF PASS for the drawn integrator, and a59d118 gave the same spec/values.csv in both
of its runs.

| Run | d69252b wall (min) | d69252b CPU (min) | a59d118 wall (min) | a59d118 CPU (min) | CPU ratio | Target |
|---|---|---|---|---|---|---|
| pinned to two cores | 41.0 | 80.2 | 29.7 | 57.7 | 0.72 | ≤ 0.60 |
| all eight cores | 13.5 | 77.5 | 8.3 | 55.7 | 0.72 | ≤ 0.60, and ≤ 30 min of wall time |

CPU is user plus system time. The wall time on eight cores is met; the CPU ratio is
missed on both. The miss stands in signoff/pending as channel_cpu with its best ratio,
after the attempts recorded in doc/notes/channel-cpu-per-cycle.md.

ngspice's analysis time summed over each bench's runs, in seconds:

| Bench | Runs | d69252b, 2 cores | a59d118, 2 cores | d69252b, 8 cores | a59d118, 8 cores |
|---|---|---|---|---|---|
| conv_short | d69252b: 4 corners, 254 cycles; a59d118: 4 corners, 386 cycles and six block decks each | 1136 | 1386 | 1100 | 1378 |
| agree | d69252b: 4 corners, 302 cycles and six block decks each; a59d118: merged into conv_short | 1278 | — | 1312 | — |
| supply_step | 4 corners, 170 cycles each | 761 | 624 | 753 | 614 |
| conv_full | tt, 278 cycles | 284 | 249 | 280 | 232 |
| offset | 30 samples at tt, 14 cycles each | 235 | 193 | 221 | 178 |
| comparator_offset | 30 samples at tt | 119 | 129 | 118 | 118 |
| comparator | 4 corners | 101 | 99 | 101 | 103 |
| settle | 4 corners | 73 | 60 | 70 | 61 |
| phasegen | 4 corners | 65 | 40 | 62 | 40 |
| inl | 2 corners, six block decks each | 49 | 46 | 47 | 45 |
| leak | 4 corners | 37 | 31 | 32 | 33 |
| supply | tt | 14 | 11 | 14 | 10 |
| startup | 4 corners, two ramps each | 14 | 14 | 13 | 14 |
| ratio (integrator configuration) | 4 corners | 10 | 10 | 10 | 10 |
| mismatch | 30 samples at tt | 7 | 10 | 7 | 7 |
| ota_ac, cmfb_loop | 4 corners, and the hot low-supply point | 4 | 4 | 4 | 4 |
| planted faults | input pair twice, cascode bias | 47 | 43 | 45 | 43 |
| all ngspice analysis | | 4233 | 2949 | 4191 | 2890 |
| rest of the run | | 577 | 514 | 460 | 453 |
| whole run (user + system) | | 4810 | 3463 | 4651 | 3342 |

The rest is the OpenROAD flow, the build, the tests of tests/, the model runs in Icarus
and Verilator and ngspice's start-up in some 200 runs.

CPU a clock cycle of each channel deck, in seconds (transient analysis over the deck's
cycles):

| Deck | Cycles | Corner | d69252b, 2 cores | a59d118, 2 cores | d69252b, 8 cores | a59d118, 8 cores |
|---|---|---|---|---|---|---|
| conv_short | 254 (d69252b), 386 (a59d118) | tt | 1.015 | 0.821 | 0.988 | 0.807 |
| conv_short | 254 (d69252b), 386 (a59d118) | ss_cold | 1.035 | 0.843 | 0.989 | 0.830 |
| conv_short | 254 (d69252b), 386 (a59d118) | ss_hot | 0.974 | 0.709 | 0.926 | 0.718 |
| conv_short | 254 (d69252b), 386 (a59d118) | ff_cold | 1.446 | 0.955 | 1.428 | 0.956 |
| agree | 302 (d69252b only) | tt | 0.869 | — | 0.897 | — |
| agree | 302 (d69252b only) | ss_cold | 0.875 | — | 0.916 | — |
| agree | 302 (d69252b only) | ss_hot | 0.835 | — | 0.870 | — |
| agree | 302 (d69252b only) | ff_cold | 1.302 | — | 1.317 | — |
| supply_step | 170 | tt | 1.028 | 0.859 | 1.007 | 0.845 |
| supply_step | 170 | ss_cold | 1.090 | 0.912 | 1.043 | 0.861 |
| supply_step | 170 | ss_hot | 0.953 | 0.821 | 0.969 | 0.792 |
| supply_step | 170 | ff_cold | 1.404 | 1.077 | 1.412 | 1.116 |
| conv_full | 278 | tt | 1.022 | 0.897 | 1.006 | 0.835 |

conv_short and agree together went from 2413 to 1386 s on two cores (0.57), because the
rows now fix 2502 cycles of the whole channel in place of 3182, and because a cycle costs
14 to 34% less. The other channel decks gained only the cheaper cycle, and the other
benches, the flow and the build hardly moved. Within 60% the channel decks of a59d118
would have to cost about 25% less a cycle again. A cycle costs some 280 accepted time
points, 30 to 60 at each of the clock phases' events, whatever the input. Of the levers
tried next, leaner level buffers have nothing to save, dropping the comparator's clock
driver saves under 2% of the iterations, and a lag half as long for the sampling gate
saves 5% but lets ins turn on before the sequencer's levels have settled at ff_cold
(doc/notes/channel-cpu-per-cycle.md).

The same commit took 16.5 minutes and 112.0 CPU-minutes on eight cores in a clean-clone
CI run earlier on 2026-12-21 on another machine, twice the CPU of the run above, so only
runs on one machine are compared here.

## Production test

The tester procedure, tester/tester.tcl, runs on every die and writes its K word. It
resets the channel and runs the test mode with L = 1024 (L = 128 with `-quick`). The count
on upper gives K = count/L, and the word is 4096·count/L rounded half up, so a K·4096
exactly between two words takes the upper one. At L = 1024 and 128 the word is 4 or 32
times the count, so no rounding takes place. The word is written with k_load and read
back on result. Two full conversions follow, of 0 V and of +0.45 V, and their difference
must match 0.45 V within the check tolerance. The zero conversion takes out the input
offset, which may reach 10 mV untrimmed.

Each conversion lies within half an output step, K·Vr1/N, of its input. The word may be
off the die's K by dK = 2·(1 + K)/L + 1/8192, the count error of the two test-mode halves
and half a word of rounding. That widens each half step by dK·Vr1/N and moves each result
by up to M·dK·Vr1/N, so the tolerance is (2·K + 2·(M + 1)·dK)·Vr1/N: 1.03 mV at K = 0.125
with L = 1024, and 2.66 mV with L = 128.

| Check | The die fails when |
|---|---|
| reset | busy or done is high after rst_n |
| run length | busy is low one edge before the end of a run, or done is low at its end |
| count | it is odd or beyond ±L, its word needs more than 12 bits, or K lies outside 0.1 to 0.15 widened by 2.3 counts |
| read-back | result differs from the written word |
| conversion | result is not 4096·upper + word·lower, or the check misses its tolerance |
| every read | the value is not binary of the pin's width, or holds x or z |

The pins are reached through three procedures, `pins::drive`, `pins::clock` and
`pins::sense`, with two back ends. The model back end runs build/tester/harness.vvp
(tester/harness.sv around the model) behind a pipe, one command a line (`set PIN VALUE`,
`clock N`, `read PIN`) with one reply a line (`ok`, `PIN BITS` or `error ...`). The record
back end replays the reads of a die from a file, as pin and value pairs in read order, one
step of the procedure a line, with `#` comment lines. tests/tester.test runs the procedure
on the recorded dies in tests/cases/tester and on the model through Icarus.

```
tclsh tester/tester.tcl -model build/tester/harness.vvp +k=0.1
tclsh tester/tester.tcl -quick -record tests/cases/tester/quick.txt
```

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the drawn core, the sequencer and the model, then runs the conv_short bench at tt (short conversions of 0, +0.6 and -0.6 V and the short test mode on transistors, then the model), printing a line as each run ends and a table of input, Qupper, Qlower, result and error at the end with the rows' figures (about 6 CPU-minutes: its runs at tt took 344 s of ngspice analysis in the clean-clone CI run of 2026-12-21 at a59d118 pinned to two cores) |
| `make test` | builds everything and runs the whole check: every test of tests/ and `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make noise` | the noise estimate of the datasheet at the four corners |
| `make plots`, `make datasheet` | after a whole `signoff run` of the channel, the datasheet's curves and its results tables |
| `make picture` | redraws doc/integrator_layout.png from the GDS |
| `make logic`, `make model` | builds the reset test and the logic bench, or the model's agreement and INL benches |
| `make flow` | runs the sequencer through the OpenROAD flow and prints its slack and violations |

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
| model/ | the real-number model, its agreement and INL testbenches and the INL judge |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, run script and timing script |
| signoff/ | the channel and integrator configurations, the locked limits copies and the pending list |
| crossings/ | the configuration of the crossings run |
| doc/ | the datasheet with its curves, design review table, crossings record and design notes |
| tests/ | tests of the project's own measurement scripts with their cases, and the planted faults |
| tools/ | the layout picture, the datasheet's curves and results tables, and `make run`'s progress and table |
