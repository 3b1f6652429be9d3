# Slow delay edges in phasegen cost Newton iterations

The first cut of the hand-sized phasegen (commit ae3d2d2) made every delay from a
long-channel LVT inverter. Each branch had a lag stage (two 0.42/8 NMOS in series and a
0.42/4 PMOS) and a gap stage (two 0.42/5 PMOS in series and a 0.42/4 NMOS), so eight edges
a cycle ramped over several nanoseconds. It met the gap (4.8 ns at ff_cold) and held the
input bank right at every corner, but a channel with it took more Newton iterations than
the channel with the old kit-cell phasegen, and lost most of what its 79 fewer
transistors saved.

## How it was measured

Private copies of the conv_short deck stopped at 20.2 µs (power-on reset, idle and 17
cycles of step 1 at zero input), with the cells that `signoff sim` composes at tt and only
phasegen changed, one thread each, on 2026-12-21. Iteration and time-point counts do not
depend on the load of the machine, so they are compared here.

| phasegen in the channel | Iterations | Accepted points | Rejected points |
|---|---|---|---|
| first cut, eight slow edges a cycle | 40527 | 6294 | 2268 |
| every delay device at minimum length (no gap, not a usable design) | 18712 | 3934 | 1037 |
| gap stages kept, lag stages at minimum length | 27394 | 4772 | 1465 |
| lag stages kept, gap stages at minimum length | 31455 | 5375 | 1750 |
| the first cut with minimum-length NMOS in both gap stages and on p2d's rise | 34285 | 5733 | 1925 |
| the same with a 0.42/1 lag PMOS | 32249 | 5434 | 1840 |
| minimum-length delay stages each loading a 200 fF MIM capacitor | 33820 | 5537 | 1917 |
| kept: as the fourth row with a 0.42/1.5 lag PMOS | 34480 | 5571 | 1915 |

The old channel took about 31000 iterations for the same 20.2 µs, but each iteration
loads fewer devices now. phasegen alone, driven by ideal sources for 20 µs, took 0.36 ms
of loading an iteration against 0.55 ms for the kit-cell version (one run each on a loaded
machine, so the ratio is rough).

## Cause

Every slow edge ends in a fast switching of the gate it drives, at a moment that the step
control has to find. ngspice holds trtol at 1 once XSPICE devices are in the deck, so each
such edge costs 100 to 250 iterations. How long the ramp lasts matters little, how many
there are matters a lot.

## Fix

Only three edges a cycle stay slow: p1d's rise, which keeps ins shut until the
sequencer's levels have settled, and the two gap edges. The bottom-plate lags come from a
0.42/1.5 LVT PMOS (0.6 ns at ff_cold, 1.6 ns at ss_hot), and the edges in the other
direction use minimum-length devices, so p2d rises with p2.
