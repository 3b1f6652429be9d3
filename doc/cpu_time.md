# CPU time of the whole check

The whole `.ci/run` of commit a59d118 and of main at d69252b, the revision before
phasegen lost its latches, ran on one machine (eight cores) on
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

## After the leak at the conversion's swing

The leak bench preloads three residues of each sign since commit cdc493d, and its deck runs
as a block run in conv_short, inl and the input-pair fault as well. The whole `.ci/run` of
commit 0c6c36c, of a59d118 and of d69252b ran again at the same time on the same machine on
2026-12-22, each on a clean clone pinned to two cores of its own (0,1 for d69252b, 2,3 for
a59d118, 4,5 for 0c6c36c). The machine was slower than in the runs above, so only the
figures of this sitting are compared with one another.

| Commit | Wall (min) | CPU (min) | ngspice analysis (s) | Ratio to d69252b |
|---|---|---|---|---|
| d69252b | 46.3 | 90.5 | 4792 | 1 |
| a59d118 | 33.7 | 65.2 | 3341 | 0.72 |
| 0c6c36c | 36.3 | 69.9 | 3715 | 0.77 |

The leak bench went from 45 to 197 s, inl from 51 to 123 s, the input-pair fault from 49 to
91 s and the block runs of conv_short by about 110 s. The ratio of 0.72 at a59d118 is the
same as in the first sitting. 0c6c36c gave the same spec/values.csv as its clean-clone
run on eight cores.

## Sheets drawn with wires

The levelbuf and phasegen sheets were redrawn with wires at 823d119, and xschem writes the
same netlists as before. The whole `.ci/run` of 823d119 and of the previous main at
51f027b ran at the same time on 2026-12-22, each on a clean clone with an empty HOME,
pinned to two cores of its own (0,1 for 51f027b, 2,3 for 823d119).

| Commit | Wall (min) | CPU (min) | Ratio to 51f027b |
|---|---|---|---|
| 51f027b | 45.1 | 87.4 | 1 |
| 823d119 | 45.1 | 87.5 | 1.00 |

Both gave the same spec/values.csv. The machine was slower than in the sittings above, so
these figures are compared only with each other.
