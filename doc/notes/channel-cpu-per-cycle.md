# CPU time per clock cycle of the channel decks

The channel decks cost 3.8 to 6 s of CPU a clock cycle, and the whole CI run came close
to its 200 CPU-minute budget. We looked for a cut of 30% that keeps every device and every
tolerance of the simulation. We reached 6 to 9%.

## How it was measured

Every try ran a private copy of conv_short that stops at 20.2 µs (power-on reset, idle and
17 cycles of step 1 at zero input), built from the same cells as `signoff sim` (schematic
cells, extracted integrator). The runs were made in the work tree on 2026-12-21, one
thread each, with jobs of other work trees on the same machine. The same deck took from
78.8 to 97.4 s of transient analysis from one run to the next, and 5% apart in two runs
started together. A change was therefore judged on a pair of runs started together, and
on ngspice's counts of Newton iterations and time points, which do not depend on the load.

The unchanged channel at tt took 32446 iterations for 6057 accepted and 1623 rejected time
points, on 1980 equations. Device loading took 75% of the analysis time and the
factorization 11%.

- About 100 accepted points a cycle come from the 10 ns step cap between the clock edges,
  at about 3 iterations each (18% of the iterations). The rest fall in the 15 ns after
  each clock edge, where the phase generator's cascade, the comparator and the switches
  settle one after another.
- Every Newton failure would have shown up as a change with `itl4 = 40`. Nothing changed,
  so every rejected point is a truncation-error rejection.
- The channel has 360 transistors: phasegen 182, level buffers 42, integrator 48, bias 28,
  comparator 27, CMFB 20 and OTA 13. A second phasegen on the same inputs with open
  outputs added 1.35 ms of loading to each iteration, against 2.14 ms for the whole
  channel. phasegen alone is therefore more than half of the CPU time.
- Replacing the sequencer and its bridges by fixed levels cut the iterations by 2% only.
  The bridges and d_cosim cost little.

## Tries

| Try | Iterations | CPU a cycle (s), try against the base run started with it | Kept |
|---|---|---|---|
| none (base, five runs at tt) | 32446 | 3.90 to 4.82 | |
| count bits taken off the output bridge | 31697 (-2.3%) | 5.21, not paired | no |
| `.option itl4=40` | 32446 | 4.30, no change in any count | no |
| `.option trtol=7` | 32446 | 4.35, no change in any count | no |
| `set xtrtol=7` | 17025 (-48%) | 2.61, not paired | no |
| `.option bypass=1` | 32516 | 3.44 against 4.06 | no |
| no ck inverter, p1b and p2b driven from a1 and b1 | 31407 (-3.2%) | 4.95, not paired | no |
| level buffers buf_1 instead of buf_2 | 32019 (-1.3%) | 4.77, not paired | yes |
| no ck inverter and buf_1, tt | 31408 (-3.2%) | 3.87 against 4.25 (-8.9%) | yes |
| no ck inverter and buf_1, ss_hot | 30092 (-0.9%) | 4.81 against 5.19 (-7.4%) | yes |
| count bits held at 0 until done (wrapper copy), with the kept change | 31344 (-0.2%) | 3.96 against 4.09 | no |
| kept change, whole conv_short deck at tt (254 cycles) | | 4.44 against 4.70 (-5.7%) | yes |

The CPU a cycle is the transient analysis time over the 20.2 µs of the run. The last row
reran the decks that `signoff sim` had composed for the old and the new channel.

Notes on the tries that were not kept:

- ngspice sets trtol to 1 as soon as the deck holds an XSPICE device, whatever the option
  says. `set xtrtol=7` lifts that and saved 40%, but it is the default error control that
  crossed a whole latch opening in one step and hid the ins glitch
  (ins-latch-race.md). The integrator state after 17 cycles moved by 0.2 mV.
- With bypass, ngspice skips devices whose voltages barely moved. The integrator output
  after 17 cycles changed sign, so at least one decision changed.
- Driving p1b from a1 makes p1b lead p1 instead of lag it, which moves the charge that
  the switches inject. The integrator state moved by 0.7 mV and the time points rose by
  3%.
- Holding the count bits until done leaves the readings unchanged but saved nothing
  measurable, so the wrapper stays as it is.

## Figures after the change

