# Folding node swing from a narrow ncas diode

In development runs of the first bias, a narrow diode-connected device set ncas, so the
folding node moved from 0.26 V at -40 C to
0.58 V at 125 C and took the low end of the output swing.

Fix: ncas and pcas come from replica cascode devices over a res_high_po drop. That resistor
tracks the beta-multiplier resistor, so the drop stays near 0.35 V at every corner.
