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
                     | switch controls                             |   +------+------+
              +------+-------+<------------------------------------+          |
   clk ------>|   phasegen   |<------------ levels, sky130_fd_sc_hd buffers ---+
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

Every figure below comes from the schematic cells with the drawn integrator's extraction
(every bench that contains the integrator simulates the extracted array, capacitance
only), in the clean-clone CI run of `.ci/run` on 2026-12-21 at commit 9ec29f0, which ended
SIGNOFF OPEN for the channel, with every failure on the pending list, and SIGNOFF PASS for
the integrator. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with the
resistors and capacitors at their corner. A blank corner was not run, because its row is
stated at typical.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA DC gain (dB) | ≥ 66 | 76.2 | 75.2 | 74.6 | 75.4 | ota_ac |
| OTA phase margin, p2 network | ≥ 60° | 78.8 | 79.9 | 79.6 | 78.1 | ota_ac |
| OTA phase margin, p1 network | ≥ 45° | 74.3 | 72.5 | 74.2 | 74.0 | ota_ac |
| OTA DC gain at 125 C, 1.62 V (dB, project row) | ≥ 66 | | | | 67.3 | ota_ac |
| Common-mode loop phase margin, worse phase | ≥ 45° | 85.6 | 86.4 | 88.3 | 84.8 | cmfb_loop |
| Start-up after a 100 µs and a 1 µs supply ramp, slower (µs) | ≤ 20 | 9 | 8 | 9 | 9 | startup |
| Vr1 step error from 400 ns to the end of p2 (%) | ≤ 0.05 | 0.00011 | 0.000075 | 0.0049 | 0.000038 | settle |
| Integrator leak per idle cycle (ppm, project row) | ≤ 420 | 124 | 139 | 158 | 135 | leak |
| Short conversion error at ±0.6 V, zero input subtracted (mV) | ≤ 5 | 0 | 0 | 0 | 0 | conv_short |
| the same, residue-corrected with nominal K (mV) | | 1.77 | 1.69 | 1.74 | 1.72 | conv_short |
| Full conversion error at +0.45 V (mV) | ≤ 2 | 0 | | | | conv_full |
| the same, residue-corrected with nominal K (mV) | | 0.21 | | | | conv_full |
| Untrimmed input offset, mean ± 3σ of 30 samples (mV) | ±10 | -6.8 to 3.8 | | | | offset |
| Supply current, VDD, step 1 at +0.3 V (mA) | ≤ 0.4 | 0.096 | | | | supply |
| Result shift for a 100 mV VDD step (mV, stretch) | ≤ 2 | 0 | 0 | 0 | 0 | supply_step |
| the same, residue-corrected with nominal K (mV) | | 2.10 | 2.01 | 0.05 | 1.53 | supply_step |
| Test-mode count (L = 128) against L·K from the capacitors (counts) | ≤ 2 | 0.29 | | | | testmode |
| K of 30 mismatch samples against 0.125 (%, project row) | ±20 | 2.5 to 3.1 | | | | mismatch |
| Comparator offset, mean ± 3σ of 30 samples (mV, project row) | ±45 | -36.9 to 37.3 | | | | comparator_offset |
| Non-overlap gap (ns) | ≥ 3 | 6.04 | 9.94 | 7.99 | 4.50 | phasegen |
| Input-bank switch states against the latched enable, wrong | 0 | 0 | 0 | 0 | 0 | phasegen |
| Wrong comparator decisions at ±1 mV | 0 | 0 | 0 | 0 | 0 | comparator |
| Smallest time from p2d falling to a level or decision edge, channel decks (ns) | | 3.66 | 6.08 | 4.70 | 3.71 | channel decks |
| INL and model agreement rows | | not built yet | | | | signoff/pending |

The drawn integrator has its own configuration, signoff/integrator.toml, which ends in
SIGNOFF PASS: no DRC error in the kit's KLayout deck and Magic's rules, an LVS match of 76
devices and 34 ports, and the charge_ratio row at every corner.

| Integrator, extracted | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Cin against Cr1 charge, as the error at 0.6 V (mV) | ±2.5 | -0.003 | -0.003 | -0.002 | -0.003 |
| K from the DAC2 and DAC1 charges | | 0.1231 | 0.1233 | 0.1230 | 0.1229 |

