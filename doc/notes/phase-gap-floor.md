# Non-overlap gap close to its floor at ff_cold

The first phasegen gave, in a development run, 3.26 ns of non-overlap at ff_cold against the 3 ns floor, with a
110 µm res_high_po in the gap delay.

Fix: 140 µm. The phasegen bench (schematic, CI run of 2026-12-20) now reads 4.14 ns at ff_cold and 8.5 to 9.8 ns at the slow
corners, which stays inside the 15 ns allowed for the gap and the p2d lag.
