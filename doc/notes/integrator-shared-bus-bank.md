# Integrator layout: one bus bank for every net

The first drawn core ran every net of the integrator on one bank of full-width metal2
buses between the MIM array and a single row of all 48 switches. The ratio bench then gave
a charge-ratio error of 14.7 mV at tt (extracted) and K = 0.088, 29% under the schematic's
0.124.

Cause: the reference and input buses ran beside the split and summing nodes for 120 µm
(vrefp to xp and to xn about 8 fF each), and the metal1 stubs of neighbouring switches ran
side by side up to the buses (vrefn to sump 5 fF). Stepping a pin then moved charge into
nodes that float in p2. In the array, a summing-node track lay next to an input-bank
track in one channel and next to a DAC1 track in the mirrored channel, so the two banks
did not see the same wiring.

Fix: top plates and split nodes leave the array upwards to their own bus bank with the
eight top-plate switches, and bottom plates leave downwards to the bank of the
bottom-plate switches, so no pin comes near a node that floats in p2. Each bus spans only
its own connections, with vss and vdd shields between the floating nodes. The input and
DAC1 units of a side share the same two columns with their rows swapped, so the banks'
wires have the same neighbours. The error went to 0.055 mV, at the first ratio deck's own
floor of about 0.15 mV, and K to 0.120.
