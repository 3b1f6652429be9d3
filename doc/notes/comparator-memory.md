# Comparator repeated its previous decision

In a development run of the first cell, with the NAND SR latch fed straight from the
StrongARM outputs, 7 of 14 decisions at tt
were wrong: a 1 mV input gave back the last answer, also after a ±0.5 V step. The NAND
inputs load the two StrongARM outputs by an amount that depends on the held state, which
unbalances the latch by more than 1 mV. The explanation rests on the fix, not on a
separate simulation.

Fix: one inverter pair on each side between the StrongARM and the SR latch. The comparator
bench then gives 0 wrong decisions at all four corners (schematic, CI run of
2026-12-20).
