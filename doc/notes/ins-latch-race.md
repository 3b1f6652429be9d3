# ins glitched when the inen latch opened

The level latches open on p1, and p1d rises with p1. An ins gate taken straight from the
start of p1 (ins = a1·inen_l, a development copy of the netlist) therefore saw the old
inen_l for the 100 to 200 ps that the latch takes. When the bank was disabled, ins rose to
1.4 V for about 250 ps at ff_cold before it fell again, and inx turned on as it fell. The
phasegen bench counted 12 wrong states at tt and 15 at ff_cold.

The bench had first missed it. At the default trtol ngspice crossed the whole latch
opening in one 1 ns step, so the deck now sets trtol = 1.

Fix: ins is gated by a2r, the delayed copy of p1 that also sets p1d's lag, so it turns on
2 to 3 ns into p1 and falls with p1d. The latched level has settled long before, and
the bench reads 0 at all four corners.