These come from `signoff sim` runs in the work tree on 2026-12-21 at commit 6a7532c
(schematic cells, extracted integrator). The old conv_short figures at tt come from a rerun
of the deck that `signoff sim` had composed for the unchanged channel, the other old
figures from the README (clean-clone CI run at commit 9ec29f0).

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| phasegen, tt | non-overlap gap (ns) | 6.04 | 6.05 |
| phasegen, ss_cold | non-overlap gap (ns) | 9.94 | 9.96 |
| phasegen, ss_hot | non-overlap gap (ns) | 7.99 | 7.96 |
| phasegen, ff_cold | non-overlap gap (ns) | 4.50 | 4.53 |
| phasegen, every corner | input-bank states against the latched enable, wrong | 0 | 0 |
| conv_short, tt | error at ±0.6 V (mV) | 0 | 0 |
| conv_short, tt | the same, residue-corrected (mV) | 1.774 | 1.749 |
| conv_short, tt | edge margin (ns) | 3.99 | 3.74 |
| conv_short, ss_hot | error at ±0.6 V (mV) | 0 | 0 |
| conv_short, ss_hot | the same, residue-corrected (mV) | 1.74 | 1.57 |
| conv_short, ss_hot | edge margin (ns) | 4.70 | 4.95 |
| settle, ss_hot | Vr1 step error (%) | 0.0049 | 0.0049 |
| testmode, tt | count against L·K (counts) | 0.29 | 0.29 |

At tt the codes were the same as before (zero input -1 and 8, +0.6 V 49 and -8, -0.6 V -49
and 8). At ss_hot the zero-input conversion ended in 1 and -8, where tt ended in -1 and 8. At
the nominal K both endings are zero, but with the drawn array's K of 0.123 they differ by about 0.4 mV in
the residue-corrected figure, so the move at ss_hot may come from the ending alone. The
README does not record the endings of the old run. The test-mode deck printed an edge
margin of 3.84 ns.

The edge margins before and after both measure a latch that the solver flips early in the
gap (latch-flip-in-the-gap.md), so their change says nothing about the circuit. The phase
timing itself moved by under 0.1 ns, with p1 rising 6.13 ns after p2d falls in both.

## What was kept

- The p2 NOR takes clk itself. The second clock inverter only delayed its input, and the
  gap is set by the RC delays, so it stays within 0.03 ns at every corner.
- The seven level buffers are buf_1. Each drives a single latch input, or dout the
  sequencer's input.

The rest of phasegen is as lean as the kit's cells allow for the same logic. Each of the
six level latches is a mux2i and an inverter (no kit latch is smaller), each switch
control pair is one gate and one inverter, and the core has two NORs, two NANDs, four
inverters and five drivers. A fifth of the iterations come from the step cap between the
edges, and the cost of the rest follows the number of transistors. Reaching 30% would take a cheaper phase
generator model or looser time-step control, and we have used neither.

## A step cap of 20 ns

A later try raised the tstep of the four channel decks, and with it the largest step, from
10 to 20 ns. The error control is unchanged, so the steps at the edges stay as they were.
The short runs below are the deck that signoff had composed for conv_short at tt in the
clean-clone CI run at 4191f51, cut at 30.2 µs, each pinned to a core of its own. Each group
of four was started together. The last column is outn - outp at the end.

| Group | Try | Iterations | Accepted | Rejected | Analysis (s) | Integrator (mV) |
|---|---|---|---|---|---|---|
| 1 | 10 ns (base) | 47455 | 9128 | 2425 | 106.5 | -1.353 |
| 1 | 20 ns | 44149 | 7833 | 2405 | 94.6 | -1.228 |
| 1 | 10 ns, Sparse 1.3 in place of KLU | 46988 | 9136 | 2436 | 144.1 | -1.084 |
| 1 | 10 ns, `method=gear` | 60110 | 12274 | 3726 | 137.2 | -0.418 |
| 2 | 10 ns (base) | 47455 | 9128 | 2425 | 121.9 | -1.353 |
| 2 | 20 ns | 44149 | 7833 | 2405 | 116.8 | -1.228 |
| 2 | 30 ns | 43137 | 7418 | 2424 | 101.9 | -1.427 |
| 2 | 50 ns | 41930 | 7061 | 2419 | 111.6 | -0.891 |

- The cap removes accepted points between the edges only. The rejections, which all fall
  at the edges, stay at about 2400, so 50 ns saves 12% of the iterations and no more.
- The integrator moved by 0.13 mV at 20 ns, against 0.27 mV when only the linear solver
  changed. Both are the deck's own numerical spread, far below a decision's 12.5 mV step.
- Gear integration took 27% more iterations and stays out.

The whole decks at 20 ns, run with `signoff sim` in a work tree on 2026-12-21 (schematic
cells, extracted integrator), against the clean-clone CI run at 4191f51 at 10 ns:

