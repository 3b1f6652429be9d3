# Charge-ratio bench: integration error and floating banks

On the schematic, where every unit is the same model, the first ratio deck printed an
error of 1.5 mV instead of 0. The charge integral of the summing-node current carried
ngspice's default tolerance (reltol 1e-3), which is of the same order as the 0.4% that the
row allows. A reltol of 1e-6 stopped the extracted run with "timestep too small".

Fix: reltol 1e-5 and abstol 1e-15 in the deck, with the supply fed through 0.5 ohm and
100 pF as in the channel fixture. The schematic now gives 0.15 mV, which is the bench's
floor.

The DAC transfers first held the input bank with inx only, so binp and binn floated as a
pair. Stepping vrefn then moved the pair through about 3 fF of stub coupling, and the pair
pushed common-mode charge through the input bank, so the P and N DAC1 charges differed by
3%. The differential figure was right, but the split-node estimate was not. The DAC decks
now drive the input bank from the quiet input pins, and every idle bottom plate is held.
