# Level latches flipped by the solver in the non-overlap gap

conv_short at tt printed an edge margin of 3.74 ns (work-tree run of 2026-12-21 at commit
6a7532c), where the latched levels should move only when p1 rises, 6.1 ns after p2d falls.
A private copy of the same deck, run to 69.02 µs with the phase and latch nodes saved,
showed the cause at the handover edge of 69 µs:

| Time after the clock edge (ns) | p1 (V) | dac1en_l (V) | dac1en_lb (V) |
|---|---|---|---|
| 6.506 | 0.000 | 1.800 | 0.000 |
| 6.905 | -0.001 | 0.161 | 1.204 |
| 9.049 | 0.245 | -0.001 | 1.808 |

dac1en_l and dac1en_lb jumped to their new state in one 0.4 ns step, 2.1 ns before p1
began to rise, while the latch was closed and its input had been low since 1.7 ns. Both
nodes then rang by ±40 mV from point to point, the mark of the trapezoidal rule after a
jump. The unchanged channel shows the same thing in a rerun of its deck. Its 3.99 ns came
from d, which fell from 1.80 to 0.28 V in one step 7.2 ns after the clock edge of 222 µs,
about 2 ns before cclk rose, and at 69 µs d and the level latches jumped together at
8.3 ns.

Cause: a solver artifact of the same kind as latch-flip-on-long-steps.md, now at the
default maximum step. In the gap the time points are 0.3 to 1.2 ns apart, and Newton's
method lands the bistable latch in its other state. The new state is the one that p1
latches, or the comparator decides, 2 ns later. p2d is low throughout and the sequencer
counts d on the falling edge, so no switch moves early and the codes do not change.

No fix yet. The edge margin of the channel decks measures this jump rather than the
circuit, so it reads 2 to 3 ns short of the real margin.
