# Loop test network that hid the voltage probe

The first network of tests/loop.test loaded the amplifier input with 10 kohm alone and put
all of its capacitance on the driving side. Near the 3 MHz crossing the driving side's
impedance was then some 17 ohm against 10 kohm, so the voltage run alone gave nearly the
loop gain itself, and the planted bug that takes the loop from the voltage run was not
caught.

Fix: the capacitance is split equally across the probe, so the load matches the driving
impedance near the crossing and the voltage run alone reads the margin some 30 degrees
high. The closed-form loop gain is the same, because only the sum of the two capacitors
sets its pole. The light-load case keeps all of it on the driving side, and there the
bug still passes, as it should.