| Bench, corner | Codes | Residue-corrected figure (mV), 20 ns against 10 ns | Edge margin (ns), 20 ns against 10 ns |
|---|---|---|---|
| conv_short, tt | the same | error 1.950 against 1.934 | 3.84 against 3.94 |
| conv_short, ss_hot | the same | error 1.739 against 1.747 | 5.48 against 5.29 |
| supply_step, ff_cold | the same, shift 0 | shift 0.201 against 0.195 | 4.06 against 4.69 |
| agree, tt | the same, test-mode count 16 | every printed figure the same | |

The edge margins measure the solver's latch flip in the gap (latch-flip-in-the-gap.md)
and move either way. We kept 20 ns. The last 5% that 50 ns offers comes nearer to the
100 ns at which the latch flipped before the comparator was clocked
(latch-flip-on-long-steps.md).

## On two cores

The clean-clone CI run at ca21143 (20 ns step cap) was pinned to two cores with
`taskset -c 0,1`, as on a two-core machine, with nothing heavy on the other six cores, so
signoff ran two benches at a time. `.ci/run` passed, and its spec/values.csv is identical
to that of the runs at cf6aa01 and 4191f51. It took 130.1 minutes of wall time and 254.3
CPU-minutes, over the budget of 200 and over CI's cut-off of 120 minutes. On a two-core
machine CI would therefore be stopped before its verdict. The run at af52ef0 on eight cores
took 53.6 minutes and 299.3 CPU-minutes, with the same spec/values.csv.

| Bench | Runs | Analysis CPU (s) |
|---|---|---|
| conv_short | 4 corners, 254 cycles each | 4226 |
| agree | 4 corners, 302 cycles and six block decks each | 3958 |
| supply_step | 4 corners, 170 cycles each | 2508 |
| conv_full | tt, 278 cycles | 849 |
| offset | 30 samples at tt, 14 cycles each | 745 |
| every other bench of both configurations, with the planted faults | | 1583 |

The remaining 1390 s are the OpenROAD flow (602 s), the build, the tests, the model
runs and ngspice's start-up of some 200 runs.

A cycle of conv_short cost 3.7 to 3.9 s at tt, ss_cold and ss_hot and 5.1 s at ff_cold on
two cores, against 4.1 to 6.0 s in the run at 4191f51 on eight cores with the 10 ns cap.

## Why the budget is out of reach

- The rows fix the cycles. Three short conversions at four corners (conv_short), two short
  conversions and the 128-cycle test mode at four corners (agree), two short conversions at
  four corners (supply_step) and a full conversion at tt (conv_full) make 3182 cycles of
  the whole channel. Each bench must run its own transistors.
- The channel runs took 11242 s, 3.5 s a cycle on average over the corners, and the rest
  of the run 67 CPU-minutes. Within 200 CPU-minutes a cycle would have to cost under 2.5 s.
- The cost of a cycle follows the transistors and the kit's models. ngspice solves 1899
  equations for 360 transistors, because every kit transistor carries a body-resistance
  network (rbodymod = 1) and drain and source resistances, five inner nodes each, and
  device loading takes 75% of the time. phasegen's kit cells are half of the transistors.
- Three attempts are recorded above. The leaner phase generator saved 6 to 9%. Looser error
  control (`xtrtol`, bypass, a 100 ns step) saved up to 40% but changed decisions or hid a
  real latch race, so it was rejected. The 20 ns step cap saved 7% of the iterations with
  the same codes, and it is kept.

What would reach the budget is a phase generator of custom cells with fewer transistors in
place of the kit's standard cells, or rows stated at fewer corners. Neither is done here,
so the budget stays on the pending list as unmet, with 254.3 CPU-minutes on two cores as
its best figure.

## Second revision: phasegen without latches and one short-conversion bench

The second revision drew phasegen by hand (103 transistors, no kit cells or latches),
moved the sequencer to p1, put levelbuf drivers in place of the kit buffers and merged
conv_short and agree into one bench of 386 cycles a corner in place of 254 and 302. The
target is the whole `.ci/run` at most 60% of main at d69252b's CPU on the same machine, and
at most 30 minutes on eight cores.

### Attempt 1: the revision as a whole

The whole `.ci/run` of both revisions ran on one machine on 2026-12-21, each on a clean
clone with an empty HOME under GNU time with -v, the two pinned runs at the same time on
cores 0,1 (d69252b) and 2,3 (a59d118). doc/cpu_time.md holds the tables. On
eight cores a59d118 took 8.3 minutes of wall time, inside the 30.

