# Channel transients far too slow

ngspice caps its largest time step at the tstep of the tran line. The phasegen bench at
0.05 ns took 7 minutes, the settle deck at 0.2 ns took 4.7 minutes for 7.5 µs, and the
offset deck at 1 ns took 2.5 CPU minutes a sample.

Fix: a tstep of 10 ns (2 ns in the settle deck) and the KLU solver in the channel decks.
The step control still resolves every edge. On development copies of the supply deck at tt
this took the channel from 2.4 to 1.8 CPU seconds a cycle with the same current to 4
digits.

The four channel decks later moved to a tstep of 20 ns, which left their codes unchanged
and saved 7% of the Newton iterations (channel-cpu-per-cycle.md).
