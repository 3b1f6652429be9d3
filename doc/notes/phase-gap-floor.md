# Non-overlap gap close to its floor at ff_cold

The first phasegen gave, in a development run, 3.26 ns of non-overlap at ff_cold against the 3 ns floor, with a
110 µm res_high_po in the gap delay.

Fix: 140 µm. The phasegen bench (schematic, CI run of 2026-12-20) now reads 4.14 ns at ff_cold and 8.5 to 9.8 ns at the slow
corners, which stays inside the 15 ns allowed for the gap and the p2d lag.

The generator drawn from kit cells feeds the delayed bottom-plate phase straight into the
cross-coupled NOR, whose threshold sits lower than that of the inverter it replaces, so it
needs less resistance for the same gap. It uses 110 µm, chosen on that ground and not
swept. The phasegen bench (schematic, trtol = 1) reads 4.5 ns at ff_cold, 6.0 ns at tt and
7.9 to 9.9 ns at the slow corners. With the p2d lag of 3.3 ns at ss_cold, the gap and the
lag take 13.2 ns of the 15 ns allowed.
