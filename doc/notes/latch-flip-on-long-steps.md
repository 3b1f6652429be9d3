# Comparator latch flipped by long solver steps

With the channel decks at a maximum step of 100 ns, the test-mode deck at tt (extracted
integrator, work-tree run of 2026-12-21) printed an edge margin of -490.8 ns: the decision
d fell 0.2 ns after the rising clock edge at 107 µs, before p2 and p2d had fallen and
8 ns before the comparator was clocked, so the DAC1 bottom plates flipped while the top
plates still sat on the summing nodes. A rerun of the same deck to 107.1 µs with more nodes
saved showed the SR latch flipping at 106.0084 and 107.0072 µs, each time to the value that
the StrongARM decided about 2 ns later, while cclk was still low and both latch inputs
(son, sop) sat at 1.8 V. The supply moved by under 0.5 mV. Nothing in the circuit drives
the latch at that moment.

Cause: a solver artifact. On a step that grows after the phase edges, Newton's method
lands the bistable SR latch in its other state. The earlier channel runs, at ngspice's
default maximum step (the 10 ns print step), never printed a negative margin over four
decks and four corners.

Fix: the channel decks are back at the default maximum step. A 100 ns step had saved 17% of
the CPU time of a conversion.
