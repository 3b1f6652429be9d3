# Integrator layout: split-node parasitic

With top and bottom plates on separate bus banks, the extracted K was still 0.092 (26% low),
and the split-node parasitic from the ratio bench was about 64 fF against 5 fF in the old
schematic estimate.

Cause: the shunt units sat at the ends of the array, so xp and xn ran across it, and in
the middle channel the tracks of xp and xn lay side by side. A differential DAC2 step
moves the two split nodes in opposite directions, so the capacitance between them counts
twice.

Fix: the DAC2 units sit on the middle column with the shunt units in the corners of the
next columns, the upward tracks have a 1 µm pitch, and the series units bring their bottom
plates up above the cap on the P side and below it on the N side. Every split-node track
then has neighbours of its own side only. K went to 0.123 (1.0% under the schematic), and
the split-node parasitic to 34 fF at tt, which the larger xp to tpp coupling partly offsets.
K is still 6% higher on the P side than on the N side, because the N side's DAC2 tracks
start lower in the array. The test mode measures the differential K.
