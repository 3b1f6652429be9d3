# Charge-ratio bench: integration error and floating banks

On the schematic, where every unit is the same model, the first ratio deck printed an
error of 1.5 mV instead of 0. It took the charges as measures that integrate the saved
summing-source currents. Those currents settle in picoseconds after each edge, between
saved points, so the integral was off by a few parts in 10^4, which is of the order of
the 0.4% that the row allows. Tighter tolerances (reltol 1e-5) brought it to 0.15 mV, and
reltol 1e-6 stopped the extracted run with "timestep too small". On an ideal stand-in
the error still moved between -0.45 and +0.34 mV with the edge time and the integration
method.

Fix: each summing source now drives a charge meter, a current-controlled source into
1 pF, so that the solver integrates the charge with its own error control. The ideal
stand-in then reads 3e-7 mV, and tests/ratio.test holds the deck to known answers on it.

The DAC transfers first held the input bank with inx only, so binp and binn floated as a
pair. Stepping vrefn then moved the pair through about 3 fF of stub coupling, and the pair
pushed common-mode charge through the input bank, so the P and N DAC1 charges differed by
3%. The differential figure was right, but the split-node estimate was not. The DAC decks
now drive the input bank from the quiet input pins, and every idle bottom plate is held.