The conversion inputs of the specification fall on code centres, so a row figure of 0 means
that the channel returned the exact code. Beside them the benches print the
residue-corrected result ((Qupper + K·Qlower)·Vr1 + 3·(outn − outp))/N, with the outputs
read at the end of the last p2, which shows what the code hides. It uses the nominal
K = 0.125, so with the drawn array's K of 0.123 it carries (0.125 − K)·Qlower·Vr1/N, about
0.2 mV at Qlower = ±8, and twice that where two conversions of the same input end with
opposite Qlower (supply_step at tt, ss_cold and ff_cold, where the stepped conversion
ended in 49 and -8 against 47 and 8 without the step, the same code). The test mode counted
16 against L·K = 15.71, with K = 0.1227 from the extracted capacitors.

Under mismatch (30 samples at tt, extracted array) the Cin/Cr1 charge ratio spreads with
σ = 0.065% (0.39 mV at 0.6 V), and K by σ = 0.14% of its value. The mismatch bench steps
each pin and each reference alone, so its mean (-0.29%) carries bus coupling that the
differential steps of the charge-ratio bench cancel (-0.0005%); only its spread is a
mismatch figure. The kit draws
σ(ΔC/C) = 0.47%·µm/√(W·L) for cap_mim_m3_1, 0.094% for a 5 × 5 µm unit. The comparator's
offset has σ = 12.4 mV. It moves the decision level at the integrator output and reaches
the input divided by N/3, about 0.15 mV a sigma at N = 256.

The crossings of the specification's ranges are recorded in doc/crossings.rst. Every row
holds there except settling at ff, 125 C, 1.62 V with low-resistance poly (0.082%), where
the DAC1 step falls a third short by the end of p2 for a cause not found yet. It stands
in signoff/pending.

## Model

model/cicstep_model.sv is the channel in real numbers around the same rtl/sequencer.sv that
runs in the transistor decks. Each p2 moves the cycle's charge, in units of DAC1 charge,

    q = (Cin/Cr1)·(Vin + drift)·inen − D·Vr1·dac1en − D·K·Vr1·dac2en (± K·Vr1 in the test mode)

into Ci, with the OTA's finite-gain loss 1/(A·β), the integrator's leak a cycle, slewing and
then an exponential with the loop's time constant for the rest of p2, and the output
clipped at the swing. The comparator fires at the start of p1 on the output that the last
p2 left, with its offset. Its parameters are plusargs with nominal defaults.

Two command benches of signoff/cicstep.toml, agree and inl (benches/model.tcl), first run
the project's own block decks at the corner through signoff's header and cell netlist, and
take the model's parameters from them and from nothing else.

| Parameter | Block run |
|---|---|
| K, Cin/Cr1 | ratio, on the drawn array's extraction |
| A | ota_ac, DC gain in the p2 network |
| slew rate, time constant, Vr1 at the pins | transfer, one full-scale input charge in a real p2 |
| leak a cycle | leak |
| OTA offset drift a cycle | offset, without mismatch |
| comparator offset | comparator_offset, without mismatch |

agree then runs benches/agree.sp on transistors (short conversions of -0.6 and +0.6 V, then
the short test mode) and the same sequence on the model in Icarus (model/agree_tb.sv), and
prints the difference of the combined results in lower-step quanta 2·K·Vr1/N and the
difference of the counts, with the count against L·K from the capacitors. inl runs the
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
first-order loop written in the bench from the conversion equations. It runs twice.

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
OpenROAD flow scripts on the sequencer alone for sky130hd, reading the RTL with read_slang,
at 1 MHz with the pins and the comparator's decision settling 200 ns after the rising
edge. It repairs and times two corners, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V,
since the kit has no cell view at 1.62 or 1.98 V, with a 5% derate on both and a hold
margin of 0.1 ns. flow/sta.tcl then times the routed database with its extracted
parasitics at each corner, and the script adds the detailed router's last violation
count to check_antennas' count. The flow's output stays in build/flow.

The flow figures come from `signoff sim signoff/cicstep.toml flow --corner tt` on
2026-12-21 with rtl/sequencer.sv and flow/ as at commit 6d40a1e, and the logic figures
from `signoff sim signoff/cicstep.toml logic --corner tt` on the same files. The routed
block has 7,736 µm² of core at 38% utilisation, and its setup slack is set by the
200 ns port budgets, not by the logic. The planted fault of the test mode (the second half
counted without inversion) gave 10 failures, the five test-mode cases in each run, in its
own run under `signoff run signoff/cicstep.toml --only faults`. That check's clean run of
every spec row was stopped unfinished, because it is the whole spec, and the clean logic
figures above stand in for it.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Unknown output bits after reset (of 48) | 0 | 0 | logic |
| Logic bench failures, exact and nominal runs of 44 cases | 0 | 0 | logic |
| Worst setup slack, slow and fast (ns) | ≥ 0 | 295.24 (slow), 298.88 (fast) | flow |
| Worst hold slack, slow and fast (ns) | ≥ 0 | 0.874 (slow), 0.265 (fast) | flow |
| Routing and antenna violations | 0 | 0 | flow |

