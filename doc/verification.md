# Verification

The channel is judged by `signoff run` on signoff/cicstep.toml and
signoff/integrator.toml, which `make test` and `.ci/run` call after the tests of tests/.
The benches are plain ngspice decks in benches/. The model runs in Icarus and Verilator,
and the sequencer is checked in Icarus and through the OpenROAD flow.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists, the drawn core, the sequencer and the model, printing one line a step, then runs the conv_short bench at tt (short conversions of 0, +0.6 and -0.6 V and the short test mode on transistors, then the model), printing a line as each run ends and a table of input, Qupper, Qlower, result and error at the end with the rows' figures (about 6 CPU-minutes: its runs at tt took 344 s of ngspice analysis in the clean-clone CI run of 2026-12-21 at a59d118 pinned to two cores) |
| `make test` | builds everything and runs the whole check: every test of tests/ and `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make range` | the model against the transistors over the input range, outside CI: full conversions of 17 inputs over ±0.7 V at tt, four side by side on cores 4 to 7 (RANGE_CPUS), and the model at the same inputs (doc/range.rst, doc/range_model.png; 22 minutes and 73 CPU-minutes in its run of 2026-12-22) |
| `make noise` | the noise estimate of the datasheet at the four corners |
| `make plots`, `make datasheet` | after a whole `signoff run` of the channel, the datasheet's curves and its results tables |
| `make picture` | redraws doc/integrator_layout.png from the GDS |
| `make logic`, `make model` | builds the reset test and the logic bench, or the model's agreement and INL benches |
| `make flow` | runs the sequencer through the OpenROAD flow and prints its slack and violations |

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
| leak a cycle near zero residue, and its growth with the residue squared | leak, a + b·y² fitted over residues up to 0.5 V |
| OTA offset drift a cycle | offset, without mismatch |
| comparator offset | comparator_offset, without mismatch |
| differential output clip | ota_dc, the output at which the OTA's DC gain has fallen to a tenth |

The other parameters are design values, not block figures: Ci/Cr1 = 3 (6 units against 2),
the p2 feedback factor 0.42 and 480 ns of p2 for settling. A conversion at ±0.7 V swings
the output to about ±0.5 V, inside the clip.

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