| Run | d69252b CPU (min) | a59d118 CPU (min) | Ratio |
|---|---|---|---|
| pinned to two cores | 80.2 | 57.7 | 0.72 |
| all eight cores, one after the other | 77.5 | 55.7 | 0.72 |

conv_short and agree together went from 2413 to 1386 s of analysis (0.57), but the
cost of a cycle fell by 14 to 34% only (0.82 s against 1.02 s at tt on conv_short), and the
rest of the run hardly moved. Of the 3463 CPU-seconds of the pinned run of a59d118, the
channel decks (conv_short's four, supply_step, conv_full and offset's 30) took 2350 s;
everything else, 1113 s. Within 60% of d69252b's 4810 s, the channel decks would have to
cost 25% less a cycle than they do.

A first pinned pair started the same day was thrown away: a `pkill -f` pattern meant for
a work-tree job also matched two of the CI clone's ngspice runs and stopped them, so that
clone's figures were short. Both clones were cleaned and run again together.

### Where a cycle goes

The deck that `signoff sim` composed for conv_short at tt (schematic cells, extracted
integrator) was run whole in the work tree at a59d118, on a core of its own while other runs used four
other cores: 309.9 s of
analysis for 386 cycles, 108868 accepted and 37894 rejected points. Every cycle costs
about the same, 282 accepted points, whatever the input or the step. Counted by the time
after clk's edges (cycles 100 to 380):

| Window after the edge | Event | Accepted points a cycle |
|---|---|---|
| clk rise, 0 to 7 ns | p2 and p2d fall, the DAC switches turn off | 51 |
| clk rise, 7 to 14 ns | p1 rises at the end of the gap, the comparator fires, the sequencer's levels move | 37 |
| clk rise, 14 to 22 ns | p1d rises after the slow lag and ins turns on | 34 |
| clk fall, 0 to 7 ns | p1 and p1d fall, the comparator resets | 58 |
| clk fall, 7 to 15 ns | p2 rises at the end of the gap, the DAC switches turn on | 44 |
| between the edges | the 20 ns step cap | 59 |

### Attempts 2 to 4: the next levers

Private copies of the same deck stopped at 20.2 µs, one thread each, on 2026-12-21, with
only the cell named changed. The counts do not depend on the load. The analysis times
come from runs on other cores while the first pinned pair ran, so they are rough. The last
column is outn - outp at the end.

| Try | Iterations | Accepted | Rejected | Analysis (s) | Integrator (mV) |
|---|---|---|---|---|---|
| a59d118 as it is | 34454 | 5577 | 1942 | 16.70 | 0.522 |
| 2: level buffers replaced by ideal controlled sources (a bound, not a circuit) | 35422 (+2.8%) | 5572 | 1941 | 18.29 | 0.524 |
| 3: comparator clocked from p1, without its cclk driver | 33835 (-1.8%) | 5614 | 1864 | 16.19 | 0.557 |
| 4: ins lag from two 0.42/4 NMOS in series in place of two 0.42/8 | 32728 (-5.0%) | 5449 | 1798 | 14.29 | 0.574 |
| 4: ins lag at minimum length (a bound, not a circuit) | 29794 (-13.5%) | 5037 | 1682 | 13.95 | 0.615 |

- 2: the level buffers cost nothing that a leaner buffer could save. The ideal sources
  follow the bridges' 200 ps edges and take more iterations.
- 3: saves under 2% and puts the comparator's clock load on p1, which drives the
  bottom-plate switches. Not kept.
- 4: the phasegen bench at ff_cold on a patched copy with the two 0.42/4 NMOS gave an
  inen lead of -0.67 ns and 31 wrong input-bank states (against 1.49 ns and 0), so the
  shorter lag lets ins turn on before the sequencer's levels have settled, the failure of
  design-review row R15. Not kept. The lag is worth at most 13.5% of the iterations, and
  only a sequencer whose levels settle before p1 rises could drop it.

### Why the target stays out of reach in this revision

Even the bound of attempt 4 with attempt 3 would take about 15% of the iterations a cycle,
against the 25% of the channel decks' CPU that 60% needs. The cost of a cycle follows the events a cycle,
each of which the step control resolves with 30 to 60 points, and the transistors that
every iteration loads. The events are those of a two-phase non-overlapping clock with
bottom-plate lags and the sampling gate's lag. Fewer would take a sequencer that moves its
levels before p1 rises, so that ins can turn on with p1d's bottom-plate lag alone, which is
outside this revision's plan, where the sequencer runs on p1. channel_cpu stays in
signoff/pending with the best ratio, 0.72 on two cores.