## CPU time

Three clean-clone runs of `.ci/run` on 2026-12-21 gave the same figures. The one at commit
9ec29f0 took 33.4 minutes of wall time on eight cores and 202.5 CPU-minutes (201.1 user,
1.4 system). The one at the final commit, whose changes since are documents and the wording
of one project pending row, took 29.8 minutes and 189.3 CPU-minutes (188.0 user, 1.3
system). The same work varied by 7% between the two, so the margin under the 200
CPU-minutes that a two-core machine allows within CI's 120 minutes is thin. A third run, at commit 7515d77
(notes and one row's reason text changed), gave the same figures in 26.5 minutes and
165.6 CPU-minutes (164.5 user, 1.1 system). The table gives
ngspice's own analysis time summed over each bench's runs in the second run, 183.5 minutes
in all. The rest is netlisting, the layout build and extraction, and signoff.

| Bench | Runs | CPU (s) |
|---|---|---|
| conv_short | 4 corners, 254 cycles each | 4410 |
| supply_step | 4 corners, 170 cycles each | 2869 |
| conv_full | tt, 278 cycles | 1120 |
| offset | 30 samples at tt | 825 |
| testmode | tt, 134 cycles | 683 |
| settle | 4 corners | 291 |
| comparator_offset | 30 samples at tt | 243 |
| comparator | 4 corners | 196 |
| phasegen | 4 corners | 181 |
| supply | tt | 56 |
| leak | 4 corners | 50 |
| startup | 4 corners, two ramps each | 35 |
| ratio (integrator configuration) | 4 corners | 24 |
| mismatch | 30 samples at tt | 17 |
| ota_ac, cmfb_loop | 4 corners, and the hot low-supply point | 11 |

The logic bench took 2.1 s of wall time under `signoff sim` and 0.7 s of CPU in its own
runs (the reset test 0.01 s, the exact and nominal runs 0.3 s each). The flow bench took 6.9 minutes of wall time and 10.5 CPU-minutes (10.2 user, 0.3
system) on two cores in the run named under Logic, 5.5 of them in detailed routing and
3.1 in the global-routing stage, nearly all in its repair pass over the 875 nets, which
finds nothing to repair.

The channel benches cost 3.8 to 6 s of CPU per clock cycle depending on corner and load
(conv_short at tt: 3.84 s). A maximum step of 100 ns saved 17% but let the solver flip the
comparator's latch (doc/notes/latch-flip-on-long-steps.md), so the decks keep the default.
Starting the block decks earlier also saved time but measured a channel still waking up, so
their warm-up cycles stay. The test-mode deck folds into the model agreement bench of the
next step, which gives back about 11 CPU-minutes.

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
| `make` | builds the netlists, the drawn core and the sequencer, and runs a typical short conversion of 0, +0.6 and -0.6 V on transistors at tt (about 17 CPU-minutes) |
| `make test` | builds everything and runs the whole check: the measurement tests and `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make picture` | redraws doc/integrator_layout.png from the GDS |
| `make logic` | builds the reset test and the logic bench for Icarus |
| `make flow` | runs the sequencer through the OpenROAD flow and prints its slack and violations |

The project needs these tools on the machine: `signoff` (the sign-off command), xschem,
Magic, ngspice 45 with its XSPICE code models and the Icarus shim for d_cosim, Icarus
Verilog, tclsh with tcltest, GNU make, GNU patch, Yosys with read_slang, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout (for the flow's GDS merge, and its
Python module for `make picture`), and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line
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
| benches/ | ngspice decks, one for each bench of the configurations, and the logic benches with their runner |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, run script and timing script |
| signoff/ | the channel and integrator configurations, the locked limits copies and the pending list |
| crossings/ | the configuration of the crossings run |
| doc/ | design review table, crossings record, design notes and the layout picture |
| tests/ | tests of the project's own measurement scripts with their cases, and the planted faults |
| tools/layout_png.py | draws the layout picture from the GDS |
